import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sahwo import differential, emit, frequency, load, swing_pp

WINDOW = 2e-9

wave = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mode.txt"))
time = wave["time"]
lo = differential(wave, "v(lop)", "v(lon)")
stop = time[-1]
emit({
    "f_ghz": frequency(time, lo, stop - WINDOW, stop) / 1e9,
    "swing_mvpp": swing_pp(time, lo, stop - WINDOW, stop) * 1e3,
})
