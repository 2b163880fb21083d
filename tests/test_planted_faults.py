"""The specification's planted faults, a fixed list run every time on the whole written set.

Each fault is made in a copy (tests/planted.py: a written library or the kit netlist, its first
line saying it is a deliberate test bug), never by a switch in the product. Each must be caught by
the unseen-points gate on the faulted arc (the table against the direct runs), while every arc it
does not touch still passes. The library faults that keep the index values (rise and fall
swapped, a wrong timing sense) run on every written library, plain and extracted, at every point:
each faulted copy is judged against the direct runs that `pisublib check`'s unseen-points gate made
of that library at the gate's positions (kept as verify.unseen.MEASURED_FILE). The time unit's copy,
whose index values move, is run afresh, on the plain 1.20 V library alone. The doubled-length fault runs the gate with the faulted netlist on the whole
written library, and once more through the main job's own path (flow.run_job: refinement, final
sweep, leave-out check, split write), as `make` runs it, for the faulted cell and sg13g2_inv_1,
with the faulted netlist as the job's configured netlist (which its leave-out check runs too); the
gate then runs the kit netlist on the library the job wrote.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

import pytest

from planted import liberty_copy, netlist_with_length_scaled
from pisublib import flow
from pisublib.kit import header, paths
from pisublib.kit.netlist import read_subckt
from pisublib.liberty.parse import parse_file
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import merge_split, write_text
from pisublib.verify import unseen
from pisublib.verify.run_checks import LIBRARIES, miss_key

JOBS = max(1, os.cpu_count() or 1)


def _timing_group(lib_group, cell, related_pin, when=None):
    cell_group = lib_group.group("cell", cell)
    out = next(p for p in cell_group.groups("pin") if p.attribute("direction").value == "output")
    for timing in out.groups("timing"):
        attr = timing.attribute("when")
        if timing.attribute("related_pin").value == related_pin and (attr.value if attr else None) == when:
            return timing
    raise LookupError(f"{cell} has no timing group for {related_pin} when {when}")


def _value_misses(rows):
    """Gated rows whose table value misses the run by more than the bound (edge aside)."""
    return [r for r in rows if r.gated and r.error > r.allowed]


def _groups(rows):
    return {(r.cell, r.pin, r.when) for r in rows}


@pytest.fixture(scope="module", params=list(LIBRARIES))
def runs(request, written_libraries, build_dir):
    """Each written library (plain and extracted, every point) and the direct runs the unseen-points
    gate of `pisublib check` made of it at the gate's positions (kept beside its run folders,
    verify.unseen.MEASURED_FILE), judged here with the faulted copies."""
    label = request.param
    path = written_libraries[label]
    lib = read_library(path)
    measured = unseen.load_measured(build_dir / "runs" / "checks" / "unseen" / label / unseen.MEASURED_FILE)
    rows = unseen.compare_library(lib, measured)
    return path, measured, rows


def _judge_copy(copy: Path, measured):
    lib = read_library(copy)
    rows = unseen.compare_library(lib, measured)
    verdict = unseen.judge_unseen(rows, unseen.library_arcs(lib))
    return verdict, rows


@pytest.mark.slow
def test_the_written_set_passes_on_the_shared_runs(runs):
    """The faults below are judged against these runs: unfaulted, every arc they hold passes."""
    _, _, rows = runs
    assert rows and not _value_misses(rows)
    assert {"sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_a21oi_1", "sg13g2_buf_8"} <= {r.cell for r in rows}


SWAPPED = ("sg13g2_a21oi_1", "B1", "(!A1 * !A2)")


@pytest.mark.slow
def test_cell_rise_and_cell_fall_swapped_is_caught_on_that_arc(runs, tmp_path):
    path, measured, clean = runs
    cell, pin, when = SWAPPED
    mine = [r for r in clean if (r.cell, r.pin, r.when, r.gated, r.quantity) == (cell, pin, when, True, "delay")]
    rise = {(r.slew, r.load): r.measured for r in mine if r.predicted_edge == "rise"}
    fall = {(r.slew, r.load): r.measured for r in mine if r.predicted_edge == "fall"}
    # an arc where rise and fall differ by more than the tolerance somewhere
    assert any(abs(rise[k] - fall[k]) > max(0.05 * abs(rise[k]), 2e-12) for k in rise)
    lib = parse_file(path)
    kinds = {g.kind: g for g in _timing_group(lib, cell, pin, when).groups()}
    kinds["cell_rise"].kind, kinds["cell_fall"].kind = "cell_fall", "cell_rise"
    copy = liberty_copy(write_text(lib), f"{cell} {pin} when {when}: cell_rise and cell_fall swapped",
                        tmp_path / "swapped.lib")
    verdict, rows = _judge_copy(copy, measured)
    assert not verdict.passed
    assert _groups(_value_misses(rows)) == {(cell, pin, when)}
    assert {r.quantity for r in _value_misses(rows)} == {"delay"}


@pytest.mark.slow
def test_time_unit_off_by_1000_is_caught_on_every_arc(written_libraries, tmp_path):
    """Run on the plain 1.20 V library alone: the copy's index values move, so it needs runs of its own."""
    path = written_libraries["1p20V"]
    text = path.read_text()
    assert 'time_unit : "1ns";' in text
    copy = liberty_copy(text.replace('time_unit : "1ns";', 'time_unit : "1ps";'),
                        "time_unit 1ps where the tables are in ns", tmp_path / "ps.lib")
    verdict, rows = unseen.check_library(copy, tmp_path / "run", JOBS)
    assert not verdict.passed
    gated = [r for r in rows if r.gated]
    assert _groups(_value_misses(rows)) == _groups(gated)
    assert min(r.relative_error for r in gated) > 0.9


@pytest.mark.slow
@pytest.mark.parametrize("cell, pin, when, written", [
    ("sg13g2_xor2_1", "A", None, "non_unate"),          # a non_unate group written as positive_unate
    ("sg13g2_nand2_1", "B", None, "negative_unate"),    # a negative_unate group written as positive_unate
])
def test_wrong_timing_sense_is_caught_by_value_on_that_arc(runs, tmp_path, cell, pin, when, written):
    path, measured, _ = runs
    lib = parse_file(path)
    timing = _timing_group(lib, cell, pin, when)
    assert timing.attribute("timing_sense").value == written
    timing.attribute("timing_sense").value = "positive_unate"
    copy = liberty_copy(write_text(lib), f"{cell} {pin}: timing_sense {written} written as positive_unate",
                        tmp_path / "sense.lib")
    verdict, rows = _judge_copy(copy, measured)
    assert not verdict.passed
    failing = [r for r in rows if r.gated and not r.passed]
    assert _groups(failing) == {(cell, pin, when or "")}
    # caught by value: the faulted group's tables miss the runs of the edge the sense gives
    assert _groups(_value_misses(rows)) == {(cell, pin, when or "")}


FAULTED = ("sg13g2_xor2_1", "XN3")     # the series NMOS of X's pull-down through A and B


def _merged(split_dir: Path, out: Path) -> Path:
    out.write_text(merge_split(split_dir))
    return out


@pytest.mark.slow
def test_doubled_transistor_length_is_caught_on_the_arcs_it_drives(written_libraries, tmp_path):
    """XN3 of sg13g2_xor2_1 with l doubled: the gate, run on the whole written library with the
    faulted netlist, misses on the output-fall arcs that XN3 drives (A with B at 1, B with A at 1,
    and the non_unate groups over them); every other cell passes."""
    cell, device = FAULTED
    netlist = netlist_with_length_scaled(paths.stdcell_spice(), cell, device, 2.0, tmp_path / "faulted.spice")
    assert [t.params["l"] for t in read_subckt(netlist, cell).transistors if t.name == device] == ["2.600000e-07"]
    verdict, rows = unseen.check_library(written_libraries["1p20V"], tmp_path / "gate", JOBS, netlist=netlist)
    assert not verdict.passed
    missed = {(r.cell, r.pin, r.when, r.predicted_edge) for r in _value_misses(rows)}
    assert {(cell, "A", "B", "fall"), (cell, "B", "A", "fall")} <= missed
    assert {c for c, *_ in missed} == {cell}


@pytest.mark.slow
def test_doubled_transistor_length_is_caught_through_the_main_jobs_path(tmp_path):
    """The same fault characterised by the main job's path with sg13g2_inv_1 beside it. The job runs
    the faulted netlist throughout (its leave-out check too) and records it as both the netlist and
    the reference; the gate, run against the kit netlist on the library the job wrote, misses on the
    output-fall arcs XN3 drives, and on no arc of another cell."""
    cell, device = FAULTED
    netlist = netlist_with_length_scaled(paths.stdcell_spice(), cell, device, 2.0, tmp_path / "faulted.spice")
    cfg = flow.JobConfig(cells=("sg13g2_inv_1", cell), supplies=(1.2,), build=tmp_path / "build",
                         jobs=JOBS, netlist=netlist)
    (split,) = flow.run_job(cfg)
    record = json.loads((cfg.build / "results" / f"{split.name}.json").read_text())
    assert record["netlist"] == record["reference_netlist"] == str(netlist.resolve())
    left_out = {miss_key(m) for m in record["left_out"]}
    lib = _merged(split, tmp_path / f"{split.name}.lib")
    verdict, rows = unseen.check_library(lib, tmp_path / "gate", JOBS, expected={tuple(a) for a in record["arcs"]},
                                         left_out=left_out)
    assert not verdict.passed
    missed = {(r.cell, r.pin, r.when, r.predicted_edge) for r in _value_misses(rows)}
    assert {(cell, "A", "B", "fall"), (cell, "B", "A", "fall")} <= missed, (sorted(missed), sorted(left_out))
    assert {c for c, *_ in missed} == {cell}
    assert {("sg13g2_inv_1", "A", "", e) for e in ("rise", "fall")} <= {r.key for r in rows if r.gated}
