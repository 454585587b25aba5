import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sahwo import WaveformError, differential, emit, frequency, load, swing_pp

BOLTZMANN = 1.380649e-23
OFFSET = 1e6                  # Hz
SETTLE = 1e-9
GROUP_SIDES = 20              # ten groups, two bias resistors each
ACTIVE = (".xcore.xma_", ".xcore.xmb_", ".xcore.xms_", ".xcore.xmt_")   # pairs, EN switches, tails
PASSIVE = (".xline.", ".xcore.xrb")                                    # line loss, varactor bias
# Device totals only: MOS and rppd instances end in their model name, line resistors in rNAMEk.
TOTAL = re.compile(r"^onoise_(?:n\..*\.n(?:sg13_lv_[np]mos|r1)|r\..*\.r[a-z]+\d+)$")

folder = os.environ.get("SIGNOFF_DIR", ".")
kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15


def point(name):
    wave = load(os.path.join(folder, name))
    time = wave["time"]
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
_, ladder = spectrum("ladder")
ladder_term = gain_coarse ** 2 * ladder[0] / (2 * OFFSET ** 2)


def dbc(value):
    return 10 * math.log10(value)


emit({
    "pn_1mhz_dbc": dbc(device_term + bias_term + ladder_term),
    "pn_device_dbc": dbc(device_term),
    "pn_bias_dbc": dbc(bias_term),
    "pn_ladder_dbc": dbc(ladder_term),
    "noise_factor": noise_factor,
    "tank_q": quality,
    "tank_kohm": tank_resistance / 1e3,
    "tank_peak_v": tank_peak,
    "gain_wide_mhz_v": gain_wide / 1e6,
    "gain_coarse_mhz_v": gain_coarse / 1e6,
})
