import math
import re
from dataclasses import dataclass, field
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "rtl" / "sahwo_bandcal.sv"

# COUNTER OF THE BAND CALIBRATION
CLK_REF_HZ = 40e6
CLK_REF_PPM = 50
LO_DIVIDE = 64
GATE_CYCLES = 544                               # 13.6 us
GATE_S = GATE_CYCLES / CLK_REF_HZ
COUNT_HZ = LO_DIVIDE / GATE_S                   # 4.706 MHz a count
COUNT_BITS = 13
TARGET_HZ = 24.00e9
LOW_COUNT = 2550                                # half the count expected near 24 GHz
RECOUNT_MARGIN_HZ = COUNT_HZ                    # two counts of one frequency differ by one count

# The search's threshold is typed here only. The RTL, the logic testbench and the documents carry
# copies, which tests/test_bandsearch.py holds to this value.
THRESHOLD_HZ = 23.994e9                         # 24.00 GHz less one count and 50 ppm, rounded down to the MHz

CODES = 32
BITS = (16, 8, 4, 2, 1)


class BandSearchError(ValueError):
    pass


def count(frequency_hz):
    return math.floor(frequency_hz / COUNT_HZ)


THRESHOLD_COUNT = count(THRESHOLD_HZ)


# RTL PARAMETERS
def rtl_parameter(text, name):
    """Value of `parameter int NAME = N` or `localparam int NAME = N` in the RTL text.

    A missing, repeated or non-decimal value fails.
    """
    found = re.findall(rf"^\s*(?:parameter|localparam)\s+int\s+{re.escape(name)}\s*=\s*([^,;)\s]*)\s*[,;)]",
                       re.sub(r"//.*", "", text), flags=re.M)
    if len(found) != 1:
        raise BandSearchError(f"{len(found)} declarations of parameter {name} in the RTL, one expected")
    if not re.fullmatch(r"\d[\d_]*", found[0]):
        raise BandSearchError(f"parameter {name} = {found[0]!r} is not a decimal integer")
    return int(found[0].replace("_", ""))


def read_rtl_parameter(name, path=RTL):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BandSearchError(f"cannot read the RTL: {error}") from None
    return rtl_parameter(text, name)


def settle_wait_s(cycles):
    """The logic's settle wait in seconds with CLK_REF at the fast end of its tolerance."""
    if cycles <= 0:
        raise BandSearchError(f"settle wait of {cycles} cycles")
    return cycles / (CLK_REF_HZ * (1 + CLK_REF_PPM * 1e-6))


@dataclass
class BandSearch:
    code: int
    probes: list = field(default_factory=list)  # (code, Hz) in the order probed
    recount_hz: float = math.nan

    def summary(self):
        steps = ", ".join(f"code {code} {hertz / 1e9:.4f} GHz" for code, hertz in self.probes)
        return f"probes {steps or 'none'}; code {self.code}, recount {self.recount_hz / 1e9:.4f} GHz"

    def figures(self):
        figures = {"band_code": self.code}
        for index, (code, hertz) in enumerate(self.probes, 1):
            figures[f"probe_{index}_code"] = code
            figures[f"probe_{index}_ghz"] = hertz / 1e9

        # Short probe against the full recount where both sit on the searched code
        same = [hertz for code, hertz in self.probes if code == self.code]
        if same and math.isfinite(self.recount_hz):
            figures["probe_offset_mhz"] = (same[0] - self.recount_hz) / 1e6
        return figures


def _checked(code, hertz, found):
    if hertz is None or not math.isfinite(hertz):
        raise BandSearchError(f"no frequency at code {code}; {found.summary()}")
    if count(hertz) < LOW_COUNT:
        raise BandSearchError(f"count {count(hertz)} at code {code} ({hertz / 1e9:.4f} GHz) is below "
                              f"{LOW_COUNT}; {found.summary()}")
    return float(hertz)


def _check_falling(found, points):
    # Every code that was simulated must sit below the frequency of every lower code.
    by_code = {}
    for code, hertz in points:
        by_code.setdefault(code, []).append(hertz)
    codes = sorted(by_code)
    for lower, upper in zip(codes, codes[1:]):
        if min(by_code[lower]) <= max(by_code[upper]):
            raise BandSearchError(f"frequency does not fall from code {lower} to code {upper}; {found.summary()}")


def search(probe, recount):
    """Band code from probe(code) and recount(code), both in Hz at VTUNE 1.1 V in the fine range."""
    found = BandSearch(code=0)
    for bit in BITS:
        code = found.code + bit - 1
        hertz = _checked(code, probe(code), found)
        found.probes.append((code, hertz))
        _check_falling(found, found.probes)
        if hertz > THRESHOLD_HZ:
            found.code += bit

    # END CASES
    if found.code == 0:
        raise BandSearchError(f"search ends on code 0, no code above {THRESHOLD_HZ / 1e9:.3f} GHz; {found.summary()}")
    # The final code's probe already read at or below the threshold unless the search ran up to code 31,
    # so its recount may read up to one count above it, as in the logic. Code 31 is held to the threshold.
    found.recount_hz = _checked(found.code, recount(found.code), found)
    below_seen = any(hertz <= THRESHOLD_HZ for _, hertz in found.probes)
    if found.recount_hz > THRESHOLD_HZ + (RECOUNT_MARGIN_HZ if below_seen else 0.0):
        where = "code 31 is still" if found.code == CODES - 1 else f"the recount at code {found.code} is"
        raise BandSearchError(f"{where} above {THRESHOLD_HZ / 1e9:.3f} GHz; {found.summary()}")

    # Same-code probe and recount differ by their windows only, so they are not compared.
    _check_falling(found, found.probes + [(found.code, found.recount_hz)])
    return found
