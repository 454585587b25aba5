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
