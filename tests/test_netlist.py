import pytest

from sahwo import NetlistError, read_subckt

NETLIST = """* two cells
.subckt other A B
R1 A B 1k
.ends other
.subckt sahwo_core VSS VC P_0_ N_0_ w=1
* a comment inside
XM0 N_0_ P_0_ cs0 VSS sg13_lv_nmos w=1u
+ l=0.13u m=6
XR1 VC ga1 VSS rppd w=0.5u l=80u
.ends sahwo_core
"""


def test_ports_and_joined_lines(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    ports, body = read_subckt(path, "sahwo_core")
    assert ports == ["VSS", "VC", "P_0_", "N_0_"]
    assert body == ["XM0 N_0_ P_0_ cs0 VSS sg13_lv_nmos w=1u l=0.13u m=6", "XR1 VC ga1 VSS rppd w=0.5u l=80u"]
    assert read_subckt(path, "other") == (["A", "B"], ["R1 A B 1k"])


@pytest.mark.parametrize("text, name", [(NETLIST, "sahwo_tune"), (NETLIST.replace(".ends sahwo_core\n", ""), "sahwo_core")])
def test_missing_cell_or_end_fails(tmp_path, text, name):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(NetlistError):
        read_subckt(path, name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        read_subckt(tmp_path / "none.spice", "sahwo_core")
