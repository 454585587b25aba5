from pathlib import Path

import numpy as np

MIN_ROWS = 16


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


def differential(waves, positive, negative):
    missing = [name for name in (positive, negative) if name.lower() not in waves]
    if missing:
        raise WaveformError(f"vectors {missing} not in waveform (has {sorted(waves)})")
    return waves[positive.lower()] - waves[negative.lower()]


def check_window(t, start, stop):
    slack = 1e-6 * (t[-1] - t[0])
    if not start < stop:
        raise WaveformError(f"empty window [{start:.6g}, {stop:.6g}] s")
    if start < t[0] - slack or stop > t[-1] + slack:
        raise WaveformError(f"window [{start:.6g}, {stop:.6g}] s outside data [{t[0]:.6g}, {t[-1]:.6g}] s")
