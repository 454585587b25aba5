import os

from sahwo import check_stop, differential, emit, frequency, load

EARLY = (1e-9, 2e-9)       # the window of every frequency point
FORMER = (1e-9, 3e-9)      # the window before points were cut to 2 ns
LATE = (18e-9, 20e-9)

folder = os.environ.get("SIGNOFF_DIR", ".")
figures = {}
for name in ("wide", "fine"):
    wave = load(os.path.join(folder, f"settling_{name}.txt"))
    time = wave["time"]
    check_stop(time, folder)
    lo = differential(wave, "v(lop)", "v(lon)")
    early = frequency(time, lo, *EARLY)
    late = frequency(time, lo, *LATE)
    figures[f"{name}_early_ghz"] = early / 1e9
    figures[f"{name}_drift_mhz"] = (late - early) / 1e6
    figures[f"{name}_former_drift_mhz"] = (late - frequency(time, lo, *FORMER)) / 1e6
emit(figures)
