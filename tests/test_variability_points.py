"""The study's points: the arcs of the record, the two domain nodes of a grid, the supplies' grids."""
from __future__ import annotations

import json

import pytest

from pisublib.characterize.grid import Grid
from pisublib.variability import points as P

RECORD = {"sweeps": [
    {"cell": "sg13g2_inv_1", "pin": "A", "output": "Y", "sense": "negative_unate", "side": {}, "in_edge": "rise"},
    {"cell": "sg13g2_inv_1", "pin": "A", "output": "Y", "sense": "negative_unate", "side": {}, "in_edge": "fall"},
    {"cell": "sg13g2_a21oi_1", "pin": "B1", "output": "Y", "sense": "negative_unate",
     "side": {"A1": True, "A2": False}, "in_edge": "rise"},
]}
# every index value differs, and the two axes differ in length, even and odd
GRID = Grid("t", (1e-9, 2e-9, 3e-9, 5e-9, 8e-9, 13e-9), (1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15, 64e-15))


def test_input_arcs_follow_the_record_with_their_when():
    arcs = P.input_arcs(RECORD, "rec")
    assert [a.label for a in arcs] == ["sg13g2_inv_1 A rise", "sg13g2_inv_1 A fall",
                                       "sg13g2_a21oi_1 B1 when (A1 * !A2) rise"]
    assert arcs[0].when == "" and arcs[2].arc.side == (("A1", True), ("A2", False))


def test_input_arcs_refuse_a_sweep_twice_or_unknown_edges():
    with pytest.raises(P.PointsError, match="twice"):
        P.input_arcs({"sweeps": RECORD["sweeps"] + RECORD["sweeps"][:1]}, "rec")
    bad = dict(RECORD["sweeps"][0], in_edge="up")
    with pytest.raises(P.PointsError, match="edge 'up'"):
        P.input_arcs({"sweeps": [bad]}, "rec")
    with pytest.raises(P.PointsError, match="lacks"):
        P.input_arcs({"sweeps": [{"cell": "sg13g2_inv_1"}]}, "rec")


def test_read_record_refuses_a_missing_or_sweepless_file(tmp_path):
    with pytest.raises(P.PointsError, match="library record missing"):
        P.read_record(tmp_path / "none.json")
    (tmp_path / "empty.json").write_text(json.dumps({"sweeps": []}))
    with pytest.raises(P.PointsError, match="no sweeps"):
        P.read_record(tmp_path / "empty.json")
    (tmp_path / "garbled.json").write_text('{"sweeps": [')
    with pytest.raises(P.PointsError, match="cannot read"):
        P.read_record(tmp_path / "garbled.json")


def test_domain_nodes_middle_and_fast_heavy():
    nodes = P.domain_nodes(GRID)
    # 6 input transitions: the lower of the middle two, index 2; 7 loads: index 3
    assert nodes["middle"] == (3e-9, 8e-15)
    assert nodes["fast_heavy"] == (1e-9, 64e-15)
    reversed_lengths = Grid("t", GRID.slews + (21e-9,), GRID.loads[:-1])
    assert P.domain_nodes(reversed_lengths)["middle"] == (5e-9, 4e-15)
    assert P.domain_nodes(reversed_lengths)["fast_heavy"] == (1e-9, 32e-15)


def test_the_middle_load_is_the_middle_of_the_loads_from_the_declared_floor_up():
    arc = P.input_arcs(RECORD, "rec")[0]
    # loads 1, 2, 4, 8, 16, 32, 64 fF: from a floor of 3 fF up, 4 to 64 fF, the middle 16 fF
    pts = P.arc_points(arc, 0.3, GRID, "g", floor=3e-15)
    assert [(p.node, p.slew, p.load) for p in pts] == [("middle", 3e-9, 16e-15), ("fast_heavy", 1e-9, 64e-15)]
    # a floor on a grid load keeps it: 8 to 64 fF, the lower middle 16 fF; no floor: 8 fF
    assert P.arc_points(arc, 0.3, GRID, "g", floor=8e-15)[0].load == 16e-15
    assert P.arc_points(arc, 0.3, GRID, "g", floor=None)[0].load == 8e-15
    assert P.arc_points(arc, 0.3, GRID, "g", floor=64e-15)[0].load == 64e-15


def test_a_floor_above_every_load_is_refused():
    arc = P.input_arcs(RECORD, "rec")[0]
    with pytest.raises(P.PointsError, match=r"sg13g2_inv_1 A rise at 0.3 V \(g\): grid t: no load at or above"):
        P.arc_points(arc, 0.3, GRID, "g", floor=65e-15)


def test_study_points_cover_every_arc_supply_and_node_in_order():
    arcs = P.input_arcs(RECORD, "rec")
    scaled = Grid("s", tuple(3 * s for s in GRID.slews), GRID.loads)
    supplies = [P.SupplyGrids(0.3, None, lambda cell: GRID, "made here"),
                P.SupplyGrids(0.25, None, lambda cell: scaled, "made here, slower")]
    pts = P.study_points(arcs, supplies)
    assert len(pts) == len(arcs) * 2 * 2
    assert [(p.vdd, p.arc, p.node) for p in pts[:4]] == [(0.3, arcs[0], "middle"), (0.3, arcs[0], "fast_heavy"),
                                                         (0.3, arcs[1], "middle"), (0.3, arcs[1], "fast_heavy")]
    assert pts[6].vdd == 0.25 and pts[6].slew == pytest.approx(9e-9) and pts[7].slew == pytest.approx(3e-9)
    assert {p.grid_source for p in pts if p.vdd == 0.25} == {"made here, slower"}


def test_a_cell_without_a_grid_is_refused():
    with pytest.raises(P.PointsError, match="no grid at 0.3 V"):
        P.study_points(P.input_arcs(RECORD, "rec"), [P.SupplyGrids(0.3, None)])


def test_the_record_holds_42_arcs_of_seven_cells(written_libraries, build_dir):
    record = P.read_record(build_dir / "results" / "sg13g2_pisublib_tt_0p30V_25C.json")
    arcs = P.input_arcs(record, "record")
    assert len(arcs) == 42
    assert len({a.arc.cell for a in arcs}) == 7


def test_the_direct_library_gives_every_cell_its_grid(written_libraries):
    from pisublib.liberty.reader import read_library
    lib = read_library(written_libraries["0p30V"])
    grid = P.library_grid(lib, "sg13g2_nand2_1")
    assert grid.slews[0] == pytest.approx(74.4e-9) and grid.loads[-1] == pytest.approx(0.3e-12)
    supply = P.SupplyGrids(0.3, lib)
    assert supply.grid("sg13g2_nand2_1")[1] == str(lib.source)


@pytest.fixture(scope="module")
def params_path(build_dir):
    """The main job's parameter file (made by `make extract` when missing), never skipped."""
    import subprocess
    from pathlib import Path

    from pisublib import scale_job
    path = scale_job.params_file(build_dir, "mos_tt", 25.0)
    if not path.is_file():
        subprocess.run(["make", "extract", f"BUILD={build_dir}"], cwd=Path(__file__).resolve().parent.parent,
                       check=True)
    if not path.is_file():
        raise FileNotFoundError(f"the main job wrote no parameter file: {path}")
    return path


def test_without_a_scaled_library_the_scaled_supply_takes_the_direct_grid_times_scales_factor(
        written_libraries, params_path):
    from pisublib.kit import paths
    from pisublib.liberty.reader import read_library
    from pisublib.models import scale
    direct = read_library(written_libraries["0p30V"])
    model, _ = scale.load_model(params_path, paths.stdcell_spice())
    supplies = P.default_supplies(direct, None, model)
    assert [s.vdd for s in supplies] == [P.DIRECT_SUPPLY, P.SCALED_SUPPLY]
    factor = scale.slew_factor(model, P.SCALED_SUPPLY, P.DIRECT_SUPPLY)
    assert 1.5 < factor < 10
    base = P.library_grid(direct, "sg13g2_a21oi_1")
    grid, source, floor = supplies[1].grid("sg13g2_a21oi_1")
    assert grid.slews == pytest.approx([s * factor for s in base.slews], rel=1e-12)
    assert grid.loads == base.loads and floor is None
    assert "times scale's factor" in source and "no floors inserted" in source
    with pytest.raises(P.PointsError, match="not the 0.3 V library"):
        P.default_supplies(read_library(written_libraries["1p20V"]), None, model)
