import numpy as np
import pytest
from conftest import time_grid

from sahwo import WaveformError, cycle_peaks, swing_pp


def test_cycle_peaks_follow_envelope():
    t = time_grid(2e-9)
    envelope = 0.4 + 0.2 * t / t[-1]
    centres, swing = cycle_peaks(t, envelope * np.sin(2 * np.pi * 24e9 * t + 1.0))
    assert centres.size == pytest.approx(47, abs=1)
    assert np.all(np.diff(centres) == pytest.approx(1 / 24e9, rel=1e-3))
    assert np.allclose(swing, 2 * (0.4 + 0.2 * centres / t[-1]), rtol=2e-3)


def test_swing_of_sine():
    t = time_grid(2e-9, seed=3)
    assert swing_pp(t, 0.3 * np.sin(2 * np.pi * 23.9e9 * t), 0.2e-9, 1.8e-9) == pytest.approx(0.6, rel=2e-3)


def test_swing_needs_cycles():
    t = time_grid(2e-9)
    with pytest.raises(WaveformError, match="cycles"):
        swing_pp(t, np.sin(2 * np.pi * 24e9 * t), 0.5e-9, 0.65e-9)
    with pytest.raises(WaveformError, match="0 cycles"):
        swing_pp(t, np.full(t.size, 0.3), 0, 2e-9)
