import math

import numpy as np

from .amplitude import MIN_CYCLES, cycle_peaks
from .frequency import frequency
from .waveform import WaveformError, check_window


def _settle_time(centres, swing, threshold):
    # Ringing can take the envelope over the threshold and back, so the edge
    # counts from the last upward crossing after which it stays above.
    below = np.flatnonzero(swing < threshold)
    if below.size == 0:
        return centres[0]
    last = below[-1]
    if last == swing.size - 1:
        return centres[-1]
    fraction = (threshold - swing[last]) / (swing[last + 1] - swing[last])
    return centres[last] + fraction * (centres[last + 1] - centres[last])


def _edge(t, v, t_en, en_high, settle, level, tolerance, floor, idle, idle_level):
    stop = t_en + en_high
    check_window(t, t_en, stop)
    inside = (t >= t_en) & (t <= stop)
    centres, swing = cycle_peaks(t[inside], v[inside])

    # IDLE OUTPUT BEFORE THE EDGE
    # Taken from the bare samples, because a quiet output may never cross zero.
    check_window(t, t_en - idle, t_en)
    before = v[(t >= t_en - idle) & (t <= t_en)]
    if before.size < 2:
        raise WaveformError(f"{before.size} samples in the {idle * 1e9:.3g} ns before the EN edge "
                            f"at {t_en * 1e9:.6g} ns")
    edge = {"t_en_ns": t_en * 1e9, "started": False, "idle_pp": float(before.max() - before.min()),
            "final_pp": 0.0, "variation": math.nan, "startup_ns": math.nan, "freq_ghz": math.nan}

    # SETTLED ENVELOPE
    last = centres >= stop - settle
    if np.count_nonzero(last) < MIN_CYCLES:
        return edge
    final = swing[last].mean()
    edge["final_pp"] = float(final)
    edge["variation"] = float((swing[last].max() - swing[last].min()) / final) if final > 0 else math.inf
    if edge["variation"] > tolerance or final < floor:
        return edge

    # An oscillator that was still running at the edge has not started from it
    if edge["idle_pp"] >= idle_level * final:
        return edge

    edge["started"] = True
    edge["startup_ns"] = float((_settle_time(centres, swing, level * final) - t_en) * 1e9)
    edge["freq_ghz"] = frequency(t, v, stop - settle, stop) / 1e9
    return edge


def startup_figures(t, v_diff, t_en, en_high_ns=26.0, settle_window_ns=3.0, level=0.9,
                    tolerance=0.02, floor=0.01, idle_window_ns=0.5, idle_level=0.1):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v_diff, dtype=float)
    edges = [_edge(t, v, float(start), en_high_ns * 1e-9, settle_window_ns * 1e-9, level, tolerance,
                   floor, idle_window_ns * 1e-9, idle_level) for start in np.atleast_1d(t_en)]
    started = [edge for edge in edges if edge["started"]]
    figures = {"startup_ns": math.inf, "edges_started": len(started),
               "f_min_ghz": math.nan, "f_max_ghz": math.nan, "per_edge": edges}
    if started:
        figures["startup_ns"] = max(edge["startup_ns"] for edge in started)
        figures["f_min_ghz"] = min(edge["freq_ghz"] for edge in started)
        figures["f_max_ghz"] = max(edge["freq_ghz"] for edge in started)
    return figures
