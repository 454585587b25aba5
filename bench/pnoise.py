import math
import os
import re

import numpy as np

from sahwo import NetlistError, WaveformError, check_stop, differential, emit, frequency, load, read_subckt, swing_pp

BOLTZMANN = 1.380649e-23
OFFSET = 1e6                  # Hz
SETTLE = 1e-9
# Device totals only: MOS and rppd instances end in their model name, line resistors in rNAMEk.
TOTAL = re.compile(r"^onoise_(?:n\..*\.n(?:sg13_lv_[np]mos|r1)|r\..*\.r[a-z]+\d+)$")

folder = os.environ.get("SIGNOFF_DIR", ".")
kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15


def core_devices():
    """Pair, EN switch and tail instances, bias resistors and their count, of the core as simulated (drawn or not).

    The extracted core renumbers its devices, so they are told apart by their terminals.
    """
    path = os.path.join(folder, "cells.spice")
    try:
        _, body = read_subckt(path, "sahwo_core")
    except NetlistError as error:
        raise WaveformError(f"{error}: the simulated cells are needed to tell the core's devices apart") from None
    lines = [line.split() for line in body]
    active, passive = [], []
    for words in lines:
        name = words[0].lower()
        nets = [word.lower() for word in words[1:5]]
        if "sg13_lv_nmos" in words[1:7]:
            drain, gate, source = nets[:3]
            line_drain = drain.startswith(("p_", "n_"))
            if (line_drain and gate.startswith(("p_", "n_"))) or gate in ("eni", "vbn"):
                active.append(name)
        elif "rppd" in words[1:5]:
            passive.append(name)
    if not active or not passive:
        raise WaveformError(f"{path}: no pair or bias-resistor devices found in sahwo_core")
    return (tuple(f".xcore.{name}." for name in active), (".xline.",) + tuple(f".xcore.{name}." for name in passive),
            len(passive))


# One bias resistor for each side of each varactor group
ACTIVE, PASSIVE, GROUP_SIDES = core_devices()


def point(name):
    wave = load(os.path.join(folder, name))
    time = wave["time"]
    check_stop(time, folder)
    return wave, frequency(time, differential(wave, "v(lop)", "v(lon)"), SETTLE, time[-1])


def spectrum(name):
    data = load(os.path.join(folder, name), min_rows=1, scale="frequency")
    return data["frequency"], data["onoise_spectrum"] ** 2


# GAINS AND TANK AMPLITUDE
wide_low, f_wide_low = point("wide_0.55")
wide_high, f_wide_high = point("wide_0.65")
_, f_fine_low = point("fine_0.55")
_, f_fine_high = point("fine_0.65")
gain_wide = (f_wide_high - f_wide_low) / 0.1
gain_fine = (f_fine_high - f_fine_low) / 0.1
gain_coarse = gain_wide - gain_fine
carrier = 0.5 * (f_wide_low + f_wide_high)
time = wide_low["time"]
tank_peak = 0.5 * swing_pp(time, differential(wide_low, "v(xdut.p0)", "v(xdut.n0)"), SETTLE, time[-1])

# PASSIVE TANK FROM ITS NOISE PEAK
frequencies, density = spectrum("passive")
peak = int(np.argmax(density))
if peak in (0, density.size - 1):
    raise WaveformError(f"passive tank noise peaks at the sweep edge ({frequencies[peak] / 1e9:.2f} GHz)")
tank_resistance = density[peak] / (4 * BOLTZMANN * kelvin)
above = np.flatnonzero(density >= density[peak] / 2)
if above[0] == 0 or above[-1] == density.size - 1:
    raise WaveformError("passive tank half-power band runs past the sweep")
quality = frequencies[peak] / (frequencies[above[-1]] - frequencies[above[0]])

# NOISE FACTOR FROM EACH DEVICE'S SHARE AT THE OPERATING POINT
shares = {}
with open(os.path.join(folder, "devices")) as handle:
    for number, line in enumerate(handle, start=1):
        if not line.strip():
            continue
        name, separator, value = line.rpartition(" = ")
        if not separator:
            raise WaveformError(f"devices:{number}: unparsed line '{line.strip()}'")
        if TOTAL.match(name.strip()):
            shares[name.strip()] = float(value) ** 2
active = sum(value for name, value in shares.items() if any(key in name for key in ACTIVE))
passive = sum(value for name, value in shares.items() if any(key in name for key in PASSIVE))
if active <= 0 or passive <= 0:
    raise WaveformError(f"no device shares found for the noise factor ({len(shares)} vectors)")
noise_factor = 1 + active / passive

# LEESON AND FM TERMS
signal_power = tank_peak ** 2 / (2 * tank_resistance)
device_term = (2 * noise_factor * BOLTZMANN * kelvin / signal_power) * (carrier / (2 * quality * OFFSET)) ** 2
_, gate = spectrum("gate")
bias_term = gain_wide ** 2 * gate[0] / GROUP_SIDES / (2 * OFFSET ** 2)
_, coarse = spectrum("coarse")
coarse_term = gain_coarse ** 2 * coarse[0] / (2 * OFFSET ** 2)

# Each follower level only biases some of the groups, so its noise times the whole wide gain is a bound.
offsets = [spectrum(name)[1][0] for name in ("offset_b", "offset_m")]
ladder_term = sum(gain_wide ** 2 * density / (2 * OFFSET ** 2) for density in offsets)


def dbc(value):
    return 10 * math.log10(value)


emit({
    "pn_1mhz_dbc": dbc(device_term + bias_term + ladder_term + coarse_term),
    "pn_device_dbc": dbc(device_term),
    "pn_bias_dbc": dbc(bias_term),
    "pn_ladder_dbc": dbc(ladder_term),
    "pn_coarse_dbc": dbc(coarse_term),
    "noise_factor": noise_factor,
    "tank_q": quality,
    "tank_kohm": tank_resistance / 1e3,
    "tank_peak_v": tank_peak,
    "gain_wide_mhz_v": gain_wide / 1e6,
    "gain_coarse_mhz_v": gain_coarse / 1e6,
})
