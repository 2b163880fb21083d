"""The written libraries' headers against the shipped typical header, and the limits in code.

Read with the project's reader: thresholds, slew derate, units and pin
limits must equal the shipped typical corner's. Every index value of the
shipped delay template is in the written template, float for float (at 0.30 V
the input transitions times the one factor the library's comment states), with
values inserted between them; every table uses the one template, named by its
size and supply. The limits in code must be the specification's.
"""
from __future__ import annotations

import inspect
import math
import re

import numpy as np
import pytest

from pisublib import flow
from pisublib.kit import header
from pisublib.kit.paths import shipped_liberty
from pisublib.liberty.lint import lint
from pisublib.liberty.reader import read_library
from pisublib.verify import kit_median, timed_paths, unseen

SUPPLIES = {"1p20V": 1.2, "0p30V": 0.3}
# The shipped typical corner's delay template and pin limits, as its text gives them (ns, pF).
SHIPPED_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
SHIPPED_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


@pytest.fixture(scope="module")
def shipped():
    return read_library(shipped_liberty("typ_1p20V_25C"))


@pytest.fixture(scope="module")
def written(written_libraries):
    return {label: read_library(path) for label, path in written_libraries.items()}


def _comment(lib) -> str:
    attr = lib.group.attribute("comment")
    if attr is None:
        raise AssertionError(f"{lib.source}: no comment")
    return attr.value


def _cell_template(lib, cell: str):
    """The one delay template a cell's tables name (each family of cells has its own)."""
    names = {t.template for p in lib.cells[cell].pins.values() for g in p.timings for t in g.tables.values()}
    assert len(names) == 1, (cell, names)
    return lib.templates[names.pop()]


def _tables(lib):
    return [(cell.name, t.related_pin, kind, table)
            for cell in lib.cells.values() for pin in cell.pins.values()
            for t in pin.timings for kind, table in t.tables.items()]


# ---------------------------------------------------------------- cells

@pytest.mark.parametrize("label", SUPPLIES)
def test_each_written_library_holds_every_cell_of_the_job(written, label):
    """The pin-limit and template tests below run over these cells: the specification's six and
    sg13g2_inv_1, in the job's order."""
    assert list(written[label].cells) == list(flow.DEFAULT_CELLS)
    assert {"sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1",
            "sg13g2_buf_8"} <= set(flow.DEFAULT_CELLS)


# ---------------------------------------------------------------- header values

@pytest.mark.parametrize("label", SUPPLIES)
def test_thresholds_derate_and_units_match_the_shipped_header(written, shipped, label):
    lib = written[label]
    assert len(shipped.thresholds) == 8
    assert lib.thresholds == shipped.thresholds
    assert lib.slew_derate_from_library == shipped.slew_derate_from_library
    assert header.thresholds(lib) == header.thresholds(shipped)
    assert lib.units == shipped.units


@pytest.mark.parametrize("label", SUPPLIES)
def test_operating_point(written, label):
    lib, supply = written[label], SUPPLIES[label]
    assert lib.nom_voltage == supply
    assert lib.nom_temperature == 25
    assert lib.nom_process == 1
    assert lib.default_operating_conditions in lib.operating_conditions
    assert len(lib.operating_conditions) == 1
    oc = lib.operating_conditions[lib.default_operating_conditions]
    assert (oc.voltage, oc.temperature, oc.process) == (supply, 25, 1)


def test_the_numbers_written_here_are_the_shipped_headers(shipped):
    kit = header.delay_template(shipped)
    assert list(kit.index_1) == [v * 1e-9 for v in SHIPPED_SLEWS_NS]
    assert list(kit.index_2) == [v * 1e-12 for v in SHIPPED_LOADS_PF]


def _family_templates(lib, label, shipped) -> dict[str, object]:
    """cell -> its template: named by size, supply and family (the largest shipped load in pF for a
    cell whose shipped tables carry their own load index), every table of the cell on it."""
    out = {}
    for cell in lib.cells:
        ours = _cell_template(lib, cell)
        loads = header.cell_loads(shipped, cell)
        suffix = "" if loads == tuple(header.delay_template(shipped).index_2) else \
            "_" + f"{loads[-1] * 1e12:g}".replace(".", "p") + "pF"
        assert ours.name == f"TIMING_DELAY_{len(ours.index_1)}x{len(ours.index_2)}_{label}{suffix}", cell
        for c, pin, kind, table in _tables(lib):
            if c == cell:
                assert table.template == ours.name, (cell, pin, kind)
                np.testing.assert_array_equal(table.index_1, ours.index_1, err_msg=f"{cell} {pin} {kind}")
                np.testing.assert_array_equal(table.index_2, ours.index_2, err_msg=f"{cell} {pin} {kind}")
        assert list(ours.index_1) == sorted(set(ours.index_1)) and list(ours.index_2) == sorted(set(ours.index_2))
        assert set(loads) <= set(ours.index_2), (cell, sorted(set(loads) - set(ours.index_2)))
        assert (ours.index_2[0], ours.index_2[-1]) == (loads[0], loads[-1]), cell
        out[cell] = ours
    assert len({t.name for t in out.values()}) == 2, "one family of the template's loads and sg13g2_buf_8's"
    return out


def test_1p20V_templates_hold_every_shipped_index_value_float_for_float(written, shipped):
    kit = header.delay_template(shipped)
    for cell, ours in _family_templates(written["1p20V"], "1p20V", shipped).items():
        assert (ours.variable_1, ours.variable_2) == (kit.variable_1, kit.variable_2)
        assert set(kit.index_1) <= set(ours.index_1), sorted(set(kit.index_1) - set(ours.index_1))
        assert (ours.index_1[0], ours.index_1[-1]) == (kit.index_1[0], kit.index_1[-1])


def _stated_factor(lib) -> float:
    m = re.search(r"input-transition index = shipped index x ([0-9.eE+-]+)", _comment(lib))
    if m is None:
        raise AssertionError(f"{lib.source}: comment states no input-transition factor")
    return float(m.group(1))


def test_0p30V_templates_hold_the_shipped_grid_times_one_stated_factor(written, shipped):
    lib = written["0p30V"]
    kit = header.delay_template(shipped)
    factor = _stated_factor(lib)
    assert factor > 1
    for cell, ours in _family_templates(lib, "0p30V", shipped).items():
        for value in kit.index_1:
            assert any(math.isclose(v, value * factor, rel_tol=1e-9) for v in ours.index_1), (cell, value * factor)
        assert ours.index_1[0] == pytest.approx(kit.index_1[0] * factor, rel=1e-9)
        assert ours.index_1[-1] == pytest.approx(kit.index_1[-1] * factor, rel=1e-9)


def _round_up_two_digits(x: float) -> float:
    """Written here, not taken from the product: 0.01234 -> 0.013, 3951 -> 4000."""
    step = 10.0 ** (math.floor(math.log10(x)) - 1)
    return math.ceil(round(x / step, 9)) * step


def test_round_up_written_here_on_numbers_written_here():
    assert _round_up_two_digits(3951.0) == 4000.0
    assert _round_up_two_digits(3900.0) == 3900.0
    assert _round_up_two_digits(0.01234) == pytest.approx(0.013)


def test_0p30V_stated_factor_follows_from_the_stated_transitions(written):
    """The comment's measured transitions give its factor: the greater per-edge ratio, rounded up
    (the arithmetic written in this test)."""
    text = _comment(written["0p30V"])
    found = re.findall(r"(rise|fall) ([0-9.eE+-]+) ns at ([0-9.]+) V", text)
    by_vdd: dict[float, dict[str, float]] = {}
    for edge, value, vdd in found:
        by_vdd.setdefault(float(vdd), {})[edge] = float(value)
    assert set(by_vdd) == {0.3, 1.2} and all(set(v) == {"rise", "fall"} for v in by_vdd.values()), found
    ratio = max(by_vdd[0.3]["rise"] / by_vdd[1.2]["rise"], by_vdd[0.3]["fall"] / by_vdd[1.2]["fall"])
    assert _stated_factor(written["0p30V"]) == pytest.approx(_round_up_two_digits(ratio), rel=1e-9)


# ---------------------------------------------------------------- pin limits

def _pins(lib, direction):
    return [(cell.name, p) for cell in lib.cells.values() for p in cell.pins.values() if p.direction == direction]


def test_1p20V_pin_limits_equal_the_shipped_ones(written, shipped):
    lib = written["1p20V"]
    for cell, pin in _pins(lib, "output"):
        kit = shipped.cells[cell].pins[pin.name]
        loads = header.cell_loads(shipped, cell)
        assert (pin.min_capacitance, pin.max_capacitance) == (kit.min_capacitance, kit.max_capacitance) \
            == (loads[0], loads[-1]), (cell, pin.name)
    assert shipped.cells["sg13g2_buf_8"].pins["X"].max_capacitance == 2.4e-12
    for cell, pin in _pins(lib, "input"):
        assert pin.max_transition == SHIPPED_SLEWS_NS[-1] * 1e-9 == shipped.cells[cell].pins[pin.name].max_transition, \
            (cell, pin.name)


def test_0p30V_pin_limits_are_the_grid_ends_and_a_declared_floor(written):
    lib = written["0p30V"]
    for cell, pin in _pins(lib, "output"):
        tpl = _cell_template(lib, cell)
        assert pin.max_capacitance == tpl.index_2[-1]
        assert pin.min_capacitance in set(tpl.index_2) and pin.min_capacitance < tpl.index_2[-1], (cell, pin.name)
    for cell, pin in _pins(lib, "input"):
        assert pin.max_transition == _cell_template(lib, cell).index_1[-1], (cell, pin.name)


# ---------------------------------------------------------------- limits

def test_limits_in_code_are_the_specifications():
    assert unseen.RELATIVE_LIMIT == 0.05
    assert unseen.ABSOLUTE_LIMIT == 2e-12
    assert kit_median.KIT_MEDIAN_LIMIT == 0.25
    assert inspect.signature(kit_median.judge_kit_median).parameters["limit"].default == 0.25
    assert timed_paths.TIMED_PATH_LIMIT == 0.10
    assert inspect.signature(timed_paths.judge_timed_paths).parameters["limit"].default == 0.10


# ---------------------------------------------------------------- lint

@pytest.mark.parametrize("label", SUPPLIES)
def test_written_libraries_lint_clean(written_libraries, label):
    assert lint(written_libraries[label]) == []
