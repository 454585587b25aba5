import numpy as np
import pytest
from conftest import time_grid

from sahwo import WaveformError, crossings, frequency, load

AMPLITUDE = 0.3


def pair(freq, t, phase=0.4):
    positive = 0.6 + 0.5 * AMPLITUDE * np.sin(2 * np.pi * freq * t + phase)
    negative = 0.6 - 0.5 * AMPLITUDE * np.sin(2 * np.pi * freq * t + phase)
    return positive, negative


@pytest.mark.parametrize("jitter", [False, True])
@pytest.mark.parametrize("freq", [23.9e9, 24.4e9])
def test_frequency_of_sine(freq, jitter):
    t = time_grid(2.2e-9, jitter=jitter)
    positive, negative = pair(freq, t)
    assert abs(frequency(t, positive - negative, 0.1e-9, 2.1e-9) - freq) < 50e3

    # Sign-blind, so a swapped pair reads the same
    assert abs(frequency(t, negative - positive, 0.1e-9, 2.1e-9) - freq) < 50e3


def test_crossing_times():
    freq, phase = 24.1e9, 0.4
    t = time_grid(1e-9)
    v = np.sin(2 * np.pi * freq * t + phase)
    rising = crossings(t, v)
    falling = crossings(t, v, rising=False)
    expected = (np.arange(1, rising.size + 1) - phase / (2 * np.pi)) / freq
    assert np.max(np.abs(rising - expected)) < 10e-15
    assert np.max(np.abs(falling - (expected - 0.5 / freq))) < 10e-15


def test_from_file(tmp_path):
    t = time_grid(2e-9)
    positive, negative = pair(24.25e9, t)
    rows = "".join(f" {a:.15e} {b:.15e} {c:.15e}\n" for a, b, c in zip(t, positive, negative))
    (tmp_path / "run.txt").write_text(" time v(lop) v(lon)\n" + rows)
    waves = load(tmp_path / "run.txt")
    assert frequency(waves["time"], waves["v(lop)"] - waves["v(lon)"], 0, 2e-9) == pytest.approx(24.25e9, abs=50e3)


@pytest.mark.parametrize("start, stop, message", [
    (-0.1e-9, 1e-9, "outside data"),
    (0.5e-9, 2.5e-9, "outside data"),
    (1e-9, 1e-9, "empty window"),
    (0.5e-9, 0.6e-9, "full periods"),
])
def test_bad_window(start, stop, message):
    t = time_grid(2e-9)
    with pytest.raises(WaveformError, match=message):
        frequency(t, np.sin(2 * np.pi * 24e9 * t), start, stop)


def test_no_crossing():
    t = time_grid(2e-9)
    with pytest.raises(WaveformError, match="never crosses"):
        frequency(t, 0.2 + 0.1 * np.sin(2 * np.pi * 24e9 * t), 0, 2e-9)
