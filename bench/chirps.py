"""Slow VTUNE chirps on the Verilog-A model in both ranges at the five corners."""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model
import model_fit
from chirp import chirp_curve
from sahwo import WaveformError, crossings, load, tuning_figures
from sahwo.tuning import GRID

from sahwo import CORNERS
HOLD = 2e-9            # at each end of the ramp
RAMP = 200e-9          # 0.1 to 1.1 V
STEP = "0.1p"
HALF_WIDTH = 0.02      # V either side of a grid point
LINEARITY_PCT = 3.0    # the specification's linearity
GAIN_RATIO = 2.5       # the specification's gain ratio


def curves_of(corner):
    path = model.ROOT / "model" / "curves" / f"{corner}.json"
    if not path.is_file():
        raise WaveformError(f"{path} is missing; run `make model-curves`")
    curves = json.loads(path.read_text())
    if curves.get("corner") != corner or "generated_by" not in curves:
        raise WaveformError(f"{path} is not the generated curve file of {corner}")
    return curves


def top_frequencies(curves):
    return [float(model_fit.model_frequency(curves, 1.1, tap)) for tap in curves["band_taps_v"]]


def chirp_deck(osdi, card, wide, code):
    stop = 2 * HOLD + RAMP
    bits = [(code >> bit) & 1 for bit in range(5)]
    lines = ["Sahwo Verilog-A model, VTUNE chirp", ".options method=gear reltol=1e-4",
             f"VTUNE vtune 0 pwl(0 0.1 {HOLD:g} 0.1 {HOLD + RAMP:g} 1.1 {stop:g} 1.1)",
             f"VRNG rng 0 {1.2 * wide}"]
    lines += [f"VB{bit} band{bit} 0 {1.2 * bits[bit]}" for bit in range(5)]
    lines += ["NVCO p n vtune rng band4 band3 band2 band1 band0 vco", card.rstrip(),
              "RP p 0 100k", "RN n 0 100k", "IKICK n p dc 0 sin(0 8m 24g 0 20g)",
              ".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"tran {STEP} {stop:g} 0 {STEP}", "wrdata chirp v(p) v(n) v(vtune)", ".endc", ".end", ""]
    return "\n".join(lines)


def run_chirp(work, osdi, corner, curves, wide, code):
    folder = work / f"{corner}_{'wide' if wide else 'fine'}"
    folder.mkdir(parents=True, exist_ok=True)
    model.ngspice(folder, "chirp.sp", chirp_deck(osdi, model_fit.model_card("vco", curves), wide, code))
    wave = load(folder / "chirp")
    (folder / "chirp").unlink()      # about 100 MB of text
    time = wave["time"]
    if abs(time[-1] - (2 * HOLD + RAMP)) > 1e-12:
        raise WaveformError(f"{folder}: chirp stops at {time[-1]:.6g} s")
    keep = time >= HOLD / 2
    signal = wave["v(p)"] - wave["v(n)"]
    curve = chirp_curve(time[keep], signal[keep], wave["v(vtune)"][keep], GRID, HALF_WIDTH)

    # Thinned trace for the picture
    edges = crossings(time[keep], signal[keep])
    middle = (edges[1:] + edges[:-1]) / 2
    trace = (np.interp(middle, time, wave["v(vtune)"]), 1 / np.diff(edges))
    return curve, tuple(values[::20] for values in trace)


def picture(path, traces):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=110)
    for axis, wide in zip(axes, (1, 0)):
        for corner in CORNERS:
            if (corner, wide) in traces:
                volts, freq = traces[(corner, wide)]
                axis.plot(volts, freq / 1e9, label=corner, linewidth=1)
        axis.set_xlabel("VTUNE (V)")
        axis.set_title("wide range" if wide else "fine range, searched code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend()
    figure.tight_layout()
    figure.savefig(path)


def write_record(out, lines, failures, none_failed, label):
    lines = lines + [f"- {failure}" for failure in failures or [none_failed]]
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        sys.exit(f"{label}: {len(failures)} failures; see {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="record to write (Markdown)")
    parser.add_argument("--png", required=True, help="picture of the chirps")
    parser.add_argument("--work", default="build/chirps")
    args = parser.parse_args()
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    osdi = model.compile_model(work)

    jobs, failures, rows, traces = {}, [], [], {}
    curves = {}
    for corner in CORNERS:
        try:
            curves[corner] = curves_of(corner)
        except WaveformError as error:
            failures.append(f"{corner}: {error}")
    with ThreadPoolExecutor(model.WORKERS) as pool:
        for corner, data in curves.items():
            code = model_fit.searched_code(top_frequencies(data))
            for wide in (1, 0):
                jobs[(corner, wide)] = (code, pool.submit(run_chirp, work, osdi, corner, data, wide, code))

        for (corner, wide), (code, job) in jobs.items():
            where = f"{corner}, {'wide range' if wide else f'fine range at code {code}'}"
            try:
                curve, traces[(corner, wide)] = job.result()
            except WaveformError as error:
                failures.append(f"{where}: {error}")
                rows.append(f"| {corner} | {'wide' if wide else f'fine, code {code}'} | failed | | | | |")
                continue
            figures = tuning_figures(GRID, curve)
            rows.append(f"| {corner} | {'wide' if wide else f'fine, code {code}'} | {curve[0] / 1e9:.3f} | "
                        f"{curve[-1] / 1e9:.3f} | {figures['span_mhz']:.0f} | {figures['lin_err_pct']:.2f} | "
                        f"{figures['gain_ratio']:.2f} |")
            if figures["lin_err_pct"] > LINEARITY_PCT:
                failures.append(f"{where}: linearity {figures['lin_err_pct']:.2f} % above {LINEARITY_PCT} %")
            if figures["gain_ratio"] > GAIN_RATIO:
                failures.append(f"{where}: gain ratio {figures['gain_ratio']:.2f} above {GAIN_RATIO}")

    if traces:
        picture(args.png, traces)
    lines = ["Generated by `make chirps` (bench/chirps.py); do not edit.", "",
             f"Run on {model.source_state()} with `make chirps`, on the Verilog-A model with the curves in "
             "model/curves (`make model-curves`), no transistors. VTUNE ramps from 0.1 to 1.1 V in "
             f"{RAMP * 1e9:.0f} ns after a {HOLD * 1e9:.0f} ns hold. Each period between rising zero crossings "
             f"gives a frequency at the VTUNE of its middle, and a straight line through the periods within "
             f"{HALF_WIDTH * 1e3:.0f} mV of each point of the 0.1 V grid gives the frequency there. Linearity is "
             "the largest deviation of the nine points from 0.2 to 1.0 V from their least-squares line, in % of "
             "their span. The fine range runs at the code that the band search picks on the model's curves.", "",
             "| Corner | Range | f at 0.1 V (GHz) | f at 1.1 V (GHz) | Span (MHz) | Linearity (%) | Gain ratio |",
             "|---|---|---|---|---|---|---|", *rows, "", f"Picture: {args.png}.", "",
             "Against the specification's linearity (3 %) and gain ratio (2.5):"]
    write_record(args.out, lines, failures, "every chirp meets both", "chirps")


if __name__ == "__main__":
    main()
