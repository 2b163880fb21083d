"""Characterisation pieces: decks, DC truth parsing, tables, leaving arcs out, split output."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from pisublib import flow
from pisublib.characterize.arcs import Arc, arcs_from_function
from pisublib.characterize.corner import Corner
from pisublib.characterize.measure import MeasureError, Thresholds
from pisublib.characterize.sweep import Point, PointResult, connections, measure_point, render_sweep
from pisublib.characterize.tables import TableError, arc_tables, greatest, pin_capacitance
from pisublib.characterize.grid import Grid
from pisublib.characterize.truth import TruthError, parse_levels
from pisublib.kit import paths
from pisublib.kit.netlist import read_subckt
from pisublib.kit.paths import KitError
from pisublib.liberty.compare import diff_groups
from pisublib.liberty.data import ArcData, CellData, LibraryData, OperatingPoint, PinData, TableData
from pisublib.liberty.parse import parse_file, parse_text
from pisublib.liberty.write import merge_split, write_text
from pisublib.verify.leave_out import without_arcs

TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
NAND = arcs_from_function("sg13g2_nand2_1", "!(A*B)", ["A", "B"], "Y")


def test_unknown_kit_is_an_error_naming_it():
    with pytest.raises(KitError, match="nokit"):
        paths.kit_dir("nokit")


def test_corner_rejects_a_section_cornerMOSlv_lacks():
    with pytest.raises(ValueError, match="mos_xx"):
        Corner(1.2, "mos_xx")
    assert Corner(0.3).label == "0p30V"
    assert Corner(1.2).liberty_name == "sg13g2_pisublib_tt_1p20V_25C"


def test_sweep_deck_connects_pins_in_the_kit_port_order_and_sets_the_corner():
    sub = read_subckt(paths.stdcell_spice(), "sg13g2_nand2_1")
    assert connections(sub, NAND[0]) == ["out", "in", "side_B", "vdd", "vss"]
    deck = render_sweep(sub, NAND[0], "rise", [Point(1e-10, 1e-15, 1e-9), Point(2e-10, 2e-15, 1e-9)],
                        Corner(1.2), paths.stdcell_spice(), TH)
    assert "cornerMOSlv.lib mos_tt" in deck and ".temp 25" in deck
    assert deck.count("tran ") == 2 and deck.count("wrdata point_") == 2
    assert "vside_B side_B 0 1.200000000e+00" in deck
    # a linear ramp whose 20-80 % time is the slew: full time = slew / 0.6
    assert "alterparam tfull=1.666666667e-10" in deck


def test_truth_levels_parse_and_garbled_output_fails():
    out = "TRUTH 0 1.2\nTRUTH 1 1.19\nTRUTH 2 0.01\n"
    assert parse_levels(out, 3, 1.2) == [True, True, False]
    with pytest.raises(TruthError, match="expected 0..3"):
        parse_levels(out, 4, 1.2)
    with pytest.raises(TruthError, match="neither logic level"):
        parse_levels("TRUTH 0 0.6\n", 1, 1.2)
    with pytest.raises(TruthError):
        parse_levels("", 1, 1.2)


def _points(n1, n2, edge, scale=1.0):
    return tuple(PointResult(float(i + 1), float(j + 1), scale * (i + 1) * (j + 2), 2.0 * (i + j + 1), edge,
                             -1e-15 if edge == "fall" else 1e-15)
                 for i in range(n1) for j in range(n2))


def test_tables_named_by_the_output_edge_of_a_negative_unate_arc():
    grid = Grid("T", (1.0, 2.0), (1.0, 2.0, 3.0))
    data = arc_tables(NAND[0], {"rise": _points(2, 3, "fall"), "fall": _points(2, 3, "rise", 3.0)}, grid)
    assert set(data.tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert data.tables["cell_fall"].values[1][2] == 2 * 4          # input rise -> output fall
    assert data.tables["cell_rise"].values[1][2] == 3.0 * 2 * 4    # input fall -> output rise
    with pytest.raises(TableError, match="did not always give"):
        arc_tables(NAND[0], {"rise": _points(2, 3, "rise")}, grid)
    with pytest.raises(TableError, match="points for a"):
        arc_tables(NAND[0], {"rise": _points(2, 2, "fall")}, grid)


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_a_point_off_its_grid_node_is_refused_at_seconds_and_farads(axis):
    """Guards tables._matrix's node check: with numpy's default absolute tolerance (1e-8) any load
    in farads and any slew in seconds would pass as on the grid; a point 1 % off its node is refused
    on either axis, and one 1e-12 off (relative) is accepted."""
    slews, loads = (1e-10, 3e-10), (1e-15, 4e-15, 2e-14)
    grid = Grid("T", slews, loads)

    def points(off: float, out_edge: str):
        out = []
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                last = (i, j) == (1, 2)
                s_at = s * (1 + off) if last and axis == "slew" else s
                c_at = c * (1 + off) if last and axis == "load" else c
                out.append(PointResult(s_at, c_at, 1e-9 * (i + j + 1), 2e-9, out_edge, 1e-15))
        return tuple(out)

    def by_edge(off: float):
        return {"rise": points(off, "fall"), "fall": points(off, "rise")}

    assert arc_tables(NAND[0], by_edge(1e-12), grid).tables["cell_fall"].values[1][2] == pytest.approx(4e-9)
    with pytest.raises(TableError, match="not on the grid"):
        arc_tables(NAND[0], by_edge(0.01), grid)


def _cap_points(out_edge: str, *caps: float) -> tuple[PointResult, ...]:
    return tuple(PointResult(1, 1, 1, 1, out_edge, c) for c in caps)


def test_pin_capacitance_is_the_mean_of_the_points():
    rise, fall = pin_capacitance(_cap_points("fall", 1e-15, 2e-15, 3e-15), _cap_points("rise", 3e-15, 4e-15), 1.2)
    assert math.isclose(rise, 2e-15) and math.isclose(fall, 3.5e-15)


@pytest.mark.parametrize("rise_caps, fall_caps", [((-2e-15, -2e-15), (3e-15,)), ((2e-15,), (-3e-15,)),
                                                  ((0.0,), (3e-15,)), ((math.nan, 2e-15), (3e-15,))])
def test_pin_capacitance_not_positive_or_garbled_fails(rise_caps, fall_caps):
    with pytest.raises(TableError, match="not positive"):
        pin_capacitance(_cap_points("fall", *rise_caps), _cap_points("rise", *fall_caps), 1.2)


def test_pin_capacitance_without_points_fails():
    with pytest.raises(TableError, match="0 rising"):
        pin_capacitance((), _cap_points("rise", 3e-15), 1.2)


@pytest.mark.parametrize("rise_c, fall_c", [(2e-15, 3e-15), (3e-15, 2e-15)], ids=["fall_greater", "rise_greater"])
def test_pin_capacitance_keeps_each_edge_and_capacitance_is_the_greater(rise_c, fall_c):
    rise, fall = pin_capacitance(_cap_points("fall", rise_c), _cap_points("rise", fall_c), 1.2)
    assert (rise, fall) == (rise_c, fall_c)
    assert greatest(rise, fall) == 3e-15


def _wrdata(path: Path, t, vin, vout, iin) -> Path:
    """A file laid out as the sweep deck's wrdata writes it (one header line, then t, v(in), v(out), i(vin))."""
    np.savetxt(path, np.column_stack([t, vin, vout, iin]), header="time v(in) v(out) i(vin)", comments="")
    return path


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_a_point_measures_the_pin_as_minus_the_source_current(tmp_path, in_edge):
    """A 2 fF pin on a ramp; ngspice's i(vin) is minus the current into the pin. Charge that comes
    after the input's 50 % crossing (a current pulse while the output switches) is not counted."""
    vdd, cap = 1.2, 2e-15
    t = np.linspace(0.0, 4e-9, 401)
    up = vdd * np.clip((t - 1e-9) / 1e-9, 0.0, 1.0) ** 2                    # 50 % at 1.707 ns
    vin = up if in_edge == "rise" else vdd - up
    into_pin = cap * np.gradient(vin, t, edge_order=2)
    late = np.where((t > 1.9e-9) & (t < 2.1e-9), 1e-6, 0.0) * (1 if in_edge == "rise" else -1)
    vout = vdd - vdd * np.clip((t - 1.5e-9) / 1e-9, 0, 1) if in_edge == "rise" else \
        vdd * np.clip((t - 1.5e-9) / 1e-9, 0, 1)
    path = _wrdata(tmp_path / "point_000.dat", t, vin, vout, -(into_pin + late))
    got = measure_point(path, Point(1e-9, 1e-15, 1e-9), NAND[0], in_edge, vdd, TH)
    assert got.input_capacitance == pytest.approx(cap, rel=1e-3)
    stuck = np.minimum(vin, 0.4 * vdd) if in_edge == "rise" else np.maximum(vin, 0.6 * vdd)
    with pytest.raises(MeasureError):
        measure_point(_wrdata(tmp_path / "point_001.dat", t, stuck, vout, -into_pin),
                      Point(1e-9, 1e-15, 1e-9), NAND[0], in_edge, vdd, TH)


def _small_library() -> LibraryData:
    table = TableData("T", [1e-11, 2e-11], [1e-15, 2e-15], [[1e-11, 2e-11], [3e-11, 4e-11]])
    arcs = [ArcData(p, "negative_unate", tables={k: table for k in
                                                   ("cell_rise", "rise_transition", "cell_fall", "fall_transition")})
            for p in ("A", "B")]
    pins = [PinData("A", "input", 1e-15, 1e-15, 1e-15, 2e-11), PinData("B", "input", 1e-15, 1e-15, 1e-15, 2e-11),
            PinData("Y", "output", function="!(A*B)", max_capacitance=2e-15, arcs=arcs)]
    return LibraryData("x", OperatingPoint("x", 1, 25, 1.2), [CellData("sg13g2_nand2_1", 7.0, pins)])


def test_leaving_out_one_output_edge_keeps_the_other_and_the_input_is_unchanged():
    data = _small_library()
    kept = without_arcs(data, {("sg13g2_nand2_1", "A", "", "fall")})
    y = kept.cells[0].pins[2]
    assert set(y.arcs[0].tables) == {"cell_rise", "rise_transition"}
    assert len(y.arcs[1].tables) == 4
    assert len(data.cells[0].pins[2].arcs[0].tables) == 4
    gone = without_arcs(data, {("sg13g2_nand2_1", "A", "", "fall"), ("sg13g2_nand2_1", "A", "", "rise")})
    assert [a.related_pin for a in gone.cells[0].pins[2].arcs] == ["B"]
    # a miss named with a `when` is another group's: the unconditioned groups keep every table
    other = without_arcs(data, {("sg13g2_nand2_1", "A", "B", "fall")})
    assert [len(a.tables) for a in other.cells[0].pins[2].arcs] == [4, 4]


@pytest.mark.slow
def test_written_libraries_round_trip_and_merge_equals_the_split_files(written_libraries, build_dir):
    for label, lib in written_libraries.items():
        tree = parse_file(lib)
        again = parse_text(write_text(tree), source=f"rewritten {label}")
        assert diff_groups(tree, again) == []
        split = build_dir / "lib" / lib.stem
        assert merge_split(split) == lib.read_text()
        names = sorted(p.name for p in split.glob("*.lib"))
        cells = [f"10_cell_{k:03d}_{cell}.lib" for k, cell in enumerate(flow.DEFAULT_CELLS)]
        assert names == ["00_header.lib", *cells, "99_footer.lib"]


@pytest.mark.slow
def test_a_short_window_is_retried_longer_and_a_dead_arc_fails_naming_cell_arc_state_and_point(tmp_path):
    from pisublib.characterize.sweep import CharacterisationError, sweep_arc

    net = paths.stdcell_spice()
    sub = read_subckt(net, "sg13g2_nand2_1")
    res = sweep_arc(sub, NAND[0], "rise", [Point(2.5e-9, 3e-13, 50e-12)], Corner(1.2), net, TH, tmp_path / "a")
    assert res[0].out_edge == "fall" and 1e-9 < res[0].delay < 4e-9
    assert (tmp_path / "a" / "sweep_try2.sp").is_file()          # it took retries
    dead = Arc("sg13g2_nand2_1", "A", "Y", (("B", False),), "negative_unate")   # B low holds Y high
    with pytest.raises(CharacterisationError, match=r"sg13g2_nand2_1/A->Y \(!B\) input rise .*transition 1e-10"):
        sweep_arc(sub, dead, "rise", [Point(1e-10, 1e-15, 1e-9)], Corner(1.2), net, TH, tmp_path / "b")
