import os

from sahwo import WaveformError, check_stop, crossings, differential, emit, load, startup_figures

folder = os.environ.get("SIGNOFF_DIR", ".")
wave = load(os.path.join(folder, "startup.txt"))
time = wave["time"]
check_stop(time, folder)
lo = differential(wave, "v(lop)", "v(lon)")

# EN edges at half supply
enable = wave["v(en)"]
edges = crossings(time, enable - 0.5 * enable.max(), rising=True)
if edges.size != 3:
    raise WaveformError(f"expected 3 rising EN edges, found {edges.size}")

figures = startup_figures(time, lo, edges)
for index, edge in enumerate(figures["per_edge"], start=1):
    figures[f"edge{index}_mvpp"] = edge["final_pp"] * 1e3
    if edge["started"]:
        figures[f"edge{index}_ns"] = edge["startup_ns"]
emit(figures)
