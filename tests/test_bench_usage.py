"""The characterise step's CPU share: the record `pisublib characterise` writes and the benchmark that
prints it (bench/characterise_usage.py). No test here judges a measured share or a time: the share
is the benchmark's figure, not a gate."""
from __future__ import annotations

import importlib.util
import json
import math
import sys
from pathlib import Path

import pytest

from pisublib import cli, flow
from pisublib.characterize import usage as usage_mod
from pisublib.characterize.corner import Corner

ROOT = Path(__file__).resolve().parent.parent
_SPEC = importlib.util.spec_from_file_location("characterise_usage", ROOT / "bench" / "characterise_usage.py")
bench = importlib.util.module_from_spec(_SPEC)
sys.modules["characterise_usage"] = bench
_SPEC.loader.exec_module(bench)


def _row(label: str, share: float, cores: int = 8, busy: float | None = 0.95) -> dict:
    wall = 100.0
    return dict(label=label, wall_seconds=wall, cpu_seconds=share * wall * cores, main_process_cpu_seconds=2.0,
                child_processes_cpu_seconds=share * wall * cores - 2.0, sweep_ngspice_cpu_seconds=0.9 * share * wall * cores,
                cores=cores, share=share, machine_busy_share=busy)


def _record(shares: list[float], total: float) -> dict:
    return dict(date="2026-01-01 00:00 UTC", cells=["sg13g2_inv_1"], jobs=8, load_average_start=[0.5, 0.4, 0.3],
                load_average_end=[7.9, 5.0, 2.0], supplies=[_row(f"s{k}", s) for k, s in enumerate(shares)],
                total=_row("total", total))


@pytest.mark.parametrize("start, end, cores, share", [
    (dict(wall=10.0, main=1.0, children=5.0), dict(wall=20.0, main=2.0, children=45.0), 8, 41.0 / 80.0),
    (dict(wall=10.0, main=1.0, children=5.0), dict(wall=20.0, main=2.0, children=45.0), 4, 41.0 / 40.0),
    (dict(wall=0.0, main=0.0, children=0.0), dict(wall=50.0, main=10.0, children=0.0), 2, 10.0 / 100.0),
])
def test_the_share_is_cpu_of_main_and_children_over_wall_times_cores(start, end, cores, share):
    row = usage_mod.usage("x", start, end, cores, 3.0)
    assert row["share"] == pytest.approx(share)
    assert row["cpu_seconds"] == pytest.approx(row["main_process_cpu_seconds"] + row["child_processes_cpu_seconds"])
    assert (row["wall_seconds"], row["cores"], row["sweep_ngspice_cpu_seconds"]) == (end["wall"] - start["wall"], cores, 3.0)


def test_no_wall_time_gives_no_share():
    row = usage_mod.usage("x", dict(wall=1.0, main=0.0, children=0.0), dict(wall=1.0, main=0.0, children=0.0), 8, 0.0)
    assert math.isnan(row["share"]) and row["machine_busy_share"] is None


@pytest.mark.parametrize("idle, busy", [(100.0, 0.75), (300.0, 0.25)])
def test_the_machines_busy_share_is_one_less_its_idle_share(idle, busy):
    start = dict(wall=0.0, main=0.0, children=0.0, machine_total=1000.0, machine_idle=500.0)
    end = dict(wall=10.0, main=1.0, children=1.0, machine_total=1400.0, machine_idle=500.0 + idle)
    assert usage_mod.usage("x", start, end, 4, 0.0)["machine_busy_share"] == pytest.approx(busy)


def test_the_clock_reads_the_machines_ticks_where_proc_stat_exists():
    now = usage_mod.cpu_now()
    assert {"wall", "main", "children"} <= set(now)
    if Path("/proc/stat").is_file():
        assert 0 <= now["machine_idle"] <= now["machine_total"]


def test_characterise_writes_a_row_per_supply_and_the_total(tmp_path, monkeypatch):
    calls = []

    def fake_job(cfg):
        calls.append(cfg.supplies)
        name = Corner(cfg.supplies[0], cfg.mos, cfg.temperature).liberty_name
        (cfg.build / "results").mkdir(parents=True, exist_ok=True)
        costs = {k: dict(points=1, transients=1, cpu_seconds=c) for k, c in
                 (("domain_probe", 1.0), ("refinement", 2.0), ("final_sweep", 4.0 * cfg.supplies[0]), ("shipped_grid", 100.0))}
        (cfg.build / "results" / f"{name}.json").write_text(json.dumps(dict(costs=costs)))
        return [cfg.build / "lib" / name]
    monkeypatch.setattr(flow, "run_job", fake_job)
    assert cli.main(["characterise", "--build", str(tmp_path), "--supply", "1.2", "0.3", "--jobs", "3"]) == 0
    assert calls == [(1.2,), (0.3,)]
    record = json.loads((tmp_path / "results" / "characterise_usage.json").read_text())
    assert [r["vdd"] for r in record["supplies"]] == [1.2, 0.3]
    # shipped_grid is round 1's node sweep, already in refinement: not counted twice
    assert [r["sweep_ngspice_cpu_seconds"] for r in record["supplies"]] == pytest.approx([7.8, 4.2])
    assert record["total"]["sweep_ngspice_cpu_seconds"] == pytest.approx(12.0)
    assert record["jobs"] == 3 and len(record["load_average_start"]) == 3
    assert record["total"]["wall_seconds"] >= sum(r["wall_seconds"] for r in record["supplies"])
    assert bench.read_usage(tmp_path / "results" / "characterise_usage.json") == record


def test_the_benchmark_prints_the_share_with_its_run(tmp_path, capsys):
    path = tmp_path / "usage.json"
    path.write_text(json.dumps(_record([0.91, 0.62], 0.7)))
    assert bench.main(["--usage", str(path), "--out", str(tmp_path / "out" / "bench_usage.json")]) == 0
    text = capsys.readouterr().out
    assert "run of 2026-01-01 00:00 UTC" in text and "8 workers on 8 cores" in text
    assert "at the run's start 0.50, 0.40, 0.30" in text
    assert "| s0 | 100 | 728 |" in text and "| s1 | 100 | 496 |" in text
    assert "| 91 % (728 % of 800 %) | 4 % |" in text and "| 62 % (496 % of 800 %) | 33 % |" in text
    assert "share of the whole step: 70.0 % (goal at least 85 %: not met)" in text
    assert (tmp_path / "out" / "bench_usage.md").read_text() == text


@pytest.mark.parametrize("share, verdict", [(0.85, "met"), (0.8499, "not met"), (0.97, "met"), (0.2, "not met")])
def test_the_goal_is_met_from_85_percent(share, verdict):
    assert f"(goal at least 85 %: {verdict})" in bench.render(_record([share], share), "abc1234")


def test_a_machine_share_not_read_is_said():
    record = _record([0.5], 0.5)
    record["total"]["machine_busy_share"] = None
    assert "| 50 % (400 % of 800 %) | not read |" in bench.render(record, "abc1234")


def test_a_missing_record_fails_the_benchmark(tmp_path, capsys):
    assert bench.main(["--usage", str(tmp_path / "none.json"), "--out", str(tmp_path / "o.json")]) == 1
    assert "no usage record" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["drop_share", "drop_total", "no_supplies", "not_json"])
def test_a_garbled_record_fails_the_benchmark(tmp_path, capsys, garble):
    record = _record([0.9], 0.9)
    if garble == "drop_share":
        del record["supplies"][0]["share"]
    elif garble == "drop_total":
        del record["total"]
    elif garble == "no_supplies":
        record["supplies"] = []
    path = tmp_path / "usage.json"
    path.write_text("{not json" if garble == "not_json" else json.dumps(record))
    assert bench.main(["--usage", str(path), "--out", str(tmp_path / "o.json")]) == 1
    assert "could not be read" in capsys.readouterr().err
    assert not (tmp_path / "o.json").exists()
