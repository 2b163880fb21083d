"""What the characterise step took: wall and CPU seconds, per supply and in total, and its share of
the machine's cores (CPU / (wall x os.cpu_count())), written to build/results/characterise_usage.json
for `make bench` (bench/characterise_usage.py)."""
from __future__ import annotations

import dataclasses
import json
import os
import resource
import time
from pathlib import Path

from pisublib import flow
from pisublib.characterize.corner import Corner


def cpu_now() -> dict[str, float]:
    """Wall clock and CPU seconds (user + system) of this process and of its waited-for descendants
    (the pool workers and every ngspice run, theirs included)."""
    me, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    now = dict(wall=time.perf_counter(), main=me.ru_utime + me.ru_stime,
               children=children.ru_utime + children.ru_stime)
    try:            # the whole machine's busy and total CPU time (Linux /proc/stat), to tell others' load
        ticks = [int(x) for x in Path("/proc/stat").read_text().split("\n", 1)[0].split()[1:]]
        now |= dict(machine_total=float(sum(ticks)), machine_idle=float(ticks[3] + ticks[4]))
    except (OSError, ValueError, IndexError):
        pass
    return now


def usage(label: str, start: dict, end: dict, cores: int, sweep_ngspice: float) -> dict:
    """share: CPU of this step over wall x cores; machine_busy_share: the whole machine's (this step
    and every other process), None where /proc/stat could not be read."""
    wall, main, children = (end[k] - start[k] for k in ("wall", "main", "children"))
    total = end.get("machine_total", 0.0) - start.get("machine_total", 0.0)
    busy = 1.0 - (end["machine_idle"] - start["machine_idle"]) / total if total > 0 else None
    return dict(label=label, wall_seconds=wall, cpu_seconds=main + children, main_process_cpu_seconds=main,
                child_processes_cpu_seconds=children, sweep_ngspice_cpu_seconds=sweep_ngspice,
                cores=cores, share=(main + children) / (wall * cores) if wall > 0 else float("nan"),
                machine_busy_share=busy)


def run_measured(cfg: flow.JobConfig) -> tuple[list[Path], Path, dict]:
    """Each supply's job in turn, measured; the written libraries, the usage record's path and the record."""
    cores, load_start, first = os.cpu_count() or 1, os.getloadavg(), cpu_now()
    supplies, sweeps, written = [], 0.0, []
    for vdd in cfg.supplies:
        start = cpu_now()
        written += flow.run_job(dataclasses.replace(cfg, supplies=(vdd,)))
        name = Corner(vdd, cfg.mos, cfg.temperature).library_name(cfg.netlist_kind)
        costs = json.loads((cfg.build / "results" / f"{name}.json").read_text())["costs"]
        ngspice = sum(costs[k]["cpu_seconds"] for k in ("domain_probe", "refinement", "final_sweep"))
        sweeps += ngspice
        supplies.append(usage(name, start, cpu_now(), cores, ngspice) | dict(vdd=vdd))
    record = dict(date=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), cells=list(cfg.cells),
                  jobs=cfg.jobs, load_average_start=list(load_start), load_average_end=list(os.getloadavg()),
                  supplies=supplies, total=usage("total", first, cpu_now(), cores, sweeps))
    out = usage_path(cfg, [s["label"] for s in supplies])
    out.write_text(json.dumps(record, indent=1))
    return written, out, record


def usage_path(cfg: flow.JobConfig, names: list[str]) -> Path:
    """build/results/characterise_usage.json for the plain libraries at mos_tt and 25 C (`make`'s
    first characterise step, which the report and `make bench` read); for any other call a file of
    its own named by its first library, so that one call does not overwrite another's figures."""
    if cfg.netlist_kind == "plain" and cfg.mos == "mos_tt" and cfg.temperature == 25.0:
        return cfg.build / "results" / "characterise_usage.json"
    return cfg.build / "results" / f"characterise_usage_{names[0]}.json"
