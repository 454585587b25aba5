import json
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from sahwo import WaveformError
from sahwo.bandsearch import THRESHOLD_HZ, settle_wait_s

# COMPARED AND FITTED POINTS
# The fit's knots lie between the compared points, so that model_agreement reads the model's own error.
COMPARE_VOLTS = (0.2, 0.6, 1.0)            # VTUNE, both ranges
COMPARE_CODES = (0, 16, 31)
FINE_VOLTS = (0.1, 0.4, 0.8, 1.1)          # fine-range fit points, VTUNE
LADDER_CODES = (8, 24)                     # wide fit points on these taps; the fine points at the first
KNOT_CLEARANCE = 0.01                      # V, least distance of a knot from a compared voltage
VTUNE_RANGE = (0.1, 1.1)
FINE_POINTS = len(FINE_VOLTS)
COARSE_POINTS = 5

# MODEL
TANK_Q = 15                                # the line's section Q at 24 GHz
OVERDRIVE = 2                              # negative conductance over the tank's loss
V_SAT = 0.3                                # tanh knee, V differential
SETTLE_HZ = 1e6
TAPS = 32


# NETLIST
def line_inductance(netlist_text):
    """Differential inductance of the whole line from the lsec parameter of sahwo_line."""
    body = re.search(r"^\.subckt\s+sahwo_line\b(.*?)^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not body:
        raise WaveformError("no subcircuit sahwo_line in the netlist")
    match = re.search(r"^\.param\s+lsec\s*=\s*([0-9.]+(?:e[-+]?\d+)?)\s*([pnf]?)", body.group(1), flags=re.M | re.I)
    if not match:
        raise WaveformError("sahwo_line has no lsec parameter")
    scale = {"": 1.0, "p": 1e-12, "n": 1e-9, "f": 1e-15}[match.group(2).lower()]
    lsec = float(match.group(1)) * scale
    sections = len(re.findall(r"^L[PN]\d+\s", body.group(1), flags=re.M | re.I))
    if sections != 40:
        raise WaveformError(f"sahwo_line has {sections} series inductors, 40 expected")
    return sections * lsec


def tank_inductance(line_henry):
    # A shorted quarter-wave line looks like a parallel LC near its resonance, with L = 8 L_line / pi^2
    return 8 * line_henry / math.pi ** 2


# CURVES
def capacitance(freq_hz, inductance):
    freq = np.asarray(freq_hz, dtype=float)
    if np.any(~np.isfinite(freq)) or np.any(freq <= 0):
        raise WaveformError(f"frequencies must be positive and finite, got {freq}")
    return 1 / ((2 * np.pi * freq) ** 2 * inductance)


def frequency_of(capacitance_f, inductance):
    return 1 / (2 * np.pi * np.sqrt(inductance * np.asarray(capacitance_f, dtype=float)))


def interpolate(x, volts, farads):
    # Linear, clamped at the ends, as the model does
    return np.interp(x, volts, farads)


def check_taps(taps):
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,) or not np.all(np.isfinite(taps)):
        raise WaveformError(f"{TAPS} finite band taps expected, got {taps.size}")
    if np.any(np.diff(taps) <= 0):
        raise WaveformError("band taps must rise with the code")
    if taps[0] <= VTUNE_RANGE[0] or taps[-1] >= VTUNE_RANGE[1]:
        raise WaveformError(f"band taps {taps[0]:.3f} to {taps[-1]:.3f} V leave {VTUNE_RANGE} V")
    return taps


def compared_coarse_volts(taps):
    """Coarse-bus voltages of the compared points: VTUNE in the wide range, the taps in the fine range."""
    taps = check_taps(taps)
    return tuple(sorted({*COMPARE_VOLTS, *(float(taps[code]) for code in COMPARE_CODES)}))


def ladder_codes(taps):
    """Codes of the two wide points on the ladder, each the nearest to LADDER_CODES whose tap clears
    every compared voltage. The fine fit runs at the first."""
    taps = check_taps(taps)
    compared = compared_coarse_volts(taps)
    chosen = []
    for preferred, (low, high) in zip(LADDER_CODES, ((1, 15), (17, 30))):
        for code in sorted(range(low, high + 1), key=lambda code: (abs(code - preferred), code)):
            if min(abs(taps[code] - volts) for volts in compared) >= KNOT_CLEARANCE:
                chosen.append(code)
                break
        else:
            raise WaveformError(f"no tap of codes {low} to {high} clears the compared points by "
                                f"{KNOT_CLEARANCE * 1e3:.0f} mV")
    return tuple(chosen)


def wide_volts(taps):
    """Wide fit points and coarse knots: the ends, the taps of ladder_codes, and midway from 0.2 V to tap 0."""
    taps = check_taps(taps)
    knots = (VTUNE_RANGE[0], (COMPARE_VOLTS[0] + float(taps[COMPARE_CODES[0]])) / 2,
             *(float(taps[code]) for code in ladder_codes(taps)), VTUNE_RANGE[1])
    knots = tuple(sorted(round(v, 6) for v in knots))
    check_knots(knots, compared_coarse_volts(taps))
    return knots


def fine_volts(taps):
    check_knots(FINE_VOLTS, COMPARE_VOLTS)
    return FINE_VOLTS


def check_knots(knots, compared):
    """Every compared voltage lies strictly between two knots and clear of both."""
    knots = np.asarray(knots, dtype=float)
    if np.any(np.diff(knots) <= 0):
        raise WaveformError(f"knots {list(knots)} V do not rise")
    for volts in compared:
        gap = np.min(np.abs(knots - volts))
        if gap < KNOT_CLEARANCE or not knots[0] < volts < knots[-1]:
            raise WaveformError(f"compared point {volts:.3f} V is {gap * 1e3:.0f} mV from a fit knot "
                                f"({', '.join(f'{v:.3f}' for v in knots)} V)")


def fit(wide, fine, taps, inductance):
    """Curves from the wide points {VTUNE: Hz} and the fine points {VTUNE: Hz} at the first of ladder_codes.

    The gauge puts C_coarse at 0 at the lowest wide point and C_0 at the wide range's capacitance there.
    The fine points' tap is a wide point, so the fine curve needs no interpolation of the coarse one.
    """
    taps = check_taps(taps)
    wide_v = np.array(wide_volts(taps))
    fine_v = np.array(fine_volts(taps))
    for name, points, volts in (("wide", wide, wide_v), ("fine", fine, fine_v)):
        given = np.array(sorted(points))
        if given.size != volts.size or np.any(np.abs(given - volts) > 1e-6):
            raise WaveformError(f"{name} fit points at {list(given)} V, expected {list(volts)} V")
    wide_c = capacitance([wide[v] for v in sorted(wide)], inductance)
    fine_c = capacitance([fine[v] for v in sorted(fine)], inductance)

    c0 = float(wide_c[0])
    coarse = wide_c - interpolate(wide_v, fine_v, fine_c) + fine_c[0] - wide_c[0]
    fit_code = ladder_codes(taps)[0]
    tap_fit = round(float(taps[fit_code]), 6)
    fine_curve = fine_c - c0 - coarse[list(wide_v).index(tap_fit)]
    for name, farads in (("fine", fine_curve), ("coarse", coarse)):
        if np.any(np.diff(farads) <= 0):
            raise WaveformError(f"C_{name} does not rise with its voltage: {farads}")
    if c0 + fine_curve.min() + coarse.min() <= 0:
        raise WaveformError("fitted capacitance is not positive")
    return {
        "fit_code": fit_code,
        "inductance_h": float(inductance),
        "c0_f": c0,
        "fine": {"volts": [float(v) for v in fine_v], "farads": [float(c) for c in fine_curve]},
        "coarse": {"volts": [float(v) for v in wide_v], "farads": [float(c) for c in coarse]},
        "band_taps_v": [float(v) for v in taps],
    }


def model_frequency(curves, vtune, coarse_v):
    c = (curves["c0_f"] + interpolate(vtune, curves["fine"]["volts"], curves["fine"]["farads"])
         + interpolate(coarse_v, curves["coarse"]["volts"], curves["coarse"]["farads"]))
    return frequency_of(c, curves["inductance_h"])


def settle_margin_s(cycles, bus_settle_s):
    """Time by which the logic's settle wait of cycles outlasts the bus settling."""
    if not (math.isfinite(bus_settle_s) and bus_settle_s >= 0):
        raise WaveformError(f"bus settling time {bus_settle_s!r}")
    return settle_wait_s(cycles) - bus_settle_s


def settle_time(curves, tau, start_v=VTUNE_RANGE[1], vtune=VTUNE_RANGE[1], within_hz=SETTLE_HZ):
    """Time for the frequency to come within within_hz of its end after the bus steps from start_v
    to the farthest band tap through its filter, with VTUNE held."""
    taps = np.asarray(curves["band_taps_v"])
    end_v = float(taps[np.argmax(np.abs(taps - start_v))])
    final = model_frequency(curves, vtune, end_v)
    time = np.linspace(0, 30 * tau, 30001)
    bus = end_v + (start_v - end_v) * np.exp(-time / tau)
    outside = np.flatnonzero(np.abs(model_frequency(curves, vtune, bus) - final) > within_hz)
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise WaveformError("frequency does not settle within 30 time constants")
    return float(time[outside[-1] + 1])


def searched_code(top_hz):
    """The band search's code: the smallest whose frequency at VTUNE 1.1 V is at or below the
    threshold, found one bit at a time from the most significant."""
    top = np.asarray(top_hz, dtype=float)
    if top.shape != (TAPS,) or not np.all(np.isfinite(top)):
        raise WaveformError(f"{TAPS} finite frequencies expected, got {top.size}")
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if top[code + bit - 1] > THRESHOLD_HZ:
            code += bit
    return code


# COMMITTED CURVES
def read_curves(folder, corner):
    path = Path(folder) / f"{corner}.json"
    if not path.is_file():
        raise WaveformError(f"{path} is missing; run `make model-curves`")
    try:
        curves = json.loads(path.read_text())
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if not isinstance(curves, dict) or curves.get("corner") != corner or "generated_by" not in curves:
        raise WaveformError(f"{path} is not the generated curve file of {corner}")
    return curves


def worst_error(model_hz, transistor_hz):
    """Largest |f_model / f_transistor - 1| in %, and the point where it lies."""
    if not transistor_hz or set(model_hz) != set(transistor_hz):
        raise WaveformError(f"model points {sorted(model_hz)} against transistor points {sorted(transistor_hz)}")
    errors = {}
    for name, reference in transistor_hz.items():
        values = np.array([model_hz[name], reference], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise WaveformError(f"{name}: frequencies must be positive and finite, got {values}")
        errors[name] = abs(values[0] / values[1] - 1) * 100
    worst = max(errors, key=errors.get)
    return float(errors[worst]), worst


# COARSE-BUS TIME CONSTANT
def bus_time_constant(time, bus, step_time):
    """Time constant of a single-pole settling of the bus after a step at step_time."""
    time = np.asarray(time, dtype=float)
    bus = np.asarray(bus, dtype=float)
    after = time > step_time
    if time.size < 16 or np.count_nonzero(after) < 16:
        raise WaveformError("too few points after the bus step")
    t, v = time[after] - step_time, bus[after]
    start, end = float(bus[time <= step_time][-1]) if np.any(time <= step_time) else v[0], float(v[-1])
    swing = end - start
    if abs(swing) < 1e-3:
        raise WaveformError(f"the bus moved by {swing * 1e3:.3g} mV, no step to fit")

    # Start from the 1/e crossing, then fit the whole settling
    crossed = np.flatnonzero(np.abs(v - end) <= abs(swing) / math.e)
    if crossed.size == 0:
        raise WaveformError("the bus never settles to 1/e of its step")
    guess = max(float(t[crossed[0]]), 1e-12)
    if guess > t[-1] / 3:
        raise WaveformError(f"run ends {t[-1] / guess:.2g} time constants after the step, at least 3 needed")

    def settling(x, final, initial, tau):
        return final + (initial - final) * np.exp(-x / tau)

    (final, initial, tau), _ = curve_fit(settling, t, v, p0=(end, start, guess), maxfev=4000)
    residual = np.max(np.abs(settling(t, final, initial, tau) - v))
    if not (tau > 0 and residual < 0.02 * abs(swing)):
        raise WaveformError(f"bus step is not a single-pole settling (residual {residual * 1e3:.3g} mV)")
    return float(tau)


# MODEL CARD
def model_card(name, curves):
    inductance = curves["inductance_h"]
    r_tank = TANK_Q * 2 * math.pi * 24e9 * inductance
    params = {"inductance": inductance, "c0": curves["c0_f"], "r_tank": r_tank,
              "g_neg": OVERDRIVE / r_tank, "v_sat": V_SAT, "bus_tau": curves["bus_tau_s"]}
    for table, size in (("fine", FINE_POINTS), ("coarse", COARSE_POINTS)):
        if not len(curves[table]["volts"]) == len(curves[table]["farads"]) == size:
            raise WaveformError(f"the model takes {size} {table} points, the curve has {len(curves[table]['volts'])}")
        for index, (volts, farads) in enumerate(zip(curves[table]["volts"], curves[table]["farads"])):
            params[f"{table}_v{index}"] = volts
            params[f"{table}_c{index}"] = farads
    for code, volts in enumerate(check_taps(curves["band_taps_v"])):
        params[f"tap{code}"] = volts
    lines = [f".model {name} sahwo_vco"]
    items = [f"{key}={value:.9g}" for key, value in params.items()]
    for first in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[first:first + 6]))
    return "\n".join(lines) + "\n"
