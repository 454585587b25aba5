import math

import numpy as np
import pytest
from conftest import time_grid

from sahwo import WaveformError, startup_figures

PERIOD = 30e-9  # EN repeat, s
SETTLED = 0.8   # V p-p


def exponential(delay, tau, swing=SETTLED):
    def envelope(s):
        return np.where(s > delay, swing * (1 - np.exp(-(s - delay) / tau)), 0.0)
    return envelope


def burst(edges, seed=7, idle=0.0):
    t = time_grid(PERIOD * len(edges), seed=seed)
    v = np.zeros(t.size)
    starts = PERIOD * np.arange(len(edges)) + 1e-9
    for start, (envelope, freq) in zip(starts, edges):
        on = (t >= start) & (t <= start + 26e-9)
        s = t[on] - start
        v[on] = 0.5 * envelope(s) * np.sin(2 * np.pi * freq * s)

        # Leftover oscillation of idle V p-p in the last nanosecond before the edge
        tail = (t >= start - 1e-9) & (t < start)
        v[tail] = 0.5 * idle * np.sin(2 * np.pi * freq * t[tail])
    return t, v, starts


def analytic(delay, tau):
    return (delay + tau * math.log(10)) * 1e9


def test_three_edges_worst_in_any_order():
    # The slowest edge comes first and also has the highest frequency
    edges = [(exponential(1.5e-9, 1e-9), 24.4e9),
             (exponential(1.0e-9, 1e-9), 24.1e9),
             (exponential(1.2e-9, 1e-9), 23.9e9)]
    t, v, starts = burst(edges)
    expected = [analytic(1.5e-9, 1e-9), analytic(1.0e-9, 1e-9), analytic(1.2e-9, 1e-9)]
    figures = startup_figures(t, v, starts)
    assert figures["edges_started"] == 3
    assert figures["startup_ns"] == pytest.approx(analytic(1.5e-9, 1e-9), abs=0.05)
    assert figures["f_min_ghz"] == pytest.approx(23.9, abs=50e-6)
    assert figures["f_max_ghz"] == pytest.approx(24.4, abs=50e-6)
    assert [edge["startup_ns"] for edge in figures["per_edge"]] == pytest.approx(expected, abs=0.05)
    assert [edge["final_pp"] for edge in figures["per_edge"]] == pytest.approx([SETTLED] * 3, rel=2e-3)

    # Reversed, the slowest edge is last
    reverse = startup_figures(t, v, starts[::-1])
    assert [edge["startup_ns"] for edge in reverse["per_edge"]] == pytest.approx(expected[::-1], abs=0.05)
    for name in ("startup_ns", "edges_started", "f_min_ghz", "f_max_ghz"):
        assert reverse[name] == figures[name]


def test_slow_and_dead_edges_not_counted():
    edges = [(exponential(1.0e-9, 1e-9), 24.0e9),
             (exponential(1.0e-9, 10e-9), 24.0e9),     # still rising at EN fall
             (lambda s: np.zeros(s.size), 24.0e9),     # never oscillates
             (exponential(1.0e-9, 1e-9, swing=4e-3), 24.0e9)]  # settles below the floor
    t, v, starts = burst(edges)
    figures = startup_figures(t, v, starts)
    assert figures["edges_started"] == 1
    assert figures["startup_ns"] == pytest.approx(analytic(1.0e-9, 1e-9), abs=0.05)
    assert [edge["started"] for edge in figures["per_edge"]] == [True, False, False, False]
    assert figures["per_edge"][1]["variation"] > 0.02
    assert figures["per_edge"][2]["final_pp"] == 0.0
    assert figures["per_edge"][3]["final_pp"] == pytest.approx(4e-3, rel=1e-2)


def test_ringing_counts_last_rise():
    # Over 90 % at 1.8 ns, back under at 2.5 ns, over for good at 3.5 ns
    def envelope(s):
        return SETTLED * np.interp(s, [0, 2e-9, 3e-9, 4e-9], [0, 1.0, 0.8, 1.0])
    t, v, starts = burst([(envelope, 24.0e9)])
    assert startup_figures(t, v, starts)["startup_ns"] == pytest.approx(3.5, abs=0.05)


def test_nothing_started():
    t, v, starts = burst([(exponential(1.0e-9, 20e-9), 24.0e9)] * 2)
    figures = startup_figures(t, v, starts)
    assert figures["edges_started"] == 0
    assert figures["startup_ns"] == math.inf
    assert math.isnan(figures["f_min_ghz"])


def test_running_oscillator_not_started():
    t = time_grid(3 * PERIOD)
    starts = np.array([1e-9, 31e-9, 61e-9])
    figures = startup_figures(t, 0.4 * np.sin(2 * np.pi * 24e9 * t), starts)
    assert figures["edges_started"] == 0
    assert figures["startup_ns"] == math.inf
    assert [edge["idle_pp"] for edge in figures["per_edge"]] == pytest.approx([SETTLED] * 3, rel=2e-3)
    assert [edge["final_pp"] for edge in figures["per_edge"]] == pytest.approx([SETTLED] * 3, rel=2e-3)


def test_dip_at_each_edge_not_started():
    # The amplitude sags by 30 % around every EN edge and recovers within a nanosecond
    t = time_grid(3 * PERIOD)
    starts = np.array([1e-9, 31e-9, 61e-9])
    nearest = np.min(np.abs(t[:, None] - starts[None, :]), axis=1)
    envelope = 0.4 * (1 - 0.3 * np.exp(-nearest / 0.2e-9))
    v = envelope * np.sin(2 * np.pi * 24e9 * t)
    figures = startup_figures(t, v, starts)
    assert figures["edges_started"] == 0
    assert all(0.7 * SETTLED < edge["idle_pp"] < SETTLED for edge in figures["per_edge"])

    # Only the idle check turns these edges away
    assert startup_figures(t, v, starts, idle_level=math.inf)["edges_started"] == 3


@pytest.mark.parametrize("idle, started", [(0.07 * SETTLED, True), (0.13 * SETTLED, False)])
def test_idle_level_is_a_tenth_of_final(idle, started):
    t, v, starts = burst([(exponential(1.0e-9, 1e-9), 24.0e9)] * 2, idle=idle)
    figures = startup_figures(t, v, starts)
    assert [edge["idle_pp"] for edge in figures["per_edge"]] == pytest.approx([idle] * 2, rel=2e-2)
    assert [edge["started"] for edge in figures["per_edge"]] == [started] * 2


def test_edge_without_idle_window():
    t, v, starts = burst([(exponential(1.0e-9, 1e-9), 24.0e9)])
    with pytest.raises(WaveformError, match="outside data"):
        startup_figures(t, v, starts - 0.7e-9)
