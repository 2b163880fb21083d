"""The study's runs without ngspice (a stand-in for run_deck writes the waveforms a deck asks for):
retries with a longer window, failures that name sample, cell, arc and point, the pool, the results
file; and, marked slow, ngspice on two samples of one arc and the series-source check."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from pisublib.characterize import window
from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.sweep import Point, PointResult
from pisublib.kit import header, paths
from pisublib.kit.netlist import read_subckt
from pisublib.sim.ngspice import SimError
from pisublib.variability import draws as D
from pisublib.variability import runs as R
from pisublib.variability import series_check as S
from pisublib.variability.points import InputArc, StudyPoint

CELL = "sg13g2_nand2_1"
VDD = 0.3
DELAY = 2e-6          # the stand-in's delay: output threshold crossing after the input's
OUT_FULL = 1e-6       # the stand-in's output ramp, 0-100 %


@pytest.fixture(scope="module")
def th():
    return header.thresholds(header.shipped_library())


def _devices() -> list[D.NominalDevice]:
    sub = read_subckt(paths.stdcell_spice(), CELL)
    return [D.NominalDevice(CELL, t.name, t.model, 0.55 if t.model == "sg13_lv_nmos" else 0.47,
                            1.12e-6 if t.model == "sg13_lv_pmos" else 7.4e-7, 1.3e-7) for t in sub.transistors]


def _points(vdd=VDD) -> tuple[StudyPoint, ...]:
    arc = InputArc(Arc(CELL, "A", "Y", (("B", True),), "negative_unate"), "rise")
    return (StudyPoint(arc, vdd, "middle", 9.576e-7, 1.296e-14, "test"),
            StudyPoint(arc, vdd, "fast_heavy", 7.44e-8, 3e-13, "test"))


def _task(tmp_path, th, tail=1e-6, sample=3) -> R.RunTask:
    pts = _points()
    draws = tuple(D.nominal_draws(_devices(), R.NOMINAL) if sample == R.NOMINAL else
                  (d for d in D.draw(_devices(), sample + 1, 5) if d.sample == sample))
    return R.RunTask(sample, Corner(VDD), pts, tuple(Point(p.slew, p.load, tail) for p in pts), draws,
                     paths.stdcell_spice(), th, tmp_path / "run")


def _fake_ngspice(decks: list[str], settle_after: float = 0.0):
    """A run_deck that writes each point's waveform: the input ramp the deck asks for and an output
    that falls DELAY after the input crossing, over OUT_FULL; a window shorter than settle_after past
    the output's end leaves the output unsettled (the record ends mid-edge)."""
    def run(deck_text: str, run_dir: Path, name: str = "deck.sp"):
        decks.append(deck_text)
        run_dir.mkdir(parents=True, exist_ok=True)
        for block in deck_text.split("* point ")[1:]:
            td = float(re.search(r"alterparam td=(\S+)", block).group(1))
            tfull = float(re.search(r"alterparam tfull=(\S+)", block).group(1))
            tstop = float(re.search(r"^tran \S+ (\S+)", block, re.M).group(1))
            data = re.search(r"^wrdata (\S+)", block, re.M).group(1)
            t = np.linspace(0.0, tstop, 4001)
            vin = VDD * np.clip((t - td) / tfull, 0, 1)
            start = td + 0.5 * tfull + DELAY - 0.5 * OUT_FULL
            if tstop < start + OUT_FULL + settle_after:
                start = tstop - 0.5 * OUT_FULL           # still mid-edge when the record ends
            vout = VDD * (1 - np.clip((t - start) / OUT_FULL, 0, 1))
            np.savetxt(run_dir / data, np.column_stack([t, vin, vout, np.zeros_like(t)]),
                       header="time v(in) v(out) i(vin)", comments="")
    return run


def test_a_task_measures_every_point_and_removes_its_waveforms(tmp_path, th, monkeypatch):
    decks: list[str] = []
    monkeypatch.setattr(R, "run_deck", _fake_ngspice(decks))
    out = R.run_task(_task(tmp_path, th, tail=10e-6))
    assert len(decks) == 1 and out.retries == 0 and out.cost.transients == 2
    assert [r.delay for r in out.results] == pytest.approx([DELAY, DELAY], rel=1e-3)
    assert all(r.out_edge == "fall" for r in out.results)
    assert list((tmp_path / "run").glob("point_*.dat")) == []


def test_an_unsettled_point_runs_again_with_a_window_four_times_longer(tmp_path, th, monkeypatch):
    decks: list[str] = []
    monkeypatch.setattr(R, "run_deck", _fake_ngspice(decks))
    out = R.run_task(_task(tmp_path, th, tail=1.5e-6))      # settles at 4x the tail, not at 1x
    assert len(decks) == 2 and out.retries == 2
    stops = [[float(x) for x in re.findall(r"^tran \S+ (\S+)", d, re.M)] for d in decks]
    tfull = [p.slew / th.slew_derate / (th.slew_upper_rise - th.slew_lower_rise) for p in _points()]
    for k in range(2):
        td = 0.05 * tfull[k] + 1e-12
        assert stops[0][k] == pytest.approx(td + tfull[k] + 1.5e-6)
        assert stops[1][k] == pytest.approx(td + tfull[k] + 4 * 1.5e-6)
    assert [r.delay for r in out.results] == pytest.approx([DELAY, DELAY], rel=1e-3)


def test_a_point_never_measured_is_an_error_naming_sample_cell_arc_and_point(tmp_path, th, monkeypatch):
    decks: list[str] = []
    monkeypatch.setattr(R, "run_deck", _fake_ngspice(decks, settle_after=1.0))
    with pytest.raises(R.VariabilityError) as caught:
        R.run_task(_task(tmp_path, th))
    text = str(caught.value)
    assert "sample 3, sg13g2_nand2_1 A when B rise at 0.3 V, middle node" in text
    assert f"not measured after {R.RETRIES} retries" in text and len(decks) == R.RETRIES + 1


def test_a_deck_ngspice_fails_on_is_an_error_naming_sample_cell_arc_and_point(tmp_path, th, monkeypatch):
    def failing(deck_text, run_dir, name="deck.sp"):
        raise SimError("ngspice exited 1 on deck")
    monkeypatch.setattr(R, "run_deck", failing)
    with pytest.raises(R.VariabilityError, match=r"sample 3, sg13g2_nand2_1 A when B rise at 0.3 V, middle "
                                                 r"node .* and the deck's other 1 points: ngspice exited 1"):
        R.run_task(_task(tmp_path, th))


def test_an_output_of_the_wrong_edge_is_an_error_not_a_value(tmp_path, th, monkeypatch):
    def rising(deck_text, run_dir, name="deck.sp"):
        run_dir.mkdir(parents=True, exist_ok=True)
        for k, block in enumerate(deck_text.split("* point ")[1:]):
            t = np.linspace(0, 1e-5, 100)
            np.savetxt(run_dir / f"point_{k:03d}.dat", np.column_stack([t, VDD * t / 1e-5, VDD * t / 1e-5, 0 * t]),
                       header="t a b c", comments="")
    monkeypatch.setattr(R, "run_deck", rising)
    with pytest.raises(R.VariabilityError, match="sample 3, sg13g2_nand2_1 A when B rise .* gave output rise"):
        R.run_task(_task(tmp_path, th))


def test_the_nominal_run_keeps_its_second_pass_with_refined_windows(tmp_path, th, monkeypatch):
    decks: list[str] = []
    monkeypatch.setattr(R, "run_deck", _fake_ngspice(decks))
    task = _task(tmp_path, th, tail=20e-6, sample=R.NOMINAL)
    out = R.run_nominal(task)
    assert len(decks) == 2 and out.cost.transients == 4
    assert len(re.findall(r"^vdvth_\w+ \S+ \S+ dc 0\.000000000e\+00$", decks[0], re.M)) == 4
    kept_stop = float(re.findall(r"^tran \S+ (\S+)", decks[1], re.M)[0])
    first_stop = float(re.findall(r"^tran \S+ (\S+)", decks[0], re.M)[0])
    assert kept_stop < first_stop
    assert [r.delay for r in out.results] == pytest.approx([DELAY, DELAY], rel=1e-3)


def test_a_sample_window_is_the_nominal_kept_tail_doubled_with_its_step(th):
    p = _points()[0]
    nominal = PointResult(p.slew, p.load, 3e-6, 2e-6, "fall", 1e-15)
    kept = window.refined(Point(p.slew, p.load, 0.0), nominal, "rise", th)
    w = R.sample_window(p, nominal, th)
    assert (w.slew, w.load) == (p.slew, p.load)
    assert w.tail == pytest.approx(R.SAMPLE_TAIL_FACTOR * kept.tail) and w.max_step == kept.max_step


def _ok(task):
    return R.TaskResult(task, tuple(PointResult(p.slew, p.load, 1e-6 * (task.sample + 1), 1e-6, "fall", 0.0)
                                    for p in task.points))


def _fails_on_sample_2(task):
    if task.sample == 2:
        raise R.VariabilityError(f"sample {task.sample} failed")
    return _ok(task)


def _tasks(tmp_path, th, n=5):
    return [_task(tmp_path / str(s), th, sample=s) for s in range(n)]


@pytest.mark.parametrize("jobs", [1, 2])
def test_the_pool_returns_results_in_task_order(tmp_path, th, jobs):
    out = R.run_pool(_tasks(tmp_path, th), jobs, "test", _ok)
    assert [r.task.sample for r in out] == [0, 1, 2, 3, 4]
    assert [r.results[0].delay for r in out] == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6, 5e-6])


@pytest.mark.parametrize("jobs", [1, 2])
def test_a_failed_task_fails_the_pool(tmp_path, th, jobs):
    with pytest.raises(R.VariabilityError, match="sample 2 failed"):
        R.run_pool(_tasks(tmp_path, th), jobs, "test", _fails_on_sample_2)


def test_results_round_trip_and_name_every_column(tmp_path, th):
    rows = R.result_rows([_ok(t) for t in _tasks(tmp_path, th, 2)])
    assert [(r["sample"], r["node"]) for r in rows] == [(0, "middle"), (0, "fast_heavy"), (1, "middle"),
                                                        (1, "fast_heavy")]
    assert rows[0]["when"] == "B" and rows[0]["input_edge"] == "rise" and rows[0]["supply_v"] == VDD
    path = R.write_results(tmp_path / "results.csv", rows)
    assert R.read_results(path) == rows


def _result_lines(tmp_path, th) -> tuple[Path, list[str]]:
    path = R.write_results(tmp_path / "results.csv", R.result_rows([_ok(t) for t in _tasks(tmp_path, th, 2)]))
    return path, path.read_text().splitlines()


@pytest.mark.parametrize("change, message", [
    (lambda ls: ["sample,cell"] + ls[1:], "line 1: the header"),
    (lambda ls: ls[:1], "line 2: no results"),
    (lambda ls: ls[:2] + [ls[2].rsplit(",", 1)[0]] + ls[3:], "line 3: 11 fields"),
    (lambda ls: ls[:2] + [ls[2].rsplit(",", 1)[0] + ",1e-6x"] + ls[3:], "line 3: could not convert"),
    (lambda ls: ls[:2] + [ls[2].rsplit(",", 1)[0] + ",nan"] + ls[3:], "line 3: a value is not finite"),
    (lambda ls: ls + [ls[1]], "line 6: the same sample, arc, supply and node as line 2"),
])
def test_a_garbled_results_file_is_refused(tmp_path, th, change, message):
    path, lines = _result_lines(tmp_path, th)
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(R.VariabilityError, match=message):
        R.read_results(path)


def test_a_missing_results_file_is_refused(tmp_path):
    with pytest.raises(R.VariabilityError, match="cannot be read"):
        R.read_results(tmp_path / "none.csv")


@pytest.mark.slow
def test_ngspice_runs_two_samples_of_one_arc(tmp_path, th):
    devices = _devices()
    draws = D.draw(devices, 2, 1812)
    runs = R.run_study(list(_points()), draws, devices, paths.stdcell_spice(), th, tmp_path / "runs", jobs=2)
    written = R.write_study(tmp_path / "out", runs)
    rows, nominal = R.read_results(written["results"]), R.read_results(written["nominal"])
    assert len(rows) == 4 and len(nominal) == 2
    assert all(r["output_edge"] == "fall" and r["delay_s"] > 0 and r["transition_s"] > 0 for r in rows + nominal)
    for node in ("middle", "fast_heavy"):
        d = [r["delay_s"] for r in rows if r["node"] == node]
        n = next(r["delay_s"] for r in nominal if r["node"] == node)
        # the two samples differ from each other and from the nominal, by less than a factor of 3
        assert d[0] != d[1] and all(abs(x / n - 1) > 1e-4 and 1 / 3 < x / n < 3 for x in d)
    record = runs.record()
    assert record["samples"]["tasks"] == 2 and record["samples"]["transients"] >= 4
    assert record["samples"]["ngspice_cpu_seconds"] > 0 and record["wall_seconds"] > 0
    assert sorted(p.name for p in (tmp_path / "runs").iterdir()) == ["nominal", "s000", "s001"]


@pytest.mark.slow
def test_ngspice_series_source_check_passes(tmp_path):
    rows = S.run_series_check(paths.stdcell_spice(), tmp_path)
    verdict = S.judge(rows)
    assert verdict.passed, verdict.problems[:3]
    assert {r.model for r in rows} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert max(abs(r.error) for r in rows) < 1e-6


def test_the_study_refuses_draws_of_other_devices_before_any_run(tmp_path, th, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("no deck may run")
    monkeypatch.setattr(R, "run_deck", no_run)
    devices = _devices()
    draws = [d for d in D.draw(devices, 2, 1) if d.transistor != "XP1"]
    with pytest.raises(R.VariabilityError, match="other devices than the cells"):
        R.run_study(list(_points()), draws, devices, paths.stdcell_spice(), th, tmp_path, jobs=1)
