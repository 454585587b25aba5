import os
import re

import numpy as np
from scipy.integrate import trapezoid

from sahwo import NetlistError, WaveformError, check_stop, check_window, differential, emit, load, read_subckt, swing_pp

SETTLE = 1e-9
SATURATED_FROM = 0.6     # of VDD, start of the line fitted to the replica's saturated current
KNEE_FRACTION = 0.9      # of that line
SINKS = {"m5": "v(lo_pin_p)", "m6": "v(lo_pin_n)"}
SUPPLIED = ["xm1.nsg13_lv_nmos", "xm2.nsg13_lv_nmos", "xmpd.nsg13_lv_pmos", "xmps.nsg13_lv_pmos"]
OFF = SUPPLIED + ["xmpu.nsg13_lv_pmos", "xmip.nsg13_lv_pmos"]

folder = os.environ.get("SIGNOFF_DIR", ".")


def device(name, value):
    return f"@n.xdut.xbuffer.{name}[{value}]"


def printed(name, vectors):
    """Values that an ngspice print wrote as 'vector = value' lines, every one of them required."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: not found")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    missing = [vector for vector in vectors if vector.lower() not in values]
    if missing:
        raise WaveformError(f"{path}: no value for {missing}")
    return {vector: values[vector.lower()] for vector in vectors}


def mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def instance_size(line):
    fields = dict(field.split("=", 1) for field in line.split() if "=" in field)
    return tuple(fields.get(key) for key in ("w", "l", "ng"))


# REPLICA MATCHES THE SINK
try:
    _, buffer_body = read_subckt(os.path.join(folder, "cells.spice"), "sahwo_buffer")
except NetlistError as error:
    raise WaveformError(f"{error}: the simulated buffer is needed to check the sink replica") from None
sink_lines = [line for line in buffer_body if line.split()[0].lower() == "xm5"]
deck = open(os.path.join(folder, "run.sp")).read() if os.path.isfile(os.path.join(folder, "run.sp")) else ""
replica_lines = [line for line in deck.splitlines() if line.split()[:1] == ["XKNEE"]]
if len(sink_lines) != 1 or len(replica_lines) != 1:
    raise WaveformError(f"expected one XM5 in sahwo_buffer and one XKNEE in the deck, found "
                        f"{len(sink_lines)} and {len(replica_lines)}")
if instance_size(sink_lines[0]) != instance_size(replica_lines[0]):
    raise WaveformError(f"sink replica {instance_size(replica_lines[0])} differs from the buffer's M5 "
                        f"{instance_size(sink_lines[0])}")

# AT REST
rest = printed("rest.txt", ["v(vdd)", "v(xdut.xbuffer.sink_gate)"] + list(SINKS.values()) +
               [device(f"x{sink}.nsg13_lv_nmos", value) for sink in SINKS for value in ("vdss", "ids")])
supply = rest["v(vdd)"]
rest_margin = min(rest[drain] - rest[device(f"x{sink}.nsg13_lv_nmos", "vdss")] for sink, drain in SINKS.items())
rest_current = min(rest[device(f"x{sink}.nsg13_lv_nmos", "ids")] for sink in SINKS)

# RUNNING
wave = load(os.path.join(folder, "buffer.txt"))
time = wave["time"]
stop = check_stop(time, folder)
check_window(time, SETTLE, stop)
inside = time >= SETTLE
running, trough, vdss, sink_current = [], [], [], []
for sink, drain in SINKS.items():
    margin = wave[drain] - wave[device(f"x{sink}.nsg13_lv_nmos", "vdss")]
    running.append(mean(time, margin, SETTLE, stop))
    trough.append(float(margin[inside].min()))
    vdss.append(mean(time, wave[device(f"x{sink}.nsg13_lv_nmos", "vdss")], SETTLE, stop))
    sink_current.append(mean(time, wave[device(f"x{sink}.nsg13_lv_nmos", "ids")], SETTLE, stop))

# Every device that draws from VDD; PSP gives the pMOS current with its own sign
drawn = sum(np.abs(wave[device(name, "ids")]) for name in SUPPLIED)
buffer_power = mean(time, drawn * wave["v(vdd)"], SETTLE, stop)

swings = {
    "mixer_swing_mvpp": ("v(lop)", "v(lon)"),
    "divider_swing_mvpp": ("v(clock_p)", "v(clock_n)"),
    "pin_swing_mvpp": ("v(lo_pin_p)", "v(lo_pin_n)"),
    "open_end_swing_mvpp": ("v(xdut.p0)", "v(xdut.n0)"),
}
figures = {name: swing_pp(time, differential(wave, *pair), SETTLE, stop) * 1e3 for name, pair in swings.items()}
figures["load_swing_mvpp"] = min(figures["mixer_swing_mvpp"], figures["divider_swing_mvpp"])

# KNEE OF THE REPLICA
knee = load(os.path.join(folder, "knee.txt"), scale="v-sweep")
drain_voltage = knee["v-sweep"]
current = knee["@n.xknee.nsg13_lv_nmos[ids]"]
if drain_voltage[-1] < 0.99 * supply:
    raise WaveformError(f"replica sweep ends at {drain_voltage[-1]:.3g} V, short of VDD {supply:.3g} V")
saturated = drain_voltage >= SATURATED_FROM * supply
slope, offset = np.polyfit(drain_voltage[saturated], current[saturated], 1)
ratio = current / (slope * drain_voltage + offset)
above = np.nonzero(ratio >= KNEE_FRACTION)[0]
if above.size == 0 or above[0] == 0:
    raise WaveformError("replica current never crosses the knee fraction of its saturated line")
first = above[0]
knee_voltage = float(np.interp(KNEE_FRACTION, ratio[first - 1:first + 1], drain_voltage[first - 1:first + 1]))

# EN LOW
off = printed("off.txt", [device(name, "ids") for name in OFF] + ["v(en)"])
if off["v(en)"] > 0.1 * supply:
    raise WaveformError(f"EN did not go low for the off point (EN = {off['v(en)']:.3g} V)")
off_current = sum(abs(off[device(name, "ids")]) for name in OFF)

figures.update({
    "sink_margin_mv": rest_margin * 1e3,
    "sink_running_margin_mv": min(running) * 1e3,
    "sink_trough_margin_mv": min(trough) * 1e3,
    "sink_vdss_mv": max(rest[device(f"x{sink}.nsg13_lv_nmos", "vdss")] for sink in SINKS) * 1e3,
    "sink_running_vdss_mv": max(vdss) * 1e3,
    "sink_knee_mv": knee_voltage * 1e3,
    "sink_ma": rest_current * 1e3,
    "sink_running_ma": min(sink_current) * 1e3,
    "buffer_power_mw": buffer_power * 1e3,
    "buffer_off_ua": off_current * 1e6,
})
emit(figures)
