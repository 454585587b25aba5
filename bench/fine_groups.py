"""Table rows of runs/fine-groups.md from the command.log of tune_fine runs."""
import argparse
import re


def figures(path):
    text = open(path).read()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+\d.e]+)$", text, re.M)}


def row(label, corner, path):
    found = figures(path)
    points = [found[f"f_{index:02d}_ghz"] for index in range(1, 12)]
    steps = " ".join(f"{(high - low) * 1000:.1f}" for high, low in zip(points, points[1:]))
    return (f"| {label} | {corner} | {int(found['band_code'])} | {found['span_mhz']:.1f} | {found['gain_max_mhz_v']:.1f} "
            f"| {found['lin_err_pct']:.2f} | {found['gain_ratio']:.2f} | {steps} | {found['ngspice_cpu_s']:.0f} s |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="LABEL,CORNER,COMMAND_LOG")
    for run in parser.parse_args().runs:
        print(row(*run.split(",", 2)))


if __name__ == "__main__":
    main()
