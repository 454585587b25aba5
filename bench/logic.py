"""Build and run the Icarus testbenches of sahwo_bandcal and print their figures."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sahwo_bandcal.sv"
BENCHES = {
    "logic": (ROOT / "bench" / "logic_tb.sv", ("failures", "checks"), 1800),
    "reset": (ROOT / "bench" / "reset_tb.sv", ("unknown_outputs",), 60),
}


class BenchError(Exception):
    pass


def run(label, command, cwd, log, seconds):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label} timed out after {seconds} s")
    except OSError as error:
        raise BenchError(f"{label}: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError(f"{label} exited with {result.returncode} (log in {log})")
    return result.stdout


def figures(text, names):
    """Each figure must be printed exactly once as 'name = integer'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, flags=re.M)
        if len(found) != 1:
            raise BenchError(f"expected one line '{name} = N', found {len(found)}")
        values[name] = int(found[0])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--curves", default=str(ROOT / "model" / "curves"),
                        help="folder of the model's fitted curves, CORNER.json for every corner")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args()

    source, names, seconds = BENCHES[args.bench]
    work = pathlib.Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{args.bench}_tb.vvp"
    try:
        if args.bench == "logic":
            run("logic_curves.py", [sys.executable, str(ROOT / "bench" / "logic_curves.py"), str(pathlib.Path(args.curves).resolve()),
                                    str(work / "curves.svh")], work, work / "curves.log", 60)
        # The bench comes first so that its timescale also covers the RTL.
        run("iverilog", ["iverilog", "-g2012", "-Wall", "-I", str(work), "-o", str(image), str(source), str(RTL)],
            work, work / f"{args.bench}_compile.log", 120)
        text = run("vvp", ["timeout", str(seconds), "vvp", "-n", str(image)], work, work / f"{args.bench}.log",
                   seconds + 30)
        if "watchdog" in text:
            raise BenchError("the watchdog stopped the simulation")
        values = figures(text, names)
    except BenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(line + "\n" for line in text.splitlines() if line.startswith("FAIL")))
    for name in names:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
