import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sahwo import WaveformError, differential, emit, frequency, load, tuning_figures

SETTLE = 1e-9

folder = os.environ.get("SIGNOFF_DIR", ".")
files = sorted(glob.glob(os.path.join(folder, "tune_*")))
if not files:
    raise WaveformError(f"{folder}: no tune_* waveforms written")

points = []
stress = {}
for path in files:
    wave = load(path)
    time = wave["time"]
    lo = differential(wave, "v(lop)", "v(lon)")
    volts = float(path.rsplit("_", 1)[1])
    points.append((volts, frequency(time, lo, SETTLE, time[-1])))

    # Device stress at the lowest VTUNE, where the varactor gate sits furthest above its bus.
    if "v(xdut.vc)" in wave and abs(volts - 0.1) < 1e-6:
        window = time >= SETTLE
        source = wave["v(xdut.xcore.cs_3_)"][window]
        bus = wave["v(xdut.vc)"][window]
        drains = [wave["v(xdut.p0)"][window], wave["v(xdut.n0)"][window]]
        gates = [wave["v(xdut.xcore.ga2)"][window], wave["v(xdut.xcore.gb2)"][window]]
        stress = {
            "varactor_vgs_peak_v": max(float(np.max(np.abs(gate - bus))) for gate in gates),
            "pair_vds_peak_v": max(float(np.max(drain - source)) for drain in drains),
            "pair_vgd_peak_v": float(np.max(np.abs(drains[0] - drains[1]))),
        }

vtune = [point[0] for point in points]
freq = [point[1] for point in points]
figures = tuning_figures(vtune, freq)
for volts, hertz in sorted(points):
    figures[f"f_{round(volts * 10):02d}_ghz"] = hertz / 1e9
figures.update(stress)
emit(figures)
