import glob
import os

import numpy as np

from sahwo import WaveformError, check_stop, differential, emit, frequency, load, tuning_figures, vectors

SETTLE = 1e-9
STRESS_POINTS = (0.1, 1.1)   # V

# Gate and channel nodes of the VSS-offset groups and of the groups on the highest offset (VOB),
# and each pair's drains and common source
VSS_GROUPS = ["v(xdut.xcore.ga1)", "v(xdut.xcore.gb1)", "v(xdut.xcore.ga3)", "v(xdut.xcore.gb3)"]
HIGH_GROUPS = ["v(xdut.xcore.ga2)", "v(xdut.xcore.gb2)", "v(xdut.xcore.ga5)", "v(xdut.xcore.gb5)"]
HIGH_OFFSET = "v(xdut.vob)"
PAIRS = [(f"v(xdut.p{node})", f"v(xdut.n{node})", f"v(xdut.xcore.cs{index})")
         for index, node in enumerate((0, 3, 6, 9))]


def peaks(wave, window):
    def trace(name):
        return vectors(wave, name)[0][window]

    high_offset = trace(HIGH_OFFSET)
    pairs = [(trace(p), trace(n), trace(source)) for p, n, source in PAIRS]
    return {
        "vss_group_vgc_peak_v": max(float(np.max(np.abs(trace(gate)))) for gate in VSS_GROUPS),
        "high_group_vgc_peak_v": max(float(np.max(np.abs(trace(gate) - high_offset))) for gate in HIGH_GROUPS),
        "pair_vds_peak_v": max(float(np.max(drain - source)) for p, n, source in pairs for drain in (p, n)),
        "pair_vgd_peak_v": max(float(np.max(np.abs(p - n))) for p, n, source in pairs),
    }


folder = os.environ.get("SIGNOFF_DIR", ".")
files = sorted(glob.glob(os.path.join(folder, "tune_*")))
if not files:
    raise WaveformError(f"{folder}: no tune_* waveforms written")

points = []
stress = {}
for path in files:
    wave = load(path)
    time = wave["time"]
    check_stop(time, folder)
    lo = differential(wave, "v(lop)", "v(lon)")
    volts = float(path.rsplit("_", 1)[1])
    points.append((volts, frequency(time, lo, SETTLE, time[-1])))

    # DEVICE STRESS AT BOTH ENDS OF THE TUNING RANGE
    if any(abs(volts - point) < 1e-6 for point in STRESS_POINTS):
        for name, value in peaks(wave, time >= SETTLE).items():
            stress[name] = max(stress.get(name, 0.0), value)

vtune = [point[0] for point in points]
freq = [point[1] for point in points]
figures = tuning_figures(vtune, freq)
for volts, hertz in sorted(points):
    figures[f"f_{round(volts * 10):02d}_ghz"] = hertz / 1e9
if len(stress) != 4:
    raise WaveformError(f"stress peaks missing: VTUNE points {STRESS_POINTS} V not both written")
figures.update(stress)
emit(figures)
