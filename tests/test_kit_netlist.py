"""kit.netlist reads transistors (X and M lines), capacitors and resistors, and keeps every other
line of a subcircuit as written, so that a reader that must know every element can refuse it."""
from __future__ import annotations

import pytest

from pisublib.kit import paths
from pisublib.kit.netlist import Passive, read_subckt, read_subckts, spice_value

MIXED = """* a made-up subcircuit in the forms Magic and the kit write
.subckt cell_a Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p
+ ps=2.16u w=0.74u l=0.13u
M1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 A VDD 0.11028f
C1 a_1_2# VSS 1.02432f $ **FLOATING
c2 Y A 0
R0 Y Y.n0 8.46054
XD1 VSS A dantenna l=780n w=780n m=1
D1 A VSS dmodel
C3 A VSS tenfemto
.ends
"""


def test_transistors_passives_and_other_lines_are_told_apart(tmp_path):
    path = tmp_path / "mixed.spice"
    path.write_text(MIXED)
    sub = read_subckt(path, "cell_a")
    assert sub.ports == ("Y", "A", "VDD", "VSS")
    assert [(t.name, t.drain, t.gate, t.source, t.bulk, t.model) for t in sub.transistors] == [
        ("X0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos"), ("M1", "Y", "A", "VDD", "VDD", "sg13_lv_pmos")]
    assert sub.transistors[0].params == {"ad": "0.2516p", "pd": "2.16u", "as": "0.2516p", "ps": "2.16u",
                                         "w": "0.74u", "l": "0.13u"}
    assert sub.passives == (Passive("C0", "C", "A", "VDD", pytest.approx(1.1028e-16)),
                            Passive("C1", "C", "a_1_2#", "VSS", pytest.approx(1.02432e-15)),
                            Passive("c2", "C", "Y", "A", 0.0),
                            Passive("R0", "R", "Y", "Y.n0", pytest.approx(8.46054)))
    assert sub.other_lines == ("XD1 VSS A dantenna l=780n w=780n m=1", "D1 A VSS dmodel",
                               "C3 A VSS tenfemto")


def test_the_kit_netlist_reads_as_before_and_its_antenna_diodes_are_not_transistors():
    cells = read_subckts(paths.stdcell_spice())
    assert len(cells) > 80
    for name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_8", "sg13g2_mux2_1"):
        assert cells[name].transistors and not cells[name].passives and not cells[name].other_lines
    assert len(cells["sg13g2_buf_8"].transistors) == 4
    diodes = cells["sg13g2_antennanp"]
    assert not diodes.transistors
    assert [line.split()[0] for line in diodes.other_lines] == ["XD1", "XD0"]


@pytest.mark.parametrize("text, value", [("0.11028f", 1.1028e-16), ("88.8f", 8.88e-14), ("0", 0.0),
                                         ("1.12u", 1.12e-6), ("740.00n", 7.4e-7), ("1.2meg", 1.2e6),
                                         ("1.2M", 1.2e-3), ("2.5e-13", 2.5e-13), ("3k", 3e3), ("4a", 4e-18)])
def test_spice_values(text, value):
    assert spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1.2ff", "1.2 f", "ten", "1.2fF"])
def test_what_is_not_a_spice_value_is_refused(text):
    with pytest.raises(ValueError):
        spice_value(text)
