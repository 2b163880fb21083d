"""Stack-node closed forms (the reference paper on sub-threshold delay variability of NMOS and PMOS
stacks, Eqs. (11) and (16)), the stack node read from the netlist, the deck, its parser, the report
table, and one ngspice run at mos_tt. Reported, not gated: no test compares a closed form with the
simulation. The rows' closed forms are compared with the equations written out in this file for
known parameter sets (the stand-in sets below, and the build's written mos_tt sets), so rows made
with the NMOS and PMOS sets exchanged fail."""
from __future__ import annotations

import json
import math

import pytest

from pisublib.extract import stack_nodes as sn
from pisublib.extract.params_file import file_name

from pisublib.characterize.corner import Corner
from pisublib.extract.model import Params, thermal_voltage
from pisublib.extract.stack_nodes import (CONDITIONS, SUPPLIES, Condition, StackNodeError, StackNodeRow,
                                          closed_form, nmos_stack_node, parse_stack_nodes, pmos_stack_node,
                                          render_stack_deck, stack_node, stack_node_rows, stack_node_table)
from pisublib.kit import paths
from pisublib.kit.netlist import Subckt, Transistor, read_subckt

VT = thermal_voltage(25.0)
# Stand-in tt parameters (the extractor's fit provides the real ones); eta, m and gamma all differ.
NMOS_TT = Params(i0=1e-7, m=1.42, vth0=0.40, eta=0.086, gamma=0.149, vt=VT)
PMOS_TT = Params(i0=5e-8, m=1.49, vth0=0.38, eta=0.046, gamma=0.182, vt=VT)


def _with(p: Params, **changes) -> Params:
    return Params(**{**p.as_dict(), **changes})


# --- closed forms ---------------------------------------------------------------------------------

def test_eq11_matches_the_formula_written_out_for_unequal_eta_m_and_gamma():
    for vdd in (0.2, 0.3, 1.2):
        expected = VT * math.log(math.exp(0.086 * vdd / (1.42 * VT)) + 1.0)
        assert nmos_stack_node(NMOS_TT, vdd) == pytest.approx(expected, rel=1e-12)
    # eta and m in each other's place, or gamma in eta's, give another value
    assert nmos_stack_node(_with(NMOS_TT, eta=1.42, m=0.086), 0.3) != pytest.approx(nmos_stack_node(NMOS_TT, 0.3))
    assert nmos_stack_node(_with(NMOS_TT, eta=0.149, gamma=0.086), 0.3) != pytest.approx(
        nmos_stack_node(NMOS_TT, 0.3), rel=1e-3)
    # Eq. (11) holds no gamma and no I0
    assert nmos_stack_node(_with(NMOS_TT, gamma=0.5, i0=1.0), 0.3) == nmos_stack_node(NMOS_TT, 0.3)


def test_eq11_tends_to_vt_ln2_for_small_eta_and_to_eta_vdd_over_m_for_large_eta_vdd():
    assert nmos_stack_node(_with(NMOS_TT, eta=1e-12), 0.3) == pytest.approx(VT * math.log(2.0), rel=1e-9)
    big = _with(NMOS_TT, eta=0.5, m=1.1)      # eta VDD / (m Vt) is about 21 at 1.2 V
    assert nmos_stack_node(big, 1.2) == pytest.approx(0.5 * 1.2 / 1.1, rel=1e-9)
    huge = _with(NMOS_TT, eta=40.0, m=1.1)    # exp of the argument overflows a float; the form does not
    assert nmos_stack_node(huge, 1.2) == pytest.approx(40.0 * 1.2 / 1.1, rel=1e-12)


def test_eq16_matches_the_formula_and_a_swap_of_eta_and_gamma_changes_it():
    for vdd in (0.2, 0.3, 1.2):
        expected = (1.0 + 0.046 + 0.182) * vdd / (1.0 + 0.182 + 2.0 * 0.046)
        assert pmos_stack_node(PMOS_TT, vdd) == pytest.approx(expected, rel=1e-12)
        swapped = (1.0 + 0.182 + 0.046) * vdd / (1.0 + 0.046 + 2.0 * 0.182)
        assert pmos_stack_node(_with(PMOS_TT, eta=0.182, gamma=0.046), vdd) == pytest.approx(swapped, rel=1e-12)
        assert abs(pmos_stack_node(PMOS_TT, vdd) - swapped) > 0.02 * vdd
    # eta = 0 puts the node at VDD; Eq. (16) holds no m
    assert pmos_stack_node(_with(PMOS_TT, eta=0.0), 0.3) == pytest.approx(0.3, rel=1e-15)
    assert pmos_stack_node(_with(PMOS_TT, m=3.0), 0.3) == pmos_stack_node(PMOS_TT, 0.3)


def test_each_condition_takes_its_own_parameter_set():
    held_n, held_p, off = (next(c for c in CONDITIONS if c.key == k)
                           for k in ("nand2_held", "nor2_held", "nand2_off"))
    assert closed_form(held_n, NMOS_TT, PMOS_TT, 0.3) == nmos_stack_node(NMOS_TT, 0.3)
    assert closed_form(held_n, NMOS_TT, PMOS_TT, 0.3) != pytest.approx(nmos_stack_node(PMOS_TT, 0.3))
    assert closed_form(held_p, NMOS_TT, PMOS_TT, 0.3) == pmos_stack_node(PMOS_TT, 0.3)
    assert closed_form(held_p, NMOS_TT, PMOS_TT, 0.3) != pytest.approx(pmos_stack_node(NMOS_TT, 0.3))
    assert closed_form(off, NMOS_TT, PMOS_TT, 0.3) is None


def test_parameters_for_another_temperature_are_refused_before_any_run(tmp_path):
    hot = _with(PMOS_TT, vt=thermal_voltage(125.0))
    with pytest.raises(StackNodeError, match=r"pmos parameters hold for Vt .* 25 C"):
        stack_node_rows(NMOS_TT, hot, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def eq11(eta: float, m: float, vt: float, vdd: float) -> float:
    """The paper's Eq. (11), written out: Vx = Vt ln(exp(eta VDD / (m Vt)) + 1)."""
    return vt * math.log(math.exp(eta * vdd / (m * vt)) + 1.0)


def eq16(eta: float, gamma: float, vdd: float) -> float:
    """The paper's Eq. (16), written out: Vx1 = (1 + eta + gamma) VDD / (1 + gamma + 2 eta)."""
    return (1.0 + eta + gamma) * vdd / (1.0 + gamma + 2.0 * eta)


def fake_nodes(monkeypatch) -> None:
    """The simulation replaced by a node of 10 mV at every condition and supply (no ngspice)."""
    def nodes(run_dir, mos="mos_tt", temperature=25.0, netlist=None, supplies=SUPPLIES, conditions=CONDITIONS):
        return {(c.key, k): 0.010 for c in conditions for k in range(len(supplies))}
    monkeypatch.setattr(sn, "simulate_stack_nodes", nodes)


def assert_rows_follow_the_equations(rows, nmos: dict, pmos: dict, vt: float) -> None:
    for r in rows:
        if r.condition == "nand2_held":
            assert r.closed_form == pytest.approx(eq11(nmos["eta"], nmos["m"], vt, r.supply), rel=1e-12), r
        elif r.condition == "nor2_held":
            assert r.closed_form == pytest.approx(eq16(pmos["eta"], pmos["gamma"], r.supply), rel=1e-12), r
        else:
            assert r.closed_form is None


def test_the_rows_closed_forms_are_the_equations_of_their_own_parameter_set(monkeypatch, tmp_path):
    fake_nodes(monkeypatch)
    rows = stack_node_rows(NMOS_TT, PMOS_TT, tmp_path / "run")
    assert len(rows) == len(SUPPLIES) * len(CONDITIONS)
    assert_rows_follow_the_equations(rows, NMOS_TT.as_dict(), PMOS_TT.as_dict(), VT)
    # at 0.30 V the two sets' Eq. (11) differ by more than the test's tolerance
    assert abs(eq11(0.086, 1.42, VT, 0.3) - eq11(0.046, 1.49, VT, 0.3)) > 1e-3


def test_the_report_rows_take_the_written_nmos_set_for_eq11_and_the_pmos_set_for_eq16(build_dir, tmp_path,
                                                                                      monkeypatch):
    """stack_nodes_check on the build's mos_tt parameter file: Eq. (11) with the written
    sg13_lv_nmos W0.74u set, Eq. (16) with the written sg13_lv_pmos W1.12u set."""
    from pisublib.verify.run_checks import STACK_DEVICES, stack_nodes_check

    fake_nodes(monkeypatch)
    data = json.loads((build_dir / "extract" / file_name("mos_tt", 25.0)).read_text())
    by_label = {e["label"]: e for e in data["devices"]}
    nmos, pmos = by_label[STACK_DEVICES["sg13_lv_nmos"]], by_label[STACK_DEVICES["sg13_lv_pmos"]]
    result = stack_nodes_check(build_dir, tmp_path / "work")
    rows = [StackNodeRow(**r) for r in result.figures["rows"]]
    assert_rows_follow_the_equations(rows, nmos, pmos, data["vt"])
    at_030 = next(r for r in rows if r.condition == "nand2_held" and r.supply == 0.30)
    assert abs(eq11(nmos["eta"], nmos["m"], data["vt"], 0.3) - eq11(pmos["eta"], pmos["m"], data["vt"], 0.3)) > 2e-3
    assert at_030.closed_form == pytest.approx(eq11(nmos["eta"], nmos["m"], data["vt"], 0.3), rel=1e-12)


# --- the stack node from the netlist ---------------------------------------------------------------

def test_the_stack_node_is_read_from_the_kit_netlist():
    net = paths.stdcell_spice()
    assert stack_node(read_subckt(net, "sg13g2_nand2_1"), "sg13_lv_nmos") == "net1"
    assert stack_node(read_subckt(net, "sg13g2_nor2_1"), "sg13_lv_pmos") == "net1"
    with pytest.raises(StackNodeError, match=r"sg13g2_nand2_1: expected one net between two series "
                                             r"sg13_lv_pmos transistors, found none"):
        stack_node(read_subckt(net, "sg13g2_nand2_1"), "sg13_lv_pmos")


def _nmos(name, d, g, s):
    return Transistor(name, d, g, s, "VSS", "sg13_lv_nmos", {})


def test_a_renamed_stack_node_is_found_and_a_cell_without_a_stack_is_refused():
    renamed = Subckt("cell_a", ("Y", "A", "B", "VDD", "VSS"),
                     (_nmos("XN1", "mid", "B", "VSS"), _nmos("XN0", "Y", "A", "mid")))
    assert stack_node(renamed, "sg13_lv_nmos") == "mid"
    parallel = Subckt("cell_b", ("Y", "A", "B", "VDD", "VSS"),
                      (_nmos("XN1", "Y", "B", "VSS"), _nmos("XN0", "Y", "A", "VSS")))
    with pytest.raises(StackNodeError, match=r"cell_b: expected one net .* found none"):
        stack_node(parallel, "sg13_lv_nmos")
    triple = Subckt("cell_c", ("Y", "A", "B", "C", "VDD", "VSS"),
                    (_nmos("XN2", "n2", "C", "VSS"), _nmos("XN1", "n1", "B", "n2"), _nmos("XN0", "Y", "A", "n1")))
    with pytest.raises(StackNodeError, match=r"cell_c: expected one net .* found \['n2', 'n1'\]"):
        stack_node(triple, "sg13_lv_nmos")


# --- the deck --------------------------------------------------------------------------------------

def test_the_deck_alters_every_source_held_at_the_supply_and_reads_the_node_hierarchically():
    deck = render_stack_deck(Corner(0.2), paths.stdcell_spice())
    assert f".lib {Corner(0.2).corner_lib()} mos_tt\n" in deck and f".include {paths.stdcell_spice()}\n" in deck
    assert "set num_threads=1" in deck and ".temp 25.0" in deck
    for k in range(len(SUPPLIES)):
        for c in CONDITIONS:
            assert deck.count(f'echo "STACK {c.key} {k} $&vsup $&vnode"') == 1
    assert deck.count("op\n") == len(SUPPLIES)
    for src in ("vdd", "vnand2_held_a", "vnand2_held_b", "vnand2_held_y"):
        assert deck.count(f"alter {src} dc = ") == len(SUPPLIES)
    for src in ("vnor2_held_a", "vnor2_held_b", "vnor2_held_y", "vnand2_off_a", "vnand2_off_b"):
        assert f"alter {src} " not in deck
    assert "vnand2_off_y" not in deck            # the contrast case leaves Y free
    for key in ("nand2_held", "nor2_held", "nand2_off"):
        assert f"let vnode = v(x{key}.net1)" in deck
    assert "xnand2_held nand2_held_y nand2_held_a nand2_held_b vdd vss sg13g2_nand2_1" in deck


def test_a_condition_whose_pins_do_not_match_the_cell_is_refused():
    short = Condition("bad", "sg13g2_nand2_1", "sg13_lv_nmos", (("A", "vdd"),), (), None, "A only")
    with pytest.raises(StackNodeError, match=r"bad: pins \['A'\] do not match sg13g2_nand2_1"):
        render_stack_deck(Corner(0.2), paths.stdcell_spice(), conditions=(short,))
    level = Condition("odd", "sg13g2_nand2_1", "sg13_lv_nmos", (("A", "1"), ("B", "0")), ("Y",), None, "x")
    with pytest.raises(StackNodeError, match=r"odd: pin levels must be 'vdd' or '0'"):
        render_stack_deck(Corner(0.2), paths.stdcell_spice(), conditions=(level,))


# --- the parser ------------------------------------------------------------------------------------

def _stdout(skip=None, extra=(), replace=None) -> str:
    lines = ["Circuit: pisublib stack-node operating points", "Doing analysis at TEMP = 25.000000"]
    for k, v in enumerate(SUPPLIES):
        for n, c in enumerate(CONDITIONS):
            if (c.key, k) == skip:
                continue
            line = f"STACK {c.key} {k} {v:g} {0.01 * (n + 1) + 0.001 * k:g}"
            lines.append(replace.get((c.key, k), line) if replace else line)
    return "\n".join(lines + list(extra)) + "\n"


def test_the_parser_reads_every_condition_at_every_supply():
    found = parse_stack_nodes(_stdout())
    assert len(found) == len(SUPPLIES) * len(CONDITIONS)
    assert found[("nor2_held", 2)] == pytest.approx(0.022)
    assert found[("nand2_off", 5)] == pytest.approx(0.035)


def test_the_parser_refuses_a_missing_line_naming_condition_and_supply():
    with pytest.raises(StackNodeError, match=r"no stack node for nor2_held at 0\.3 V$"):
        parse_stack_nodes(_stdout(skip=("nor2_held", 2)))


def test_the_parser_refuses_a_repeated_line():
    with pytest.raises(StackNodeError, match=r"nand2_held at 1\.2 V: printed more than once"):
        parse_stack_nodes(_stdout(extra=["STACK nand2_held 5 1.2 0.19"]))


@pytest.mark.parametrize("value", ["0.03x", "nan", "inf", "-"])
def test_the_parser_refuses_a_garbled_value(value):
    bad = {("nand2_held", 2): f"STACK nand2_held 2 0.3 {value}"}
    with pytest.raises(StackNodeError, match=r"nand2_held at 0\.3 V: .* not a (finite )?number"):
        parse_stack_nodes(_stdout(replace=bad))


def test_the_parser_refuses_an_unparsed_line_a_wrong_supply_and_an_unknown_condition():
    with pytest.raises(StackNodeError, match=r"unparsed stack-node line: 'STACK nand2_held 2 0.3'"):
        parse_stack_nodes(_stdout(replace={("nand2_held", 2): "STACK nand2_held 2 0.3"}))
    with pytest.raises(StackNodeError, match=r"nor2_held at 0\.4 V: the run's supply was 0\.35 V"):
        parse_stack_nodes(_stdout(replace={("nor2_held", 4): "STACK nor2_held 4 0.35 0.3"}))
    with pytest.raises(StackNodeError, match=r"unknown condition or supply: 'STACK nor3_held 0 0.2 0.1'"):
        parse_stack_nodes(_stdout(extra=["STACK nor3_held 0 0.2 0.1"]))
    with pytest.raises(StackNodeError, match=r"unknown condition or supply: 'STACK nor2_held 6 0.2 0.1'"):
        parse_stack_nodes(_stdout(extra=["STACK nor2_held 6 0.2 0.1"]))


def test_an_empty_output_names_every_missing_line():
    with pytest.raises(StackNodeError) as err:
        parse_stack_nodes("")
    assert all(f"{c.key} at {v:g} V" in str(err.value) for c in CONDITIONS for v in SUPPLIES)


# --- the report table ------------------------------------------------------------------------------

def test_the_table_shows_node_closed_form_difference_and_the_pmos_drop():
    rows = [StackNodeRow(0.3, "nand2_held", "nand text", 0.0303, 0.0285, False, 0.0298),
            StackNodeRow(0.3, "nor2_held", "nor text", 0.2741, 0.2892, True, 0.2744),
            StackNodeRow(0.3, "nand2_off", "off text", 0.0287, None, False)]
    text = stack_node_table(rows, "mos_tt", 25.0)
    assert "reported, not gated" in text and "mos_tt, 25 C" in text
    lines = [ln for ln in text.splitlines() if ln.startswith("| 0.30")]
    assert lines[0] == "| 0.30 | nand text | 30.3 | 28.5 | -1.8 | -5.9 % | 29.8 | -0.5 | - |"
    assert lines[1] == "| 0.30 | nor text | 274.1 | 289.2 | +15.1 | +5.5 % | 274.4 | +0.3 | 25.9 / 10.8 |"
    assert lines[2] == "| 0.30 | off text | 28.7 | none applies | - | - | - | - | - |"


# --- one ngspice run -------------------------------------------------------------------------------

@pytest.mark.slow
def test_the_simulated_stack_nodes_at_mos_tt(tmp_path):
    rows = stack_node_rows(NMOS_TT, PMOS_TT, tmp_path / "stack", mos="mos_tt", temperature=25.0)
    assert len(rows) == len(SUPPLIES) * len(CONDITIONS)
    node = {(r.condition, r.supply): r for r in rows}
    # the measured values, both gates at VDD and the output held at VDD
    assert node[("nand2_held", 0.30)].simulated == pytest.approx(0.0303, abs=2e-3)
    assert node[("nand2_held", 1.20)].simulated == pytest.approx(0.1919, abs=2e-3)
    rising = [node[("nand2_held", v)].simulated for v in (0.20, 0.25, 0.30, 0.35, 0.40)]
    assert all(b > a for a, b in zip(rising, rising[1:])), rising
    # both gates at 0 and the output held at 0: the PMOS stack node sits below VDD
    assert 0.015 <= node[("nor2_held", 0.30)].simulated_below_vdd <= 0.040
    for r in rows:
        assert math.isfinite(r.simulated)
        if r.condition != "nand2_off":
            assert math.isfinite(r.difference_mv)
    assert_rows_follow_the_equations(rows, NMOS_TT.as_dict(), PMOS_TT.as_dict(), VT)
    text = stack_node_table(rows, "mos_tt", 25.0)
    assert len([ln for ln in text.splitlines() if ln.startswith("| 0.") or ln.startswith("| 1.")]) == len(rows)
