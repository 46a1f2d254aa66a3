import pytest

from habqdll import netlist

CELLS = """
.subckt inv a y vdd vss
Nmp y a vdd vdd pmos_rvt nfin=2
Nmn y a vss vss nmos_rvt nfin=2
Cw_y y vss {cwire}
.ends
.subckt pair a b y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
R1 b y {1k*rfac}
C1 y vss {2f*cfac}
.ends
"""


def test_count_flattens_hierarchy():
    cells = netlist.subcircuits([CELLS])
    counts = netlist.count(cells, "pair")
    assert counts["transistor"] == 4
    assert counts["wire"] == 2
    assert counts["resistor"] == 1 and counts["capacitor"] == 1


def test_deck_count_includes_top_level_elements():
    deck = CELLS + "x1 a b y vdd 0 pair\nx2 a b z vdd 0 pair\nv1 vdd 0 0.7\n.end\n"
    counts = netlist.count_deck(deck)
    assert counts["transistor"] == 8
    assert counts["other"] == 1


def test_undefined_and_unclosed_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.count(netlist.subcircuits([CELLS + ".subckt top a\nx1 a b c d nothere\n.ends\n"]), "top")
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits([".subckt open a\nNm a a a a nmos_rvt\n"])
    with pytest.raises(netlist.NetlistError):
        netlist.count(netlist.subcircuits([CELLS]), "absent")
