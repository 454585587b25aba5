import math
import re
from pathlib import Path

import pytest

from sahwo.bandsearch import (BITS, CLK_REF_PPM, COUNT_BITS, COUNT_HZ, GATE_CYCLES, LOW_COUNT, RTL, TARGET_HZ,
                              THRESHOLD_COUNT, THRESHOLD_HZ, BandSearchError, count, read_rtl_parameter, rtl_parameter,
                              search, settle_wait_s)

ROOT = Path(__file__).resolve().parents[1]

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


# ONE THRESHOLD
def test_threshold_count_is_the_count_of_the_threshold():
    assert THRESHOLD_COUNT == math.floor(THRESHOLD_HZ / COUNT_HZ)
    assert count((THRESHOLD_COUNT + 1) * COUNT_HZ) > THRESHOLD_COUNT >= count(THRESHOLD_HZ)


def test_rtl_parameters_match_the_search():
    assert read_rtl_parameter("COUNT_THRESHOLD") == THRESHOLD_COUNT
    assert read_rtl_parameter("GATE_CYCLES") == GATE_CYCLES
    assert read_rtl_parameter("COUNT_LOW") == LOW_COUNT
    assert read_rtl_parameter("COUNT_BITS") == COUNT_BITS


@pytest.mark.parametrize("path, pattern", [
    ("doc/sahwo_bandcal.md", r"^\| COUNT_THRESHOLD \| (?P<count>\d+) \|.*f_threshold (?P<ghz>\d+\.\d+) GHz"),
    ("doc/datasheet.md", r"smallest code whose frequency is at or below (?P<ghz>\d+\.\d+) GHz"),
    ("doc/design_review.rst", r"a threshold of (?P<ghz>\d+\.\d+) GHz"),
])
def test_documents_state_the_threshold(path, pattern):
    found = list(re.finditer(pattern, (ROOT / path).read_text(), flags=re.M))
    assert len(found) == 1, f"{path}: {len(found)} statements of the threshold"
    values = found[0].groupdict()
    assert float(values["ghz"]) * 1e9 == pytest.approx(THRESHOLD_HZ, abs=0.5e6)
    if "count" in values:
        assert int(values["count"]) == THRESHOLD_COUNT


def test_no_other_typed_copy():
    # The threshold in GHz, Hz or counts may be typed only in the two lines that the tests above hold
    pattern = re.compile(r"(?<![\d.])(5098|23\.99[0-9]*|2399[0-9]{2,})(?![\d])")
    allowed = {("sahwo/bandsearch.py", "THRESHOLD_HZ = "), ("rtl/sahwo_bandcal.sv", "parameter int COUNT_THRESHOLD")}
    sources = [*ROOT.glob("bench/*.py"), *ROOT.glob("bench/*.sv"), *ROOT.glob("sahwo/*.py"), *ROOT.glob("rtl/*"),
               *ROOT.glob("flow/*"), *ROOT.glob("model/*.va")]
    copies = []
    for path in sources:
        name = path.relative_to(ROOT).as_posix()
        for line in path.read_text().splitlines():
            if pattern.search(line) and not any(name == file and key in line for file, key in allowed):
                copies.append(f"{name}: {line.strip()}")
    assert not copies, copies


# RTL PARAMETERS
RTL_TEXT = """module m #(
  parameter int SETTLE_CYCLES   = 18_000,  // 450 us
  parameter int GATE_CYCLES     = 544,
  parameter logic [4:0] BAND_RESET = 5'd16
) ();
  localparam int COUNT_BITS = 13;
endmodule
"""


def test_rtl_parameter_known_answers():
    assert rtl_parameter(RTL_TEXT, "SETTLE_CYCLES") == 18000
    assert rtl_parameter(RTL_TEXT, "GATE_CYCLES") == 544
    assert rtl_parameter(RTL_TEXT, "COUNT_BITS") == 13


@pytest.mark.parametrize("text, message", [
    (RTL_TEXT.replace("SETTLE_CYCLES", "SETTLE_WAIT"), "0 declarations"),
    (RTL_TEXT.replace("18_000", "18k"), "not a decimal"),
    (RTL_TEXT.replace("18_000", "32'd18000"), "not a decimal"),
    (RTL_TEXT.replace("18_000", ""), "not a decimal"),
    (RTL_TEXT.replace("  // 450 us", "  // 450 us\n  parameter int SETTLE_CYCLES = 9000,"), "2 declarations"),
    (RTL_TEXT.replace("parameter int SETTLE", "// parameter int SETTLE"), "0 declarations"),
])
def test_rtl_parameter_missing_or_garbled(text, message):
    with pytest.raises(BandSearchError, match=message):
        rtl_parameter(text, "SETTLE_CYCLES")


def test_rtl_missing(tmp_path):
    with pytest.raises(BandSearchError, match="cannot read"):
        read_rtl_parameter("SETTLE_CYCLES", tmp_path / "sahwo_bandcal.sv")
    assert RTL.is_file()


def test_settle_wait_with_the_fast_reference():
    # 18000 cycles of 25 ns less 50 ppm
    assert settle_wait_s(18000) == pytest.approx(450e-6 / 1.00005, rel=1e-12)
    assert settle_wait_s(1) == pytest.approx(24.99875e-9, rel=1e-9)
    with pytest.raises(BandSearchError):
        settle_wait_s(0)
