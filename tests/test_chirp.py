import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))
from chirp import chirp_curve  # noqa: E402
from sahwo import WaveformError, tuning_figures  # noqa: E402
from sahwo.tuning import GRID  # noqa: E402

HOLD, RAMP = 2e-9, 100e-9


def sweep(bend=0.0, stop=2 * HOLD + RAMP, step=0.25e-12):
    # Frequency falls 2.4 GHz/V with a known bend about 0.6 V
    time = np.arange(0, stop, step)
    vtune = np.interp(time, [0, HOLD, HOLD + RAMP, 2 * HOLD + RAMP], [0.1, 0.1, 1.1, 1.1])
    freq = 24.1e9 - 2.4e9 * (vtune - 0.6) + bend * (vtune - 0.6) ** 2
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum((freq[1:] + freq[:-1]) / 2 * np.diff(time))))
    return time, 0.6 * np.sin(phase), vtune


def truth(bend=0.0):
    return 24.1e9 - 2.4e9 * (GRID - 0.6) + bend * (GRID - 0.6) ** 2


def test_straight_chirp():
    curve = chirp_curve(*sweep(), GRID, 0.02)
    assert np.max(np.abs(curve - truth())) < 0.5e6
    assert tuning_figures(GRID, curve)["lin_err_pct"] < 0.05


def test_bent_chirp_known_linearity():
    # A parabola of 0.5 GHz/V^2 bends the curve by more than 1 % of its span
    curve = chirp_curve(*sweep(bend=0.5e9), GRID, 0.02)
    assert np.max(np.abs(curve - truth(0.5e9))) < 0.5e6
    expected = tuning_figures(GRID, truth(0.5e9))["lin_err_pct"]
    assert expected > 1.0
    assert tuning_figures(GRID, curve)["lin_err_pct"] == pytest.approx(expected, abs=0.02)


def test_rising_chirp_sign():
    time, signal, vtune = sweep()
    curve = chirp_curve(time, signal, 1.2 - vtune, GRID, 0.02)
    assert np.max(np.abs(curve - truth()[::-1])) < 0.5e6


def test_truncated_chirp_fails():
    time, signal, vtune = sweep()
    keep = time < HOLD + 0.7 * RAMP
    with pytest.raises(WaveformError, match="periods within"):
        chirp_curve(time[keep], signal[keep], vtune[keep], GRID, 0.02)


def test_flat_signal_fails():
    time, signal, vtune = sweep(stop=10e-9)
    with pytest.raises(WaveformError, match="never oscillates"):
        chirp_curve(time, np.zeros_like(time), vtune, GRID, 0.02)


@pytest.mark.parametrize("garble", ["nan", "short", "empty"])
def test_garbled_chirp_fails(garble):
    time, signal, vtune = sweep(stop=10e-9)
    if garble == "nan":
        signal[100] = np.nan
    elif garble == "short":
        vtune = vtune[:-1]
    else:
        time, signal, vtune = time[:0], signal[:0], vtune[:0]
    with pytest.raises(WaveformError):
        chirp_curve(time, signal, vtune, GRID, 0.02)
