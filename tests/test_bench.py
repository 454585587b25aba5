import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT, time_grid, write_wave

STEADY = ["time", "v(lop)", "v(lon)", "v(vdd)", "i(vdd)", "v(vref)", "i(vref)"]


def run_post(script, folder):
    result = subprocess.run([sys.executable, f"bench/{script}"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# STEADY
def steady_wave(folder, end, stop="3e-9\n"):
    t = time_grid(3e-9)
    t = t[t <= end]
    carrier = 0.3 * np.sin(2 * np.pi * 24.1e9 * t)
    ripple = 0.2 * np.sin(2 * np.pi * 48e9 * t)  # whole periods over the 1 ns to 3 ns window

    # Unequal supply voltages, so that a crossed voltage and current pair shows
    write_wave(folder / "steady.txt", STEADY, [t, 0.6 + carrier, 0.6 - carrier, np.full(t.size, 1.2),
                                               -10e-3 * (1 + ripple), np.full(t.size, 1.1),
                                               np.full(t.size, -100e-6)])
    if stop is not None:
        (folder / "stop").write_text(stop)


def test_steady_full_run(tmp_path):
    steady_wave(tmp_path, 3e-9)
    result, figures = run_post("steady.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["f_mid_ghz"] == pytest.approx(24.1, abs=1e-4)
    assert figures["swing_mvpp"] == pytest.approx(1200, rel=2e-3)
    assert figures["power_mw"] == pytest.approx(1.2 * 10 + 1.1 * 0.1, rel=1e-4)


@pytest.mark.parametrize("end, stop, message", [
    (1.25e-9, "3e-9\n", "the transient stops at 3e-09 s"),
    (3e-9, None, "stop time file not found"),
])
def test_steady_cut_short(tmp_path, end, stop, message):
    steady_wave(tmp_path, end, stop)
    result, figures = run_post("steady.py", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def test_steady_needs_reference_supply(tmp_path):
    steady_wave(tmp_path, 3e-9)
    text = (tmp_path / "steady.txt").read_text().replace("v(vref)", "v(iref)", 1)
    (tmp_path / "steady.txt").write_text(text)
    result, _ = run_post("steady.py", tmp_path)
    assert result.returncode != 0
    assert "['v(vref)'] not in waveform" in result.stderr


# MODE
def mode_wave(folder, third=86.7e9, amplitude=0.45, stop="15e-9\n"):
    # Third mode at the open end for 200 ps, then the fundamental at 0.4 V per side
    t = time_grid(15e-9, step=1e-12)
    fundamental = 0.4 * np.sin(2 * np.pi * 24.2e9 * t)
    side = np.where(t < 200e-12, amplitude * np.sin(2 * np.pi * third * t), fundamental)
    load = 0.25 * np.sin(2 * np.pi * 24.2e9 * t)
    write_wave(folder / "mode.txt", ["time", "v(lop)", "v(lon)", "v(xdut.p0)", "v(xdut.n0)"],
               [t, 0.4 + load, 0.4 - load, 1.2 + side, 1.2 - side])
    (folder / "stop").write_text(stop)


def test_mode_prints_start_and_end(tmp_path):
    mode_wave(tmp_path)
    result, figures = run_post("mode.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["kick_ghz"] == pytest.approx(86.7, abs=0.05)
    assert figures["kick_v"] == pytest.approx(0.45, rel=2e-3)
    assert figures["f_ghz"] == pytest.approx(24.2, abs=1e-4)
    assert figures["swing_mvpp"] == pytest.approx(1000, rel=2e-3)


@pytest.mark.parametrize("change, message", [
    ({"third": 40e9}, "not in the third mode"),
    ({"amplitude": 0.2}, "not in the third mode"),
    ({"stop": "20e-9\n"}, "transient stops at 2e-08 s"),
])
def test_mode_without_third_mode_start(tmp_path, change, message):
    mode_wave(tmp_path, **change)
    result, _ = run_post("mode.py", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
