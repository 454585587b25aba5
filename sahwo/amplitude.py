import numpy as np

from .frequency import crossings
from .waveform import WaveformError, check_window

MIN_CYCLES = 4


def cycle_peaks(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = crossings(t, v)
    if edges.size < 2:
        return np.empty(0), np.empty(0)
    low = np.searchsorted(t, edges[:-1], side="left")
    high = np.searchsorted(t, edges[1:], side="right")
    swing = np.array([v[a:b].max() - v[a:b].min() for a, b in zip(low, high)])
    return 0.5 * (edges[:-1] + edges[1:]), swing


def swing_pp(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    check_window(t, start, stop)
    inside = (t >= start) & (t <= stop)
    centres, swing = cycle_peaks(t[inside], np.asarray(v, dtype=float)[inside])
    if swing.size < MIN_CYCLES:
        raise WaveformError(f"{swing.size} cycles in [{start:.6g}, {stop:.6g}] s, "
                            f"at least {MIN_CYCLES} required")
    return float(swing.mean())
