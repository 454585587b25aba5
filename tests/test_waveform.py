import numpy as np
import pytest

from sahwo import WaveformError, differential, load, swing_pp


def write(path, names, columns):
    rows = "".join(" ".join(f"{value:.15e}" for value in row) + "\n" for row in np.column_stack(columns))
    path.write_text(" " + " ".join(names) + "\n" + rows)
    return path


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
