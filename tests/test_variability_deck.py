"""The variability deck's text: the series delta-Vth source's sign for both device types, the drawn
W and L, the nominal ad/as/pd/ps, the points' levels and one bounded transient a point."""
from __future__ import annotations

import re

import pytest

from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.sweep import Point
from pisublib.kit import header, paths
from pisublib.kit.netlist import read_subckt
from pisublib.sim.ngspice import unbounded_analyses
from pisublib.variability import deck as K
from pisublib.variability import draws as D
from pisublib.variability.points import InputArc, StudyPoint

CELL = "sg13g2_nand2_1"


@pytest.fixture(scope="module")
def nand2():
    return read_subckt(paths.stdcell_spice(), CELL)


@pytest.fixture(scope="module")
def th():
    return header.thresholds(header.shipped_library())


def _draws(sub, shifts: dict[str, float], w_factor=1.05, l_factor=0.93) -> dict[str, D.DeviceDraw]:
    out = {}
    for t in sub.transistors:
        w, l = (1.12e-6 if t.model == "sg13_lv_pmos" else 7.4e-7), 1.3e-7
        out[t.name] = D.DeviceDraw(4, CELL, t.name, t.model, 0.5, shifts[t.name], w * w_factor, l * l_factor, w, l)
    return out


def _point(pin, side, edge, node="middle", slew=1e-6, load=13e-15, vdd=0.3):
    return StudyPoint(InputArc(Arc(CELL, pin, "Y", side, "negative_unate"), edge), vdd, node, slew, load, "test")


def _deck(sub, th, draws, points):
    return K.render_deck(4, sub, draws, Corner(0.3), points, [Point(p.slew, p.load, 2e-6, 1e-8) for p in points], th)


SHIFTS = {"XN0": 0.031, "XN1": -0.017, "XP0": 0.023, "XP1": -0.011}


def test_nmos_source_takes_delta_vth_off_the_gate_and_pmos_source_adds_it(nand2, th):
    text = _deck(nand2, th, _draws(nand2, SHIFTS), [_point("A", (("B", True),), "rise")])
    # a voltage source 'vname plus minus dc value' holds V(plus) - V(minus) = value
    assert "vdvth_XN0 A g_XN0 dc 3.100000000e-02" in text        # device gate = A - 0.031: weaker
    assert "vdvth_XN1 B g_XN1 dc -1.700000000e-02" in text
    assert "vdvth_XP0 g_XP0 A dc 2.300000000e-02" in text        # device gate = A + 0.023: weaker PMOS
    assert "vdvth_XP1 g_XP1 B dc -1.100000000e-02" in text
    for name in SHIFTS:
        line = next(ln for ln in text.splitlines() if ln.startswith(f"{name} "))
        assert line.split()[2] == f"g_{name}"                   # the device's gate is behind its source


def test_drawn_w_and_l_are_instance_parameters_and_ad_as_pd_ps_the_netlists(nand2, th):
    text = _deck(nand2, th, _draws(nand2, SHIFTS), [_point("A", (("B", True),), "rise")])
    xn0 = next(ln for ln in text.splitlines() if ln.startswith("XN0 "))
    xp1 = next(ln for ln in text.splitlines() if ln.startswith("XP1 "))
    assert f"w={7.4e-7 * 1.05:.9e} l={1.3e-7 * 0.93:.9e} ng=1" in xn0
    assert f"w={1.12e-6 * 1.05:.9e} l={1.3e-7 * 0.93:.9e} ng=1" in xp1
    assert "ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1" in xn0
    assert "ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1" in xp1
    assert xn0.split()[1:5] == ["Y", "g_XN0", "net1", "VSS"] and xn0.split()[5] == "sg13_lv_nmos"


def test_points_set_levels_ramps_and_loads_and_each_runs_one_bounded_transient(nand2, th):
    points = [_point("A", (("B", True),), "rise"), _point("B", (("A", True),), "fall", "fast_heavy", 7.4e-8, 3e-13)]
    text = _deck(nand2, th, _draws(nand2, SHIFTS), points)
    assert unbounded_analyses(text) == []
    assert len(re.findall(r"^tran ", text, re.M)) == 2
    blocks = text.split("* point ")[1:]
    assert "alterparam v0_a=0.000000000e+00\nalterparam v1_a=3.000000000e-01" in blocks[0]
    assert "alterparam v0_b=3.000000000e-01\nalterparam v1_b=3.000000000e-01" in blocks[0]
    assert "alterparam v0_b=3.000000000e-01\nalterparam v1_b=0.000000000e+00" in blocks[1]
    assert "alterparam v0_a=3.000000000e-01\nalterparam v1_a=3.000000000e-01" in blocks[1]
    assert "alterparam cl=3.000000000e-13" in blocks[1]
    assert "wrdata point_000.dat v(in_a) v(out) i(vin_a)" in blocks[0]
    assert "wrdata point_001.dat v(in_b) v(out) i(vin_b)" in blocks[1]
    assert "xdut out in_a in_b vdd vss sg13g2_nand2_1_drawn" in text
    assert "set num_threads=1" in text and ".lib " in text and "cornerMOSlv.lib mos_tt" in text


def test_nominal_draws_give_zero_sources_and_the_netlists_sizes(nand2, th):
    devices = [D.NominalDevice(CELL, t.name, t.model, 0.5, 1.12e-6 if t.model == "sg13_lv_pmos" else 7.4e-7, 1.3e-7)
               for t in nand2.transistors]
    draws = {d.transistor: d for d in D.nominal_draws(devices)}
    text = _deck(nand2, th, draws, [_point("A", (("B", True),), "rise")])
    assert len(re.findall(r"^vdvth_\w+ \S+ \S+ dc 0\.000000000e\+00$", text, re.M)) == 4
    assert "w=7.400000000e-07 l=1.300000000e-07" in text


def test_draws_of_other_transistors_or_types_are_refused(nand2, th):
    draws = _draws(nand2, SHIFTS)
    less = {k: v for k, v in draws.items() if k != "XP1"}
    with pytest.raises(K.DeckError, match="draws of"):
        _deck(nand2, th, less, [_point("A", (("B", True),), "rise")])
    swapped = dict(draws)
    d = draws["XN0"]
    swapped["XN0"] = D.DeviceDraw(d.sample, d.cell, d.transistor, "sg13_lv_pmos", d.vth0_v, d.dvth_v, d.w_m,
                                  d.l_m, d.w_nominal_m, d.l_nominal_m)
    with pytest.raises(K.DeckError, match="XN0: drawn as a sg13_lv_pmos"):
        _deck(nand2, th, swapped, [_point("A", (("B", True),), "rise")])


def test_points_of_another_cell_or_supply_are_refused(nand2, th):
    with pytest.raises(K.DeckError, match="supplies"):
        _deck(nand2, th, _draws(nand2, SHIFTS), [_point("A", (("B", True),), "rise", vdd=0.25)])
    other = StudyPoint(InputArc(Arc("sg13g2_inv_1", "A", "Y", (), "negative_unate"), "rise"), 0.3, "middle",
                       1e-6, 1e-14, "test")
    with pytest.raises(K.DeckError, match="cells"):
        _deck(nand2, th, _draws(nand2, SHIFTS), [other])


def test_run_folders_and_deck_names_tell_sample_and_nominal_apart(tmp_path):
    assert K.run_folder(tmp_path, 7, CELL, Corner(0.25)) == tmp_path / "s007" / f"{CELL}_0p25V"
    assert K.run_folder(tmp_path, -1, CELL, Corner(0.3)) == tmp_path / "nominal" / f"{CELL}_0p30V"
    assert K.deck_name(12, CELL, Corner(0.3)) == f"s012_{CELL}_0p30V.sp"
