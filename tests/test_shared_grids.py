"""characterise --grids-from: a job takes the refined grids of an earlier job's record instead of
refining (flow.shared_grids), keeping every shipped index value of its own point and inserting its
own load floors; a record that lacks a value, a family, or has another slew factor is refused."""
from __future__ import annotations

import json

import pytest

from pisublib import flow
from pisublib.characterize.corner import Corner
from pisublib.characterize.families import Family
from pisublib.characterize.grid import Grid

BASE = Grid("TIMING_DELAY_7x7ds1", (1e-11, 1e-10, 1e-9), (1e-15, 1e-14, 1e-13))
REFINED = Grid("TIMING_DELAY_4x5_1p20V", (1e-11, 3e-11, 1e-10, 1e-9), (1e-15, 3e-15, 1e-14, 3e-14, 1e-13))


def _record(tmp_path, grid=REFINED, name=""):
    path = tmp_path / "sg13g2_pisublib_tt_1p20V_25C.json"
    path.write_text(json.dumps(dict(families=[dict(name=name, cells=["sg13g2_inv_1"], grid=dict(
        template=grid.template, slews=list(grid.slews), loads=list(grid.loads), slew_factor=grid.slew_factor))])))
    return path


def test_the_record_grid_is_taken_named_for_this_point_with_this_jobs_floors(tmp_path):
    fam = Family("", ["sg13g2_inv_1"], BASE)
    corner = Corner(1.08, "mos_ss", 125.0)
    out = flow.shared_grids(_record(tmp_path), [fam], corner, {"sg13g2_inv_1": 2e-15, "sg13g2_nand2_1": 5e-15})
    grid = out[""].grid
    assert grid.slews == REFINED.slews
    assert grid.loads == (1e-15, 2e-15, 3e-15, 1e-14, 3e-14, 1e-13)        # inv_1's floor in, nand2_1's not
    assert grid.template.endswith("_1p08V") and grid.template.startswith("TIMING_DELAY_4x6")
    assert out[""].rounds == [] and out[""].base == BASE


@pytest.mark.parametrize("drop", ["slew", "load"])
def test_a_record_lacking_a_shipped_index_value_of_this_point_is_refused(tmp_path, drop):
    grid = Grid(REFINED.template, tuple(s for s in REFINED.slews if s != 1e-10) if drop == "slew" else REFINED.slews,
                tuple(v for v in REFINED.loads if v != 1e-14) if drop == "load" else REFINED.loads)
    with pytest.raises(flow.SharedGridError, match="lacks the shipped index values"):
        flow.shared_grids(_record(tmp_path, grid), [Family("", ["sg13g2_inv_1"], BASE)], Corner(1.2), {})


def test_another_slew_factor_a_missing_family_or_record_is_refused(tmp_path):
    scaled = Grid(BASE.template, BASE.slews, BASE.loads, 2.0)
    with pytest.raises(flow.SharedGridError, match="slew factor"):
        flow.shared_grids(_record(tmp_path), [Family("", ["sg13g2_inv_1"], scaled)], Corner(1.2), {})
    with pytest.raises(flow.SharedGridError, match="no family '2p4pF'"):
        flow.shared_grids(_record(tmp_path), [Family("2p4pF", ["sg13g2_buf_8"], BASE)], Corner(1.2), {})
    with pytest.raises(flow.SharedGridError, match="no such job record"):
        flow.shared_grids(tmp_path / "none.json", [Family("", ["sg13g2_inv_1"], BASE)], Corner(1.2), {})


def test_below_threshold_the_records_slew_factor_is_taken_and_a_record_of_another_supply_refused(tmp_path):
    path = tmp_path / "sg13g2_pisublib_tt_0p30V_25C.json"
    path.write_text(json.dumps(dict(vdd=0.30, slew_factor=dict(
        factor=21.0, vdd=0.30, nominal_vdd=1.20, load=0.1e-12, input_transition=1e-10,
        transitions={"0.3V rise": 2e-9, "1.2V rise": 1e-10}))))
    factor = flow.shared_slew_factor(path, Corner(0.30))
    assert (factor.factor, factor.vdd, factor.nominal_vdd) == (21.0, 0.30, 1.20)
    assert factor.transitions == {(0.3, "rise"): 2e-9, (1.2, "rise"): 1e-10}
    with pytest.raises(flow.SharedGridError, match="not a record at 0.25 V"):
        flow.shared_slew_factor(path, Corner(0.25))
