import os

import numpy as np

from sahwo import WaveformError, check_stop, differential, emit, frequency, load, swing_pp

WINDOW = 2e-9
KICK_WINDOW = 150e-12   # from time zero, where the deck's burst starts
KICK_MIN_V = 0.3        # per side

folder = os.environ.get("SIGNOFF_DIR", ".")
wave = load(os.path.join(folder, "mode.txt"))
time = wave["time"]
stop = check_stop(time, folder)
lo = differential(wave, "v(lop)", "v(lon)")
line = differential(wave, "v(xdut.p0)", "v(xdut.n0)")

# THIRD-MODE START AT THE OPEN END
figures = {
    "kick_ghz": frequency(time, line, 0, KICK_WINDOW) / 1e9,
    "kick_v": 0.5 * float(np.max(np.abs(line[time <= KICK_WINDOW]))),
    "f_ghz": frequency(time, lo, stop - WINDOW, stop) / 1e9,
    "swing_mvpp": swing_pp(time, lo, stop - WINDOW, stop) * 1e3,
}
emit(figures)

# The end frequency says nothing about modes unless the run began in the third one
if figures["kick_ghz"] < 2 * figures["f_ghz"] or figures["kick_v"] < KICK_MIN_V:
    raise WaveformError(f"the run starts at {figures['kick_ghz']:.4g} GHz and {figures['kick_v']:.3g} V "
                        f"per side, not in the third mode at working amplitude")
