import numpy as np

from .waveform import WaveformError, check_window

MIN_PERIODS = 4


def crossings(t, v, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if rising:
        index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    else:
        index = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    if index.size == 0:
        return np.empty(0)
    if t.size < 4:
        return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])

    # Cubic through the four samples around each sign change. Time is measured
    # in units of the bracketing step to keep the 4x4 solves well conditioned.
    first = np.clip(index - 1, 0, t.size - 4)
    stencil = first[:, None] + np.arange(4)
    scale = t[index + 1] - t[index]
    x = (t[stencil] - t[index][:, None]) / scale[:, None]
    powers = x[..., None] ** np.arange(3, -1, -1)
    coefficients = np.linalg.solve(powers, v[stencil][..., None])[..., 0]

    # Newton from the linear estimate, held inside the bracket
    root = -v[index] / (v[index + 1] - v[index])
    a, b, c, d = coefficients.T
    for _ in range(6):
        value = ((a * root + b) * root + c) * root + d
        slope = (3 * a * root + 2 * b) * root + c
        step = np.divide(value, slope, out=np.zeros_like(value), where=slope != 0)
        root = np.clip(root - step, 0.0, 1.0)
    return t[index] + root * scale


def frequency(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    check_window(t, start, stop)
    edges = crossings(t, v)
    if edges.size == 0:
        raise WaveformError("signal never crosses zero")
    edges = edges[(edges >= start) & (edges <= stop)]
    periods = edges.size - 1
    if periods < MIN_PERIODS:
        raise WaveformError(f"{max(periods, 0)} full periods in [{start:.6g}, {stop:.6g}] s, "
                            f"at least {MIN_PERIODS} required")
    return periods / (edges[-1] - edges[0])
