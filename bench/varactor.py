"""Varactor group capacitance and Q at 24 GHz against the tuning bus, with the planned RF swing."""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sahwo import load

FREQ = 24e9
AMPLITUDE = 0.55                      # V peak per side at the open end
BUS = np.round(np.arange(0.1, 1.11, 0.1), 2)
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -40),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 85),
}
# Groups as drawn in sahwo_core: coupler side, bias resistor, device and ladder offset at 1.2 V
GROUPS = {
    "lv": ("cap_cmim w=18u l=18u", "XMV1 bus ga bus 0 sg13_lv_nmos w=16u l=0.3u ng=16\n"
           "XMV2 bus gb bus 0 sg13_lv_nmos w=16u l=0.3u ng=16", 28 / 68),
    "svaricap": ("cap_cmim w=12u l=12u", "XCV ga bus gb 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=4", 36 / 68),
}

DECK = """varactor group at 24 GHz
.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.param vbus=0
VP p 0 dc {vdd} sin({vdd} {amplitude} {freq})
VN n 0 dc {vdd} sin({vdd} {negative} {freq})
XCA p ga {coupler}
XCB n gb {coupler}
XRA ga offset 0 rppd w=0.5u l=80u b=0
XRB gb offset 0 rppd w=0.5u l=80u b=0
{device}
VOFF offset 0 {offset}
VBUS bus 0 {{vbus}}
.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach level {levels}
  alterparam vbus=$level
  reset
  tran 0.25p 1.5n 0.5n 0.25p
  wrdata bus_$level v(p) v(n) i(vp)
end
.endc
.end
"""


def admittance(path):
    """Differential admittance at FREQ from the last 24 periods."""
    wave = load(path)
    time = wave["time"]
    grid = np.linspace(time[-1] - 24 / FREQ, time[-1], 4800, endpoint=False)
    voltage = np.interp(grid, time, wave["v(p)"] - wave["v(n)"])
    current = -np.interp(grid, time, wave["i(vp)"])
    phasor = np.exp(-2j * np.pi * FREQ * grid)
    return (2 * np.mean(current * phasor)) / (2 * np.mean(voltage * phasor))


def run(kind, corner, workdir):
    mos, res, cap, vdd, temp = CORNERS[corner]
    coupler, device, fraction = GROUPS[kind]
    folder = os.path.join(workdir, f"{kind}_{corner}")
    os.makedirs(folder)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(DECK.format(mos=mos, res=res, cap=cap, temp=temp, vdd=vdd, amplitude=AMPLITUDE,
                                 negative=-AMPLITUDE, freq=FREQ, coupler=coupler, device=device,
                                 offset=fraction * vdd, levels=" ".join(f"{v:.1f}" for v in BUS)))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    if result.returncode != 0:
        reason = [line for line in (result.stdout + result.stderr).splitlines() if "too small" in line]
        return kind, corner, reason[0].strip() if reason else f"ngspice exit {result.returncode}"
    rows = []
    for level in BUS:
        value = admittance(os.path.join(folder, f"bus_{level:.1f}"))
        rows.append((level, value.imag / (2 * np.pi * FREQ) * 1e15, value.imag / value.real))
    return kind, corner, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="output stem (writes .md and .png)")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as workdir, ThreadPoolExecutor(6) as pool:
        results = list(pool.map(lambda job: run(*job, workdir),
                                [(kind, corner) for kind in GROUPS for corner in CORNERS]))

    failed = [(kind, corner, rows) for kind, corner, rows in results if isinstance(rows, str)]
    results = [result for result in results if not isinstance(result[2], str)]

    # TABLE
    lines = ["| bus V | " + " | ".join(f"{kind} {corner} fF (Q)" for kind, corner, _ in results) + " |",
             "|---" * (len(results) + 1) + "|"]
    for index, level in enumerate(BUS):
        cells = [f"{rows[index][1]:.2f} ({rows[index][2]:.0f})" for _, _, rows in results]
        lines.append(f"| {level:.1f} | " + " | ".join(cells) + " |")
    lines.append("")
    for kind, corner, rows in results:
        inside = [row for row in rows if 0.1 - 1e-9 <= row[0] <= 1.1 + 1e-9]
        high, low = max(row[1] for row in inside), min(row[1] for row in inside)
        lines.append(f"- {kind} at {corner}: {high:.2f} fF to {low:.2f} fF over 0.1 to 1.1 V, "
                     f"switched {100 * (high - low) / high:.1f}% of its own capacitance, "
                     f"lowest Q {min(row[2] for row in inside):.0f}")
    for kind, corner, reason in failed:
        lines.append(f"- {kind} at {corner}: the transient failed ({reason})")
    text = "\n".join(lines) + "\n"
    print(text)
    with open(args.out + ".md", "w") as handle:
        handle.write("Generated by `make varactor` (bench/varactor.py); do not edit.\n\n" + text)

    # PLOT
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for kind, corner, rows in results:
        axis.plot([row[0] for row in rows], [row[1] for row in rows],
                  "-" if kind == "lv" else "--", label=f"{kind} {corner}")
    axis.set_xlabel("tuning bus (V)")
    axis.set_ylabel("group capacitance, differential (fF)")
    axis.set_title("Varactor groups at 24 GHz, 0.55 V peak per side")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out + ".png")
    if failed:
        sys.exit(f"{len(failed)} of {len(failed) + len(results)} characterisation runs failed; see {args.out}.md")


if __name__ == "__main__":
    main()
