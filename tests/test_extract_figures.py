"""The extractor's greatest values as reported (each on unequal inputs in both orders: the corner
worst of the report's section and of the gate's figures, the greatest I0-per-aspect deviation),
I0-per-aspect lines for a model with no written size, and the count limits of the extractor's
ngspice runs."""
from __future__ import annotations

import numpy as np
import pytest

from pisublib.characterize.corner import Corner
from pisublib.extract import playback as pb
from pisublib.extract import sweeps as sw
from pisublib.extract.devices import Device
from pisublib.extract.extraction import DeviceFit, i0_per_aspect
from pisublib.extract.model import Params, thermal_voltage
from pisublib.extract.stack_nodes import render_stack_deck
from pisublib.kit import paths
from pisublib.sim import ngspice
from pisublib.verify import device_playback as dp

VT = thermal_voltage(25.0)
ORDERS = pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])


def _item(corner: str, device: str, worst: float, median: float = 0.01) -> pb.Item:
    return pb.Item(corner, device, "sg13_lv_nmos", pb.Playback(50, worst, median, (0.1, 0.1, 0.0), 48))


ITEMS = [_item("mos_tt", "a", 0.021), _item("mos_tt", "b", 0.043), _item("mos_tt", "c", 0.007),
         _item("mos_ss", "a", 0.012), _item("mos_ss", "b", 0.039), _item("mos_ss", "c", 0.018)]


@ORDERS
def test_the_report_corner_row_takes_the_greatest_worst_and_names_its_set(order):
    data = dict(devices=[{}, {}, {}], left_out=[{}])
    row = dp.corner_row("mos_tt", data, ITEMS[::order])
    assert (row["worst"], row["worst_set"]) == (0.043, "b")
    assert (row["written"], row["left_out"]) == (3, 1)
    empty = dp.corner_row("mos_ff", data, ITEMS[::order])
    assert empty["worst"] is None and empty["median"] is None


@ORDERS
def test_the_figures_by_corner_take_each_corners_greatest_worst(order):
    figures = dp.figures(ITEMS[::order], [])
    assert figures["by_corner"]["mos_tt"]["worst"] == 0.043 and figures["by_corner"]["mos_tt"]["worst_set"] == "b"
    assert figures["by_corner"]["mos_ss"]["worst"] == 0.039 and figures["by_corner"]["mos_ss"]["sets"] == 3
    assert figures["sets"] == 6 and figures["points"] == 300 and figures["biases"] == 288


def _fit(model: str, w: float, i0: float, written: bool = True, length: float = 0.13e-6) -> DeviceFit:
    device = Device(model, w, length)
    worst = 0.01 if written else 0.06
    back = pb.Playback(10, worst, worst / 2, (0.1, 0.1, 0.0), 10)
    return DeviceFit(device, Params(i0, 1.4, 0.5, 0.08, 0.15, VT), {}, back, back)


@ORDERS
def test_the_greatest_i0_per_aspect_deviation_in_both_orders(order):
    """Ratios of I0/(W/L) 0.9, 1.2 and 0.9 of a common value: mean 1.0, deviations 10, 20 and 10 %;
    the greatest is 20 % at W 2u, whatever the order."""
    unit = 1e-6 / (1e-6 / 0.13e-6)
    fits = [_fit("sg13_lv_nmos", w, r * unit * w / 1e-6)
            for w, r in ((1e-6, 0.9), (2e-6, 1.2), (3e-6, 0.9))]
    fits.append(_fit("sg13_lv_nmos", 1e-6, 5 * unit, length=0.143e-6))      # another length: not taken
    got = i0_per_aspect(fits[::order])["sg13_lv_nmos"]
    assert got["greatest_deviation"] == pytest.approx(0.2) and got["greatest_at"] == "sg13_lv_nmos W2u L0.13u ng1"
    assert len(got["sizes"]) == 3 and got["left_out"] == []


def test_a_model_without_a_written_size_keeps_its_i0_per_aspect_line():
    fits = [_fit("sg13_lv_nmos", 1e-6, 1e-6), _fit("sg13_lv_pmos", 1e-6, 1e-6, written=False),
            _fit("sg13_lv_pmos", 2e-6, 2e-6, written=False), _fit("sg13_lv_nmos", 2e-6, 2e-6, written=False)]
    got = i0_per_aspect(fits)
    assert got["sg13_lv_pmos"]["greatest_deviation"] is None and len(got["sg13_lv_pmos"]["left_out"]) == 2
    assert got["sg13_lv_nmos"]["left_out"] == ["sg13_lv_nmos W2u L0.13u ng1"]
    rows = dp.scaling_rows("mos_ff", dict(i0_per_aspect=got))
    assert [(r["model"], r["deviation"], r["left_out"]) for r in rows] == [
        ("sg13_lv_nmos", 0.0, 1), ("sg13_lv_pmos", None, 2)]
    text = dp._template().render(
        corners=("mos_ff",), model="m", criterion="c", method="f", bound=0.05, check_biases="1", check_rows="1",
        gate_biases="1", gate_rows="1", corner_rows=[], param_rows=[], scaling_rows=rows, left_out=[],
        box=dict(vgs=[0.05, 0.3], vds=[0.01, 0.3], vsb=[0.0, 0.1], fit_vsb=[0.0]))
    assert "mos_ff sg13_lv_pmos none written (2 sizes left out)" in text
    assert "mos_ff sg13_lv_nmos 0.00 % at sg13_lv_nmos W1u L0.13u ng1 (1 sizes, 1 left out)" in text


# ---------------------------------------------------------------- count limits of the runs

def test_every_dc_analysis_of_the_sweep_deck_has_its_count_limits():
    devices = [Device("sg13_lv_nmos", 0.74e-6, 0.13e-6), Device("sg13_lv_pmos", 1.12e-6, 0.13e-6)]
    lines = sw.render_sweeps(devices, Corner(1.2, "mos_ss")).splitlines()
    dc = [k for k, ln in enumerate(lines) if ln.startswith("dc ")]
    assert len(dc) == len(sw.SWEEP_VSB) + 2
    assert all(lines[k - 1] == ngspice.STEP_LIMIT_LINE for k in dc)
    (option,) = [k for k, ln in enumerate(lines) if ln.startswith("option itl1=")]
    assert lines[option] == "option itl1=100 itl2=50" and option < dc[0]
    # the greatest dc analysis stays below the limit
    points = sw._count((*sw.BOX_VGS, sw.VGS_STEP)) * sw._count((*sw.BOX_VDS, sw.VDS_STEP))
    assert points == 3009 and points < ngspice.STEP_LIMIT


def test_the_stack_node_deck_states_its_iteration_counts():
    deck = render_stack_deck(Corner(0.2), paths.stdcell_spice())
    assert "\noption itl1=100 itl2=50\n" in deck
    assert deck.index("option itl1=") < deck.index("\nop\n")


@pytest.mark.slow
def test_a_sweep_that_reaches_the_point_limit_fails(tmp_path, monkeypatch):
    """With the limit at an Id-Vg sweep's 3009 points, ngspice stops the sweep and the run fails;
    one point more and it runs through."""
    device = [Device("sg13_lv_nmos", 0.74e-6, 0.13e-6)]
    monkeypatch.setattr(ngspice, "STEP_LIMIT", 3009)
    with pytest.raises(sw.SweepError, match="step limit"):
        sw.run_sweeps(device, Corner(1.2), tmp_path / "stopped")
    monkeypatch.setattr(ngspice, "STEP_LIMIT", 3010)
    got = sw.run_sweeps(device, Corner(1.2), tmp_path / "through")
    assert len(got[device[0].key].idvg) == len(sw.SWEEP_VSB) * 3009
    assert np.all(got[device[0].key].idvg[:, 3] > 0)
