"""Timed paths on a library with a high load floor or with arcs left out (scale's), without tools.

The stimulus below the nominal supply loads every net to the library's greatest min_capacitance
when that floor exceeds its least input pin capacitance (just past it on either side); a path
through a cell that lacks a table is not run and is named with what it lacks; the deck puts the
net load on every net node and on no supply.
"""
from __future__ import annotations

import dataclasses

import numpy as np
import pytest

from pisublib.liberty.library import Cell, Library, Pin, Table, Timing
from pisublib.verify import netlist_spice
from pisublib.verify import timed_paths as tp


def facts(floor: float, least_input: float, vdd: float = 0.25) -> tp.LibertyFacts:
    half = {"rise": 0.5, "fall": 0.5}
    return tp.LibertyFacts(nom_voltage=vdd, nom_temperature=25.0, time_unit=1e-9, time_unit_name="1ns",
                           cap_unit=1e-12, cap_unit_name="1pF", input_threshold=half, output_threshold=half,
                           slew_lower={"rise": 0.2, "fall": 0.2}, slew_upper={"rise": 0.8, "fall": 0.8},
                           slew_derate=1.0, transition_index=(1e-7, 1e-6, 1e-5), mos="mos_tt",
                           greatest_min_capacitance=floor, least_input_capacitance=least_input)


@pytest.mark.parametrize("floor, net_load", [(3.01e-15, 3.01e-15), (2.99e-15, 0.0)])
def test_nets_are_loaded_to_the_floor_only_when_it_exceeds_the_least_pin(floor, net_load):
    s = tp.stimulus_for("0p25V", facts(floor, 3e-15))
    assert s.net_load == net_load
    assert s.load == max(tp.OUTPUT_LOAD, net_load)
    assert s.input_transition == 1e-6


def test_a_floor_above_the_output_load_raises_the_output_load():
    s = tp.stimulus_for("0p25V", facts(39e-15, 3e-15))
    assert (s.load, s.net_load) == (39e-15, 39e-15)


def test_the_nominal_supply_keeps_its_stimulus():
    s = tp.stimulus_for("1p20V", dataclasses.replace(facts(39e-15, 3e-15), nom_voltage=1.2))
    assert (s.input_transition, s.load, s.net_load) == (tp.NOMINAL_TRANSITION, tp.OUTPUT_LOAD, 0.0)


def _table(kind: str) -> Table:
    return Table(kind, "T", "input_net_transition", "total_output_net_capacitance",
                 np.array([1e-9, 2e-9]), np.array([1e-15, 2e-15]), np.ones((2, 2)))


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# The seven cells' timing groups as the shipped typical corner groups them: (related pin, sense, when).
GROUPS = {
    "sg13g2_inv_1": ("Y", "!A", [("A", "negative_unate", None)]),
    "sg13g2_nand2_1": ("Y", "!(A*B)", [("A", "negative_unate", None), ("B", "negative_unate", None)]),
    "sg13g2_nor2_1": ("Y", "!(A+B)", [("A", "negative_unate", None), ("B", "negative_unate", None)]),
    "sg13g2_buf_8": ("X", "A", [("A", "positive_unate", None)]),
    "sg13g2_xor2_1": ("X", "(A^B)", [("A", "positive_unate", "!B"), ("A", "non_unate", None),
                                     ("A", "negative_unate", "B"), ("B", "positive_unate", "!A"),
                                     ("B", "non_unate", None), ("B", "negative_unate", "A")]),
    "sg13g2_mux2_1": ("X", "(!S*A0)+(S*A1)", [("A0", "positive_unate", None), ("A1", "positive_unate", None),
                                              ("S", "positive_unate", "(!A0 * A1)"), ("S", "non_unate", None),
                                              ("S", "negative_unate", "(A0 * !A1)")]),
    "sg13g2_a21oi_1": ("Y", "!((A1*A2)+B1)", [("A1", "negative_unate", None), ("A2", "negative_unate", None),
                                              ("B1", "negative_unate", "(A1 * !A2)"),
                                              ("B1", "negative_unate", "(!A1 * A2)"),
                                              ("B1", "negative_unate", "(!A1 * !A2)"),
                                              ("B1", "negative_unate", None)]),
}


def _library(missing: dict[str, tuple[tuple[str, str], ...]], dropped: tuple[tuple[str, str, str | None], ...] = (),
             absent: tuple[str, ...] = ()) -> Library:
    """The seven cells; missing: cell -> (pin or 'pin when W', kind) tables left out; dropped: (cell,
    pin, when) timing groups left out whole; absent: cells left out."""
    cells = {}
    for name, (output, function, groups) in GROUPS.items():
        if name in absent:
            continue
        timings = []
        for pin, sense, when in groups:
            if (name, pin, when) in dropped:
                continue
            label = pin + (f" when {when}" if when else "")
            timings.append(Timing(pin, sense, "combinational", when,
                                  tables={k: _table(k) for k in KINDS if (label, k) not in missing.get(name, ())}))
        pins = {p: Pin(p, "input", capacitance=3e-15) for p in dict.fromkeys(g[0] for g in groups)}
        pins[output] = Pin(output, "output", function=function, min_capacitance=1e-15, timings=timings)
        cells[name] = Cell(name, 1.0, pins)
    return Library("sg13g2_pisublib_tt_0p25V_25C", "<fake>", None, {}, 1.0, 1.0, 25.0, 0.25, {}, None, {}, cells)


def test_a_cell_missing_one_table_is_incomplete_and_named():
    lib = _library({"sg13g2_nor2_1": (("A", "cell_rise"),)})
    assert tp.incomplete_cells(lib) == {"sg13g2_nor2_1": ["A cell_rise"]}
    assert tp.incomplete_cells(_library({})) == {}


def test_a_when_group_missing_one_table_is_incomplete_and_named():
    """Another group of the same pin (the unconditioned one) holding the table does not make it whole."""
    lib = _library({"sg13g2_xor2_1": (("A when B", "fall_transition"),)})
    assert tp.incomplete_cells(lib) == {"sg13g2_xor2_1": ["A when B fall_transition"]}


def test_paths_through_an_incomplete_cell_are_not_run_and_are_listed():
    lib = _library({"sg13g2_nor2_1": (("B", "rise_transition"),)})
    run, skipped = tp.timeable_paths(lib, tp.SCALED_PATHS)
    assert [p.name for p in run] == ["chain_inv_nand2", "when_chain"]
    assert len(skipped) == 2 and all("sg13g2_nor2_1 lacks B rise_transition" in s for s in skipped)
    run, skipped = tp.timeable_paths(_library({}), tp.SCALED_PATHS)
    assert [p.name for p in run] == [p.name for p in tp.SCALED_PATHS] and skipped == []


@pytest.mark.parametrize("cell,label", [("sg13g2_mux2_1", "S when (A0 * !A1)"), ("sg13g2_a21oi_1", "B1 when (!A1 * A2)"),
                                        ("sg13g2_xor2_1", "B non_unate"), ("sg13g2_buf_8", "A")])
def test_a_when_chain_cell_missing_one_table_stops_the_when_chain_and_the_adder(cell, label):
    """One table of one group of one of the new cells left out (the unconditioned xor2 B group among
    them, which OpenSTA would not time the when_chain through): the when_chain and the adder, which
    may map to the cell, are not run; the chains of the other cells are."""
    pin_label = label.replace(" non_unate", "")
    lib = _library({cell: ((pin_label, "cell_fall"),)})
    run, skipped = tp.timeable_paths(lib, tp.SCALED_PATHS)
    assert [p.name for p in run] == ["chain", "chain_inv_nand2"]
    assert [s.split(" at ")[0] for s in skipped] == ["timed path adder_carry", "timed path when_chain"]
    assert all(f"{cell} lacks {pin_label} cell_fall" in s for s in skipped)


@pytest.mark.parametrize("dropped,stage", [
    (("sg13g2_mux2_1", "S", "(A0 * !A1)"), "u1 sg13g2_mux2_1 S has no timing group for A0=1 A1=0"),
    (("sg13g2_xor2_1", "A", "B"), "u6 sg13g2_xor2_1 A has no timing group for B=1"),
    (("sg13g2_a21oi_1", "B1", "(!A1 * A2)"), "u8 sg13g2_a21oi_1 B1 has no timing group for A1=0 A2=1")])
def test_a_when_group_left_out_whole_stops_the_when_chain_naming_the_stage(dropped, stage):
    """The group of the state a stage holds is gone and OpenSTA would take the unconditioned one: the
    when_chain is not run and the stage is named; the paths that do not go through that state run."""
    run, skipped = tp.timeable_paths(_library({}, dropped=(dropped,)), tp.SCALED_PATHS)
    assert [p.name for p in run] == ["chain", "adder_carry", "chain_inv_nand2"]
    assert skipped == [f"timed path when_chain at 0.25 V not run: {stage}"]


def test_an_unconditioned_group_left_out_whole_does_not_stop_the_when_chain():
    """OpenSTA times every when_chain stage of the pin through its when groups (all held)."""
    run, skipped = tp.timeable_paths(_library({}, dropped=(("sg13g2_xor2_1", "A", None),)), tp.SCALED_PATHS)
    assert [p.name for p in run] == [p.name for p in tp.SCALED_PATHS] and skipped == []


def test_a_pin_with_no_timing_group_stops_its_paths():
    lib = _library({}, dropped=(("sg13g2_buf_8", "A", None),))
    assert tp.incomplete_cells(lib) == {"sg13g2_buf_8": [f"A {k}" for k in KINDS]}
    run, _ = tp.timeable_paths(lib, tp.SCALED_PATHS)
    assert [p.name for p in run] == ["chain", "chain_inv_nand2"]


def test_a_cell_the_library_does_not_hold_stops_the_paths_through_it():
    run, skipped = tp.timeable_paths(_library({}, absent=("sg13g2_buf_8",)), tp.SCALED_PATHS)
    assert [p.name for p in run] == ["chain", "adder_carry", "chain_inv_nand2"]
    assert skipped == ["timed path when_chain at 0.25 V not run: sg13g2_buf_8 not in the library"]


def test_the_inv_nand2_chain_uses_no_nor2_and_the_adder_may_use_every_cell():
    lib = _library({})
    assert tp.path_cells(tp.CHAIN_INV_NAND2, lib) == {"sg13g2_inv_1", "sg13g2_nand2_1"}
    assert "sg13g2_nor2_1" in tp.path_cells(tp.CHAIN, lib)
    assert tp.path_cells(tp.ADDER_CARRY, lib) == set(lib.cells)
    assert tp.path_cells(tp.WHEN_CHAIN, lib) == {"sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_a21oi_1", "sg13g2_buf_8"}


def test_the_net_load_goes_on_every_net_node_and_on_no_supply():
    netlist = netlist_spice.Netlist(
        top="chain_inv_nand2", ports={"a": ("input", "a"), "en": ("input", "en"), "y": ("output", "y")},
        instances=(netlist_spice.Instance("u1", "sg13g2_inv_1", {"A": "a", "Y": "n1"}),
                   netlist_spice.Instance("u2", "sg13g2_nand2_1", {"A": "n1", "B": "en", "Y": "y"})))
    nodes = tp.net_nodes(netlist)
    assert nodes == ["a", "en", "n1", "y"]
    assert not {"vdd", "vss", "0"} & set(nodes)


@pytest.mark.parametrize("net_load, line", [(39e-15, "set_load 0.039 [get_nets *]"), (0.0, None)])
def test_the_sdc_carries_the_net_load_in_the_librarys_unit(tmp_path, net_load, line):
    stimulus = tp.Stimulus(input_transition=1e-6, load=max(tp.OUTPUT_LOAD, net_load), net_load=net_load)
    text = tp.write_sdc(tp.CHAIN_INV_NAND2, "0p25V", stimulus, facts(net_load, 3e-15), tmp_path / "x.sdc").read_text()
    if line is None:
        assert "get_nets" not in text
    else:
        assert line in text


def test_the_scaled_timed_path_check_fails_when_no_path_can_be_run(monkeypatch, tmp_path):
    from pisublib.verify import run_checks

    broken = _library({"sg13g2_inv_1": (("A", "cell_fall"),), "sg13g2_nor2_1": (("A", "cell_rise"),),
                       "sg13g2_buf_8": (("A", "rise_transition"),)})
    monkeypatch.setattr(run_checks, "read_library", lambda path: broken)
    result = run_checks.scaled_timed_path_check(tmp_path / "x.lib", "0p25V", tmp_path)
    assert not result.passed and "no path can be timed" in result.summary
    assert len(result.figures["listed_misses"]) == len(tp.SCALED_PATHS)
