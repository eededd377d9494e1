"""The area estimate's netlist parser on a small netlist of known counts."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import area  # noqa: E402

NETLIST = """* a two-level test netlist
.subckt leaf a b vdd vss
Np1 b a vdd vdd pmos_rvt nfin=3 l=20n   ; comment with nfin=99
Nn1 b a vss vss nmos_rvt nfin=2 l=40n   $ another comment
Cl  b vss {2e-12*cfac}
Cw_b b vss {0.15e-15*wires}
.ends leaf
.subckt middle a c vdd vss
X1 a b vdd vss leaf
X2 b c vdd vss leaf
Rm a c {1e3*rfac}
Cbm b vss {0.15e-15*wires}
.ends middle
.subckt krest_top a d vdd
+ vss
xone a c vdd vss middle
xtwo c d vdd vss leaf
Cw_c c vss {0.15e-15*wires}
.ends krest_top
"""


@pytest.fixture
def cells():
    return area.parse(NETLIST)


def test_fins_and_their_area(cells):
    leaf = cells["leaf"]
    assert leaf.fins == 5
    fin = area.GATE_PITCH_NM * area.FIN_PITCH_NM * 1e-6 * area.FIN_LAYOUT_FACTOR
    assert leaf.fin_area_um2 == pytest.approx(3 * fin + 2 * fin * (54 + 20) / 54)


def test_capacitor_and_resistor_at_their_nominal_values(cells):
    assert cells["leaf"].capacitors == [("Cl", pytest.approx(2e-12))]
    assert cells["middle"].resistors == [("Rm", pytest.approx(1e3))]


def test_wire_loads_are_left_out(cells):
    assert [c for c, _ in cells["leaf"].capacitors] == ["Cl"]
    assert cells["middle"].capacitors == []
    assert cells["krest_top"].capacitors == []


def test_each_leaf_counted_as_often_as_the_top_instantiates_it(cells):
    rows = area.blocks(cells)
    assert [(instance, name) for instance, name, _ in rows] == [("xone", "middle"), ("xtwo", "leaf")]
    one = rows[0][2]
    assert one.leaves == {"middle": 1, "leaf": 2}
    assert one.fins == 10
    assert one.farad == pytest.approx(4e-12)
    assert [c for c, _ in one.capacitors] == ["xone.X1.Cl", "xone.X2.Cl"]
    assert one.ohm == pytest.approx(1e3)
    assert rows[1][2].fins == 5


def test_a_passive_with_another_scale_is_refused():
    with pytest.raises(ValueError):
        area.parse(".subckt bad a vss\nC1 a vss {1e-12*rfac}\n.ends bad\n")


def test_logic_die_from_the_flow_record_or_the_datasheet(tmp_path):
    record = tmp_path / "flow_tt.txt"
    record.write_text("# flow bench\ndrc_violations = 0\ndie_area_um2 = 1711.56\nutilisation_pct = 44.2\n")
    assert area.logic_layout(record) == (pytest.approx(1711.56), pytest.approx(44.2), "the flow record")
    record.write_text("drc_violations = 0\n")
    assert area.logic_layout(record)[2] == area.LOGIC_DIE_SOURCE
