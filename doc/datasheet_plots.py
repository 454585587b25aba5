import argparse
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sahwo import WaveformError, differential, load, read_figures

# Curves of the datasheet from one sign-off run's folder (build/signoff/sahwo/spec of `signoff run`):
#   python3 doc/datasheet_plots.py build/signoff/sahwo/spec doc --run runs/signoff-COMMIT.md
from sahwo import CORNERS
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red", "slow_high": "tab:purple", "fast_low": "tab:orange"}
VTUNE = np.round(np.arange(1, 12) * 0.1, 3)
STARTUP_CASE = "tt_temp_-40_vdd_1.08"


def figures_of(folder, bench, corner):
    # A deck bench's figures are in its post log, a command bench's in its command log
    for log in ("post.log", "command.log"):
        path = os.path.join(folder, bench, corner, log)
        if os.path.exists(path):
            return read_figures(path)
    raise WaveformError(f"{bench} at {corner}: no post.log or command.log in {folder}")


def curve(folder, bench, corner):
    figures = figures_of(folder, bench, corner)
    names = [f"f_{index:02d}_ghz" for index in range(1, 12)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise WaveformError(f"{bench} at {corner}: {', '.join(missing)} not in its post log")
    return np.array([figures[name] for name in names]), figures


def deviation_pct(freq):
    inner_v, inner_f = VTUNE[1:-1], freq[1:-1]
    slope, offset = np.polyfit(inner_v, inner_f, 1)
    return 100 * (inner_f - (slope * inner_v + offset)) / (inner_f.max() - inner_f.min())


def tuning(folder, out, run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, bench, unit, scale in ((axes[0], "tune_wide", "GHz", 1.0), (axes[1], "tune_fine", "MHz offset", 1e3)):
        for corner in CORNERS:
            freq, figures = curve(folder, bench, corner)
            label = corner
            if bench == "tune_fine":
                label += f", code {int(figures['band_code'])}" if "band_code" in figures else ""
                axis.plot(VTUNE, (freq - freq[-1]) * scale, "o-", ms=3, color=COLOURS[corner], label=label)
            else:
                axis.plot(VTUNE, freq, "o-", ms=3, color=COLOURS[corner], label=label)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].set_title("wide range", fontsize=9)
    axes[1].set_ylabel("f - f(1.1 V) (MHz)")
    axes[1].set_title("fine range", fontsize=9)
    figure.suptitle(f"Tuning curves, extracted core ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "tuning_curves.png"), dpi=110)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(5, 3.2))
    for bench, style in (("tune_wide", "o-"), ("tune_fine", "s--")):
        for corner in CORNERS:
            freq, _ = curve(folder, bench, corner)
            axis.plot(VTUNE[1:-1], deviation_pct(freq), style, ms=3, color=COLOURS[corner],
                      label=f"{bench.split('_')[1]}, {corner}")
    axis.axhspan(-3, 3, color="0.92", zorder=0)
    axis.set_xlabel("VTUNE (V)")
    axis.set_ylabel("deviation from the line (% of span)")
    axis.set_title(f"Linearity error, extracted core ({run})", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "linearity_error.png"), dpi=110)
    plt.close(figure)


def startup(folder, out, run):
    wave = load(os.path.join(folder, "startup", STARTUP_CASE, "startup.txt"))
    time = wave["time"]
    lo = differential(wave, "v(lop)", "v(lon)")
    window = time <= 12e-9
    figure, axis = plt.subplots(figsize=(6, 2.6))
    axis.plot(time[window] * 1e9, lo[window], lw=0.4, color="black")
    axis.set_xlabel("time (ns), EN rises at 1 ns")
    axis.set_ylabel("LOP - LON (V)")
    axis.set_title(f"Start-up at tt, 1.08 V, -40 C, extracted core ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "startup.png"), dpi=110)
    plt.close(figure)


parser = argparse.ArgumentParser()
parser.add_argument("spec_folder")
parser.add_argument("out")
parser.add_argument("--run", required=True)
arguments = parser.parse_args()
tuning(arguments.spec_folder, arguments.out, arguments.run)
startup(arguments.spec_folder, arguments.out, arguments.run)
