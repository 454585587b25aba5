import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parent / "cases"


def time_grid(stop, step=0.5e-12, jitter=True, seed=7):
    # Uneven steps between 0.2 ps and 0.5 ps, like the simulator's own
    rng = np.random.default_rng(seed)
    count = int(stop / (0.35e-12 if jitter else step)) + 2
    steps = step * (1 - 0.6 * rng.random(count)) if jitter else np.full(count, step)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.1 * step], stop)


@pytest.fixture
def cases():
    return CASES
