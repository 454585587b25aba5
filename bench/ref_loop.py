import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from sahwo import NetlistError, WaveformError, emit, load, read_subckt

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "ref_loop.sp"
CELL = "sahwo_ref"
PORTS = ["VDD", "VSS", "ITAP", "VOB", "VOM"]
GATE = 2                                   # field of a MOS instance line: name, drain, gate, source, body
# Each loop is opened where every MOS gate on one net moves to LOOP_Y
OPENINGS = {"core": "P", "offset": "VOM"}


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def opened(ports, body, loop, net):
    moved = 0
    lines = []
    for line in body:
        fields = line.split()
        is_mos = fields[0].upper().startswith("XM") and any(word.startswith("sg13_lv_") for word in fields)
        for index in range(1, len(fields)):
            if "=" in fields[index] or fields[index] != net:
                continue
            if is_mos and index == GATE:
                fields[index] = "LOOP_Y"
                moved += 1
            elif net not in PORTS:
                fields[index] = "LOOP_X"
        lines.append(" ".join(fields))
    if not moved:
        raise NetlistError(f"{CELL}: no MOS gate on net {net}")
    extra = ["LOOP_Y"] if net in PORTS else ["LOOP_X", "LOOP_Y"]
    return "\n".join([f".subckt {CELL}_{loop} {' '.join(ports + extra)}", *lines, f".ends {CELL}_{loop}", ""])


def margin(frequency, gain_db, phase_deg, loop):
    if gain_db[0] <= 0:
        raise WaveformError(f"{loop} loop: no gain at {frequency[0]:g} Hz ({gain_db[0]:.1f} dB)")
    if abs(phase_deg[0]) > 45:
        raise WaveformError(f"{loop} loop: phase {phase_deg[0]:.0f} deg at {frequency[0]:g} Hz, not a negative-feedback loop")
    down = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if down.size == 0:
        raise WaveformError(f"{loop} loop: gain never falls through 0 dB below {frequency[-1]:g} Hz")

    # Every crossing counts; the worst margin is the loop's
    margins = []
    for index in down:
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        crossing = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
        margins.append((180 + phase, crossing))
    worst, crossing = min(margins)
    return {f"{loop}_pm_deg": worst, f"{loop}_ugb_khz": crossing / 1e3, f"{loop}_dc_db": gain_db[0],
            f"{loop}_crossings": len(margins)}


folder = Path(os.environ.get("SIGNOFF_DIR", "."))
header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
if not header or not netlist:
    sys.exit("ref_loop: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")

# OPENED COPIES OF THE CELL
try:
    ports, body = read_subckt(netlist, CELL)
    if ports != PORTS:
        raise NetlistError(f"{CELL} ports {ports}, expected {PORTS}")
    cells = "\n".join(opened(ports, body, loop, net) for loop, net in OPENINGS.items())
except NetlistError as error:
    sys.exit(f"ref_loop: {error}")
(folder / "loop_cells.spice").write_text(cells)

# RUN
spiceinit(folder)
title, *rest = DECK.read_text().splitlines()
(folder / "ref_loop.sp").write_text("\n".join([title, f".include {header}", *rest]) + "\n")
with open(folder / "ref_loop.log", "w") as handle:
    result = subprocess.run(["ngspice", "-b", "ref_loop.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
errors = [line for line in (folder / "ref_loop.log").read_text(errors="replace").splitlines()
          if line.lower().startswith("error") or "singular matrix" in line.lower()]
if result.returncode != 0 or errors:
    sys.exit(f"ref_loop: ngspice failed (exit {result.returncode}): {errors[:3]}")

# MARGINS
try:
    data = load(folder / "ref_loop.txt", scale="frequency")
    figures = {}
    for loop in OPENINGS:
        figures.update(margin(data["frequency"], data[f"{loop}_db"], data[f"{loop}_deg"], loop))
    emit(figures)
except WaveformError as error:
    sys.exit(f"ref_loop: {error}")
