import math

import numpy as np
import pytest

from sahwo import WaveformError, tuning_figures

VTUNE = np.round(np.arange(1, 12) * 0.1, 3)
F0, SLOPE = 23.8e9, 0.6e9  # Hz, Hz/V


def test_bent_curve_linearity():
    bend = 0.2e9  # Hz/V^2
    figures = tuning_figures(VTUNE, F0 + SLOPE * VTUNE + bend * VTUNE**2)

    # Over nine equally spaced points the fitted line leaves bend*(u^2 - mean u^2),
    # largest at the ends where u = +-0.4 V, so 0.01*bend*(16 - 20/3).
    deviation = 0.01 * bend * 28 / 3
    inner_span = SLOPE * 0.8 + bend * (1.0 - 0.04)
    assert figures["lin_err_pct"] == pytest.approx(100 * deviation / inner_span, rel=1e-9)
    assert figures["span_mhz"] == pytest.approx((SLOPE + 1.2 * bend) / 1e6, rel=1e-9)
    assert figures["gain_ratio"] == pytest.approx((SLOPE + 1.9 * bend) / (SLOPE + 0.5 * bend), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_straight_line(sign):
    figures = tuning_figures(VTUNE, F0 + sign * SLOPE * VTUNE)
    assert figures["lin_err_pct"] < 1e-6
    assert figures["gain_ratio"] == pytest.approx(1.0)
    assert figures["mono_gain_mhz_v"] == pytest.approx(600.0)
    assert figures["gain_max_mhz_v"] == pytest.approx(600.0)
    assert figures["gains_mhz_v"] == pytest.approx([sign * 600.0] * 10)
    assert figures["f_low_ghz"] == pytest.approx(23.8 + (0.06 if sign > 0 else -0.66))
    assert figures["span_ghz"] == pytest.approx(0.6)


def test_half_and_flat_step():
    freq = F0 + SLOPE * VTUNE
    freq[6:] -= 0.5 * SLOPE * 0.1  # 0.6 V to 0.7 V step has half the gain
    assert tuning_figures(VTUNE, freq)["gain_ratio"] == pytest.approx(2.0)

    freq[6:] -= 0.5 * SLOPE * 0.1
    figures = tuning_figures(VTUNE, freq)
    assert figures["gain_ratio"] == math.inf
    assert figures["mono_gain_mhz_v"] == pytest.approx(0.0, abs=1e-6)


def test_non_monotonic():
    freq = F0 + SLOPE * VTUNE
    freq[5] += 0.1e9  # fold back after 0.6 V
    figures = tuning_figures(VTUNE, freq)
    assert figures["gain_ratio"] == math.inf
    assert figures["mono_gain_mhz_v"] == pytest.approx(-400.0)
    assert figures["gain_max_mhz_v"] == pytest.approx(1600.0)


def test_point_order_does_not_matter():
    freq = F0 + SLOPE * VTUNE + 0.3e9 * VTUNE**2
    reference = tuning_figures(VTUNE, freq)
    shuffle = np.random.default_rng(5).permutation(VTUNE.size)
    assert tuning_figures(VTUNE[shuffle], freq[shuffle]) == reference
    assert tuning_figures(VTUNE[::-1], freq[::-1]) == reference
    assert tuning_figures(VTUNE + 0.0004, freq)["lin_err_pct"] == pytest.approx(reference["lin_err_pct"], rel=1e-2)


@pytest.mark.parametrize("change, message", [
    (lambda v, f: (v[:-1], f[:-1]), "needs 11 points"),
    (lambda v, f: (np.where(v == 0.5, 0.55, v), f), r"\['0.5'\] V missing"),
    (lambda v, f: (np.where(v == 0.5, 0.4, v), f), "duplicated vtune"),
    (lambda v, f: (v, np.where(v == 0.5, np.nan, f)), "NaN"),
    (lambda v, f: (np.where(v == 1.1, 1.2, v), f), r"\['1.1'\] V missing"),
])
def test_bad_curve(change, message):
    with pytest.raises(WaveformError, match=message):
        tuning_figures(*change(VTUNE.copy(), F0 + SLOPE * VTUNE))
