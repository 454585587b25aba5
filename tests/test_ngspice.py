import os
from pathlib import Path

import pytest

from sahwo import WaveformError
from sahwo.ngspice import Session, SpiceError

SINE = """Two-phase sine
.param fosc=24g
VP lop 0 sin(0 0.3 {fosc})
VN lon 0 sin(0 -0.3 {fosc})
RP lop 0 1k
RN lon 0 1k
.end
"""


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "sine.sp"
    path.write_text(SINE)
    return path


def test_frequency_after_alterparam(deck, tmp_path):
    with Session(deck, tmp_path) as spice:
        first, _ = spice.frequency("first", 2e-9)
        second, _ = spice.frequency("second", 2e-9, fosc="11g")
    assert first == pytest.approx(24e9, rel=1e-5)
    assert second == pytest.approx(11e9, rel=1e-5)
    assert "alterparam fosc=11g" in (tmp_path / "session.log").read_text()


def test_unknown_command_fails(deck, tmp_path):
    with pytest.raises(SpiceError, match="no such command"):
        with Session(deck, tmp_path) as spice:
            spice.command("tarn 1p 1n")


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(SINE.replace(".end", ".include no_such_file.sp\n.end"))
    with pytest.raises(SpiceError):
        with Session(deck, tmp_path):
            pass


def test_missing_vector_fails(deck, tmp_path):
    with pytest.raises((SpiceError, WaveformError)):
        with Session(deck, tmp_path) as spice:
            spice.point("wave", 1e-9, ["v(lop)", "v(nowhere)"])


def test_mismatch_holds_across_reset(tmp_path):
    # One sample keeps its draw over alterparam and reset, and another seed draws anew
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((kit / "osdi").glob("*.osdi"))))
    models = kit / "models"

    def divider(seed):
        deck = tmp_path / f"seed_{seed}.sp"
        deck.write_text("\n".join([
            "Mismatch over reset",
            f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
            f".lib {models}/cornerRES.lib res_typ_mismatch",
            f".option seed={seed}",
            ".param other=1",
            "V1 a 0 1.2",
            "XR1 a b 0 rppd w=0.5u l=2u m=1 b=0",
            "XR2 b 0 0 rppd w=0.5u l=2u m=1 b=0",
            "XM1 d b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
            "RD a d 10k",
            ".end",
        ]) + "\n")
        values = []
        with Session(deck, tmp_path, f"seed_{seed}.log") as spice:
            for other in (2, 3):
                spice.command(f"alterparam other={other}")
                spice.command("reset")
                spice.command("op")
                values.append([line.split("=")[1].strip() for line in spice.command("print v(b) v(d)") if "=" in line])
        return values

    first, second = divider(1), divider(2)
    assert len(first[0]) == 2
    assert first[0] == first[1]
    assert first[0] != second[0]
