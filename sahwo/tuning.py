import glob
import math
import os

import numpy as np

from .frequency import frequency
from .waveform import WaveformError, check_stop, differential, load, vectors

GRID = np.round(np.arange(1, 12) * 0.1, 3)  # VTUNE points, V
GRID_TOLERANCE = 1e-3


def tuning_figures(vtune, freq_hz):
    vtune = np.asarray(vtune, dtype=float).ravel()
    freq = np.asarray(freq_hz, dtype=float).ravel()
    if vtune.size != GRID.size or freq.size != GRID.size:
        raise WaveformError(f"tuning curve needs {GRID.size} points, got {vtune.size} vtune and {freq.size} frequencies")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
        raise WaveformError("tuning curve contains NaN or inf")

    # GRID CHECK
    order = np.argsort(vtune)
    vtune, freq = vtune[order], freq[order]
    if np.any(np.diff(vtune) < GRID_TOLERANCE):
        raise WaveformError(f"duplicated vtune point near {vtune[np.argmax(np.diff(vtune) < GRID_TOLERANCE)]:.4g} V")
    off_grid = np.abs(vtune - GRID) > GRID_TOLERANCE
    if np.any(off_grid):
        missing = [f"{point:.1f}" for point in GRID if np.min(np.abs(vtune - point)) > GRID_TOLERANCE]
        raise WaveformError(f"vtune points {missing} V missing from the tuning curve")

    gains = np.diff(freq) / np.diff(vtune)
    figures = {
        "f_low_ghz": freq.min() / 1e9,
        "f_high_ghz": freq.max() / 1e9,
        "span_ghz": (freq.max() - freq.min()) / 1e9,
        "span_mhz": (freq.max() - freq.min()) / 1e6,
    }

    # LINEARITY, 0.2 V TO 1.0 V
    inner_v, inner_f = vtune[1:-1], freq[1:-1]
    slope, offset = np.polyfit(inner_v, inner_f, 1)
    deviation = np.max(np.abs(inner_f - (slope * inner_v + offset)))
    inner_span = inner_f.max() - inner_f.min()
    figures["lin_err_pct"] = 100 * deviation / inner_span if inner_span > 0 else math.inf

    inner_sign = 1.0 if inner_f[-1] >= inner_f[0] else -1.0
    inner_gains = inner_sign * gains[1:-1]
    smallest = inner_gains.min()
    figures["gain_ratio"] = inner_gains.max() / smallest if smallest > 0 else math.inf

    # FULL RANGE GAINS
    sign = 1.0 if freq[-1] >= freq[0] else -1.0
    figures["gain_max_mhz_v"] = np.abs(gains).max() / 1e6
    figures["mono_gain_mhz_v"] = (sign * gains).min() / 1e6
    figures["gains_mhz_v"] = [float(gain) / 1e6 for gain in gains]
    return {name: value if isinstance(value, list) else float(value) for name, value in figures.items()}


# CURVE OF WRITTEN POINTS
SETTLE = 1e-9
STRESS_POINTS = (0.1, 1.1)   # V

# Gate and channel nodes of the VSS-offset groups and of the groups on the highest offset (VOB),
# and each pair's drains and common source
VSS_GROUPS = ["v(xdut.xcore.ga1)", "v(xdut.xcore.gb1)", "v(xdut.xcore.ga3)", "v(xdut.xcore.gb3)"]
HIGH_GROUPS = ["v(xdut.xcore.ga2)", "v(xdut.xcore.gb2)", "v(xdut.xcore.ga5)", "v(xdut.xcore.gb5)"]
HIGH_OFFSET = "v(xdut.vob)"
PAIRS = [(f"v(xdut.p{node})", f"v(xdut.n{node})", f"v(xdut.xcore.cs{index})")
         for index, node in enumerate((0, 3, 6, 9))]
STRESS_VECTORS = (["v(lop)", "v(lon)"] + [node for pair in PAIRS for node in pair[:2]] +
                  [pair[2] for pair in PAIRS] + VSS_GROUPS + HIGH_GROUPS + [HIGH_OFFSET])


def stress_peaks(wave, window):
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


def curve_figures(folder):
    """Tuning figures and device stress from the tune_* points that a bench wrote in folder."""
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
            for name, value in stress_peaks(wave, time >= SETTLE).items():
                stress[name] = max(stress.get(name, 0.0), value)

    figures = tuning_figures([point[0] for point in points], [point[1] for point in points])
    for volts, hertz in sorted(points):
        figures[f"f_{round(volts * 10):02d}_ghz"] = hertz / 1e9
    if len(stress) != 4:
        raise WaveformError(f"stress peaks missing: VTUNE points {STRESS_POINTS} V not both written")
    figures.update(stress)
    return figures
