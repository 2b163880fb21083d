"""The written libraries' headers against the shipped typical header, and the limits in code.

Read with the project's reader: thresholds, slew derate, units and the
1.20 V index grids must equal the shipped typical corner's; at 0.30 V the
load index equals the shipped one and the input-transition index is the
shipped one times a single factor, the factor the library's comment states.
The limits in code must be the specification's.
"""
from __future__ import annotations

import inspect
import re

import numpy as np
import pytest

from pisublib.characterize.grid import greater_ratio, round_up_2sig
from pisublib.kit import header
from pisublib.kit.paths import shipped_liberty
from pisublib.liberty.lint import lint
from pisublib.liberty.reader import read_library
from pisublib.verify import kit_median, timed_paths, unseen

SUPPLIES = {"1p20V": 1.2, "0p30V": 0.3}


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


def _only_template(lib):
    delay = [t for t in lib.templates.values() if t.variable_1 == "input_net_transition"]
    assert len(delay) == 1, list(lib.templates)
    return delay[0]


def _tables(lib):
    return [(cell.name, t.related_pin, kind, table)
            for cell in lib.cells.values() for pin in cell.pins.values()
            for t in pin.timings for kind, table in t.tables.items()]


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


def test_1p20V_grids_equal_the_shipped_template(written, shipped):
    lib = written["1p20V"]
    ours, kit = _only_template(lib), header.delay_template(shipped)
    assert (ours.name, ours.variable_1, ours.variable_2) == (kit.name, kit.variable_1, kit.variable_2)
    np.testing.assert_allclose(ours.index_1, kit.index_1, rtol=1e-12, atol=0)
    np.testing.assert_allclose(ours.index_2, kit.index_2, rtol=1e-12, atol=0)
    tables = _tables(lib)
    assert tables
    for cell, pin, kind, table in tables:
        np.testing.assert_allclose(table.index_1, kit.index_1, rtol=1e-12, atol=0, err_msg=f"{cell} {pin} {kind}")
        np.testing.assert_allclose(table.index_2, kit.index_2, rtol=1e-12, atol=0, err_msg=f"{cell} {pin} {kind}")


def _stated_factor(lib) -> float:
    m = re.search(r"input-transition index = shipped index x ([0-9.eE+-]+)", _comment(lib))
    if m is None:
        raise AssertionError(f"{lib.source}: comment states no input-transition factor")
    return float(m.group(1))


def test_0p30V_grid_is_the_shipped_grid_times_one_stated_factor(written, shipped):
    lib = written["0p30V"]
    ours, kit = _only_template(lib), header.delay_template(shipped)
    assert (ours.variable_1, ours.variable_2) == (kit.variable_1, kit.variable_2)
    np.testing.assert_allclose(ours.index_2, kit.index_2, rtol=1e-12, atol=0)
    ratios = ours.index_1 / kit.index_1
    assert len(ratios) == 7
    np.testing.assert_allclose(ratios, ratios[0], rtol=1e-9)           # one factor for all 7
    factor = _stated_factor(lib)
    assert ratios[0] == pytest.approx(factor, rel=1e-9)
    assert factor > 1
    for cell, pin, kind, table in _tables(lib):
        np.testing.assert_allclose(table.index_1, ours.index_1, rtol=1e-12, atol=0, err_msg=f"{cell} {pin} {kind}")
        np.testing.assert_allclose(table.index_2, ours.index_2, rtol=1e-12, atol=0, err_msg=f"{cell} {pin} {kind}")


def test_0p30V_stated_factor_follows_from_the_stated_transitions(written):
    """The comment's measured transitions give its factor: the greater per-edge ratio, rounded up."""
    text = _comment(written["0p30V"])
    found = re.findall(r"(rise|fall) ([0-9.eE+-]+) ns at ([0-9.]+) V", text)
    by_vdd: dict[float, dict[str, float]] = {}
    for edge, value, vdd in found:
        by_vdd.setdefault(float(vdd), {})[edge] = float(value)
    assert set(by_vdd) == {0.3, 1.2} and all(set(v) == {"rise", "fall"} for v in by_vdd.values()), found
    assert _stated_factor(written["0p30V"]) == pytest.approx(
        round_up_2sig(greater_ratio(by_vdd[0.3], by_vdd[1.2])), rel=1e-9)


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
