import math
import os
from pathlib import Path

import numpy as np

MIN_ROWS = 16
STOP_TOLERANCE = 1e-6  # of the stop time


class WaveformError(ValueError):
    pass


def load(path, min_rows=MIN_ROWS, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveformError(f"{path}: waveform file is empty")

    # A missing final newline means the writer stopped mid-row, even when the
    # remaining digits still parse as a number.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line is truncated (no final newline)")

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    header_number, header = lines[0]
    names = [name.lower() for name in header.split()]
    if names[0] != scale:
        raise WaveformError(f"{path}:{header_number}: header must start with '{scale}', found '{names[0]}'")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}:{header_number}: repeated vector names {repeated}")
    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: header only, no data rows")

    # PARSE ROWS
    data = np.empty((len(rows), len(names)))
    for index, (number, line) in enumerate(rows):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparseable number in '{line.strip()}'") from None
        if not np.all(np.isfinite(data[index])):
            raise WaveformError(f"{path}:{number}: non-finite value in '{line.strip()}'")

    # TIME AXIS
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least {min_rows} required")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}:{rows[bad][0]}: {scale} {data[bad, 0]:.9g} does not increase "
                            f"(previous {data[bad - 1, 0]:.9g})")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def vectors(waves, *names):
    missing = [name for name in names if name.lower() not in waves]
    if missing:
        raise WaveformError(f"vectors {missing} not in waveform (has {sorted(waves)})")
    return [waves[name.lower()] for name in names]


def differential(waves, positive, negative):
    plus, minus = vectors(waves, positive, negative)
    return plus - minus


def check_window(t, start, stop):
    slack = 1e-6 * (t[-1] - t[0])
    if not start < stop:
        raise WaveformError(f"empty window [{start:.6g}, {stop:.6g}] s")
    if start < t[0] - slack or stop > t[-1] + slack:
        raise WaveformError(f"window [{start:.6g}, {stop:.6g}] s outside data [{t[0]:.6g}, {t[-1]:.6g}] s")


def stop_time(folder=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", ".") if folder is None else folder)
    path = folder / "stop"
    if not path.is_file():
        raise WaveformError(f"{path}: stop time file not found")
    fields = path.read_text(errors="replace").split()
    if len(fields) != 1:
        raise WaveformError(f"{path}: expected one stop time, found {len(fields)} fields")
    try:
        stop = float(fields[0])
    except ValueError:
        raise WaveformError(f"{path}: unparseable stop time '{fields[0]}'") from None
    if not (math.isfinite(stop) and stop > 0):
        raise WaveformError(f"{path}: stop time {fields[0]} is not a positive number")
    return stop


def check_stop(t, folder=None):
    # A transient that aborts still writes the rows it reached, so every
    # waveform must end at the stop time that its deck wrote beside it.
    stop = stop_time(folder)
    t = np.asarray(t, dtype=float)
    if t.size == 0:
        raise WaveformError("waveform has no time points")
    end = float(t[-1])
    if abs(end - stop) > STOP_TOLERANCE * stop:
        raise WaveformError(f"waveform ends at {end:.9g} s, the transient stops at {stop:.9g} s")
    return stop
