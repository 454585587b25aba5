import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model_fit
from sahwo import WaveformError, differential, emit, frequency, load, vectors
from sahwo.bandsearch import BandSearchError, read_rtl_parameter, settle_wait_s
from sahwo.ngspice import child_cpu_s

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "sahwo_vco.va"
CURVES = ROOT / "model" / "curves"
SETTLE = 0.75e-9
STOP = 1.5e-9            # within 2 MHz of a 2 ns point (doc/notes/model-fit-between-compared-points.md)
STEP = "0.5p"
MODEL_STEP = "0.05p"     # the ideal tank reads 0.2 % low at 0.5 ps under Gear, 0.012 % low here
BUS_STEP = 1e-6
BUS_STOP = 400e-6
WORKERS = 2


# DECKS
def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def transistor_deck(title, points):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = [title, f".include {header}", f".include {netlist}",
             ".param vt=0.6 wide=1 code=16 kick=8m", f".include {ROOT / 'bench' / 'harness.sp'}",
             "VENB enb 0 0", "", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for name, wide, code, volts in points:
        lines += [f"alterparam wide={wide}", f"alterparam code={code}", f"alterparam vt={volts}", "reset",
                  "delete all", "save v(lop) v(lon)", f"tran {STEP} {STOP} 0 {STEP}", f"wrdata {name} v(lop) v(lon)"]
    return "\n".join(lines + [".endc", ".end", ""])


def taps_deck():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = ["Sahwo band taps at the operating point", f".include {header}", f".include {netlist}",
             f".param vt=1.1 wide=0 code={model_fit.LADDER_CODES[0]} kick=0", f".include {ROOT / 'bench' / 'harness.sp'}",
             "VENB enb 0 0", "", ".control", "op"]
    for code in range(model_fit.TAPS):
        lines += [f"let tap{code} = v(xdut.t{code})", f"echo tap {code} $&tap{code} >> taps.txt"]
    lines += ["let bus = v(xdut.vc)", "echo bus $&bus >> taps.txt"]
    return "\n".join(lines + [".endc", ".end", ""])


def bus_deck():
    # Ladder and tune blocks alone: the band code steps from 31 to 0 in the fine range and the
    # coarse bus settles through its filter towards tap 0
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    taps = " ".join(f"t{code}" for code in reversed(range(model_fit.TAPS)))
    edge = f"pwl(0 0 {BUS_STEP:g} 0 {BUS_STEP + 1e-9:g} {{vdd}})"
    lines = ["Sahwo coarse bus, band step in the fine range", f".include {header}", f".include {netlist}",
             "VDD vdd 0 {vdd}", "VREF vref 0 {vdd}", "IREF vref iref 100u",
             "VTUNE vtsrc 0 1.1", "RLOOP vtsrc vtune 2k",
             "VENB enb 0 {vdd}", "xenable en enb vdd 0 sg13g2_inv_1",
             "VRNGB rngb 0 {vdd}", "xrange rng rngb vdd 0 sg13g2_inv_1",
             f"VBANDB bandb 0 {edge}"]
    lines += [f"xband{bit} band{bit} bandb vdd 0 sg13g2_inv_1" for bit in range(5)]
    lines += ["xbias vdd 0 iref vbn sahwo_bias",
              f"xladder vdd 0 vbn {taps} vob vom sahwo_ladder",
              f"xtune vdd 0 vtune rng en band4 band3 band2 band1 band0 {taps} vc eni vom sahwo_tune",
              "", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"tran 0.1u {BUS_STOP:g} 0 0.5u", "wrdata bus v(vc)", ".endc", ".end", ""]
    return "\n".join(lines)


def model_deck(osdi, card, points, prefix="model"):
    lines = ["Sahwo Verilog-A model points", ".options method=gear reltol=1e-4",
             ".param vt=0.6 wide=1 code=16 logic=1.2",
             "VTUNE vtune 0 {vt}", "VRNG rng 0 {wide*logic}"]
    for bit in range(5):
        lines.append(f"VB{bit} band{bit} 0 {{(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))*logic}}")
    lines += ["NVCO p n vtune rng band4 band3 band2 band1 band0 vco",
              card.rstrip(),
              "* DC path for the tank's common mode",
              "RP p 0 100k", "RN n 0 100k",
              "IKICK n p dc 0 sin(0 8m 24g 0 20g)",
              "", ".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for name, wide, code, volts in points:
        lines += [f"alterparam wide={wide}", f"alterparam code={code}", f"alterparam vt={volts}", "reset",
                  f"tran {MODEL_STEP} {STOP} 0 {MODEL_STEP}", f"wrdata {prefix}_{name} v(p) v(n)"]
    return "\n".join(lines + [".endc", ".end", ""])


# RUNS
def ngspice(folder, deck_name, text):
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        raise WaveformError(f"{deck}: ngspice failed (exit {result.returncode}): {errors[:3]}")


def point_frequency(folder, name, positive, negative):
    wave = load(folder / name)
    time = wave["time"]
    if abs(time[-1] - STOP) > 1e-6 * STOP:
        raise WaveformError(f"{name}: waveform ends at {time[-1]:.6g} s, the transient stops at {STOP:g} s")
    return frequency(time, differential(wave, positive, negative), SETTLE, STOP)


def read_taps(path):
    taps, bus = {}, None
    if not path.is_file():
        raise WaveformError(f"{path}: band taps not written")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "tap":
            taps[int(fields[1])] = float(fields[2])
        elif len(fields) == 2 and fields[0] == "bus":
            bus = float(fields[1])
        else:
            raise WaveformError(f"{path}: unexpected line {line!r}")
    if sorted(taps) != list(range(model_fit.TAPS)) or bus is None:
        raise WaveformError(f"{path}: {len(taps)} taps and bus {bus}")
    return [taps[code] for code in range(model_fit.TAPS)], bus


def name_of(wide, code, volts):
    return f"wide_{round(volts * 1000):04d}" if wide else f"code{code:02d}_{round(volts * 1000):04d}"


def source_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "a tree outside git"
    commit = head.stdout.strip()
    return f"the working tree on top of commit {commit}" if dirty.stdout.strip() else f"commit {commit}"


def compile_model(folder):
    osdi = Path(folder).resolve() / "sahwo_vco.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise WaveformError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return osdi


def run_parallel(folder, decks):
    with ThreadPoolExecutor(WORKERS) as pool:
        for future in [pool.submit(ngspice, folder, name, text) for name, text in decks]:
            future.result()


def split(points):
    return [points[index::WORKERS] for index in range(WORKERS)]


def label_of(wide, code, volts):
    return f"wide_{round(volts * 10):02d}" if wide else f"code{code:02d}_{round(volts * 10):02d}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit-only", action="store_true", help="fit the curves and stop before the comparison")
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    spiceinit(folder)
    osdi = compile_model(folder)

    # INPUTS OF THE COMPARISON
    # Read before the runs, so that a garbled RTL or a missing curve file fails at once.
    if not args.fit_only:
        settle_cycles = read_rtl_parameter("SETTLE_CYCLES")
        committed = model_fit.read_curves(CURVES, corner)
        committed_card = model_fit.model_card("vco", committed)

    # BAND TAPS AND COARSE-BUS FILTER
    (folder / "taps.txt").unlink(missing_ok=True)
    run_parallel(folder, [("taps.sp", taps_deck()), ("bus.sp", bus_deck())])
    taps, bus_at_code = read_taps(folder / "taps.txt")
    wave = load(folder / "bus", min_rows=16)
    tau = model_fit.bus_time_constant(wave["time"], vectors(wave, "v(vc)")[0], BUS_STEP)

    # TRANSISTOR POINTS
    wide_volts, fine_volts = model_fit.wide_volts(taps), model_fit.fine_volts(taps)
    fit_code = model_fit.ladder_codes(taps)[0]
    fit_points = [(name_of(1, 0, v), 1, 0, v) for v in wide_volts]
    fit_points += [(name_of(0, fit_code, v), 0, fit_code, v) for v in fine_volts]
    compare = [(name_of(1, 0, v), 1, 0, v) for v in model_fit.COMPARE_VOLTS]
    compare += [(name_of(0, code, v), 0, code, v) for code in model_fit.COMPARE_CODES for v in model_fit.COMPARE_VOLTS]
    points = fit_points if args.fit_only else fit_points + compare
    run_parallel(folder, [(f"transistors{index}.sp", transistor_deck(f"Sahwo model bench, transistor points {index}", part))
                          for index, part in enumerate(split(points))])
    measured = {name: point_frequency(folder, name, "v(lop)", "v(lon)") for name, _, _, _ in points}

    # FIT
    line = model_fit.line_inductance(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    wide = {v: measured[name_of(1, 0, v)] for v in wide_volts}
    fine = {v: measured[name_of(0, fit_code, v)] for v in fine_volts}
    curves = {"corner": corner, **model_fit.fit(wide, fine, taps, model_fit.tank_inductance(line))}
    curves["bus_tau_s"] = tau
    curves["bus_settle_s"] = model_fit.settle_time(curves, tau)
    curves["run"] = (f"bench/model.py at corner {corner}: transistor points of the extracted core, wide range at "
                     f"{', '.join(f'{v:g}' for v in wide_volts)} V and fine range at band code "
                     f"{fit_code} at {', '.join(f'{v:g}' for v in fine_volts)} V "
                     f"({SETTLE * 1e9:g} ns settling, {(STOP - SETTLE) * 1e9:g} ns window), band taps from the "
                     f"operating point, bus time constant from a band step of the ladder and tune blocks")
    (folder / "curves.json").write_text(json.dumps(curves, indent=1) + "\n")
    figures = {"fit_c0_ff": curves["c0_f"] * 1e15, "fit_tank_ph": curves["inductance_h"] * 1e12,
               "bus_tau_us": tau * 1e6, "bus_settle_us": curves["bus_settle_s"] * 1e6,
               "tap0_v": taps[0], "tap31_v": taps[-1], f"bus_at_code{model_fit.LADDER_CODES[0]}_v": bus_at_code,
               "fit_code": fit_code}
    if args.fit_only:
        figures["ngspice_cpu_s"] = child_cpu_s()
        emit(figures)
        return

    # SETTLE WAIT OF THE LOGIC
    figures["settle_wait_us"] = settle_wait_s(settle_cycles) * 1e6
    figures["settle_margin_us"] = model_fit.settle_margin_s(settle_cycles, curves["bus_settle_s"]) * 1e6

    # MODEL POINTS, OWN FIT AND COMMITTED CURVES
    run_parallel(folder, [("model.sp", model_deck(osdi, model_fit.model_card("vco", curves), compare)),
                          ("committed.sp", model_deck(osdi, committed_card, compare, prefix="committed"))])
    transistor, model, stored = {}, {}, {}
    for name, wide_range, code, volts in compare:
        label = label_of(wide_range, code, volts)
        transistor[label] = measured[name]
        model[label] = point_frequency(folder, f"model_{name}", "v(p)", "v(n)")
        stored[label] = point_frequency(folder, f"committed_{name}", "v(p)", "v(n)")
        figures[f"transistor_{label}_ghz"] = transistor[label] / 1e9
        figures[f"model_{label}_ghz"] = model[label] / 1e9
    figures["err_pct"], worst = model_fit.worst_error(model, transistor)
    figures["curves_err_pct"], worst_stored = model_fit.worst_error(stored, transistor)
    print(f"model: worst point {worst} with the own fit, {worst_stored} with model/curves/{corner}.json",
          file=sys.stderr)
    figures["ngspice_cpu_s"] = child_cpu_s()
    emit(figures)


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, BandSearchError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
