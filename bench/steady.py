import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sahwo import average_power, differential, emit, frequency, load, swing_pp

SETTLE = 1e-9
IREF = 100e-6

wave = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "steady.txt"))
time = wave["time"]
stop = time[-1]
start = SETTLE
lo = differential(wave, "v(lop)", "v(lon)")

# VDD power plus the reference current's share at the IREF pin
supply = average_power(time, wave["v(vdd)"], wave["i(vdd)"], start, stop)
reference = average_power(time, wave["v(iref)"], np.full_like(time, -IREF), start, stop)

emit({
    "f_mid_ghz": frequency(time, lo, start, stop) / 1e9,
    "swing_mvpp": swing_pp(time, lo, start, stop) * 1e3,
    "power_mw": (supply + reference) * 1e3,
})
