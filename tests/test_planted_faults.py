"""The specification's planted faults, a fixed list run every time.

Each fault is made in a copy (tests/planted.py: a written library or the kit
netlist, its first line saying it is a deliberate test bug), never by a
switch in the product. Each must be caught by a value outside its tolerance
on the faulted arc (the table value against the direct run of the input
edge), while the arcs it does not touch still pass. The doubled-length fault
runs through the main job's own path (flow.run_job: refinement, final sweep,
leave-out check, split write), as `make` runs it.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

import pytest

from planted import liberty_copy, netlist_with_length_scaled
from pisublib import flow
from pisublib.kit import paths
from pisublib.kit.netlist import read_subckt
from pisublib.liberty.parse import parse_file
from pisublib.liberty.write import merge_split, write_text
from pisublib.verify import unseen

JOBS = max(1, min(4, os.cpu_count() or 1))


def _timing_group(lib_group, cell, related_pin):
    cell_group = lib_group.group("cell", cell)
    out = next(p for p in cell_group.groups("pin") if p.attribute("direction").value == "output")
    for timing in out.groups("timing"):
        if timing.attribute("related_pin").value == related_pin:
            return timing
    raise LookupError(f"{cell} has no timing group for {related_pin}")


def _value_misses(rows):
    """Gated rows whose table value misses the run by more than the bound (edge aside)."""
    return [r for r in rows if r.gated and r.error > r.allowed]


def _arcs(rows):
    return {(r.cell, r.pin) for r in rows}


def _check(path: Path, work: Path):
    verdict, rows = unseen.check_library(path, work, JOBS)
    assert rows, "the check produced no rows"
    return verdict, rows


@pytest.mark.slow
def test_cell_rise_and_cell_fall_swapped_is_caught_on_that_arc(written_libraries, tmp_path):
    lib = parse_file(written_libraries["1p20V"])
    timing = _timing_group(lib, "sg13g2_nand2_1", "A")
    kinds = {g.kind: g for g in timing.groups()}
    rise, fall = kinds["cell_rise"], kinds["cell_fall"]
    rise.kind, fall.kind = "cell_fall", "cell_rise"
    copy = liberty_copy(write_text(lib), "sg13g2_nand2_1 A: cell_rise and cell_fall swapped", tmp_path / "swapped.lib")
    verdict, rows = _check(copy, tmp_path / "run")
    assert not verdict.passed
    assert _arcs(_value_misses(rows)) == {("sg13g2_nand2_1", "A")}
    assert {r.quantity for r in _value_misses(rows)} == {"delay"}


@pytest.mark.slow
def test_time_unit_off_by_1000_is_caught_on_every_arc(written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    assert 'time_unit : "1ns";' in text
    copy = liberty_copy(text.replace('time_unit : "1ns";', 'time_unit : "1ps";'),
                        "time_unit 1ps where the tables are in ns", tmp_path / "ps.lib")
    verdict, rows = _check(copy, tmp_path / "run")
    assert not verdict.passed
    gated = [r for r in rows if r.gated]
    assert _arcs(_value_misses(rows)) == _arcs(gated)
    assert min(r.relative_error for r in gated) > 0.9


@pytest.mark.slow
def test_wrong_timing_sense_is_caught_by_value_on_that_arc(written_libraries, tmp_path):
    lib = parse_file(written_libraries["1p20V"])
    timing = _timing_group(lib, "sg13g2_nand2_1", "B")
    timing.attribute("timing_sense").value = "positive_unate"
    copy = liberty_copy(write_text(lib), "sg13g2_nand2_1 B: timing_sense positive_unate", tmp_path / "sense.lib")
    verdict, rows = _check(copy, tmp_path / "run")
    assert not verdict.passed
    assert _arcs(_value_misses(rows)) == {("sg13g2_nand2_1", "B")}
    faulted = [r for r in rows if r.gated and (r.cell, r.pin) == ("sg13g2_nand2_1", "B")]
    # the table of the other output edge is read for each input edge, and its values miss the run
    for in_edge in ("rise", "fall"):
        delays = [r for r in faulted if r.in_edge == in_edge and r.quantity == "delay"]
        assert delays and all(r.error > r.allowed for r in delays), in_edge


def _merged(split_dir: Path, out: Path) -> Path:
    out.write_text(merge_split(split_dir))
    return out


@pytest.mark.slow
def test_doubled_transistor_length_is_caught_through_the_main_jobs_path(tmp_path):
    """XN0 of sg13g2_nand2_1 (the series NMOS at the output) with l doubled, characterised by the
    main job's path; its leave-out check runs the kit netlist. XN0 is in every arc of the cell: it
    pulls the output down, and its weaker pull-down moves the switching point, so at slow inputs the
    rising output's delay moves too (measured: 72 % on A and 16 % on B input fall at 1.93 ns and
    1.24 fF, against 59 % and 11 % on input rise). Every arc of sg13g2_nand2_1 is left out on value;
    every arc of sg13g2_inv_1 and sg13g2_nor2_1, which the fault does not touch, is written and passes
    the gate."""
    netlist = netlist_with_length_scaled(paths.stdcell_spice(), "sg13g2_nand2_1", "XN0", 2.0,
                                         tmp_path / "faulted.spice")
    assert [t.params["l"] for t in read_subckt(netlist, "sg13g2_nand2_1").transistors if t.name == "XN0"] \
        == ["2.600000e-07"]
    cfg = flow.JobConfig(cells=flow.DEFAULT_CELLS, supplies=(1.2,), build=tmp_path / "build",
                         jobs=JOBS, netlist=netlist)
    (split,) = flow.run_job(cfg)
    record = json.loads((cfg.build / "results" / f"{split.name}.json").read_text())
    left_out = {(m["cell"], m["pin"], m["in_edge"]) for m in record["left_out"]}
    assert left_out == {("sg13g2_nand2_1", pin, edge) for pin in "AB" for edge in ("rise", "fall")}
    assert all(m["relative_error"] > 0.05 and m["relative_error"] * abs(m["measured"]) > m["allowed"]
               for m in record["left_out"])
    lib = _merged(split, tmp_path / f"{split.name}.lib")
    verdict, rows = unseen.check_library(lib, tmp_path / "gate", JOBS, expected={tuple(a) for a in record["arcs"]},
                                         left_out=left_out)
    assert verdict.passed, verdict.summary()
    kept = {(r.cell, r.pin, r.in_edge) for r in rows if r.gated}
    untouched = {("sg13g2_inv_1", "A")} | {("sg13g2_nor2_1", pin) for pin in "AB"}
    assert kept == {tuple(a) for a in record["arcs"]} - left_out == {
        (cell, pin, edge) for cell, pin in untouched for edge in ("rise", "fall")}
