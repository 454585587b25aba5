import numpy as np
from scipy.integrate import trapezoid

from .waveform import WaveformError, check_window


def average_power(t, v, i, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.atleast_2d(np.asarray(v, dtype=float))
    i = np.atleast_2d(np.asarray(i, dtype=float))
    if v.shape != i.shape or v.shape[1] != t.size:
        raise WaveformError(f"voltage {v.shape} and current {i.shape} do not match {t.size} time points")
    check_window(t, start, stop)

    # Source current is negative while the source delivers power
    delivered = -(v * i).sum(axis=0)
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, delivered)
    return float(trapezoid(values, grid) / (stop - start))
