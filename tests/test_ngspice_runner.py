"""The ngspice runner's step limit: every transient analysis is bounded by a count of time points.

The fast tests read the deck templates and the runner's check of a deck; the slow tests render
the project's own templates (arc_sweep.sp.j2, with a .control `tran` per point, and
timed_path.sp.j2, with a `.tran` card run in batch mode) for one sg13g2_inv_1 with a largest time
step small enough that the analysis needs more time points than the limit, and the run must fail.
"""
from __future__ import annotations

from importlib import resources

import pytest

from pisublib.decks.render import render, spice_number
from pisublib.kit import paths
from pisublib.sim import ngspice
from pisublib.sim.ngspice import (STEP_LIMIT, STEP_LIMIT_LINE, STEP_LIMIT_VARIABLE, SimError,
                                  run_deck, unbounded_analyses)

TEMPLATES = ("arc_sweep.sp.j2", "check_point.sp.j2", "pin_cap_rc.sp.j2", "timed_path.sp.j2")
# the greatest time-point counts of the baseline build's runs (ngspice's "No. of Data Rows" in its
# run logs): sweep and direct-check points, entry-types RC runs, timed paths
GREATEST_MEASURED = {"sweep point": 942, "entry-types RC run": 2023, "timed path": 3865}


def _template(name: str) -> str:
    return resources.files("pisublib.decks").joinpath("templates", name).read_text()


# ---------------------------------------------------------------- the count and the decks

def test_limit_leaves_a_wide_margin_over_the_measured_runs():
    assert STEP_LIMIT >= 25 * max(GREATEST_MEASURED.values())


def test_the_environment_carries_the_one_count():
    env = ngspice.ngspice_env()
    assert env[STEP_LIMIT_VARIABLE] == str(STEP_LIMIT)
    assert STEP_LIMIT_VARIABLE == STEP_LIMIT_VARIABLE.lower()     # ngspice lower-cases the deck
    assert env["PDK"] == "ihp-sg13g2" and env["OMP_NUM_THREADS"] == "1"


@pytest.mark.parametrize("name", TEMPLATES)
def test_every_transient_template_is_bounded(name):
    text = _template(name)
    assert "tran " in text.lower()
    assert STEP_LIMIT_LINE in text
    assert unbounded_analyses(text) == []
    assert str(STEP_LIMIT) not in text          # the count is written once, in sim/ngspice.py


def test_dc_truth_template_has_no_transient_analysis():
    text = _template("dc_truth.sp.j2")
    assert "tran" not in text.lower() and unbounded_analyses(text) == []


@pytest.mark.parametrize("control, unbounded", [
    (["reset", STEP_LIMIT_LINE, "tran 1p 1n"], []),
    (["reset", "tran 1p 1n"], ["line 5: tran 1p 1n"]),
    ([STEP_LIMIT_LINE, "reset", "tran 1p 1n"], ["line 6: tran 1p 1n"]),
    (["reset", STEP_LIMIT_LINE, "tran 1p 1n", "tran 1p 2n"], ["line 7: tran 1p 2n"]),
    (["reset", STEP_LIMIT_LINE, "tran 1p 1n", "reset", "TRAN 1p 2n"], ["line 8: TRAN 1p 2n"]),
    (["reset", "STOP  AFTER  $PISUBLIB_STEP_LIMIT", "tran 1p 1n"], []),
    (["op"], []),
])
def test_unbounded_analyses_in_a_control_block(control, unbounded):
    deck = "* deck\nv1 a 0 1\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    assert unbounded_analyses(deck) == unbounded


def test_unbounded_tran_card():
    card = "* deck\nv1 a 0 1\n.tran 1p 1n\n"
    assert unbounded_analyses(card + ".end\n") == ["line 3: .tran 1p 1n"]
    assert unbounded_analyses(card + ".control\n" + STEP_LIMIT_LINE + "\n.endc\n.end\n") == []
    assert unbounded_analyses(card + ".control\n" + STEP_LIMIT_LINE + "\nreset\n.endc\n.end\n") == [
        "line 3: .tran 1p 1n"]
    assert unbounded_analyses(card + ".control\nstop after 10\n.endc\n.end\n") == ["line 3: .tran 1p 1n"]


def test_run_deck_refuses_an_unbounded_deck_before_running(tmp_path):
    deck = "* deck\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"
    with pytest.raises(SimError, match=rf"{tmp_path / 'deck.sp'} has a transient analysis without the"
                                       r" step limit .*line 5: tran 1p 1n"):
        run_deck(deck, tmp_path)
    assert not (tmp_path / "deck.sp.out").exists()


# ---------------------------------------------------------------- decks that exceed the limit

VDD = 1.2
# a largest time step of 1/(2 x STEP_LIMIT) of the analysis: it needs more than STEP_LIMIT points
STEPS_PAST = 2 * STEP_LIMIT


def sweep_deck(tstops: list[float], steps: list[int], data: list[str]) -> str:
    points = [dict(td=spice_number(5e-12), tfull=spice_number(30e-12), load=spice_number(10e-15),
                   tstep=spice_number(tstop / n), tstop=spice_number(tstop), tmax=spice_number(tstop / n),
                   data=name) for tstop, n, name in zip(tstops, steps, data)]
    return render("arc_sweep.sp.j2", cell="sg13g2_inv_1", pin="A", output="Y", in_edge="rise",
                  out_edge="fall", vdd=spice_number(VDD), corner="mos_tt", temperature=25.0,
                  corner_lib=paths.corner_mos_lv(), netlist=str(paths.stdcell_spice()), side=[],
                  connections=["out", "in", "vdd", "vss"], points=points)


@pytest.mark.slow
def test_sweep_deck_under_the_limit_runs(tmp_path):
    result = run_deck(sweep_deck([1e-9], [1000], ["point_000.dat"]), tmp_path, "sweep.sp")
    rows = (tmp_path / "point_000.dat").read_text().splitlines()
    assert 1000 <= len(rows) - 1 < STEP_LIMIT
    assert result.deck == tmp_path / "sweep.sp"


@pytest.mark.slow
def test_sweep_deck_past_the_limit_fails_naming_the_deck(tmp_path):
    """The first point is an ordinary one; the second needs more than STEP_LIMIT time points."""
    deck = sweep_deck([1e-9, 1e-9], [1000, STEPS_PAST], ["point_000.dat", "point_001.dat"])
    with pytest.raises(SimError, match=rf"ngspice stopped {tmp_path / 'sweep.sp'} at the step limit: an"
                                       rf" analysis reached {STEP_LIMIT} points"):
        run_deck(deck, tmp_path, "sweep.sp")
    log = (tmp_path / "sweep.sp.out").read_text()
    assert f"condition met: stop  after {STEP_LIMIT}" in log


@pytest.mark.slow
def test_timed_path_deck_past_the_limit_fails_naming_the_deck(tmp_path):
    ramp, t_stop = 30e-12, 1e-9
    times = dict(t_rise_start=ramp, t_rise_end=2 * ramp, t_fall_start=t_stop / 2, t_fall_end=t_stop / 2 + ramp)
    deck = render("timed_path.sp.j2", path_name="nokit_inv", supply_label="1p20V", input_port="a",
                  output_port="y", full_ramp=spice_number(ramp), slew_low_pct=20.0, slew_high_pct=80.0,
                  threshold_time=spice_number(0.6 * ramp), load=spice_number(10e-15), net_load="0", net_nodes=[],
                  corner_lib=paths.corner_mos_lv(), corner="mos_tt", stdcell_spice=paths.stdcell_spice(),
                  temperature=25.0, vdd=spice_number(VDD), dc_sources=[], in_node="a", out_node="y",
                  instances=["Xu0 y a vdd vss sg13g2_inv_1"], t_step=spice_number(t_stop / STEPS_PAST),
                  t_stop=spice_number(t_stop), t_max_step=spice_number(t_stop / STEPS_PAST),
                  measures=[f"v_end FIND v(y) AT={spice_number(0.9 * t_stop)}"],
                  **{k: spice_number(v) for k, v in times.items()})
    with pytest.raises(SimError, match=rf"ngspice stopped {tmp_path / 'path.sp'} at the step limit"):
        run_deck(deck, tmp_path, "path.sp")
