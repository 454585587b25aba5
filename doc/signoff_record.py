import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

# Writes runs/signoff-COMMIT.md from a finished .ci/run, reading only the files that signoff run and .ci/run
# leave in the clone:
#   python3 doc/signoff_record.py CLONE --commit COMMIT --date DATE --out runs/signoff-COMMIT.md
CONFIGS = ("sahwo", "sahwo_core")
from sahwo import CORNERS


class RecordError(ValueError):
    pass


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    if not rows:
        raise RecordError(f"{path}: no values")
    for row in rows:
        if set(row) != {"row", "where", "value", "unit", "netlist"} or None in row.values():
            raise RecordError(f"{path}: unexpected line {row}")
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise RecordError(f"{path}: value {row['value']!r} of {row['row']} is not a number") from None
    return rows


def limits_of(config_path, root):
    """Each row's min and max, from the configuration and every file it includes."""
    limits, queue = {}, [config_path]
    while queue:
        path = queue.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{path}: {error}") from None
        include = data.get("include", [])
        queue += [root / name for name in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            limits[spec["name"]] = (spec.get("min"), spec.get("max"), bool(spec.get("stretch")))
    return limits


def worst(values, bounds):
    low, high, _ = bounds
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    # Both bounds: the value nearest to breaking one of them
    return min(values, key=lambda value: min(value - low, high - value))


def split_where(where):
    words = where.split()
    corner = words[0]
    sample = next((words[index + 1] for index, word in enumerate(words[:-1]) if word == "sample"), None)
    return corner, sample


def corner_table(rows, limits):
    """Row by corner, each cell the worst over the row's temperature and supply points; samples apart."""
    by_row, samples = {}, {}
    for row in rows:
        corner, sample = split_where(row["where"])
        if row["row"] not in limits:
            raise RecordError(f"row {row['row']} has no limits in the configuration")
        if sample is None:
            by_row.setdefault(row["row"], {}).setdefault(corner, []).append(row)
        else:
            samples.setdefault(row["row"], {})[(corner, int(sample))] = row
    unknown = {corner for cells in by_row.values() for corner in cells} - set(CORNERS)
    if unknown:
        raise RecordError(f"corners {sorted(unknown)} are not among {CORNERS}")

    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, cells in by_row.items():
        unit = next(iter(cells.values()))[0]["unit"]
        text = []
        for corner in CORNERS:
            found = cells.get(corner)
            text.append(f"{worst([row['value'] for row in found], limits[name]):.5g}" if found else "")
        lines.append(f"| {name} | {unit} | " + " | ".join(text) + " |")

    sample_lines = []
    if samples:
        numbers = sorted({key for cells in samples.values() for key in cells})
        sample_lines = ["| Row | Unit | " + " | ".join(f"{corner} sample {number}" for corner, number in numbers) + " |",
                        "|---|---|" + "---|" * len(numbers)]
        for name, cells in samples.items():
            unit = next(iter(cells.values()))["unit"]
            text = [f"{cells[key]['value']:.5g}" if key in cells else "" for key in numbers]
            sample_lines.append(f"| {name} | {unit} | " + " | ".join(text) + " |")
    return lines, sample_lines


def check_lines(report):
    lines = []
    for name, check in report["checks"].items():
        status = check["status"].upper()
        passed = sum(item["status"] == "pass" for item in check["items"])
        lines.append(f"{status:5} {name:12} {passed} of {len(check['items'])} items passed, {check['seconds']:.0f} s")
    return lines


def config_section(root, name):
    folder = root / "build" / "signoff" / name
    report = read_json(folder / "report.json")
    if report.get("name") != name or "checks" not in report or "verdict" not in report:
        raise RecordError(f"{folder / 'report.json'}: not a finished report of {name}")
    rows = read_values(folder / "spec" / "values.csv")
    try:
        table = (folder / "spec" / "table.md").read_text().rstrip()
    except OSError as error:
        raise RecordError(str(error)) from None
    by_corner, by_sample = corner_table(rows, limits_of(root / "signoff" / f"{name}.toml", root))

    lines = [f"## signoff run signoff/{name}.toml", "", f"Verdict: SIGNOFF {report['verdict']}.", "",
             "```", *check_lines(report), "```", "", "### Rows", "", table, "", "### Each row at each corner", "",
             "The worst value at the corner, over the row's temperature and supply points.", "", *by_corner, ""]
    if by_sample:
        lines += ["### Mismatch samples", "", *by_sample, ""]
    faults = report["checks"].get("faults", {}).get("items", [])
    if faults:
        lines += ["### Planted faults", "", "| Fault | Status | What caught it |", "|---|---|---|"]
        lines += [f"| {item['name']} | {item['status']} | {item['text'].replace('|', '/')} |" for item in faults]
        lines.append("")
    notes = [f"- {check}: {note}" for check, data in report["checks"].items() for note in data.get("notes", [])]
    if notes:
        lines += ["### Notes of the run", "", *notes, ""]
    return lines


def ci_time(root):
    path = root / "build" / "ci-time.txt"
    try:
        fields = dict(line.split("=", 1) for line in path.read_text().split())
        return int(fields["wall_s"]), float(fields["cpu_s"])
    except (OSError, ValueError, KeyError) as error:
        raise RecordError(f"{path}: {error}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("clone", type=Path, help="the clone in which .ci/run ran")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    wall, cpu = ci_time(args.clone)
    lines = [f"Generated by doc/signoff_record.py from the report files of `.ci/run` in a fresh clone of commit "
             f"{args.commit} on {args.date}, beside the shared lock, with an empty HOME, on this project's 8-core "
             f"machine; do not edit.", "",
             f"Wall time of the whole of .ci/run: {wall} s ({wall // 60}:{wall % 60:02d}), "
             f"{cpu / 60:.0f} CPU-minutes (user and system time of its child processes).", ""]
    for name in CONFIGS:
        lines += config_section(args.clone, name)
    args.out.write_text("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"signoff_record: {error}")
