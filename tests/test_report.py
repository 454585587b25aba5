import io
import math

import numpy as np
import pytest

from sahwo import WaveformError, emit, read_figures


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


def test_read_figures_reads_what_emit_writes(tmp_path):
    path = tmp_path / "post.log"
    with open(path, "w") as handle:
        emit({"f_low_ghz": 24.4828, "span_mhz": 355.709, "coarse_v": -0.34}, stream=handle)
    assert read_figures(path) == {"f_low_ghz": 24.4828, "span_mhz": 355.709, "coarse_v": -0.34}


@pytest.mark.parametrize("text", ["", "f_low_ghz = 24.4\nTraceback (most recent call last):\n",
                                  "f_low_ghz 24.4\n", "f_low_ghz = fast\n", " = 3\n"])
def test_read_figures_refuses_a_garbled_log(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_figures(path)
