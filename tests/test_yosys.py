"""Yosys maps the 4-bit adder with `abc -liberty` on each written library; the proofs catch a wrong mapping."""
from __future__ import annotations

import json
import os
import stat
from pathlib import Path

import pytest

from planted import liberty_copy
from pisublib.kit import paths
from pisublib.liberty import commands
from pisublib.liberty.write import write_text
from pisublib.verify import netlist_spice, yosys

SCALED_SUPPLY = 0.25


@pytest.fixture(params=["1p20V", "0p30V", "0p25V scaled"])
def written(request) -> Path:
    """Each library the project writes that the checks map: both supplies and scale's sample supply."""
    if request.param.endswith("scaled"):
        return request.getfixturevalue("scaled_libraries")[SCALED_SUPPLY]
    return request.getfixturevalue("written_libraries")[request.param]


def edited_copy(lib: Path, edits: list[tuple[str, str]], what: str, out: Path) -> Path:
    """Deliberate test bug: a copy of lib with the edits applied (pisublib edit), first line saying so."""
    result = commands.edit(commands.read_source(lib), [commands.Edit(op, text) for op, text in edits])
    return liberty_copy(write_text(result.tree), what, out)


def inverted_copy(lib: Path, cell: yosys.LibertyCell, out: Path) -> Path:
    """Deliberate test bug: cell's function negated in a copy of lib."""
    wrong = f"!({cell.function})"
    return edited_copy(lib, [("set", f"cell({cell.name})/pin({cell.output})/function={wrong}")],
                       f"the function of {cell.name} reads {wrong}, its negation", out)


def without_timing(lib: Path, cells: list[str], out: Path) -> Path:
    """A copy of lib in which every timing group of `cells` is left out; pins, functions and areas stay."""
    tree = commands.read_source(lib).tree
    edits = [("delete", f"cell({c.name})/pin({c.output})/timing()#1")
             for c in yosys.library_cells(lib) if c.name in cells
             for _ in tree.group("cell", c.name).group("pin", c.output).groups("timing")]
    assert edits, f"no timing group of {cells} in {lib}"
    return edited_copy(lib, edits, f"every timing group of {', '.join(cells)} left out", out)


# ---------------------------------------------------------------- mapping every written library

@pytest.mark.slow
def test_the_adder_maps_with_abc_liberty_and_is_proved_equal(written, tmp_path):
    mapping = yosys.map_adder(written, tmp_path)
    assert mapping.equivalence.passed, mapping.equivalence.summary()
    assert [p.cell_models for p in mapping.equivalence.proofs] == ["liberty", "kit Verilog"]
    names = {c.name for c in yosys.library_cells(written)}
    assert set(mapping.cells) <= names and sum(mapping.cells.values()) > 0
    assert not any(cell.startswith("$") for cell in mapping.cells)
    assert mapping.netlist.is_file() and mapping.json.is_file()
    script = (tmp_path / "map" / "map.ys").read_text()
    abc = [ln for ln in script.splitlines() if ln.startswith("abc ")]
    assert len(abc) == 1 and abc[0].startswith("abc -liberty ") and len(abc[0].split()) == 3, abc
    copy = Path(abc[0].split()[2])
    assert copy.parent == tmp_path / "map" and copy.read_bytes() == written.read_bytes()
    log = (tmp_path / "map" / "map.log").read_text()
    assert "ABC: + &nf" in log and "ABC: + read_scl" in log


@pytest.mark.slow
def test_a_library_with_timing_groups_left_out_still_maps(written, tmp_path):
    """Pins, functions and areas stay; every timing group of every cell goes (scale leaves arcs out)."""
    cells = [c.name for c in yosys.library_cells(written)]
    bare = without_timing(written, cells, tmp_path / "bare.lib")
    assert "timing ()" not in bare.read_text()
    mapping = yosys.map_adder(bare, tmp_path / "run")
    assert mapping.equivalence.passed, mapping.equivalence.summary()


@pytest.mark.slow
def test_a_library_with_the_mapped_cells_timing_left_out_still_maps(written_libraries, tmp_path):
    lib = written_libraries["1p20V"]
    used = sorted(yosys.map_adder(lib, tmp_path / "good").cells)
    buffers = [c.name for c in yosys.library_cells(lib) if c.is_buffer]
    cut = without_timing(lib, used + buffers, tmp_path / "cut.lib")
    mapping = yosys.map_adder(cut, tmp_path / "run")
    assert mapping.equivalence.passed, mapping.equivalence.summary()


# ---------------------------------------------------------------- planted faults the proofs catch

@pytest.mark.slow
def test_a_wrong_cell_function_fails_the_kit_proof(written_libraries, tmp_path):
    """Each cell negated in turn: ABC maps the wrong Liberty function faithfully, so the proof against
    the Liberty's own functions passes and only the proof against the kit's Verilog models fails.
    Every cell of the good mapping is used in its wrong mapping and caught; no used wrong cell passes."""
    lib = written_libraries["1p20V"]
    good = yosys.map_adder(lib, tmp_path / "good")
    cells = [c for c in yosys.library_cells(lib) if not (c.is_buffer or c.is_inverter)]
    caught = []
    for cell in cells:
        wrong = inverted_copy(lib, cell, tmp_path / f"{cell.name}.lib")
        mapping = yosys.map_adder(wrong, tmp_path / cell.name)
        proofs = {p.cell_models: p for p in mapping.equivalence.proofs}
        assert list(proofs) == ["liberty", "kit Verilog"]
        assert proofs["liberty"].passed, (cell.name, proofs["liberty"].detail)
        if cell.name in mapping.cells:
            assert not mapping.equivalence.passed
            assert proofs["kit Verilog"].detail == "counterexample found", cell.name
            caught.append(cell.name)
        else:
            assert mapping.equivalence.passed, (cell.name, mapping.equivalence.summary())
    assert set(good.cells) - {c.name for c in yosys.library_cells(lib) if c.is_buffer or c.is_inverter} \
        <= set(caught), caught


@pytest.mark.slow
def test_a_mapping_against_other_cell_functions_fails_the_liberty_proof(written_libraries, tmp_path):
    lib = written_libraries["1p20V"]
    mapping = yosys.map_adder(lib, tmp_path / "good")
    for cell in [c for c in yosys.library_cells(lib) if c.name in mapping.cells]:
        wrong = inverted_copy(lib, cell, tmp_path / f"{cell.name}.lib")
        proof = yosys.prove_equivalent(yosys.design_path("adder.v"), "adder", mapping.netlist, wrong, True,
                                       tmp_path / f"proof_{cell.name}")
        assert not proof.passed, cell.name


@pytest.mark.slow
def test_a_netlist_with_a_swapped_output_fails_the_proof(written_libraries, tmp_path):
    """Deliberate test bug: the drivers of two sum bits swapped in a copy of the mapped netlist."""
    lib = written_libraries["1p20V"]
    mapping = yosys.map_adder(lib, tmp_path / "good")
    text = mapping.netlist.read_text()
    assert text.count("(s[0])") == 1 and text.count("(s[1])") == 1
    swapped = tmp_path / "swapped.v"
    swapped.write_text("// Deliberate test bug: the mapped adder with the drivers of s[0] and s[1] swapped "
                       "by tests/test_yosys.py.\n"
                       + text.replace("(s[0])", "(s_tmp0)").replace("(s[1])", "(s[0])").replace("(s_tmp0)", "(s[1])"))
    kit = yosys.kit_cell_models(sorted(mapping.cells), tmp_path / "kit.v")
    for models, liberty in ((kit, False), (lib, True)):
        proof = yosys.prove_equivalent(yosys.design_path("adder.v"), "adder", swapped, models, liberty,
                                       tmp_path / f"proof_{liberty}")
        assert not proof.passed and proof.detail == "counterexample found"


@pytest.mark.slow
def test_a_library_rewritten_in_place_is_mapped_with_its_new_text(written_libraries, tmp_path):
    """Yosys keeps ABC's form of a -liberty file by path and whole-second mtime: the same path rewritten
    with a wrong function and its old mtime must still be mapped with the wrong function (so the kit
    proof fails and the Liberty proof passes), never with the earlier text."""
    lib = written_libraries["1p20V"]
    same = tmp_path / "lib" / "same.lib"
    same.parent.mkdir()
    same.write_bytes(lib.read_bytes())
    good = yosys.map_adder(same, tmp_path / "run")
    assert good.equivalence.passed
    before = same.stat()
    cell = next(c for c in yosys.library_cells(lib) if c.name in good.cells and not c.is_inverter)
    wrong = inverted_copy(lib, cell, tmp_path / "wrong.lib")
    same.write_bytes(wrong.read_bytes())
    os.utime(same, ns=(before.st_atime_ns, before.st_mtime_ns))
    mapping = yosys.map_adder(same, tmp_path / "run")
    proofs = {p.cell_models: p for p in mapping.equivalence.proofs}
    assert proofs["liberty"].passed and not proofs["kit Verilog"].passed, mapping.equivalence.summary()


# ---------------------------------------------------------------- libraries ABC cannot use

def _without_one_input_cells(lib: Path, keep: str, out: Path) -> Path:
    """A subset (pisublib subset) of lib without its buffer or inverter cells, keeping those of `keep`."""
    cells = yosys.library_cells(lib)
    names = [c.name for c in cells if not (c.is_buffer or c.is_inverter) or getattr(c, f"is_{keep}", False)]
    result = commands.subset(commands.read_source(lib), names)
    out.write_text(write_text(result.tree))
    return out


@pytest.mark.parametrize("keep,lacking", [("buffer", "no inverter cell"), ("inverter", "no buffer cell"),
                                          ("none", "no buffer cell .* and no inverter cell")])
def test_a_library_without_a_buffer_or_an_inverter_is_refused_before_yosys_runs(
        written_libraries, tmp_path, keep, lacking):
    lib = _without_one_input_cells(written_libraries["1p20V"], keep, tmp_path / "cut.lib")
    with pytest.raises(yosys.YosysError, match=f"cut.lib has {lacking}.*signal 11"):
        yosys.map_adder(lib, tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.slow
@pytest.mark.parametrize("keep", ["buffer", "inverter"])
def test_abc_crashes_on_a_library_without_a_buffer_or_an_inverter_and_the_run_fails(
        written_libraries, tmp_path, keep):
    """What the refusal stands for, run: ABC's default script ends on signal 11 (measured on Yosys 0.69)."""
    lib = _without_one_input_cells(written_libraries["1p20V"], keep, tmp_path / "cut.lib")
    with pytest.raises(yosys.YosysError, match=r"exited 1 .*ABC failed with status B"):
        yosys.map_design(lib, yosys.design_path("adder.v"), "adder", tmp_path / "run", yosys.library_cells(lib))


@pytest.mark.slow
def test_the_wrong_inverter_is_refused(written_libraries, tmp_path):
    lib = written_libraries["1p20V"]
    inverters = [c for c in yosys.library_cells(lib) if c.is_inverter]
    assert len(inverters) == 1
    edits = [("set", f"cell({inverters[0].name})/pin({inverters[0].output})/function={inverters[0].inputs[0]}")]
    wrong = edited_copy(lib, edits, f"{inverters[0].name} made a buffer", tmp_path / "wrong.lib")
    with pytest.raises(yosys.YosysError, match="no inverter cell"):
        yosys.map_adder(wrong, tmp_path / "run")


@pytest.mark.slow
def test_a_mapped_cell_outside_the_given_cells_fails_the_mapping(written_libraries, tmp_path):
    """The map script's select: a cell ABC used that is not among the library's cells fails the run."""
    lib = written_libraries["1p20V"]
    good = yosys.map_adder(lib, tmp_path / "good")
    dropped = sorted(good.cells)[0]
    cells = [c for c in yosys.library_cells(lib) if c.name != dropped]
    with pytest.raises(yosys.YosysError, match=r"exited 1 .*select"):
        yosys.map_design(lib, yosys.design_path("adder.v"), "adder", tmp_path / "run", cells)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(yosys.YosysError, match="missing"):
        yosys.map_adder(tmp_path / "absent.lib", tmp_path)


def test_a_truncated_written_library_fails(written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    cut = liberty_copy(text[:len(text) // 2], "the written library cut in half", tmp_path / "cut.lib")
    with pytest.raises(yosys.YosysError, match="Liberty not read"):
        yosys.map_adder(cut, tmp_path / "run")
    assert not (tmp_path / "run").exists()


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
    assert not cells[0].is_buffer and not cells[0].is_inverter


@pytest.mark.parametrize("function,buffer,inverter", [
    ("A", True, False), ("(A)", True, False), (" ( A ) ", True, False), ("!A", False, True),
    ("!(A)", False, True), ("A'", False, True), ("(A)'", False, True), ("!(!(A))", False, False),
    ("B", False, False), ("!B", False, False)])
def test_buffer_and_inverter_cells_are_told_by_their_function(function, buffer, inverter):
    cell = yosys.LibertyCell(name="c", area=1.0, inputs=("A",), output="Y", function=function)
    assert (cell.is_buffer, cell.is_inverter) == (buffer, inverter)


def test_two_input_cells_are_neither_buffer_nor_inverter():
    cell = yosys.LibertyCell(name="c", area=1.0, inputs=("A", "B"), output="Y", function="A")
    assert not cell.is_buffer and not cell.is_inverter


def test_a_cell_without_an_output_function_fails_naming_it(tmp_path):
    """A cell with no pin at all (a filler): refused by name, never left out of the mapping."""
    lib = tmp_path / "t.lib"
    lib.write_text(HEADER + """
      cell (nd) { area : 2.5; pin (A) { direction : input; } pin (B) { direction : input; }
        pin (Y) { direction : output; function : "!(A&B)"; } }
      cell (fill) { area : 1; }
    }""")
    with pytest.raises(yosys.YosysError, match=r"cell fill has 0 output pin\(s\) \(none\), 0 with a function"):
        yosys.library_cells(lib)
    with pytest.raises(yosys.YosysError, match="cell fill"):
        yosys.map_adder(lib, tmp_path / "run")
    assert not (tmp_path / "run").exists()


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
def test_a_cell_the_mapping_cannot_take_fails_naming_it(tmp_path, cell, pattern):
    lib = tmp_path / "t.lib"
    lib.write_text(HEADER + """
      cell (iv) { area : 1; pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
      cell (bf) { area : 1; pin (A) { direction : input; } pin (Y) { direction : output; function : "A"; } }
      """ + cell + "\n}")
    with pytest.raises(yosys.YosysError, match=pattern):
        yosys.library_cells(lib)
    with pytest.raises(yosys.YosysError, match=pattern):
        yosys.map_adder(lib, tmp_path / "run")


def test_a_written_cell_without_its_function_fails_naming_it(written_libraries, tmp_path):
    lib = written_libraries["1p20V"]
    cell = next(c for c in yosys.library_cells(lib) if not (c.is_buffer or c.is_inverter))
    wrong = edited_copy(lib, [("delete", f"cell({cell.name})/pin({cell.output})/function")],
                        f"the function of {cell.name} left out", tmp_path / "nofn.lib")
    with pytest.raises(yosys.YosysError, match=rf"cell {cell.name} has 1 output pin\(s\) .*0 with a function"):
        yosys.map_adder(wrong, tmp_path / "run")


def test_a_cell_without_an_area_fails(tmp_path):
    lib = tmp_path / "t.lib"
    lib.write_text(HEADER + """
      cell (iv) { pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
    }""")
    with pytest.raises(yosys.YosysError, match="iv has no area"):
        yosys.library_cells(lib)


# ---------------------------------------------------------------- Yosys runs that end badly (a stand-in yosys)

FAKE_YOSYS = """#!/bin/sh
# Stand-in yosys for tests/test_yosys.py: writes $FAKE_YOSYS_LOG_TEXT to the -l log (when set), then
# exits $FAKE_YOSYS_RC, or ends on signal 11 when that reads SEGV.
while [ $# -gt 0 ]; do
  if [ "$1" = "-l" ]; then log="$2"; fi
  shift
done
if [ -n "$FAKE_YOSYS_LOG_TEXT" ]; then printf '%s\\n' "$FAKE_YOSYS_LOG_TEXT" > "$log"; fi
if [ "$FAKE_YOSYS_RC" = SEGV ]; then kill -s SEGV $$; fi
exit "$FAKE_YOSYS_RC"
"""


@pytest.fixture
def fake_yosys(tmp_path, monkeypatch):
    """Puts a stand-in yosys first on PATH; set(log_text, rc) says what it writes and how it exits."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "yosys"
    exe.write_text(FAKE_YOSYS)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")

    def configure(log_text: str | None, rc: int | str) -> None:
        monkeypatch.setenv("FAKE_YOSYS_LOG_TEXT", log_text or "")
        monkeypatch.setenv("FAKE_YOSYS_RC", str(rc))
    return configure


PASSED = "SAT proof finished - no model found: SUCCESS!"
FAILED = "SAT proof finished - model found: FAIL!"


def _prove(tmp_path: Path) -> yosys.Proof:
    return yosys.prove_equivalent(yosys.design_path("adder.v"), "adder", tmp_path / "n.v", tmp_path / "m.lib",
                                  True, tmp_path / "proof")


@pytest.mark.parametrize("log_text,rc,pattern", [
    (f"{PASSED}\n{yosys.DONE_MARKER}", 139, "undecided .*exit 139"),
    (f"{PASSED}\n{yosys.DONE_MARKER}", "SEGV", "undecided .*exit -11"),
    (yosys.DONE_MARKER, 0, "undecided .*exit 0"),
    (f"{PASSED}\n{FAILED}\n{yosys.DONE_MARKER}", 0, "undecided"),
    (f"{PASSED}\n{FAILED}", 1, "undecided"),
    (FAILED, 0, "did not reach the end"),
    (PASSED, 0, "did not reach the end"),
    (None, 0, "did not reach the end"),
    (None, 139, "undecided .*exit 139"),
    (f"{PASSED}\nWarning: something else\n{yosys.DONE_MARKER}", 0, "warned .*something else"),
], ids=["crash_after_success", "signal_after_success", "no_proof_line", "both_lines", "both_lines_exit_1",
        "fail_without_end", "success_without_end", "no_log", "crash_no_log", "unknown_warning"])
def test_a_proof_that_does_not_end_cleanly_is_never_a_pass(fake_yosys, tmp_path, log_text, rc, pattern):
    fake_yosys(log_text, rc)
    with pytest.raises(yosys.YosysError, match=pattern):
        _prove(tmp_path)


def test_a_proof_with_a_model_found_fails(fake_yosys, tmp_path):
    fake_yosys(f"{FAILED}\nERROR: Found 1 SAT model", 1)
    proof = _prove(tmp_path)
    assert not proof.passed and proof.detail == "counterexample found"


def test_a_log_left_from_an_earlier_run_is_not_read(fake_yosys, tmp_path):
    (tmp_path / "proof").mkdir()
    (tmp_path / "proof" / "equiv.log").write_text(f"{PASSED}\n{yosys.DONE_MARKER}\n")
    fake_yosys(None, 0)
    with pytest.raises(yosys.YosysError, match="did not reach the end"):
        _prove(tmp_path)


@pytest.mark.parametrize("log_text,rc,pattern", [
    (yosys.DONE_MARKER, 139, "exited 139"), (yosys.DONE_MARKER, "SEGV", "exited -11"),
    ("ERROR: ABC failed with status B", 1, "exited 1 .*ABC failed with status B"),
    ("stat", 0, "did not reach the end"),
    (f"ABC: Warnings: genlib library reader cannot detect the buffer gate.\n{yosys.DONE_MARKER}", 0,
     "warned .*buffer gate")],
    ids=["crash_after_end", "signal_after_end", "abc_crash", "no_end", "no_buffer_warning"])
def test_a_mapping_run_that_does_not_end_cleanly_fails(fake_yosys, written_libraries, tmp_path,
                                                        log_text, rc, pattern):
    fake_yosys(log_text, rc)
    lib = written_libraries["1p20V"]
    with pytest.raises(yosys.YosysError, match=pattern):
        yosys.map_design(lib, yosys.design_path("adder.v"), "adder", tmp_path / "run", yosys.library_cells(lib))


def test_a_mapping_that_wrote_no_netlist_fails(fake_yosys, written_libraries, tmp_path):
    fake_yosys(yosys.DONE_MARKER, 0)
    lib = written_libraries["1p20V"]
    run = tmp_path / "run"
    run.mkdir()
    (run / "adder_mapped.json").write_text(json.dumps({"modules": {"adder": {"cells": {"u": {"type": "x"}}}}}))
    with pytest.raises(yosys.YosysError, match="adder_mapped.json unreadable .*No such file"):
        yosys.map_design(lib, yosys.design_path("adder.v"), "adder", run, yosys.library_cells(lib))


def test_an_unknown_yosys_warning_fails(tmp_path):
    (tmp_path / "top.v").write_text("module top(output x); assign x = y; endmodule\n")
    with pytest.raises(yosys.YosysError, match="implicitly declared"):
        yosys.run_yosys("read_verilog top.v\nlog " + yosys.DONE_MARKER + "\n", tmp_path, "warn")


def test_the_library_copy_for_abc_is_named_by_its_bytes(tmp_path):
    lib = tmp_path / "a.lib"
    lib.write_text("one")
    first = yosys.liberty_copy(lib, tmp_path)
    lib.write_text("two")
    second = yosys.liberty_copy(lib, tmp_path)
    assert first != second and second.read_text() == "two" and first.name.startswith("a.")
    assert not first.exists(), "the copy of the earlier bytes stays"
    assert yosys.liberty_copy(lib, tmp_path) == second and sorted(tmp_path.glob("a.*.lib")) == [second]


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


# ---------------------------------------------------------------- kit models with primitives

MUX_RTL = """module m (input a0, a1, a2, a3, s0, s1, output y, output z);
  assign y = s0 ? {y1} : {y0};
  assign z = s1 ? (s0 ? a3 : a2) : (s0 ? a1 : a0);
endmodule
"""
MUX_NETLIST = """module m (a0, a1, a2, a3, s0, s1, y, z);
  input a0, a1, a2, a3, s0, s1;
  output y, z;
  sg13g2_mux2_1 u1 (.A0(a0), .A1(a1), .S(s0), .X(y));
  sg13g2_mux4_1 u2 (.A0(a0), .A1(a1), .A2(a2), .A3(a3), .S0(s0), .S1(s1), .X(z));
endmodule
"""


@pytest.mark.slow
@pytest.mark.parametrize("y0,y1,passes", [("a0", "a1", True), ("a1", "a0", False)])
def test_kit_cells_written_with_primitives_are_proved(tmp_path, y0, y1, passes):
    """sg13g2_mux2_1 and sg13g2_mux4_1 (whose primitive declares its inputs in another order than its
    port list) against their RTL; the RTL with mux2's inputs swapped must fail."""
    (tmp_path / "rtl.v").write_text(MUX_RTL.format(y0=y0, y1=y1))
    (tmp_path / "net.v").write_text(MUX_NETLIST)
    models = yosys.kit_cell_models(["sg13g2_mux2_1", "sg13g2_mux4_1"], tmp_path / "kit.v")
    assert "module ihp_mux2 (z, a, b, s);" in models.read_text()
    proof = yosys.prove_equivalent(tmp_path / "rtl.v", "m", tmp_path / "net.v", models, False, tmp_path / "p")
    assert proof.passed is passes, proof.detail


@pytest.mark.slow
def test_the_written_mux2_function_is_proved_against_the_kit_mux(written_libraries, tmp_path):
    (tmp_path / "rtl.v").write_text("module m (input a0, a1, s0, output y); assign y = s0 ? a1 : a0; endmodule\n")
    (tmp_path / "net.v").write_text("module m (a0, a1, s0, y);\n  input a0, a1, s0;\n  output y;\n"
                                    "  sg13g2_mux2_1 u1 (.A0(a0), .A1(a1), .S(s0), .X(y));\nendmodule\n")
    for models, liberty in ((written_libraries["1p20V"], True),
                            (yosys.kit_cell_models(["sg13g2_mux2_1"], tmp_path / "kit.v"), False)):
        proof = yosys.prove_equivalent(tmp_path / "rtl.v", "m", tmp_path / "net.v", models, liberty,
                                       tmp_path / f"p_{liberty}")
        assert proof.passed, (liberty, proof.detail)


def _kit_udp_text() -> str:
    return paths.stdcell_verilog().with_name(yosys.UDP_FILE).read_text()


def test_a_kit_primitive_becomes_its_table_read_at_every_input():
    module = yosys.udp_module(_kit_udp_text(), "ihp_mux2", "kit")
    assert "module ihp_mux2 (z, a, b, s);" in module
    terms = module.split("assign z = ")[1].split(";")[0].split(" | ")
    assert sorted(terms) == sorted(["(~a & b & s)", "(a & ~b & ~s)", "(a & b & ~s)", "(a & b & s)"])


@pytest.mark.parametrize("name,pattern", [("ihp_latch", "sequential"), ("ihp_nokit", "has no primitive ihp_nokit")])
def test_a_kit_primitive_that_is_not_a_plain_function_is_refused(name, pattern):
    with pytest.raises(yosys.YosysError, match=pattern):
        yosys.udp_module(_kit_udp_text(), name, "kit")


@pytest.mark.parametrize("table,pattern", [
    ("1 ? 0 : 1; 0 ? 0 : 0; ? 1 1 : 1;", r"gives no row \(x\) at inputs 001"),
    ("? ? ? : 1; 0 0 0 : 0;", "gives 0 or 1 at inputs 000"),
    ("? ? ? : x;", "gives x at inputs 000"),
    ("r ? ? : 1;", "not a combinational row"),
    ("0 0 : 1;", "not a combinational row of 3 inputs"),
    ("0 0 0 : 1 : 0;", "not a combinational row")],
    ids=["open_input", "two_values", "x_value", "edge", "short_row", "sequential_row"])
def test_a_primitive_table_that_is_not_a_full_function_is_refused(table, pattern):
    text = f"primitive p (z, a, b, c);\n output z;\n input a, b, c;\n table\n {table}\n endtable\nendprimitive\n"
    with pytest.raises(yosys.YosysError, match=pattern):
        yosys.udp_module(text, "p", "case")


def test_a_cell_without_a_kit_module_fails(tmp_path):
    with pytest.raises(yosys.YosysError, match="has no module nokit_inv"):
        yosys.kit_cell_models(["nokit_inv"], tmp_path / "kit.v")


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
