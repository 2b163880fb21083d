"""Yosys maps the 4-bit adder with each written library; the equivalence proofs catch a wrong mapping."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from pisublib.kit import paths
from pisublib.verify import netlist_spice, yosys

# each two-input cell's function with its output inversion left out
WRONG_FUNCTIONS = {"sg13g2_nand2_1": ("(A*B)", "an AND"), "sg13g2_nor2_1": ("(A+B)", "an OR")}

PLANTED_HEADER = ("/* Deliberate test bug: a copy of a written library that tests/test_yosys.py changed: "
                  "the function of {cell} reads {function}, {kind}. */\n")


def wrong_function_copy(lib: Path, out: Path, cell: str) -> Path:
    """Deliberate test bug: a copy of lib in which cell's function is WRONG_FUNCTIONS[cell].

    The copy's first line is a Liberty comment saying so."""
    function, kind = WRONG_FUNCTIONS[cell]
    text = lib.read_text()
    start = text.index(f"cell ({cell})")
    head, body = text[:start], text[start:]
    marker = 'function : "'
    at = body.index(marker)
    end = body.index('"', at + len(marker))
    out.write_text(PLANTED_HEADER.format(cell=cell, function=function, kind=kind)
                   + head + body[:at] + f'function : "{function}"' + body[end + 1:])
    assert out.read_text().count(f'"{function}"') == 1
    return out


@pytest.mark.slow
@pytest.mark.parametrize("supply", ["1p20V", "0p30V"])
def test_adder_maps_and_is_proved_equal(supply, written_libraries, tmp_path):
    mapping = yosys.map_adder(written_libraries[supply], tmp_path)
    assert mapping.equivalence.passed, mapping.equivalence.summary()
    assert [p.cell_models for p in mapping.equivalence.proofs] == ["liberty", "kit Verilog"]
    names = {c.name for c in yosys.library_cells(written_libraries[supply])}
    assert set(mapping.cells) <= names and sum(mapping.cells.values()) > 0
    assert not any(cell.startswith("$") for cell in mapping.cells)
    assert mapping.netlist.is_file() and mapping.json.is_file()


@pytest.mark.slow
@pytest.mark.parametrize("cell", sorted(WRONG_FUNCTIONS))
def test_a_wrong_cell_function_fails_the_kit_proof(written_libraries, tmp_path, cell):
    """The mapping follows the wrong Liberty function, so the proof against the Liberty's own
    functions passes and only the proof against the kit's Verilog models fails."""
    wrong = wrong_function_copy(written_libraries["1p20V"], tmp_path / "wrong.lib", cell)
    mapping = yosys.map_adder(wrong, tmp_path / "run")
    assert not mapping.equivalence.passed
    proofs = {p.cell_models: p for p in mapping.equivalence.proofs}
    assert list(proofs) == ["liberty", "kit Verilog"]
    assert proofs["liberty"].passed, proofs["liberty"].detail
    assert not proofs["kit Verilog"].passed and proofs["kit Verilog"].detail == "counterexample found"
    assert cell in mapping.cells


@pytest.mark.slow
@pytest.mark.parametrize("cell", sorted(WRONG_FUNCTIONS))
def test_a_mapping_against_other_cell_functions_fails_the_liberty_proof(written_libraries, tmp_path, cell):
    lib = written_libraries["1p20V"]
    mapping = yosys.map_adder(lib, tmp_path / "good")
    assert cell in mapping.cells
    wrong = wrong_function_copy(lib, tmp_path / "wrong.lib", cell)
    proof = yosys.prove_equivalent(yosys.design_path("adder.v"), "adder", mapping.netlist, wrong, True,
                                   tmp_path / "proof")
    assert not proof.passed


@pytest.mark.slow
def test_a_netlist_with_a_swapped_output_fails_the_proof(written_libraries, tmp_path):
    """Deliberate test bug: the drivers of two sum bits swapped in a copy of the mapped netlist."""
    lib = written_libraries["1p20V"]
    mapping = yosys.map_adder(lib, tmp_path / "good")
    text = mapping.netlist.read_text()
    swapped = tmp_path / "swapped.v"
    swapped.write_text("// Deliberate test bug: the mapped adder with the drivers of s[0] and s[1] swapped "
                       "by tests/test_yosys.py.\n"
                       + text.replace(".Y(s[0])", ".Y(s_tmp0)").replace(".Y(s[1])", ".Y(s[0])")
                       .replace(".Y(s_tmp0)", ".Y(s[1])"))
    assert swapped.read_text().count(".Y(s[0])") == 1 and swapped.read_text().count(".Y(s[1])") == 1
    assert swapped.read_text().split("\n", 1)[1] != text
    proof = yosys.prove_equivalent(yosys.design_path("adder.v"), "adder", swapped,
                                   yosys.kit_cell_models(sorted(mapping.cells), tmp_path / "kit.v"), False,
                                   tmp_path / "proof")
    assert not proof.passed


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(yosys.YosysError, match="missing"):
        yosys.map_adder(tmp_path / "absent.lib", tmp_path)


HEADER = """library (t) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
"""


def test_a_library_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text(HEADER + "}\n")
    with pytest.raises(yosys.YosysError, match="no cell"):
        yosys.map_adder(empty, tmp_path / "run")


def test_a_library_without_its_units_fails_naming_the_unit(tmp_path):
    bare = tmp_path / "bare.lib"
    bare.write_text("library (empty) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(yosys.YosysError, match="voltage_unit"):
        yosys.map_adder(bare, tmp_path / "run")


def test_an_unbalanced_library_fails(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text(HEADER + " cell (a) {\n area : 1;\n")
    with pytest.raises(yosys.YosysError, match="not closed"):
        yosys.library_cells(lib)


def test_library_cells_reads_functions_and_areas(tmp_path):
    lib = tmp_path / "t.lib"
    lib.write_text(HEADER + """ /* c */
      cell (nd) { area : 2.5; pin (A) { direction : input; } pin (B) { direction : "input"; }
        pin (Y) { direction : "output"; function : "!(A&B)"; timing () { related_pin : "A"; } } }
    }""")
    cells = yosys.library_cells(lib)
    assert [(c.name, c.area, c.inputs, c.output, c.function) for c in cells] == \
        [("nd", 2.5, ("A", "B"), "Y", "!(A&B)")]
    assert cells[0].expression == "!(A*B)"


def test_a_cell_without_an_output_function_fails_naming_it(tmp_path):
    """A cell with no pin at all (a filler): refused by name, never left out of the genlib."""
    lib = tmp_path / "t.lib"
    lib.write_text(HEADER + """
      cell (nd) { area : 2.5; pin (A) { direction : input; } pin (B) { direction : input; }
        pin (Y) { direction : output; function : "!(A&B)"; } }
      cell (fill) { area : 1; }
    }""")
    with pytest.raises(yosys.YosysError, match=r"cell fill has 0 output pin\(s\) \(none\), 0 with a function"):
        yosys.library_cells(lib)
    with pytest.raises(yosys.YosysError, match="cell fill"):
        yosys.write_genlib(lib, tmp_path / "cells.genlib")
    assert not (tmp_path / "cells.genlib").exists()
    with pytest.raises(yosys.YosysError, match="cell fill"):
        yosys.map_adder(lib, tmp_path / "run")


@pytest.mark.parametrize("cell,pattern", [
    ('cell (nofn) { area : 1; pin (A) { direction : input; } pin (Y) { direction : output; } }',
     r"cell nofn has 1 output pin\(s\) \(Y\), 0 with a function"),
    ('cell (two) { area : 1; pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; }'
     ' pin (Z) { direction : output; function : "A"; } }',
     r"cell two has 2 output pin\(s\) \(Y, Z\), 2 with a function"),
    ('cell (half) { area : 1; pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; }'
     ' pin (Z) { direction : output; } }',
     r"cell half has 2 output pin\(s\) \(Y, Z\), 1 with a function"),
    ('cell (nodir) { area : 1; pin (A) { capacitance : 0.001; } pin (Y) { direction : output; function : "!A"; } }',
     r"cell nodir has pin\(s\) that are neither input nor output: A \(no direction\)"),
    ('cell (stray) { area : 1; pin (A) { direction : input; } pin (Y) { direction : output; function : "!(A&B)"; } }',
     r"cell stray function '!\(A&B\)' names B, not among its input pins A"),
], ids=["no_function", "two_functions", "two_outputs_one_function", "no_direction", "unknown_pin"])
def test_a_cell_the_genlib_cannot_hold_fails_naming_it(tmp_path, cell, pattern):
    lib = tmp_path / "t.lib"
    lib.write_text(HEADER + """
      cell (iv) { area : 1; pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
      """ + cell + "\n}")
    with pytest.raises(yosys.YosysError, match=pattern):
        yosys.library_cells(lib)


def test_a_cell_without_an_area_fails(tmp_path):
    lib = tmp_path / "t.lib"
    lib.write_text(HEADER + """
      cell (iv) { pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
    }""")
    with pytest.raises(yosys.YosysError, match="iv has no area"):
        yosys.library_cells(lib)


def test_a_function_joined_by_a_space_is_refused():
    with pytest.raises(yosys.YosysError, match="space"):
        yosys.genlib_expression("A B", "x")


@pytest.mark.parametrize("text,reason", [
    (None, "No such file"), ("{", "unreadable"), ('{"modules": {}}', "KeyError"),
    ('{"modules": {"adder": {}}}', "KeyError"), ('{"modules": {"adder": {"cells": {}}}}', "no cell"),
    ('{"modules": {"adder": {"cells": {"u1": {"connections": {}}}}}}', "KeyError"),
    ('{"modules": {"adder": {"cells": []}}}', "AttributeError")])
def test_a_missing_or_garbled_mapped_netlist_fails(tmp_path, text, reason):
    mapped = tmp_path / "adder_mapped.json"
    if text is not None:
        mapped.write_text(text)
    with pytest.raises(yosys.YosysError, match=reason):
        yosys.cell_counts(mapped, "adder")


def test_cell_counts_of_a_mapped_netlist(tmp_path):
    mapped = tmp_path / "adder_mapped.json"
    mapped.write_text(json.dumps({"modules": {"adder": {"cells": {
        "u1": {"type": "sg13g2_inv_1"}, "u2": {"type": "sg13g2_nand2_1"}, "u3": {"type": "sg13g2_inv_1"}}}}}))
    assert yosys.cell_counts(mapped, "adder") == {"sg13g2_inv_1": 2, "sg13g2_nand2_1": 1}


def test_an_unknown_yosys_warning_fails(tmp_path):
    (tmp_path / "top.v").write_text("module top(output x); assign x = y; endmodule\n")
    with pytest.raises(yosys.YosysError, match="implicitly declared"):
        yosys.run_yosys("read_verilog top.v\nlog " + yosys.DONE_MARKER + "\n", tmp_path, "warn")


# ---------------------------------------------------------------- netlist to SPICE

def test_instances_follow_the_kit_port_order(tmp_path):
    netlist_json = tmp_path / "n.json"
    netlist_json.write_text(json.dumps({"modules": {"t": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "cells": {"u1": {"type": "sg13g2_nand2_1", "connections": {"Y": [3], "B": [2], "A": ["1"]}}}}}}))
    netlist = netlist_spice.read_yosys_json(netlist_json, "t")
    ports = netlist_spice.subckt_ports(paths.stdcell_spice())
    assert ports["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert netlist_spice.instance_lines(netlist, ports) == ["Xu1 y vdd a vdd vss sg13g2_nand2_1"]


def test_an_unconnected_cell_pin_fails(tmp_path):
    netlist_json = tmp_path / "n.json"
    netlist_json.write_text(json.dumps({"modules": {"t": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "cells": {"u1": {"type": "sg13g2_nand2_1", "connections": {"Y": [3], "A": [2]}}}}}}))
    netlist = netlist_spice.read_yosys_json(netlist_json, "t")
    with pytest.raises(netlist_spice.NetlistError, match="pin B"):
        netlist_spice.instance_lines(netlist, netlist_spice.subckt_ports(paths.stdcell_spice()))


def test_a_cell_without_a_kit_subcircuit_fails(tmp_path):
    netlist_json = tmp_path / "n.json"
    netlist_json.write_text(json.dumps({"modules": {"t": {
        "ports": {"a": {"direction": "input", "bits": [2]}},
        "cells": {"u1": {"type": "nokit_inv", "connections": {"A": [2]}}}}}}))
    netlist = netlist_spice.read_yosys_json(netlist_json, "t")
    with pytest.raises(netlist_spice.NetlistError, match="no kit subcircuit"):
        netlist_spice.instance_lines(netlist, netlist_spice.subckt_ports(paths.stdcell_spice()))
