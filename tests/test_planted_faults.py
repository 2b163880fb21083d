"""The specification's planted faults, a fixed list run every time.

Each fault is made in a copy (of a written library or of the kit netlist) in
tmp_path, never by a switch in the product, and each must be caught by the
unseen-points gate through a value outside its tolerance on the faulted arc,
while the arcs it does not touch still pass.
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from pisublib import flow
from pisublib.kit import paths
from pisublib.kit.netlist import read_subckt, with_length_scaled
from pisublib.liberty.parse import parse_file
from pisublib.liberty.write import write_file
from pisublib.verify import unseen

JOBS = max(1, min(4, os.cpu_count() or 1))


def _timing_group(lib_group, cell, related_pin):
    cell_group = lib_group.group("cell", cell)
    out = next(p for p in cell_group.groups("pin") if p.attribute("direction").value == "output")
    for timing in out.groups("timing"):
        if timing.attribute("related_pin").value == related_pin:
            return timing
    raise LookupError(f"{cell} has no timing group for {related_pin}")


def _failing_arcs(rows):
    return {(r.cell, r.pin) for r in rows if r.gated and not r.passed}


def _check(path: Path, work: Path):
    verdict, rows = unseen.check_library(path, work, JOBS)
    assert rows, "the check produced no rows"
    return verdict, rows


@pytest.mark.slow
def test_written_libraries_pass_the_gate(written_libraries, tmp_path):
    for label, path in written_libraries.items():
        verdict, _ = _check(path, tmp_path / label)
        assert verdict.passed, verdict.summary()


@pytest.mark.slow
def test_cell_rise_and_cell_fall_swapped_is_caught_on_that_arc(written_libraries, tmp_path):
    lib = parse_file(written_libraries["1p20V"])
    timing = _timing_group(lib, "sg13g2_nand2_1", "A")
    kinds = {g.kind: g for g in timing.groups()}
    rise, fall = kinds["cell_rise"], kinds["cell_fall"]
    rise.kind, fall.kind = "cell_fall", "cell_rise"
    copy = write_file(lib, tmp_path / "swapped.lib")
    verdict, rows = _check(copy, tmp_path / "run")
    assert not verdict.passed
    assert _failing_arcs(rows) == {("sg13g2_nand2_1", "A")}


@pytest.mark.slow
def test_time_unit_off_by_1000_is_caught(written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    assert 'time_unit : "1ns";' in text
    copy = tmp_path / "ps.lib"
    copy.write_text(text.replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    verdict, rows = _check(copy, tmp_path / "run")
    assert not verdict.passed
    worst = max(r.relative_error for r in rows if r.gated)
    assert worst > 0.9, f"a thousandfold time error gave at worst {worst:.3g}"


@pytest.mark.slow
def test_wrong_timing_sense_is_caught_on_that_arc(written_libraries, tmp_path):
    lib = parse_file(written_libraries["1p20V"])
    timing = _timing_group(lib, "sg13g2_nand2_1", "B")
    timing.attribute("timing_sense").value = "positive_unate"
    copy = write_file(lib, tmp_path / "sense.lib")
    verdict, rows = _check(copy, tmp_path / "run")
    assert not verdict.passed
    assert _failing_arcs(rows) == {("sg13g2_nand2_1", "B")}
    wrong = [r for r in rows if r.cell == "sg13g2_nand2_1" and r.pin == "B" and r.gated]
    assert all(r.predicted_edge != r.measured_edge for r in wrong)


@pytest.mark.slow
def test_doubled_transistor_length_is_caught(tmp_path):
    """XN0 of sg13g2_nand2_1 (the series NMOS at the output) with l doubled, characterised and written."""
    netlist = with_length_scaled(paths.stdcell_spice(), "sg13g2_nand2_1", "XN0", 2.0, tmp_path / "faulted.spice")
    faulted = read_subckt(netlist, "sg13g2_nand2_1")
    assert [t.params["l"] for t in faulted.transistors if t.name == "XN0"] == ["2.600000e-07"]
    cfg = flow.JobConfig(cells=("sg13g2_nand2_1",), supplies=(1.2,), build=tmp_path / "build",
                         jobs=JOBS, netlist=netlist)
    data, _, _, _ = flow.run_corner(cfg, 1.2)
    lib = flow.write_library(data, tmp_path / "faulted.lib")
    verdict, rows = _check(lib, tmp_path / "run")
    assert not verdict.passed
    failing = [r for r in rows if r.gated and not r.passed]
    assert failing and all(r.cell == "sg13g2_nand2_1" for r in failing)
    # the faulted device slows the falling output: those rows miss
    assert any(r.predicted_edge == "fall" for r in failing)
