import json
import math
import shutil
import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
import model_fit  # noqa: E402
from sahwo import WaveformError  # noqa: E402

TAPS = list(np.round(0.34 + 0.0138 * np.arange(32), 6))
L_TANK = 148e-12
C0 = 260e-15


def fine_truth(volts):
    return 9e-15 * (np.asarray(volts) - 0.1)


def coarse_truth(volts):
    # Unequal slopes on each side of tap 16 with corners on the wide fit points, so linear tables are exact
    volts = np.asarray(volts, dtype=float)
    return np.interp(volts, model_fit.wide_volts(TAPS), [0, 9e-15, 20e-15, 32e-15, 50e-15])


def truth(vtune, coarse):
    return model_fit.frequency_of(C0 + fine_truth(vtune) + coarse_truth(coarse), L_TANK)


def points():
    wide = {v: float(truth(v, v)) for v in model_fit.wide_volts(TAPS)}
    fine = {v: float(truth(v, TAPS[8])) for v in model_fit.FINE_VOLTS}
    return wide, fine


# NETLIST
LINE = """.subckt sahwo_line VDD VSS P0 N0
.param lsec = 4.57p              ; per conductor
""" + "".join(f"LP{k} a b {{lsec}}\nLN{k} c d {{lsec}}\n" for k in range(20)) + ".ends sahwo_line\n"


def test_line_inductance_is_both_conductors():
    assert model_fit.line_inductance(LINE) == pytest.approx(182.8e-12, rel=1e-9)
    assert model_fit.tank_inductance(182.8e-12) == pytest.approx(8 * 182.8e-12 / math.pi ** 2)


@pytest.mark.parametrize("text, message", [
    (LINE.replace("sahwo_line", "other_line"), "no subcircuit sahwo_line"),
    (LINE.replace(".param lsec = 4.57p", ".param lseg = 4.57p"), "no lsec parameter"),
    (LINE.replace("LN19 c d {lsec}\n", ""), "39 series inductors"),
])
def test_line_inductance_garbled(text, message):
    with pytest.raises(WaveformError, match=message):
        model_fit.line_inductance(text)


# FIT
def test_fit_reproduces_a_known_tank():
    wide, fine = points()
    curves = model_fit.fit(wide, fine, TAPS, L_TANK)
    assert curves["c0_f"] == pytest.approx(C0, rel=1e-9)
    assert curves["coarse"]["farads"][0] == 0
    for volts in (0.2, 0.6, 1.0):
        assert model_fit.model_frequency(curves, volts, volts) == pytest.approx(truth(volts, volts), rel=1e-9)
        for code in (0, 16, 31):
            assert model_fit.model_frequency(curves, volts, TAPS[code]) == pytest.approx(
                truth(volts, TAPS[code]), rel=1e-9)


def test_fit_tells_fine_from_coarse():
    # A fine range at code 16 must not move code 0, so a fit that swapped the curves would miss it by far
    wide, fine = points()
    curves = model_fit.fit(wide, fine, TAPS, L_TANK)
    step = model_fit.model_frequency(curves, 0.6, TAPS[0]) - model_fit.model_frequency(curves, 0.6, TAPS[16])
    assert step == pytest.approx(truth(0.6, TAPS[0]) - truth(0.6, TAPS[16]), rel=1e-6)
    assert step > 400e6


def test_fit_needs_every_point():
    wide, fine = points()
    del fine[0.4]
    with pytest.raises(WaveformError, match="fine fit points"):
        model_fit.fit(wide, fine, TAPS, L_TANK)


# FIT POINTS AGAINST COMPARED POINTS
def test_fit_and_compared_points_are_disjoint():
    knots = model_fit.wide_volts(TAPS)
    compared = model_fit.compared_coarse_volts(TAPS)
    assert len(knots) == model_fit.COARSE_POINTS
    assert knots == pytest.approx((0.1, 0.27, TAPS[8], TAPS[24], 1.1), abs=1e-6)
    assert model_fit.ladder_codes(TAPS) == (8, 24)
    assert not set(model_fit.ladder_codes(TAPS)) & set(model_fit.COMPARE_CODES)
    assert not set(model_fit.fine_volts(TAPS)) & set(model_fit.COMPARE_VOLTS)
    for grid, points in ((knots, compared), (model_fit.FINE_VOLTS, model_fit.COMPARE_VOLTS)):
        for volts in points:
            below = max(v for v in grid if v < volts)
            above = min(v for v in grid if v > volts)
            assert min(volts - below, above - volts) >= model_fit.KNOT_CLEARANCE


@pytest.mark.parametrize("knots, compared, message", [
    ((0.1, 0.3, 0.605, 1.1), (0.2, 0.6), "5 mV from a fit knot"),
    ((0.1, 0.3, 0.5), (0.2, 0.6), "0.600 V is 100 mV"),
    ((0.1, 0.5, 0.3, 1.1), (0.2,), "do not rise"),
])
def test_knots_next_to_a_compared_point_fail(knots, compared, message):
    with pytest.raises(WaveformError, match=message):
        model_fit.check_knots(knots, compared)


@pytest.mark.parametrize("code, moved", [(24, (8, 23)), (8, (7, 24)), (7, (8, 24))])
def test_ladder_knot_moves_off_a_compared_voltage(code, moved):
    # Taps shifted so that one of them lands 2 mV above VTUNE 0.6 V
    taps = [v - TAPS[code] + 0.602 for v in TAPS]
    assert model_fit.ladder_codes(taps) == moved
    model_fit.check_knots(model_fit.wide_volts(taps), model_fit.compared_coarse_volts(taps))


def test_ladder_knot_that_cannot_clear_fails(monkeypatch):
    monkeypatch.setattr(model_fit, "KNOT_CLEARANCE", 0.2)
    with pytest.raises(WaveformError, match="no tap of codes 1 to 15"):
        model_fit.ladder_codes(TAPS)


def test_fit_moves_the_fine_points_with_the_knot():
    taps = [v - TAPS[8] + 0.602 for v in TAPS]
    wide = {v: float(truth(v, v)) for v in model_fit.wide_volts(taps)}
    fine = {v: float(truth(v, taps[7])) for v in model_fit.FINE_VOLTS}
    assert model_fit.fit(wide, fine, taps, L_TANK)["fit_code"] == 7


@pytest.mark.parametrize("bad", [math.nan, -24e9, 0.0])
def test_fit_refuses_bad_frequencies(bad):
    wide, fine = points()
    wide[0.1] = bad
    with pytest.raises(WaveformError):
        model_fit.fit(wide, fine, TAPS, L_TANK)


def test_fit_refuses_a_rising_frequency():
    wide, fine = points()
    fine[1.1], fine[0.8] = fine[0.8], fine[1.1]
    with pytest.raises(WaveformError, match="does not rise"):
        model_fit.fit(wide, fine, TAPS, L_TANK)


@pytest.mark.parametrize("taps, message", [
    (TAPS[:31], "32 finite band taps"),
    (TAPS[:16] + TAPS[16:][::-1], "rise with the code"),
    ([v - 0.3 for v in TAPS], "leave"),
])
def test_taps_garbled(taps, message):
    with pytest.raises(WaveformError, match=message):
        model_fit.check_taps(taps)


# SETTLE WAIT OF THE LOGIC
def test_settle_margin_known_answer():
    # 18000 cycles at 40 MHz plus 50 ppm last 449.978 us
    assert model_fit.settle_margin_s(18000, 428.1e-6) == pytest.approx(21.878e-6, abs=2e-9)
    assert model_fit.settle_margin_s(18000, 460.0e-6) == pytest.approx(-10.022e-6, abs=2e-9)
    assert model_fit.settle_margin_s(9000, 0.0) == pytest.approx(224.989e-6, abs=2e-9)


@pytest.mark.parametrize("cycles, settle", [(0, 100e-6), (-5, 100e-6), (18000, math.nan), (18000, -1e-6)])
def test_settle_margin_refuses_bad_input(cycles, settle):
    with pytest.raises(ValueError):
        model_fit.settle_margin_s(cycles, settle)


# SETTLING
def test_settle_time_known_answer():
    wide, fine = points()
    curves = model_fit.fit(wide, fine, TAPS, L_TANK)
    tau = 30e-6
    final = model_fit.model_frequency(curves, 1.1, TAPS[0])
    # The frequency is monotonic in the bus, so bisect for the bus voltage 1 MHz away from the end
    low, high = TAPS[0], 1.1
    for _ in range(80):
        middle = (low + high) / 2
        if abs(model_fit.model_frequency(curves, 1.1, middle) - final) > 1e6:
            high = middle
        else:
            low = middle
    expected = tau * math.log((1.1 - TAPS[0]) / (low - TAPS[0]))
    assert model_fit.settle_time(curves, tau) == pytest.approx(expected, abs=2e-3 * tau)
    assert 5 * tau < expected < 9 * tau


def exponential(tau, start, end, stop=400e-6, step_time=1e-6):
    time = np.linspace(0, stop, 2001)
    bus = np.where(time <= step_time, start, end + (start - end) * np.exp(-(time - step_time) / tau))
    return time, bus


@pytest.mark.parametrize("start, end", [(0.766, 0.340), (0.340, 0.766)])
def test_bus_time_constant_both_directions(start, end):
    time, bus = exponential(36e-6, start, end)
    assert model_fit.bus_time_constant(time, bus, 1e-6) == pytest.approx(36e-6, rel=1e-3)


def test_bus_time_constant_without_a_step():
    time, bus = exponential(36e-6, 0.5, 0.5)
    with pytest.raises(WaveformError, match="no step"):
        model_fit.bus_time_constant(time, bus, 1e-6)


def test_bus_time_constant_run_too_short():
    time, bus = exponential(36e-6, 0.766, 0.340, stop=60e-6)
    with pytest.raises(WaveformError, match="time constants after the step"):
        model_fit.bus_time_constant(time, bus, 1e-6)


def test_bus_time_constant_not_single_pole():
    time, bus = exponential(36e-6, 0.766, 0.340)
    bus = bus + 0.05 * np.sin(2 * np.pi * time / 50e-6) * (time > 1e-6)
    with pytest.raises(WaveformError, match="single-pole"):
        model_fit.bus_time_constant(time, bus, 1e-6)


# COMMITTED CURVES
def test_worst_error_picks_the_largest_either_order():
    transistor = {"a": 24.0e9, "b": 24.0e9}
    assert model_fit.worst_error({"a": 24.024e9, "b": 23.988e9}, transistor) == (pytest.approx(0.1), "a")
    assert model_fit.worst_error({"a": 23.988e9, "b": 24.024e9}, transistor) == (pytest.approx(0.1), "b")
    # Low by 0.2 % beats high by 0.1 %: the sign does not matter
    assert model_fit.worst_error({"a": 24.024e9, "b": 23.952e9}, transistor) == (pytest.approx(0.2), "b")


@pytest.mark.parametrize("model_hz, transistor_hz", [
    ({"a": 24e9}, {"a": 24e9, "b": 24e9}),
    ({"a": 24e9, "c": 24e9}, {"a": 24e9, "b": 24e9}),
    ({}, {}),
    ({"a": math.nan}, {"a": 24e9}),
    ({"a": 24e9}, {"a": 0.0}),
])
def test_worst_error_garbled(model_hz, transistor_hz):
    with pytest.raises(WaveformError):
        model_fit.worst_error(model_hz, transistor_hz)


def test_read_curves(tmp_path):
    (tmp_path / "slow.json").write_text(json.dumps({"generated_by": "x", "corner": "slow", "c0_f": 2.7e-13}))
    assert model_fit.read_curves(tmp_path, "slow")["c0_f"] == 2.7e-13


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("{", "slow.json"),
    (json.dumps({"generated_by": "x", "corner": "tt"}), "not the generated curve file"),
    (json.dumps({"corner": "slow"}), "not the generated curve file"),
    ("[]", "not the generated curve file"),
])
def test_read_curves_missing_or_garbled(tmp_path, text, message):
    if text is not None:
        (tmp_path / "slow.json").write_text(text)
    with pytest.raises(WaveformError, match=message):
        model_fit.read_curves(tmp_path, "slow")


def test_model_card_refuses_a_table_of_the_wrong_size():
    wide, fine = points()
    curves = model_fit.fit(wide, fine, TAPS, L_TANK)
    curves["bus_tau_s"] = 30e-6
    assert "fine_v3=1.1" in model_fit.model_card("vco", curves)
    curves["fine"] = {"volts": [0.1, 0.3, 0.5, 0.8, 1.1], "farads": [0, 1e-15, 2e-15, 3e-15, 4e-15]}
    with pytest.raises(WaveformError, match="takes 4 fine points"):
        model_fit.model_card("vco", curves)


# BENCH FILES
def test_read_taps(tmp_path):
    path = tmp_path / "taps.txt"
    path.write_text("".join(f"tap {code} {v}\n" for code, v in enumerate(TAPS)) + "bus 0.56\n")
    taps, bus = model.read_taps(path)
    assert taps == TAPS and bus == 0.56


@pytest.mark.parametrize("text, message", [
    ("".join(f"tap {code} {v}\n" for code, v in enumerate(TAPS[:31])) + "bus 0.56\n", "31 taps"),
    ("tap 0 0.34 V\n", "unexpected line"),
    ("", "0 taps"),
])
def test_read_taps_garbled(tmp_path, text, message):
    path = tmp_path / "taps.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        model.read_taps(path)


def test_read_taps_missing(tmp_path):
    with pytest.raises(WaveformError, match="not written"):
        model.read_taps(tmp_path / "taps.txt")


# THE VERILOG-A MODEL ITSELF
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not (shutil.which("openvaf") and shutil.which("ngspice")):
        pytest.fail("openvaf and ngspice are needed to test the model")
    return model.compile_model(tmp_path_factory.mktemp("osdi"))


def test_model_tank_frequency(osdi, tmp_path):
    wide, fine = points()
    curves = model_fit.fit(wide, fine, TAPS, L_TANK)
    curves["bus_tau_s"] = 30e-6
    compare = [("wide", 1, 0, 0.6), ("code00", 0, 0, 1.0), ("code31", 0, 31, 0.2), ("code16", 0, 16, 0.05),
               ("wide_high", 1, 0, 1.15)]
    model.ngspice(tmp_path, "model.sp", model.model_deck(osdi, model_fit.model_card("vco", curves), compare))
    for name, wide_range, code, volts in compare:
        # Both tables are flat beyond their ends
        held = min(max(volts, 0.1), 1.1)
        expected = truth(held, held if wide_range else TAPS[code])
        measured = model.point_frequency(tmp_path, f"model_{name}", "v(p)", "v(n)")
        assert measured == pytest.approx(expected, rel=2e-4), name


# BAND SEARCH
@pytest.mark.parametrize("crossing", [0, 1, 16, 17, 30, 31])
def test_searched_code_finds_the_first_code_at_or_below(crossing):
    top = 24.5e9 - 30e6 * (np.arange(32) - crossing) - 24.5e9 + model_fit.THRESHOLD_HZ - 1e3
    assert top[crossing] <= model_fit.THRESHOLD_HZ < (top[crossing - 1] if crossing else math.inf)
    assert model_fit.searched_code(top) == min(crossing, 31)


def test_searched_code_when_no_code_reaches():
    assert model_fit.searched_code(np.full(32, 24.2e9)) == 31
    assert model_fit.searched_code(np.full(32, 23.5e9)) == 0


def test_searched_code_garbled():
    with pytest.raises(WaveformError):
        model_fit.searched_code([24e9] * 31)
