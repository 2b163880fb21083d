"""reader.read_library: meaning in SI; select helpers; Table.interpolate as OpenSTA does."""
import numpy as np
import pytest

from pisublib.kit.paths import shipped_liberty
from pisublib.liberty.library import Table, select_cell, select_pin
from pisublib.liberty.model import LibertyError
from pisublib.liberty.parse import parse_text
from pisublib.liberty.reader import read_library


@pytest.fixture(scope="module")
def typical():
    return read_library(shipped_liberty("typ_1p20V_25C"))


def test_shipped_header(typical):
    lib = typical
    assert lib.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert (lib.units.time, lib.units.capacitance, lib.units.voltage) == (1e-9, 1e-12, 1.0)
    assert (lib.units.current, lib.units.leakage_power, lib.units.resistance) == (1e-6, 1e-12, 1e3)
    assert lib.thresholds["input_threshold_pct_rise"] == 50
    assert lib.thresholds["slew_lower_threshold_pct_fall"] == 20
    assert lib.thresholds["slew_upper_threshold_pct_rise"] == 80
    assert len(lib.thresholds) == 8
    assert lib.slew_derate_from_library == 1
    assert (lib.nom_process, lib.nom_temperature, lib.nom_voltage) == (1, 25, 1.2)
    oc = lib.operating_conditions[lib.default_operating_conditions]
    assert (oc.process, oc.temperature, oc.voltage) == (1, 25, 1.2)
    tmpl = lib.templates["TIMING_DELAY_7x7ds1"]
    assert tmpl.variable_1 == "input_net_transition"
    assert tmpl.index_1[0] == pytest.approx(0.0186e-9) and tmpl.index_2[-1] == pytest.approx(0.3e-12)
    assert len(lib.cells) == 84


def test_shipped_nand2(typical):
    cell = select_cell(typical, "sg13g2_nand2_1")
    assert cell.area == pytest.approx(7.2576)
    a = select_pin(cell, "A")
    assert a.direction == "input"
    assert a.max_transition == pytest.approx(2.5074e-9)
    assert a.capacitance is not None and 1e-16 < a.capacitance < 1e-13
    y = select_pin(cell, "Y")
    assert (y.direction, y.function, y.max_capacitance) == ("output", "!(A*B)", pytest.approx(0.3e-12))
    assert [t.related_pin for t in y.timings] == ["A", "B"]
    arc = y.timings[0]
    assert (arc.timing_sense, arc.timing_type) == ("negative_unate", "combinational")
    rise = arc.tables["cell_rise"]
    assert rise.values.shape == (7, 7)
    assert rise.values[0, 0] == pytest.approx(0.022718e-9)        # first entry of A->Y cell_rise
    assert rise.values[6, 6] == pytest.approx(2.05647e-9)
    assert set(arc.tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}


def test_select_errors_list_choices(typical):
    with pytest.raises(LibertyError, match="valid: .*sg13g2_nand2_1"):
        select_cell(typical, "nokit_nand2")
    with pytest.raises(LibertyError, match="valid: Y, A, B"):
        select_pin(select_cell(typical, "sg13g2_nand2_1"), "Q")


def test_table_index_taken_from_template_when_absent():
    text = """library (x) {
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA";
  pulling_resistance_unit : "1kohm"; leakage_power_unit : "1nW"; capacitive_load_unit (1, pf);
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  cell (c) { pin (Y) { timing () {
    related_pin : "A";
    cell_rise (t2x2) { index_2 ("0.03, 0.04"); values ("1, 2", "3, 4"); }
  } } }
}
"""
    table = read_library(parse_text(text)).cells["c"].pins["Y"].timings[0].tables["cell_rise"]
    assert table.index_1 == pytest.approx([0.1e-9, 0.2e-9])      # from the template
    assert table.index_2 == pytest.approx([0.03e-12, 0.04e-12])  # the table's own
    assert table.values == pytest.approx(np.array([[1, 2], [3, 4]]) * 1e-9)


def test_table_shape_mismatch_is_an_error_naming_line():
    text = """library (x) {
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA";
  pulling_resistance_unit : "1kohm"; leakage_power_unit : "1nW"; capacitive_load_unit (1, pf);
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  cell (c) { pin (Y) { timing () {
    cell_rise (t2x2) {
      values ("1, 2", "3");
    }
  } } }
}
"""
    with pytest.raises(LibertyError, match="case.lib:12: .*want 2 x 2"):
        read_library(parse_text(text), source="case.lib")


# A 3 x 4 table whose corners all differ (and no two entries are equal).
I1 = [1.0, 2.0, 4.0]
I2 = [10.0, 20.0, 50.0, 70.0]
V = [[1.0, 3.0, 8.0, 9.5],
     [2.0, 7.0, 11.0, 12.0],
     [5.0, 6.0, 17.0, 23.0]]


def _table():
    return Table("cell_rise", "t", "input_net_transition", "total_output_net_capacitance",
                 np.array(I1), np.array(I2), np.array(V), 0)


def _bilinear(i, j, f1, f2):
    """The bilinear formula written out: lower corner (i, j), fractions f1 along index_1, f2 along index_2."""
    return ((1 - f1) * (1 - f2) * V[i][j] + f1 * (1 - f2) * V[i + 1][j]
            + (1 - f1) * f2 * V[i][j + 1] + f1 * f2 * V[i + 1][j + 1])


@pytest.mark.parametrize("x1, x2, expected, formula", [
    # on the grid, every corner
    (1.0, 10.0, 1.0, None), (4.0, 10.0, 5.0, None), (1.0, 70.0, 9.5, None), (4.0, 70.0, 23.0, None),
    (2.0, 50.0, 11.0, None),
    # inside, last interval of both axes at unequal fractions: f1 = (3.5-2)/2 = 0.75,
    # f2 = (66-50)/20 = 0.8: 0.05*11 + 0.15*17 + 0.2*12 + 0.6*23 = 0.55 + 2.55 + 2.4 + 13.8 = 19.3
    (3.5, 66.0, 19.3, (1, 2, 0.75, 0.8)),
    # inside, first interval: f1 = 0.25, f2 = 0.5: 0.375*1 + 0.125*2 + 0.375*3 + 0.125*7 = 2.625
    (1.25, 15.0, 2.625, (0, 0, 0.25, 0.5)),
    # above the grid in both axes, extrapolated from the last intervals: f1 = (5-2)/2 = 1.5,
    # f2 = (80-50)/20 = 1.5: 0.25*11 - 0.75*17 - 0.75*12 + 2.25*23 = 32.75
    (5.0, 80.0, 32.75, (1, 2, 1.5, 1.5)),
    # below the grid in both axes, from the first intervals: f1 = -0.5, f2 = -0.5:
    # 2.25*1 - 0.75*2 - 0.75*3 + 0.25*7 = 0.25
    (0.5, 5.0, 0.25, (0, 0, -0.5, -0.5)),
    # below in index_1, above in index_2: f1 = (0-1)/1 = -1, f2 = 1.5:
    # (2)(-0.5)*8 + (-1)(-0.5)*11 + (2)(1.5)*9.5 + (-1)(1.5)*12 = -8 + 5.5 + 28.5 - 18 = 8.0
    (0.0, 80.0, 8.0, (0, 2, -1.0, 1.5)),
    # above in index_1, inside the last index_2 interval: f1 = (6-2)/2 = 2, f2 = 0.25:
    # (-1)(0.75)*11 + 2*0.75*17 + (-1)(0.25)*12 + 2*0.25*23 = -8.25 + 25.5 - 3 + 11.5 = 25.75
    (6.0, 55.0, 25.75, (1, 2, 2.0, 0.25)),
])
def test_interpolate_off_grid_and_last_interval(x1, x2, expected, formula):
    if formula is not None:
        assert _bilinear(*formula) == pytest.approx(expected, rel=1e-12)
    assert _table().interpolate(x1, x2) == pytest.approx(expected, rel=1e-12)


def test_interpolate_axes_not_swapped():
    # x1 runs along index_1 (rows), x2 along index_2 (columns): V[1][1] = 7, V[1][0] = 2
    table = _table()
    assert table.interpolate(2.0, 20.0) == 7.0
    assert table.interpolate(2.0, 10.0) == 2.0


def test_interpolate_shipped_table_at_grid_points(typical):
    table = typical.cells["sg13g2_nand2_1"].pins["Y"].timings[0].tables["cell_fall"]
    for i in (0, 3, 6):
        for j in (0, 4, 6):
            assert table.interpolate(table.index_1[i], table.index_2[j]) == pytest.approx(table.values[i, j], rel=1e-12)


# A refined, non-uniform 9 x 10 table: irregular spacing on both axes, and values from a formula
# that is not bilinear (squares and cubes of the node numbers), so no two entries are equal.
NU1 = [0.02, 0.05, 0.11, 0.2, 0.37, 0.61, 1.3, 2.2, 4.05]
NU2 = [1.0, 2.5, 4.8, 9.0, 16.0, 23.4, 39.0, 71.0, 130.0, 300.0]
NUV = [[5.0 + 3.1 * i + 0.7 * j + 0.13 * i * i + 0.029 * j ** 3 + 0.011 * i * j * j
        for j in range(len(NU2))] for i in range(len(NU1))]


def _non_uniform_table():
    return Table("cell_fall", "t9x10", "input_net_transition", "total_output_net_capacitance",
                 np.array(NU1), np.array(NU2), np.array(NUV), 0)


def test_non_uniform_table_is_what_the_interpolation_tests_need():
    flat = [v for row in NUV for v in row]
    assert len(flat) == 90 and len(set(flat)) == 90
    steps1 = [b - a for a, b in zip(NU1, NU1[1:])]
    steps2 = [b - a for a, b in zip(NU2, NU2[1:])]
    assert len(set(steps1)) == len(steps1) and len(set(steps2)) == len(steps2)
    # not bilinear: a bilinear table has zero second differences along each axis
    assert NUV[2][5] - 2 * NUV[3][5] + NUV[4][5] != 0
    assert NUV[4][2] - 2 * NUV[4][3] + NUV[4][4] != 0


@pytest.mark.parametrize("x1, x2, i, j", [
    (0.029, 2.05, 0, 0),       # first interval of both axes: f1 = 0.3, f2 = 0.7
    (0.038, 155.5, 0, 8),      # first of index_1, last of index_2: f1 = 0.6, f2 = 0.15
    (3.7725, 1.525, 7, 0),     # last of index_1, first of index_2: f1 = 0.85, f2 = 0.35
    (2.57, 283.0, 7, 8),       # last interval of both axes: f1 = 0.2, f2 = 0.9
    (0.478, 24.96, 4, 5),      # inside: f1 = 0.45, f2 = 0.1
])
def test_interpolate_non_uniform_table_off_grid(x1, x2, i, j):
    assert NU1[i] < x1 < NU1[i + 1] and NU2[j] < x2 < NU2[j + 1]
    f1 = (x1 - NU1[i]) / (NU1[i + 1] - NU1[i])
    f2 = (x2 - NU2[j]) / (NU2[j + 1] - NU2[j])
    assert abs(f1 - f2) > 0.05 and abs(f1 - 0.5) > 0.04 and abs(f2 - 0.5) > 0.04
    expected = ((1 - f1) * (1 - f2) * NUV[i][j] + f1 * (1 - f2) * NUV[i + 1][j]
                + (1 - f1) * f2 * NUV[i][j + 1] + f1 * f2 * NUV[i + 1][j + 1])
    corners = {NUV[i][j], NUV[i + 1][j], NUV[i][j + 1], NUV[i + 1][j + 1]}
    assert len(corners) == 4
    assert _non_uniform_table().interpolate(x1, x2) == pytest.approx(expected, rel=1e-12)


def test_interpolate_non_uniform_table_on_its_nodes():
    table = _non_uniform_table()
    for i in (0, 3, 7, 8):
        for j in (0, 4, 8, 9):
            assert table.interpolate(NU1[i], NU2[j]) == pytest.approx(NUV[i][j], rel=1e-12)
