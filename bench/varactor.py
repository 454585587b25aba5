import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sahwo import NetlistError, WaveformError, load, read_subckt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NETLISTS = os.path.join(ROOT, "build", "netlist")
CORE = os.path.join(NETLISTS, "sahwo_core.spice")
LADDER = os.path.join(NETLISTS, "sahwo_ladder.spice")
BIAS = os.path.join(NETLISTS, "sahwo_bias.spice")
REFERENCE = os.path.join(NETLISTS, "sahwo_ref.spice")

FREQ = 24e9
AMPLITUDE = 0.55                      # V peak per side at the open end
BUS = np.round(np.arange(-0.3, 2.0 + 1e-9, 0.05), 2) + 0.0
TUNING = (0.1, 1.1)
SHIFT_LIMIT = 0.08                    # V, centre move from tt
SPREAD_LIMIT = 0.03                   # V, move of a centre against its bus's VSS group
OPEN_LIMIT = 0.05                     # of the step, over the sweep's last 0.1 V
GATE_TOLERANCE = 5e-3                 # V, gate mean against the bus
SETTLE = 2e-9
STOP = 3e-9
PROCESSES = 4
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -40),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 85),
    "slow_high": ("mos_ss", "res_bcs", "cap_bcs", 1.32, -40),
    "fast_low": ("mos_ff", "res_wcs", "cap_wcs", 1.08, 85),
}
OFFSET_LIMIT = 0.03                   # V, each offset from its mean over the corners

HEADER = """.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.lib cornerHBT.lib {hbt}
.temp {temp}
"""

LADDER_DECK = """ladder offsets at {corner}
{header}
.include {bias}
.include {reference}
.include {ladder}
VDD VDD 0 {vdd}
VGROUND VSS 0 0
IREF VDD IREF 100u
XBIAS {bias_ports} sahwo_bias
XLADDER {ladder_ports} sahwo_ladder
.control
set num_threads=1
op
print {probes}
.endc
.end
"""

GROUP_DECK = """varactor group {group} at 24 GHz, {corner}
{header}
.param vbus=0
.options reltol=1e-4 method=gear

* GROUP AS NETLISTED
{elements}

* LINE DRIVE
{drive}

* BUS, OFFSET AND GROUND
VGROUND VSS 0 0
VBUS {bus} 0 {{vbus}}
{offset}

* DC RESTORE
* The 41 kohm resistors and the couplers settle the gate's mean in 10 to 20 ns, far longer than
* the transient, so each gate also returns to the bus through 100 nH and 450 ohm. This path exists
* in this characterisation only. It is about 15 kohm at 24 GHz and settles the mean in about 2 ns.
{restore}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach level {levels}
  alterparam vbus=$level
  reset
  tran 0.25p {stop} {settle} 0.25p
  wrdata bus_$level {vectors}
end
.endc
.end
"""


# NETLIST PARSING (read_subckt and NetlistError come from the sahwo package)

def split_instance(line):
    fields = line.split()
    plain = [field for field in fields[1:] if "=" not in field]
    return fields[0], plain[:-1], plain[-1]


def line_node(net):
    match = re.fullmatch(r"([PN])_(\d+)_", net)
    return (match.group(1), int(match.group(2))) if match else None


def read_groups(path=None):
    path = path or CORE
    _, body = read_subckt(path, "sahwo_core")
    members = {}
    for line in body:
        name, nodes, model = split_instance(line)
        match = re.fullmatch(r"X(CA|RB|MV)(\d+)(?:_\w+)?", name, re.IGNORECASE)
        if match:
            role, group = match.group(1).upper(), int(match.group(2))
            members.setdefault(group, {"CA": [], "RB": [], "MV": []})[role].append((name, nodes, model, line))
    if not members:
        raise NetlistError(f"{path}: no varactor groups (XCAk_*, XRBk_*, XMVk_*) in sahwo_core")

    groups = {}
    for group, parts in sorted(members.items()):
        where = f"{path}: group {group}"
        if not all(parts.values()):
            missing = [role for role, found in parts.items() if not found]
            raise NetlistError(f"{where}: no X{'/X'.join(missing)}{group} instances")

        # devices with drain and source on the offset
        gates, offsets = set(), set()
        for name, nodes, _, _ in parts["MV"]:
            if len(nodes) != 4 or nodes[0] != nodes[2]:
                raise NetlistError(f"{where}: {name} must have drain and source on one net: {nodes}")
            gates.add(nodes[1])
            offsets.add(nodes[0])
        if len(offsets) != 1:
            raise NetlistError(f"{where}: devices sit on more than one offset net {sorted(offsets)}")

        # couplers from line node to gate
        sides = {}
        for name, nodes, _, _ in parts["CA"]:
            if len(nodes) != 2 or not any(node in gates for node in nodes):
                raise NetlistError(f"{where}: coupler {name} does not reach a device gate: {nodes}")
            line = [line_node(node) for node in nodes if node not in gates]
            if len(line) != 1 or line[0] is None:
                raise NetlistError(f"{where}: coupler {name} has no P_n_ or N_n_ line pin: {nodes}")
            side, index = line[0]
            gate = next(node for node in nodes if node in gates)
            sides.setdefault(side, {"index": set(), "gates": set()})
            sides[side]["index"].add(index)
            sides[side]["gates"].add(gate)
        indices = {index for side in sides.values() for index in side["index"]}
        if set(sides) != {"P", "N"} or len(indices) != 1:
            raise NetlistError(f"{where}: couplers must meet P[n] and N[n] at one n, found "
                               + ", ".join(f"{side}{sorted(found['index'])}" for side, found in sides.items()))
        if gates != sides["P"]["gates"] | sides["N"]["gates"]:
            raise NetlistError(f"{where}: device gates {sorted(gates)} without a coupler")

        # bias resistors from gate to bus
        buses = set()
        for name, nodes, _, _ in parts["RB"]:
            if len(nodes) < 2 or sum(node in gates for node in nodes[:2]) != 1:
                raise NetlistError(f"{where}: bias resistor {name} must join one gate to the bus: {nodes}")
            buses.add(nodes[1] if nodes[0] in gates else nodes[0])
        if len(buses) != 1:
            raise NetlistError(f"{where}: bias resistors reach more than one bus {sorted(buses)}")
        bus, offset = buses.pop(), offsets.pop()

        # other elements on the gates (wire estimates)
        named = {entry[0] for role in parts.values() for entry in role}
        extra = []
        for line in body:
            name, nodes, _ = split_instance(line)
            if name in named or not gates & set(nodes):
                continue
            if not set(nodes) <= gates | {"VSS", bus, offset}:
                raise NetlistError(f"{where}: {name} joins a gate to other nets: {nodes}")
            extra.append(line)

        elements = [entry[3] for role in ("CA", "RB", "MV") for entry in parts[role]] + extra
        groups[group] = {
            "bus": bus, "offset": offset, "index": indices.pop(), "gates": sorted(gates),
            "elements": elements, "coupler": parts["CA"][0][3].split(None, 3)[3],
            "device": parts["MV"][0][3].split(None, 5)[5],
        }
    return groups


# RUNS

def prepare(folder, name, text):
    os.makedirs(folder)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(output)
    return result.returncode, output


def first_error(output, fallback):
    for line in output.splitlines():
        if "too small" in line or line.lower().startswith("error"):
            return line.strip()
    return fallback


def ladder_offsets(corner, workdir, names):
    """Offset levels that sahwo_ladder makes at this corner, fed by sahwo_bias."""
    mos, res, cap, vdd, temp = CORNERS[corner]
    bias_ports, _ = read_subckt(BIAS, "sahwo_bias")
    ladder_ports, _ = read_subckt(LADDER, "sahwo_ladder")
    for needed, ports, block in (({"VDD", "VSS", "IREF", "VBN"}, bias_ports, "sahwo_bias"),
                                 ({"VDD", "VSS", "VBN"} | set(names), ladder_ports, "sahwo_ladder")):
        if not needed <= set(ports):
            raise NetlistError(f"{block} has no port {sorted(needed - set(ports))}")
    if not names:
        return corner, {}
    folder = os.path.join(workdir, f"ladder_{corner}")
    prepare(folder, "ladder.sp", LADDER_DECK.format(
        corner=corner, header=HEADER.format(mos=mos, res=res, cap=cap, hbt=res.replace("res_", "hbt_"), temp=temp), bias=BIAS,
        reference=REFERENCE, ladder=LADDER,
        vdd=vdd, bias_ports=" ".join(bias_ports), ladder_ports=" ".join(ladder_ports),
        probes=" ".join(f"v({name})" for name in names)))
    code, output = ngspice(folder, "ladder.sp")
    if "transient op" in output.lower():
        return corner, "the operating point did not converge"
    levels = {}
    for name in names:
        match = re.search(rf"^v\({name}\)\s*=\s*(\S+)", output, re.IGNORECASE | re.MULTILINE)
        if match:
            levels[name] = float(match.group(1))
    if code != 0 or len(levels) != len(names):
        return corner, first_error(output, f"ngspice exit {code}, no v({', '.join(names)})")
    return corner, levels


def phasor(grid, time_axis, wave):
    return 2 * np.mean(np.interp(grid, time_axis, wave) * np.exp(-2j * np.pi * FREQ * grid))


def characterise(group, spec, corner, offsets, workdir):
    mos, res, cap, vdd, temp = CORNERS[corner]
    index = spec["index"]
    amplitude = AMPLITUDE * np.cos(np.pi * index / 40)          # node 20 is the short
    positive, negative = f"P_{index}_", f"N_{index}_"
    drive = (f"VL{positive} {positive} 0 dc {vdd} sin({vdd} {amplitude:.6f} {FREQ:g})\n"
             f"VL{negative} {negative} 0 dc {vdd} sin({vdd} {-amplitude:.6f} {FREQ:g})")
    offset = "" if spec["offset"] == "VSS" else f"VOFFSET {spec['offset']} 0 {offsets[spec['offset']]:.6f}"
    restore = "\n".join(f"LRESTORE_{gate} {gate} restore_{gate} 100n\n"
                        f"RRESTORE_{gate} restore_{gate} {spec['bus']} 450" for gate in spec["gates"])
    probes = [f"v({spec['bus']})", f"v({positive})", f"v({negative})", f"i(VL{positive})", f"i(VL{negative})"]
    probes += [f"v({gate})" for gate in spec["gates"]]
    folder = os.path.join(workdir, f"group{group}_{corner}")
    prepare(folder, "group.sp", GROUP_DECK.format(
        group=group, corner=corner, header=HEADER.format(mos=mos, res=res, cap=cap, hbt=res.replace("res_", "hbt_"), temp=temp),
        elements="\n".join(spec["elements"]), drive=drive, bus=spec["bus"], offset=offset, restore=restore,
        levels=" ".join(f"{level:.2f}" for level in BUS), stop=f"{STOP:g}", settle=f"{SETTLE:g}",
        vectors=" ".join(probes)))
    code, output = ngspice(folder, "group.sp")

    # A transient that stops early still writes, and one that never starts leaves the previous
    # level's vectors behind, so every file must reach the stop time with its own bus level.
    rows, failures, gate_error = [], [], 0.0
    for level in BUS:
        path = os.path.join(folder, f"bus_{level:.2f}")
        try:
            wave = load(path)
        except WaveformError as error:
            failures.append((level, first_error(output, str(error))))
            continue
        time_axis = wave["time"]
        grid = np.linspace(STOP - 24 / FREQ, STOP, 4800, endpoint=False)
        if abs(np.mean(wave[probes[0].lower()]) - level) > 1e-6:
            failures.append((level, first_error(output, "no transient at this level")))
            continue
        if abs(time_axis[-1] - STOP) > 1e-6 * STOP:
            failures.append((level, first_error(output, f"transient ended at {time_axis[-1]:.4g} s")))
            continue
        for gate in spec["gates"]:
            samples = np.interp(grid, time_axis, wave[f"v({gate.lower()})"])
            gate_error = max(gate_error, abs(np.mean(samples) - level))
        voltage = phasor(grid, time_axis, wave[f"v({positive.lower()})"] - wave[f"v({negative.lower()})"])
        current = (phasor(grid, time_axis, wave[f"i(vl{positive.lower()})"])
                   - phasor(grid, time_axis, wave[f"i(vl{negative.lower()})"])) / -2
        admittance = current / voltage
        rows.append((level, admittance.imag / (2 * np.pi * FREQ) * 1e15, admittance.imag / admittance.real))
    if code != 0 and not failures:
        failures.append((None, f"ngspice exit {code}"))
    return group, corner, np.array(rows).reshape(-1, 3), failures, gate_error


# FIGURES

def centre(rows):
    """Bus at which the capacitance first rises through halfway between its extremes."""
    level, capacitance = rows[:, 0], rows[:, 1]
    half = (capacitance.min() + capacitance.max()) / 2
    for index in range(len(level) - 1):
        low, high = capacitance[index], capacitance[index + 1]
        if low <= half < high:
            return level[index] + (half - low) / (high - low) * (level[index + 1] - level[index])
    return None


def end_rise(rows):
    """Capacitance change over the last 0.1 V at each end of the sweep, as a fraction of the step."""
    level, capacitance = rows[:, 0], rows[:, 1]
    step = capacitance.max() - capacitance.min()
    bottom = np.interp(level[0] + 0.1, level, capacitance) - capacitance[0]
    top = capacitance[-1] - np.interp(level[-1] - 0.1, level, capacitance)
    return bottom / step, top / step


def swing(rows):
    inside = rows[(rows[:, 0] >= TUNING[0] - 1e-9) & (rows[:, 0] <= TUNING[1] + 1e-9), 1]
    return inside.max() - inside.min() if inside.size else None


def text_value(value, form):
    return "n/a" if value is None else format(value, form)


def report(groups, names, offsets, results, failures, gate_error, elapsed, runs):
    lines = ["Generated by `make varactor` (bench/varactor.py); do not edit.", ""]
    lines += [f"Every varactor group of build/netlist/sahwo_core.spice is driven at 24 GHz with {AMPLITUDE} V peak "
              "per side at the open end times cos(pi n / 40) at line node n, P and N in antiphase about VDD. "
              f"The bus is swept from {BUS[0]:.2f} to {BUS[-1]:.2f} V in 0.05 V steps. Each gate also returns to the "
              "bus through 100 nH and 450 ohm, a bench element that settles its mean within the run. Capacitance "
              "and Q are differential and come from the fundamental current into the couplers over "
              f"{SETTLE * 1e9:g} to {STOP * 1e9:g} ns.", ""]

    # GROUPS
    lines += ["## Groups", "", "| Group | Bus | Offset | Line node | Coupler (each side) | Device (each side) |",
              "|---|---|---|---|---|---|"]
    for group, spec in groups.items():
        lines.append(f"| {group} | {spec['bus']} | {spec['offset']} | {spec['index']} | {spec['coupler']} | "
                     f"{spec['device']} |")
    lines += ["", "Offsets from an operating point of sahwo_ladder fed by its reference and sahwo_bias with 100 uA of "
              f"IREF, and each offset's largest move from its mean over the corners (flagged above "
              f"{OFFSET_LIMIT * 1e3:.0f} mV):", "",
              "| Corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner in CORNERS if names else ():
        found = offsets.get(corner, {})
        lines.append(f"| {corner} | " + " | ".join(f"{found[name]:.3f} V" if name in found else "failed"
                                                  for name in names) + " |")
    flagged = []
    if names:
        moves = []
        for name in names:
            levels = [offsets[corner][name] for corner in CORNERS if name in offsets.get(corner, {})]
            move = max(abs(level - np.mean(levels)) for level in levels) if len(levels) == len(CORNERS) else None
            moves.append(move)
            if move is None or move > OFFSET_LIMIT:
                flagged.append(f"offset {name}")
        lines.append("| largest move | " + " | ".join(
            "n/a" if move is None else f"{move * 1e3:.1f} mV{' (flag)' if move > OFFSET_LIMIT else ''}"
            for move in moves) + " |")

    # CENTRES
    lines += ["", "## Step centres", "",
              f"A flag marks a centre that moves more than {SHIFT_LIMIT} V from tt, or more than "
              f"{SPREAD_LIMIT * 1e3:.0f} mV against the VSS-offset group on the same bus (the relative move, "
              "which stays small when every step follows the lv threshold alone). A step that still rises by more "
              f"than {OPEN_LIMIT:.0%} of itself over the sweep's last 0.1 V is marked open, because its highest "
              "capacitance lies beyond the sweep and its centre then reads low. The swing is the capacitance change "
              f"inside {TUNING[0]} to {TUNING[1]} V, and the lowest Q is over the whole sweep and all corners.", "",
              "| Group | " + " | ".join(f"{corner} V" for corner in CORNERS)
              + " | largest move V | relative move V | swing " + " / ".join(CORNERS) + " fF | lowest Q | flag |",
              "|---|" + "---|" * (len(CORNERS) + 5)]
    centres = {group: {corner: centre(results[group, corner]) if (group, corner) in results else None
                       for corner in CORNERS} for group in groups}
    for group, spec in groups.items():
        reference = next((other for other, found in groups.items()
                          if found["bus"] == spec["bus"] and found["offset"] == "VSS"), None)
        mine = centres[group]
        moves = [abs(mine[corner] - mine["tt"]) for corner in CORNERS
                 if corner != "tt" and mine[corner] is not None and mine["tt"] is not None]
        move = max(moves) if len(moves) == len(CORNERS) - 1 else None
        relative = None
        if reference is not None and reference != group:
            spans = [mine[corner] - centres[reference][corner] for corner in CORNERS
                     if mine[corner] is not None and centres[reference][corner] is not None]
            relative = max(spans) - min(spans) if len(spans) == len(CORNERS) else None
        flags = []
        if move is None or move > SHIFT_LIMIT:
            flags.append("no centre at a corner" if move is None else f"moves over {SHIFT_LIMIT} V")
        if relative is not None and relative > SPREAD_LIMIT:
            flags.append(f"moves {relative * 1e3:.0f} mV against group {reference}")
        if flags:
            flagged.append(f"group {group}")
        open_corners = [corner for corner in CORNERS
                        if (group, corner) in results and max(end_rise(results[group, corner])) > OPEN_LIMIT]
        if open_corners:
            flags.append(f"open at {', '.join(open_corners)}")
        swings = [text_value(swing(results[group, corner]) if (group, corner) in results else None, ".1f")
                  for corner in CORNERS]
        quality = [results[group, corner][:, 2].min() for corner in CORNERS if (group, corner) in results]
        lines.append(f"| {group} | " + " | ".join(text_value(mine[corner], ".3f") for corner in CORNERS)
                     + f" | {text_value(move, '.3f')} | {'-' if reference == group else text_value(relative, '.3f')} | "
                     f"{' / '.join(swings)} | {text_value(min(quality) if quality else None, '.0f')} | "
                     f"{'; '.join(flags)} |")

    # STEP ENDS
    lines += ["", "## Step ends", "",
              f"| Group | Corner | lowest fF | highest fF | at {TUNING[0]} V fF | at {TUNING[1]} V fF | "
              "rise over first 0.1 V | rise over last 0.1 V |", "|---|---|---|---|---|---|---|---|"]
    for group in groups:
        for corner in CORNERS:
            if (group, corner) not in results:
                continue
            rows = results[group, corner]
            at = {round(level, 2): value for level, value in rows[:, :2]}
            bottom, top = end_rise(rows)
            lines.append(f"| {group} | {corner} | {rows[:, 1].min():.1f} | {rows[:, 1].max():.1f} | "
                         f"{text_value(at.get(TUNING[0]), '.1f')} | {text_value(at.get(TUNING[1]), '.1f')} | "
                         f"{bottom:.1%} | {top:.1%} |")

    # CHECKS
    lines += ["", "## Checks", ""]
    lines.append(f"- Gate mean against the bus over the measurement window: {gate_error * 1e3:.2f} mV at worst "
                 f"(limit {GATE_TOLERANCE * 1e3:.0f} mV).")
    lines.append(f"- Flagged: {', '.join(flagged) if flagged else 'none'}.")
    if failures:
        lines.append("- Failed runs:")
        lines += [f"  - {failure}" for failure in failures]
    else:
        lines.append("- Failed runs: none.")
    lines.append(f"- Wall time {elapsed:.0f} s for {runs} ngspice runs, {PROCESSES} at once.")
    return "\n".join(lines) + "\n", flagged


def plot(path, groups, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    styles = {"tt": "-", "slow": "--", "fast": ":", "slow_high": "-.", "fast_low": (0, (5, 1, 1, 1, 1, 1))}
    for number, group in enumerate(groups):
        for corner in CORNERS:
            if (group, corner) in results:
                rows = results[group, corner]
                axis.plot(rows[:, 0], rows[:, 1], linestyle=styles[corner], color=f"C{number}", linewidth=1.2)
    axis.axvspan(*TUNING, color="0.92", zorder=0)
    axis.set_xlabel("bus (V)")
    axis.set_ylabel("differential capacitance (fF)")
    axis.set_title("Varactor groups at 24 GHz (shaded: tuning range)", fontsize=9)
    axis.grid(True, alpha=0.3)

    # one key for colour (group), one for line style (corner)
    handles = [Line2D([], [], color=f"C{number}", label=f"group {group}") for number, group in enumerate(groups)]
    handles += [Line2D([], [], color="0.3", linestyle=style, label=corner) for corner, style in styles.items()]
    figure.legend(handles=handles, fontsize=7, loc="center right", frameon=False)
    figure.tight_layout(rect=(0, 0, 0.83, 1))
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Varactor groups of sahwo_core against their bus at 24 GHz.")
    parser.add_argument("--out", required=True, help="output stem (writes .md and .png)")
    args = parser.parse_args()
    start = time.monotonic()

    try:
        groups = read_groups()
        core_ports, _ = read_subckt(CORE, "sahwo_core")
        ladder_ports, _ = read_subckt(LADDER, "sahwo_ladder")
        names = sorted(({spec["offset"] for spec in groups.values()} | (set(core_ports) & set(ladder_ports)))
                       - {"VDD", "VSS", "VBN"})
        with tempfile.TemporaryDirectory() as workdir, ThreadPoolExecutor(PROCESSES) as pool:
            offsets, failures = {}, []
            for corner, found in pool.map(lambda corner: ladder_offsets(corner, workdir, names), CORNERS):
                if isinstance(found, str):
                    failures.append(f"ladder at {corner}: {found}")
                else:
                    offsets[corner] = found
            jobs = [(group, spec, corner) for group, spec in groups.items() for corner in offsets]
            outcomes = list(pool.map(lambda job: characterise(*job, offsets[job[2]], workdir), jobs))
    except NetlistError as error:
        sys.exit(f"varactor: cannot read the groups: {error}")

    results, gate_error = {}, 0.0
    for group, corner, rows, failed, error in outcomes:
        if len(rows):
            results[group, corner] = rows
        gate_error = max(gate_error, error)
        if failed:
            level, reason = failed[0]
            first = "" if level is None else f", {len(failed)} of {len(BUS)} bus levels from {level:.2f} V"
            failures.append(f"group {group} at {corner}{first}: {reason}")
    runs = (len(CORNERS) if names else 0) + len(jobs)
    text, flagged = report(groups, names, offsets, results, failures, gate_error, time.monotonic() - start, runs)
    print(text)
    with open(args.out + ".md", "w") as handle:
        handle.write(text)
    plot(args.out + ".png", groups, results)

    if failures:
        sys.exit(f"varactor: {len(failures)} runs failed; see {args.out}.md")
    moved = [flag for flag in flagged if flag.startswith("offset")]
    if moved:
        sys.exit(f"varactor: {', '.join(moved)} moves more than {OFFSET_LIMIT * 1e3:.0f} mV over the corners; see {args.out}.md")
    if gate_error > GATE_TOLERANCE:
        sys.exit(f"varactor: gate mean is {gate_error * 1e3:.1f} mV from the bus; see {args.out}.md")


if __name__ == "__main__":
    main()
