"""The shared renderer of the Tcl and Yosys scripts: word filters, StrictUndefined, each caller's error."""
from __future__ import annotations

import shutil

import jinja2
import pytest

from pisublib.verify import sta, yosys
from pisublib.verify.tool_scripts import WordError, render, ys_word


def test_ys_word_refuses_white_space_quotes_and_empty_text():
    assert ys_word("/a/b.lib") == "/a/b.lib"
    for bad in ("a b", "a\tb", "a\nb", 'a"b', ""):
        with pytest.raises(WordError):
            ys_word(bad)


def test_a_missing_template_value_fails():
    with pytest.raises(jinja2.UndefinedError):
        render("sta_constraints.tcl.j2", RuntimeError, path_name="chain")


class _CallerError(RuntimeError):
    pass


def test_a_word_error_is_raised_as_the_callers_error_naming_the_template():
    with pytest.raises(_CallerError, match=r"template yosys_structural\.ys\.j2: .*'a b\.lib'"):
        render("yosys_structural.ys.j2", _CallerError, liberty="a b.lib", netlist="n.v", top="t",
               cells=["c"], json="t.json", done_marker="END")


def test_opensta_gets_a_path_tcl_cannot_carry_as_a_sta_error(tmp_path):
    lib = tmp_path / "a{b.lib"
    lib.write_text("library (x) { }\n")
    with pytest.raises(sta.StaError, match="sta_reads.tcl.j2"):
        sta.check_sta_reads(lib, tmp_path / "run")


def test_yosys_gets_a_path_yosys_cannot_carry_as_a_yosys_error(written_libraries, tmp_path):
    lib = tmp_path / "with space" / "x.lib"
    lib.parent.mkdir()
    shutil.copy(written_libraries["1p20V"], lib)
    with pytest.raises(yosys.YosysError, match="yosys_map.ys.j2"):
        yosys.map_adder(lib, tmp_path / "run")

