import os

from sahwo import check_stop, differential, emit, frequency, load, vectors

SETTLE = 1e-9

folder = os.environ.get("SIGNOFF_DIR", ".")
wave = load(os.path.join(folder, "band.txt"))
time = wave["time"]
stop = check_stop(time, folder)
window = time >= SETTLE
emit({
    "f_low_ghz": frequency(time, differential(wave, "v(lop)", "v(lon)"), SETTLE, stop) / 1e9,
    "coarse_v": float(vectors(wave, "v(xdut.vc)")[0][window].mean()),
})
