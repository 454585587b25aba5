import json
import re
import sys
import tomllib

import pytest
from conftest import ROOT

from sahwo.bandsearch import THRESHOLD_COUNT, THRESHOLD_HZ

sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402
import logic_curves  # noqa: E402


# FIGURES OF THE ICARUS BENCHES
def test_figures_read_once_each():
    text = "pass tt  something\nfailures = 3\nchecks = 41\n"
    assert logic.figures(text, ("failures", "checks")) == {"failures": 3, "checks": 41}


@pytest.mark.parametrize("text", [
    "",
    "checks = 41\n",
    "failures = 0\nfailures = 2\nchecks = 41\n",
    "failures = x\nchecks = 41\n",
    "failures = -1\nchecks = 41\n",
    "failures = 0 checks = 41\n",
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(logic.BenchError):
        logic.figures(text, ("failures", "checks"))


# CURVES INCLUDE
def curve(corner, settle=331.1e-6):
    return {
        "generated_by": "test", "corner": corner, "inductance_h": 266e-12, "c0_f": 134e-15,
        "fine": {"volts": [0.1, 0.6, 1.1], "farads": [0.0, 2.4e-15, 4.8e-15]},
        "coarse": {"volts": [0.1, 0.5, 1.1], "farads": [0.0, 10e-15, 30e-15]},
        "band_taps_v": [0.34 + 0.014 * code for code in range(32)],
        "bus_tau_s": 45e-6, "bus_settle_s": settle, "run": "test",
    }


def write_curves(folder, change=None, slowest="slow"):
    for corner in logic_curves.CORNERS:
        data = curve(corner, settle=331.1e-6 if corner == slowest else 100e-6)
        if change:
            change(corner, data)
        (folder / f"{corner}.json").write_text(json.dumps(data))
    return folder


def test_corners_are_the_signoff_corners():
    limits = tomllib.loads((ROOT / "signoff" / "sahwo.limits.toml").read_text())
    assert logic_curves.CORNERS == tuple(corner["name"] for corner in limits["corner"])


@pytest.mark.parametrize("slowest", ["slow", "fast_low", "tt"])
def test_include_holds_the_slowest_settle_in_cycles(tmp_path, slowest):
    text = logic_curves.render(write_curves(tmp_path, slowest=slowest))
    # 331.1 us is 13244 cycles of 25 ns, rounded up
    assert f"localparam int BUS_SETTLE_CYCLES = 13244;    // {slowest}" in text
    assert f'localparam string BUS_SETTLE_CORNER = "{slowest}";' in text
    assert "band_tap[31] = 7.740000000e-01;" in text
    assert text.count("fine_points = 3;") == 5
    assert 'return "fast_low";' in text and "localparam int CORNERS = 5;" in text


def test_include_rounds_up(tmp_path):
    write_curves(tmp_path, lambda corner, data: data.update(bus_settle_s=100.01e-6))
    assert "BUS_SETTLE_CYCLES = 4001;" in logic_curves.render(tmp_path)


def test_include_carries_the_search_constants(tmp_path):
    text = logic_curves.render(write_curves(tmp_path))
    assert f"localparam real F_THRESHOLD = {THRESHOLD_HZ:.9e};" in text
    assert f"localparam int THRESHOLD_COUNT = {THRESHOLD_COUNT};" in text
    assert "localparam int COUNT_WRAP = 8192;" in text
    count_hz = float(re.search(r"localparam real COUNT_HZ = (\S+);", text).group(1))
    assert count_hz == pytest.approx(64 / 13.6e-6, rel=1e-12)


@pytest.mark.parametrize("change", [
    lambda corner, data: data.pop("bus_settle_s") if corner == "fast" else None,
    lambda corner, data: data.update(corner="tt"),
    lambda corner, data: data["fine"].update(volts=[0.1, 1.1, 0.6]),
    lambda corner, data: data["coarse"].update(farads=[0.0, 1e-15]),
    lambda corner, data: data.update(band_taps_v=data["band_taps_v"][:31]),
    lambda corner, data: data.update(bus_tau_s=float("nan")),
], ids=["missing key", "wrong corner", "falling volts", "short table", "31 taps", "nan"])
def test_include_refuses_bad_curves(tmp_path, change):
    write_curves(tmp_path, change)
    with pytest.raises(ValueError):
        logic_curves.render(tmp_path)


@pytest.mark.parametrize("corner", ["slow", "slow_high"])
def test_include_refuses_missing_file(tmp_path, corner):
    write_curves(tmp_path)
    (tmp_path / f"{corner}.json").unlink()
    with pytest.raises(OSError):
        logic_curves.render(tmp_path)
