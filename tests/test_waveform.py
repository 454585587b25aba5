import numpy as np
import pytest
from conftest import write_wave as write

from sahwo import WaveformError, check_stop, differential, load, stop_time, swing_pp, vectors


def test_load_lower_cases_names(tmp_path):
    t = np.arange(20) * 1e-12
    waves = load(write(tmp_path / "run.txt", ["time", "V(LOP)", "v(lon)"], [t, t * 1e9, -t * 1e9]))
    assert sorted(waves) == ["time", "v(lon)", "v(lop)"]
    assert np.allclose(waves["v(lop)"], t * 1e9, rtol=1e-14)
    assert waves["time"][-1] == pytest.approx(19e-12, rel=1e-14)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("blank_lines.txt", "empty"),
    ("header_only.txt", "header only"),
    ("truncated.txt", "truncated"),
    ("truncated_digits.txt", "truncated"),
    ("short_row.txt", r":7: 2 columns, header has 3"),
    ("garbled.txt", r":6: unparseable number"),
    ("nan.txt", r":8: non-finite"),
    ("time_repeated.txt", r":12: time .* does not increase"),
    ("few_rows.txt", "3 data rows"),
    ("no_time.txt", "must start with 'time'"),
    ("missing.txt", "not found"),
])
def test_bad_files_raise(cases, name, message):
    with pytest.raises(WaveformError, match=message):
        load(cases / name)


def test_repeated_vector_name(tmp_path):
    t = np.arange(20) * 1e-12
    with pytest.raises(WaveformError, match="repeated"):
        load(write(tmp_path / "run.txt", ["time", "v(lop)", "V(LOP)"], [t, t, t]))


def test_differential_sign(tmp_path):
    t = np.arange(4000) * 0.5e-12
    carrier = 0.3 * np.sin(2 * np.pi * 24e9 * t)
    waves = load(write(tmp_path / "run.txt", ["time", "v(lop)", "v(lon)", "v(echo)"], [t, carrier, -carrier, carrier]))

    # Antiphase pins add up, an in-phase pair cancels
    assert swing_pp(t, differential(waves, "v(lop)", "v(lon)"), 0, t[-1]) == pytest.approx(1.2, rel=2e-3)
    assert np.max(np.abs(differential(waves, "V(LOP)", "v(echo)"))) < 1e-12
    assert np.allclose(differential(waves, "v(lon)", "v(lop)"), -differential(waves, "v(lop)", "v(lon)"))


def test_differential_missing_vector():
    waves = {"time": np.zeros(3), "v(lop)": np.zeros(3)}
    with pytest.raises(WaveformError, match=r"\['v\(lon\)'\] not in waveform"):
        differential(waves, "v(lop)", "v(lon)")


def test_vectors_in_order():
    waves = {"time": np.zeros(3), "v(vdd)": np.ones(3), "i(vdd)": np.full(3, -1.0)}
    volts, amps = vectors(waves, "V(VDD)", "i(vdd)")
    assert np.all(volts == 1.0) and np.all(amps == -1.0)
    with pytest.raises(WaveformError, match=r"\['v\(vref\)', 'i\(vref\)'\] not in waveform"):
        vectors(waves, "v(vdd)", "v(vref)", "i(vref)")


# STOP TIME
def test_stop_time_as_ngspice_writes_it(tmp_path):
    (tmp_path / "stop").write_text("3E-09\n")
    assert stop_time(tmp_path) == 3e-9
    t = np.linspace(0, 3e-9, 6001)
    assert check_stop(t, tmp_path) == 3e-9
    assert check_stop(t * (1 - 0.5e-6), tmp_path) == 3e-9


@pytest.mark.parametrize("end", [1.25e-9, 3e-9 * (1 - 2e-6), 3.1e-9])
def test_waveform_short_of_stop(tmp_path, end):
    (tmp_path / "stop").write_text("3E-09\n")
    with pytest.raises(WaveformError, match="transient stops at 3e-09 s"):
        check_stop(np.linspace(0, end, 100), tmp_path)


def test_stop_from_signoff_dir(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    (run / "stop").write_text("1.5E-08\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert stop_time() == 15e-9
    with pytest.raises(WaveformError, match="ends at 1e-08 s"):
        check_stop(np.linspace(0, 10e-9, 100))

    # Without SIGNOFF_DIR the run folder is the current one
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(WaveformError, match="stop time file not found"):
        stop_time()
    monkeypatch.chdir(run)
    assert stop_time() == 15e-9


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "found 0 fields"),
    ("3E-09 91E-09\n", "found 2 fields"),
    ("3E-O9\n", "unparseable stop time '3E-O9'"),
    ("$tstop\n", "unparseable"),
    ("0\n", "not a positive number"),
    ("-3E-09\n", "not a positive number"),
    ("nan\n", "not a positive number"),
])
def test_bad_stop_file(tmp_path, text, message):
    if text is not None:
        (tmp_path / "stop").write_text(text)
    with pytest.raises(WaveformError, match=message):
        check_stop(np.linspace(0, 3e-9, 100), tmp_path)
