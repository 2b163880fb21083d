"""The direct load floors that stand beside scale's (scale_job.direct_floors), on fakes: the probe's
runs are replaced by given delays (no ngspice), the cells' states come from the kit netlist."""
from __future__ import annotations

import pytest

from pisublib import scale_job
from pisublib.characterize.domain import SignProbe
from pisublib.characterize.sweep import CharacterisationError
from pisublib.characterize.grid import Grid
from pisublib.models import scaled_library

from test_scale_form import reference_cell, kit_model

CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")


class FakeReference:
    def __init__(self):
        from pisublib.liberty.library import Library

        self.lib = Library(name="ref", source="<ref>", units=None, thresholds={}, slew_derate_from_library=None,
                           nom_process=1.0, nom_temperature=25.0, nom_voltage=0.3, operating_conditions={},
                           default_operating_conditions=None, templates={},
                           cells={c: reference_cell(c) for c in CELLS})


class FakeResult:
    def __init__(self, floors: dict, grid: Grid = Grid("T", (1e-9, 2e-9), (1e-15, 2e-15, 100e-15))):
        self.cells = [scaled_library.CellScale(c, f, "" if f else "left out", grid) for c, f in floors.items()]


def fake_probe(zero: dict):
    """probe_signs that returns each arc's delays as load - zero[cell] at the probe loads."""
    from pisublib.characterize.domain import probe_loads

    calls = []

    def probe(arcs, corner, grid, netlist, th, run_dir, jobs, run=None, depth=3):
        (cell,) = {a.cell for a in arcs}                  # one cell a call
        calls.append(dict(cell=cell, loads=grid.loads, depth=depth, vdd=corner.vdd))
        if zero[cell] is None:
            raise CharacterisationError(f"{cell}: a made-up run that could not be measured")
        loads = probe_loads(grid.loads, depth)
        probes = [SignProbe(a.cell, a.pin, e, grid.slews[-1], loads, tuple(c - zero[cell] for c in loads))
                  for a in arcs for e in ("rise", "fall")]
        return probes, None
    return probe, calls


def test_each_cells_direct_floor_is_the_probes_first_positive_load(monkeypatch, tmp_path):
    probe, calls = fake_probe({"sg13g2_inv_1": 5e-15, "sg13g2_nand2_1": 9e-15})
    monkeypatch.setattr(scale_job, "probe_signs", probe)
    results = {0.25: FakeResult({"sg13g2_inv_1": 20e-15, "sg13g2_nand2_1": 3e-15})}
    rows = scale_job.direct_floors(kit_model(), FakeReference(), results, "mos_tt", 25.0, None, tmp_path, 2)
    by = {r["cell"]: r for r in rows}
    seen = {c["cell"]: c for c in calls}
    for cell, zero in (("sg13g2_inv_1", 5e-15), ("sg13g2_nand2_1", 9e-15)):
        assert by[cell]["probe_loads"] == list(seen[cell]["loads"])
        assert by[cell]["direct_floor"] > zero and by[cell]["direct_floor"] < zero * 1.4
        assert seen[cell]["depth"] == scale_job.FLOOR_PROBE_DEPTH and seen[cell]["vdd"] == 0.25
    # the span: 64 times the first load, or twice scale's floor when that is more, at most the grid's last
    big = Grid("T", (1e-9, 2e-9), (1e-15, 2e-15, 1e-12))
    results = {0.25: FakeResult({"sg13g2_inv_1": 50e-15, "sg13g2_nand2_1": 3e-15}, big)}
    calls.clear()
    scale_job.direct_floors(kit_model(), FakeReference(), results, "mos_tt", 25.0, None, tmp_path, 2)
    assert {c["cell"]: c["loads"] for c in calls} == {"sg13g2_inv_1": (1e-15, 100e-15),
                                                      "sg13g2_nand2_1": (1e-15, 64e-15)}


def test_a_cell_whose_probe_never_turns_positive_has_no_direct_floor_and_a_left_out_cell_none(monkeypatch, tmp_path):
    probe, _ = fake_probe({"sg13g2_inv_1": 5e-15, "sg13g2_nand2_1": 1.0})
    monkeypatch.setattr(scale_job, "probe_signs", probe)
    results = {0.2: FakeResult({"sg13g2_inv_1": 20e-15, "sg13g2_nand2_1": 30e-15}),
               0.25: FakeResult({"sg13g2_inv_1": None, "sg13g2_nand2_1": 30e-15})}
    rows = scale_job.direct_floors(kit_model(), FakeReference(), results, "mos_tt", 25.0, None, tmp_path, 2)
    assert [(r["vdd"], r["cell"]) for r in rows] == [(0.2, "sg13g2_inv_1"), (0.2, "sg13g2_nand2_1"),
                                                       (0.25, "sg13g2_nand2_1")]
    assert rows[1]["direct_floor"] is None and rows[0]["direct_floor"] is not None


@pytest.mark.parametrize("first, floor, grid_last, last", [(1e-15, 10e-15, 1e-12, 64e-15), (1e-15, 40e-15, 1e-12, 80e-15),
                                                           (2e-15, 64e-15, 1e-12, 128e-15), (1e-15, 40e-15, 70e-15, 70e-15),
                                                           (1e-15, 10e-15, 50e-15, 50e-15)])
def test_the_probe_span_is_the_greater_of_its_two_ends_at_most_the_grids_last_load(first, floor, grid_last, last):
    assert scale_job.probe_span(first, floor, grid_last) == (first, pytest.approx(last))


def test_a_probe_that_cannot_be_measured_is_recorded_with_its_error_and_listed(monkeypatch, tmp_path):
    from pisublib.unmet import floor_goal_rows

    probe, _ = fake_probe({"sg13g2_inv_1": 5e-15, "sg13g2_nand2_1": None})
    monkeypatch.setattr(scale_job, "probe_signs", probe)
    rows = scale_job.direct_floors(kit_model(), FakeReference(), {0.2: FakeResult({c: 20e-15 for c in CELLS})},
                                   "mos_tt", 25.0, None, tmp_path, 2)
    bad = [r for r in rows if r["cell"] == "sg13g2_nand2_1"][0]
    assert bad["direct_floor"] is None and "could not be measured" in bad["probe_error"]
    listed = floor_goal_rows(dict(floors=rows), tmp_path / "left_out.json")
    assert any("sg13g2_nand2_1" in r and "could not be measured" in r for r in listed)
