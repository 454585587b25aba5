import math
import numbers
import sys

from .waveform import WaveformError


def emit(figures, stream=sys.stdout):
    bad = []
    for name, value in figures.items():
        if not isinstance(value, numbers.Real):
            continue
        if not math.isfinite(value):
            bad.append(f"{name} = {value}")
            continue
        print(f"{name} = {value:.6g}", file=stream)

    # Signoff cannot parse inf or nan, so the bench must fail instead
    if bad:
        raise WaveformError(f"non-finite figures: {', '.join(bad)}")


def read_figures(path):
    """The figures that emit wrote to a post log, as {name: value}; any other line is an error."""
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            name, sep, value = line.strip().partition(" = ")
            try:
                if not sep or not name:
                    raise ValueError
                figures[name] = float(value)
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a figure line: {line.strip()!r}") from None
    if not figures:
        raise WaveformError(f"{path}: no figures")
    return figures
