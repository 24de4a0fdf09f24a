import pytest

from scripts.netlist import add_wire_load

RAW = """** sch_path: cell.sch
.subckt cell a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
N1 mid a vss vss nmos_rvt l=21n nfin=2
N2 mid a vdd vdd pmos_rvt l=21n nfin=2
N3 y mid vss vss nmos_rvt l=21n nfin=4
+ extra=1
C1 y tail {1f*cap_scale} m=1
x1 mid y vdd vss child
.ends
.end
"""


def test_inner_nets_get_one_load_each():
    text = add_wire_load(RAW, "1")
    loads = [line for line in text.splitlines() if line.startswith("Cwire_")]
    assert loads == ["Cwire_mid mid vss {0.15f*wire_scale}", "Cwire_tail tail vss {0.15f*wire_scale}"]
    assert text.splitlines()[0] == ".param wire_scale=1"
    assert ".end\n" not in text and text.rstrip().endswith(".ends")


def test_wire_scale_is_written():
    assert add_wire_load(RAW, "2").splitlines()[0] == ".param wire_scale=2"


def test_cell_without_vss_fails():
    with pytest.raises(SystemExit):
        add_wire_load(RAW.replace("vdd vss\n*.PININFO", "vdd gnd\n*.PININFO"), "1")


def test_unknown_card_fails():
    with pytest.raises(SystemExit):
        add_wire_load(RAW.replace("C1 y tail", "Q1 y tail"), "1")
