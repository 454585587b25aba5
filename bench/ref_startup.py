import os

import numpy as np

from sahwo import WaveformError, check_stop, crossings, emit, load, vectors

BAND = 3e-3            # V, a quarter of a band code
HOLD = 100e-6          # s, settled span required before each supply fall
LEVELS = ["v(vob)", "v(vom)", "v(t0)", "v(t31)"]

folder = os.environ.get("SIGNOFF_DIR", ".")
wave = load(os.path.join(folder, "ref_startup.txt"))
time = wave["time"]
stop = check_stop(time, folder)
supply, current = vectors(wave, "v(vdd)", "i(vdd)")
levels = vectors(wave, *LEVELS)

# SUPPLY RISES AT 90%, AND THE FALL FROM ITS FIRST DROOP
top = supply.max()
rises = crossings(time, supply - 0.9 * top, rising=True)
falls = crossings(time, supply - 0.995 * top, rising=False)
if rises.size != 2 or falls.size != 1:
    raise WaveformError(f"expected two supply rises and one fall, found {rises.size} and {falls.size}")

# SETTLING AFTER EACH RISE
settle = []
for start, end in zip(rises, [falls[0], stop]):
    span = (time >= start) & (time <= end)
    last = start
    ending = span & (time >= end - 20e-6)
    for level in levels:
        final = level[ending].mean()
        outside = time[span][np.abs(level[span] - final) > BAND]
        if outside.size:
            last = max(last, outside[-1])
    if last > end - HOLD:
        raise WaveformError(f"levels still moving {1e6 * (end - last):.0f} us before the end of the span at {1e6 * end:.0f} us")
    settle.append(last - start)

# FINAL LEVELS AND SUPPLY POWER
tail = time >= stop - 20e-6
vob, vom, t0, t31 = (level[tail].mean() for level in levels)
emit({
    "settle_us": 1e6 * max(settle),
    "settle_first_us": 1e6 * settle[0],
    "settle_second_us": 1e6 * settle[1],
    "vob_v": vob,
    "vom_v": vom,
    "t0_v": t0,
    "t31_v": t31,
    "step_mv": 1e3 * (t31 - t0) / 31,
    "ladder_mw": 1e3 * np.mean(-(supply * current)[tail]),
})
