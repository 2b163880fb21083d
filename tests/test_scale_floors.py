"""The direct load floors that stand beside scale's (scale_job.direct_floors), on fakes: the probe's
runs are replaced by given delays (no ngspice), the cells' states come from the kit netlist."""
from __future__ import annotations

import pytest

from pisublib import scale_job
from pisublib.characterize.domain import SignProbe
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
    def __init__(self, floors: dict):
        grid = Grid("T", (1e-9, 2e-9), (1e-15, 2e-15, 4e-15))
        self.cells = [scaled_library.CellScale(c, f, "" if f else "left out", grid) for c, f in floors.items()]


def fake_probe(zero: dict):
    """probe_signs that returns each arc's delays as load - zero[cell] at the probe loads."""
    from pisublib.characterize.domain import probe_loads

    calls = []

    def probe(arcs, corner, grids, netlist, th, run_dir, jobs, run=None, depth=3):
        calls.append(dict(grids=grids, depth=depth, vdd=corner.vdd))
        probes = []
        for a in arcs:
            loads = probe_loads(grids[a.cell].loads, depth)
            for e in ("rise", "fall"):
                probes.append(SignProbe(a.cell, a.pin, e, grids[a.cell].slews[-1], loads,
                                        tuple(c - zero[a.cell] for c in loads)))
        return probes, None
    return probe, calls


def test_each_cells_direct_floor_is_the_probes_first_positive_load(monkeypatch, tmp_path):
    probe, calls = fake_probe({"sg13g2_inv_1": 5e-15, "sg13g2_nand2_1": 9e-15})
    monkeypatch.setattr(scale_job, "probe_signs", probe)
    results = {0.25: FakeResult({"sg13g2_inv_1": 20e-15, "sg13g2_nand2_1": 3e-15})}
    rows = scale_job.direct_floors(kit_model(), FakeReference(), results, "mos_tt", 25.0, None, tmp_path, 2)
    by = {r["cell"]: r for r in rows}
    for cell, zero in (("sg13g2_inv_1", 5e-15), ("sg13g2_nand2_1", 9e-15)):
        loads = [c for c in calls[0]["grids"][cell].loads]
        assert by[cell]["probe_loads"] == loads and loads[0] == 1e-15
        assert by[cell]["direct_floor"] > zero and by[cell]["direct_floor"] < zero * 1.4
    assert calls[0]["depth"] == scale_job.FLOOR_PROBE_DEPTH and calls[0]["vdd"] == 0.25
    # the span: 64 times the first load, or twice scale's floor when that is more
    assert calls[0]["grids"]["sg13g2_nand2_1"].loads == (1e-15, 64e-15)
    assert calls[0]["grids"]["sg13g2_inv_1"].loads == (1e-15, 64e-15)
    wide = FakeResult({"sg13g2_inv_1": 50e-15, "sg13g2_nand2_1": 3e-15})
    scale_job.direct_floors(kit_model(), FakeReference(), {0.25: wide}, "mos_tt", 25.0, None, tmp_path, 2)
    assert calls[1]["grids"]["sg13g2_inv_1"].loads == (1e-15, 100e-15)


def test_a_cell_whose_probe_never_turns_positive_has_no_direct_floor_and_a_left_out_cell_none(monkeypatch, tmp_path):
    probe, _ = fake_probe({"sg13g2_inv_1": 5e-15, "sg13g2_nand2_1": 1.0})
    monkeypatch.setattr(scale_job, "probe_signs", probe)
    results = {0.2: FakeResult({"sg13g2_inv_1": 20e-15, "sg13g2_nand2_1": 30e-15}),
               0.25: FakeResult({"sg13g2_inv_1": None, "sg13g2_nand2_1": 30e-15})}
    rows = scale_job.direct_floors(kit_model(), FakeReference(), results, "mos_tt", 25.0, None, tmp_path, 2)
    assert [(r["vdd"], r["cell"]) for r in rows] == [(0.2, "sg13g2_inv_1"), (0.2, "sg13g2_nand2_1"),
                                                       (0.25, "sg13g2_nand2_1")]
    assert rows[1]["direct_floor"] is None and rows[0]["direct_floor"] is not None


@pytest.mark.parametrize("first, floor, last", [(1e-15, 10e-15, 64e-15), (1e-15, 40e-15, 80e-15),
                                                 (2e-15, 64e-15, 128e-15)])
def test_the_probe_span_is_the_greater_of_its_two_ends(first, floor, last):
    assert scale_job.probe_span(first, floor) == (first, pytest.approx(last))
