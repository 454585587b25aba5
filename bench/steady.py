import os

from sahwo import average_power, check_stop, differential, emit, frequency, load, swing_pp, vectors

SETTLE = 1e-9

folder = os.environ.get("SIGNOFF_DIR", ".")
wave = load(os.path.join(folder, "steady.txt"))
time = wave["time"]
stop = check_stop(time, folder)
start = SETTLE
lo = differential(wave, "v(lop)", "v(lon)")

# VDD and the reference supply VREF, which feeds IREF
volts = vectors(wave, "v(vdd)", "v(vref)")
amps = vectors(wave, "i(vdd)", "i(vref)")

emit({
    "f_mid_ghz": frequency(time, lo, start, stop) / 1e9,
    "swing_mvpp": swing_pp(time, lo, start, stop) * 1e3,
    "power_mw": average_power(time, volts, amps, start, stop) * 1e3,
})
