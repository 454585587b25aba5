from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def time_grid(stop, step=0.5e-12, jitter=True, seed=7):
    # Uneven steps between 0.2 ps and 0.5 ps, like the simulator's own
    rng = np.random.default_rng(seed)
    count = int(stop / (0.35e-12 if jitter else step)) + 2
    steps = step * (1 - 0.6 * rng.random(count)) if jitter else np.full(count, step)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.1 * step], stop)


def write_wave(path, names, columns):
    # wrdata layout: one header line of vector names, then a row a time point
    rows = "".join(" ".join(f"{value:.15e}" for value in row) + "\n" for row in np.column_stack(columns))
    path.write_text(" " + " ".join(names) + "\n" + rows)
    return path


@pytest.fixture
def cases():
    return CASES
