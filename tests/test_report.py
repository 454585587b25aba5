import io
import math

import numpy as np
import pytest

from sahwo import WaveformError, emit


def test_scalars_only():
    stream = io.StringIO()
    emit({"f_low_ghz": 23.91234567, "edges_started": 3, "span_mhz": np.float64(612.5),
          "gains_mhz_v": [1.0, 2.0], "per_edge": [{}], "corner": "tt"}, stream)
    assert stream.getvalue() == "f_low_ghz = 23.9123\nedges_started = 3\nspan_mhz = 612.5\n"


@pytest.mark.parametrize("value", [math.inf, math.nan, -math.inf])
def test_non_finite_fails_after_finite(value):
    stream = io.StringIO()
    with pytest.raises(WaveformError, match="startup_ns"):
        emit({"startup_ns": value, "edges_started": 0, "f_min_ghz": 24.1}, stream)
    assert stream.getvalue() == "edges_started = 0\nf_min_ghz = 24.1\n"
