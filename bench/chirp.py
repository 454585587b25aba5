import numpy as np

from sahwo import WaveformError, crossings

MIN_PERIODS = 16


def chirp_curve(time, signal, vtune, grid, half_width):
    """Frequency at each grid voltage of a slow VTUNE sweep.

    Each period between rising zero crossings gives one frequency at the VTUNE of its middle. A
    straight line through the periods within half_width of a grid point gives its frequency there.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if not (time.size == signal.size == vtune.size) or time.size < 4:
        raise WaveformError(f"chirp needs time, signal and VTUNE of one length, got {time.size}, "
                            f"{signal.size}, {vtune.size}")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(vtune)):
        raise WaveformError("chirp contains NaN or inf")
    edges = crossings(time, signal)
    if edges.size < 2:
        raise WaveformError("chirp never oscillates")
    middle = (edges[1:] + edges[:-1]) / 2
    freq = 1 / np.diff(edges)
    volts = np.interp(middle, time, vtune)

    curve = []
    for point in grid:
        near = np.abs(volts - point) <= half_width
        if np.count_nonzero(near) < MIN_PERIODS:
            raise WaveformError(f"{np.count_nonzero(near)} periods within {half_width} V of {point} V, "
                                f"at least {MIN_PERIODS} required")
        spread = volts[near] - point
        if np.ptp(spread) > 0:
            slope, offset = np.polyfit(spread, freq[near], 1)
        else:
            offset = float(np.mean(freq[near]))
        curve.append(float(offset))
    return np.array(curve)
