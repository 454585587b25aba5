import math

import pytest

from sahwo.bandsearch import (BITS, CLK_REF_PPM, COUNT_HZ, LOW_COUNT, TARGET_HZ, THRESHOLD_COUNT, THRESHOLD_HZ,
                              BandSearchError, count, search)

STEP = 35e6  # Hz a code


def falling(first_below, step=STEP):
    """Curve whose smallest code at or below the threshold is first_below."""
    return lambda code: THRESHOLD_HZ + (first_below - code - 0.5) * step


def run(curve, recount=None):
    probed = []

    def probe(code):
        probed.append(code)
        return curve(code)

    return search(probe, recount or curve), probed


# COUNTER
def test_count_scale():
    assert COUNT_HZ == pytest.approx(4.70588e6, rel=1e-5)
    assert count(24.0e9) == 5100
    assert count(THRESHOLD_HZ) == THRESHOLD_COUNT
    assert count(THRESHOLD_HZ + COUNT_HZ) == THRESHOLD_COUNT + 1
    assert count(12.0e9) == LOW_COUNT

    # One count and the reference's tolerance fit inside the 6 MHz below 24 GHz
    worst = COUNT_HZ + CLK_REF_PPM * 1e-6 * TARGET_HZ
    assert 5.8e6 < worst < TARGET_HZ - THRESHOLD_HZ == pytest.approx(6e6)


# KNOWN ANSWERS
def test_probe_sequence():
    found, probed = run(falling(15))
    assert found.code == 15
    assert probed == [15, 7, 11, 13, 14]
    assert [code for code, _ in found.probes] == probed
    assert found.recount_hz == pytest.approx(THRESHOLD_HZ - 0.5 * STEP)


@pytest.mark.parametrize("first_below", range(1, 32))
def test_every_code(first_below):
    found, probed = run(falling(first_below))
    assert found.code == first_below
    assert len(probed) == len(BITS) and max(probed) <= 30
    assert found.recount_hz <= THRESHOLD_HZ


def test_exactly_at_threshold_counts_as_below():
    curve = lambda code: THRESHOLD_HZ + (20 - code) * STEP
    assert run(curve)[0].code == 20


def test_rising_curve_is_refused():
    # Frequency rising with the code is a swapped band bus, never a valid search.
    with pytest.raises(BandSearchError, match="does not fall"):
        run(lambda code: THRESHOLD_HZ + (code - 9.5) * STEP)


# SATURATED ENDS
def test_last_code_reaches():
    found, probed = run(falling(31))
    assert found.code == 31
    assert probed == [15, 23, 27, 29, 30]


def test_last_code_still_above():
    with pytest.raises(BandSearchError, match="code 31 is still above"):
        run(falling(40))


def test_first_code_already_below():
    with pytest.raises(BandSearchError, match="ends on code 0"):
        run(falling(0))
    with pytest.raises(BandSearchError, match="ends on code 0"):
        run(falling(-6))


# ERROR CASES
def test_low_count():
    curve = falling(12)
    with pytest.raises(BandSearchError, match=f"below {LOW_COUNT}"):
        run(lambda code: curve(code) / 2.1 if code == 11 else curve(code))


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_missing_frequency(value):
    curve = falling(12)
    with pytest.raises(BandSearchError, match="no frequency at code 13"):
        run(lambda code: value if code == 13 else curve(code))


def test_missing_recount():
    with pytest.raises(BandSearchError, match="no frequency at code 12"):
        run(falling(12), recount=lambda code: None)


def test_non_monotonic_probes():
    # Code 7 reads lower than code 15 although it lies above the threshold
    curve = falling(12)
    with pytest.raises(BandSearchError, match="does not fall from code 7 to code 15"):
        run(lambda code: THRESHOLD_HZ - 5 * STEP if code == 7 else curve(code))


def test_recount_within_one_count_passes():
    found, _ = run(falling(12), recount=lambda code: THRESHOLD_HZ + 0.9 * COUNT_HZ)
    assert found.code == 12


def test_recount_above_threshold():
    with pytest.raises(BandSearchError, match="recount at code 12 is above"):
        run(falling(12), recount=lambda code: THRESHOLD_HZ + 1.1 * COUNT_HZ)


def test_recount_below_higher_codes():
    # Probes 15, 7, 11, 13 and 12: a recount at 12 under the probe at 13 is a fold
    curve = falling(12)
    with pytest.raises(BandSearchError, match="does not fall from code 12 to code 13"):
        run(curve, recount=lambda code: curve(15) - 1e6)


def test_figures():
    found, _ = run(falling(15), recount=lambda code: falling(15)(code) - 1.5e6)
    figures = found.figures()
    assert figures["band_code"] == 15
    assert [figures[f"probe_{index}_code"] for index in range(1, 6)] == [15, 7, 11, 13, 14]
    assert figures["probe_1_ghz"] == pytest.approx((THRESHOLD_HZ - 0.5 * STEP) / 1e9)
    assert figures["probe_offset_mhz"] == pytest.approx(1.5)
