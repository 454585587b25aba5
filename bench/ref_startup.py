import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sahwo import NetlistError, WaveformError, check_stop, crossings, emit, load, read_subckt, vectors

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "ref_startup.sp"
BAND = 3e-3            # V, a quarter of a band code
HOLD = 100e-6          # s, settled span required before each supply fall
LEVELS = ["v(vob)", "v(vom)", "v(t0)", "v(t31)"]
SLOW_LEVELS = ["v(vob_slow)", "v(vom_slow)", "v(s0)", "v(s31)"]
FAST_OFFSETS = ["v(vob_plus)", "v(vob_minus)"]
SLOW_OFFSETS = ["v(vob_slow_plus)", "v(vob_slow_minus)"]
# The source sits between A and MI2's gate
AMPLIFIER_INPUT = ("XMI2", "A")


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def offset_cells(netlist):
    device, node = AMPLIFIER_INPUT
    ports, body = read_subckt(netlist, "sahwo_ref")
    moved = 0
    lines = []
    for line in body:
        fields = line.split()
        if fields[0].upper() == device:
            if fields[2] != node:
                raise NetlistError(f"sahwo_ref: {device} has its gate on {fields[2]}, expected {node}")
            fields[2] = "OFFSET_GATE"
            moved += 1
        lines.append(" ".join(fields))
    if moved != 1:
        raise NetlistError(f"sahwo_ref: no device {device}")
    lines.append(f"VOFFSET OFFSET_GATE {node} {{offset}}")
    cells = [f".subckt sahwo_ref_offset {' '.join(ports)} offset=0", *lines, ".ends sahwo_ref_offset", ""]

    ladder_ports, ladder_body = read_subckt(netlist, "sahwo_ladder")
    references = [line for line in ladder_body if line.split()[-1] == "sahwo_ref"]
    if len(references) != 1:
        raise NetlistError(f"sahwo_ladder: {len(references)} instances of sahwo_ref, expected one")
    ladder = [f"{line[:-len('sahwo_ref')]}sahwo_ref_offset offset={{offset}}" if line in references else line
              for line in ladder_body]
    cells += [f".subckt sahwo_ladder_offset {' '.join(ladder_ports)} offset=0", *ladder, ".ends sahwo_ladder_offset", ""]
    return "\n".join(cells)


def settling(time, levels, start, end):
    span = (time >= start) & (time <= end)
    ending = span & (time >= end - 20e-6)
    last = start
    for level in levels:
        final = level[ending].mean()
        outside = time[span][np.abs(level[span] - final) > BAND]
        if outside.size:
            last = max(last, outside[-1])
    if last > end - HOLD:
        raise WaveformError(f"levels still moving {1e6 * (end - last):.0f} us before the end of the span at {1e6 * end:.0f} us")
    return last - start


def mean_before(time, level, end):
    return level[(time >= end - 20e-6) & (time <= end)].mean()


folder = Path(os.environ.get("SIGNOFF_DIR", "."))
header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
if not header or not netlist:
    sys.exit("ref_startup: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")

# OFFSET COPIES
try:
    (folder / "offset_cells.spice").write_text(offset_cells(netlist))
except NetlistError as error:
    sys.exit(f"ref_startup: {error}")

# RUN
spiceinit(folder)
title, *rest = DECK.read_text().splitlines()
(folder / "ref_startup.sp").write_text("\n".join([title, f".include {header}", f".include {netlist}", *rest]) + "\n")
with open(folder / "ref_startup.log", "w") as handle:
    result = subprocess.run(["ngspice", "-b", "ref_startup.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
# The operating point at zero supply warns of a singular matrix on VBN and goes on, so only errors count
errors = [line for line in (folder / "ref_startup.log").read_text(errors="replace").splitlines()
          if line.lower().startswith("error")]
if result.returncode != 0 or errors:
    sys.exit(f"ref_startup: ngspice failed (exit {result.returncode}): {errors[:3]}")
offset = float(re.search(r"^\.param .*\boffset=(\S+)", DECK.read_text(), re.M).group(1))

try:
    wave = load(folder / "ref_startup.txt")
    time = wave["time"]
    stop = check_stop(time, folder)
    supply, current, slow_supply = vectors(wave, "v(vdd)", "i(vdd)", "v(vdd_slow)")
    levels = vectors(wave, *LEVELS)
    slow_levels = vectors(wave, *SLOW_LEVELS)

    # SUPPLY RISES AT 90%, AND THE FALL FROM ITS FIRST DROOP
    top = supply.max()
    rises = crossings(time, supply - 0.9 * top, rising=True)
    falls = crossings(time, supply - 0.995 * top, rising=False)
    slow_rises = crossings(time, slow_supply - 0.9 * top, rising=True)
    if rises.size != 2 or falls.size != 1 or slow_rises.size != 1:
        raise WaveformError(f"expected two fast supply rises, one fall and one slow rise, found {rises.size}, "
                            f"{falls.size} and {slow_rises.size}")

    # SETTLING AFTER EACH RISE
    first = settling(time, levels, rises[0], falls[0])
    brownout = settling(time, levels, rises[1], stop)
    slow = settling(time, slow_levels, slow_rises[0], stop)

    # OFFSET COPIES AT THE END OF EACH CASE
    offset_vob = [mean_before(time, wave[name], end) for name in FAST_OFFSETS for end in (falls[0], stop)]
    offset_vob += [mean_before(time, wave[name], stop) for name in SLOW_OFFSETS]

    # FINAL LEVELS AND SUPPLY POWER
    vob, vom, t0, t31 = (mean_before(time, level, stop) for level in levels)
    tail = time >= stop - 20e-6
    figures = {
        "settle_us": 1e6 * max(first, brownout, slow),
        "settle_first_us": 1e6 * first,
        "settle_brownout_us": 1e6 * brownout,
        "settle_slow_ramp_us": 1e6 * slow,
        "vob_v": vob,
        "vom_v": vom,
        "t0_v": t0,
        "t31_v": t31,
        "step_mv": 1e3 * (t31 - t0) / 31,
        "ladder_mw": 1e3 * np.mean(-(supply * current)[tail]),
        "slow_ramp_vob_v": mean_before(time, slow_levels[0], stop),
        "offset_mv": 1e3 * offset,
        "offset_vob_low_v": min(offset_vob),
        "offset_vob_high_v": max(offset_vob),
        "offset_gain": (mean_before(time, wave[FAST_OFFSETS[0]], stop) - mean_before(time, wave[FAST_OFFSETS[1]], stop)) / (2 * offset),
    }
    emit(figures)
except WaveformError as error:
    sys.exit(f"ref_startup: {error}")
