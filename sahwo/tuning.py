import math

import numpy as np

from .waveform import WaveformError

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
