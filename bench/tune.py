import glob
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sahwo import WaveformError, differential, emit, frequency, load, tuning_figures

SETTLE = 1e-9

folder = os.environ.get("SIGNOFF_DIR", ".")
files = sorted(glob.glob(os.path.join(folder, "tune_*")))
if not files:
    raise WaveformError(f"{folder}: no tune_* waveforms written")

points = []
for path in files:
    wave = load(path)
    time = wave["time"]
    lo = differential(wave, "v(lop)", "v(lon)")
    points.append((float(path.rsplit("_", 1)[1]), frequency(time, lo, SETTLE, time[-1])))

vtune = [point[0] for point in points]
freq = [point[1] for point in points]
figures = tuning_figures(vtune, freq)
for volts, hertz in sorted(points):
    figures[f"f_{round(volts * 10):02d}_ghz"] = hertz / 1e9
emit(figures)
