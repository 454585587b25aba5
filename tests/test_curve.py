import numpy as np
import pytest
from conftest import time_grid, write_wave

from sahwo import WaveformError
from sahwo.tuning import HIGH_OFFSET, STRESS_VECTORS, VSS_GROUPS, curve_figures

VTUNE = np.round(np.arange(1, 12) * 0.1, 1)


def write_curve(folder, skip=(), bare=()):
    t = time_grid(3e-9)
    for volts in VTUNE:
        if volts in skip:
            continue
        hertz = 24.3e9 - 0.35e9 * volts
        lo = 0.3 * np.sin(2 * np.pi * hertz * t)
        names = ["time", "v(lop)", "v(lon)"]
        columns = [t, 0.6 + lo, 0.6 - lo]
        if volts in (0.1, 1.1) and volts not in bare:
            # Every core node sits at 0.5 V, one VSS-group gate swings to 1.4 V and VOB holds 0.2 V
            names = ["time"] + STRESS_VECTORS
            columns = [t] + [np.full(t.size, 0.5) for _ in STRESS_VECTORS]
            columns[1], columns[2] = 0.6 + lo, 0.6 - lo
            columns[1 + STRESS_VECTORS.index(VSS_GROUPS[2])] = 0.5 + 0.9 * np.sin(2 * np.pi * hertz * t)
            columns[1 + STRESS_VECTORS.index(HIGH_OFFSET)] = np.full(t.size, 0.2)
        write_wave(folder / f"tune_{volts:.1f}", names, columns)
    (folder / "stop").write_text("3e-9\n")


def test_curve_and_stress(tmp_path):
    write_curve(tmp_path)
    figures = curve_figures(str(tmp_path))
    assert figures["span_mhz"] == pytest.approx(350, rel=1e-4)
    assert figures["f_11_ghz"] == pytest.approx(24.3 - 0.385, abs=1e-5)
    assert figures["mono_gain_mhz_v"] == pytest.approx(350, rel=1e-3)
    assert figures["vss_group_vgc_peak_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["high_group_vgc_peak_v"] == pytest.approx(0.3, abs=1e-9)
    assert figures["pair_vds_peak_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("skip, bare, message", [((0.5,), (), "needs 11 points"), ((), (1.1,), "not in waveform")])
def test_missing_point(tmp_path, skip, bare, message):
    write_curve(tmp_path, skip, bare)
    with pytest.raises(WaveformError, match=message):
        curve_figures(str(tmp_path))


def test_empty_folder(tmp_path):
    with pytest.raises(WaveformError, match="no tune_"):
        curve_figures(str(tmp_path))
