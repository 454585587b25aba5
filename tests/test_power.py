import numpy as np
import pytest
from conftest import time_grid

from sahwo import WaveformError, average_power


def test_constant_supply():
    t = time_grid(1e-9)
    supply = np.full(t.size, 1.2)
    assert average_power(t, supply, np.full(t.size, -10e-3), 0.1e-9, 0.9e-9) == pytest.approx(12e-3, rel=1e-12)


def test_pairs_add_in_any_order():
    # Core 12 mW. Buffer 1.8 mW from the means plus 0.1 mW from the in-phase ripple,
    # whole periods of 24 GHz over the window.
    t = time_grid(1e-9)
    ripple = np.sin(2 * np.pi * 24e9 * t)
    core = (np.full(t.size, 1.2), np.full(t.size, -10e-3))
    buffer = (0.9 + 0.1 * ripple, -2e-3 * (1 + ripple))
    assert average_power(t, *core, 0, 1e-9) == pytest.approx(12e-3, rel=1e-9)
    assert average_power(t, *buffer, 0, 1e-9) == pytest.approx(1.9e-3, rel=1e-4)

    forward = average_power(t, [core[0], buffer[0]], [core[1], buffer[1]], 0, 1e-9)
    backward = average_power(t, [buffer[0], core[0]], [buffer[1], core[1]], 0, 1e-9)
    for total in (forward, backward):
        assert total == pytest.approx(13.9e-3, rel=1e-5)
        assert total == pytest.approx(average_power(t, *core, 0, 1e-9) + average_power(t, *buffer, 0, 1e-9),
                                      rel=1e-12)


def test_ramp_over_partial_window():
    # Window edges fall between samples on an uneven grid
    t = time_grid(1e-9, seed=11)
    current = -20e-3 * t / 1e-9
    start, stop = 0.1234e-9, 0.8765e-9
    expected = 1.2 * 20e-3 * (start + stop) / 2 / 1e-9
    assert average_power(t, np.full(t.size, 1.2), current, start, stop) == pytest.approx(expected, rel=1e-9)


def test_charging_source_reads_negative():
    t = time_grid(1e-9)
    assert average_power(t, np.full(t.size, 1.2), np.full(t.size, 1e-3), 0, 1e-9) == pytest.approx(-1.2e-3)


def test_mismatched_inputs():
    t = time_grid(1e-9)
    with pytest.raises(WaveformError, match="do not match"):
        average_power(t, [np.ones(t.size)] * 2, [np.ones(t.size)], 0, 1e-9)
    with pytest.raises(WaveformError, match="outside data"):
        average_power(t, np.ones(t.size), np.ones(t.size), 0, 2e-9)
