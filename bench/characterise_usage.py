"""The characterise step's CPU share (issue 12): how busy it kept the machine's cores.

`pisublib characterise` writes build/results/characterise_usage.json: per supply and in total, the
wall seconds, the CPU seconds (user + system) of the main process and of its child processes (the
pool workers and every ngspice run), the cores (os.cpu_count()) and the share, CPU over wall times
cores. This script prints that figure with the run that made it (date, cells, workers, load
average at its start and end, the checkout's commit now) against the goal of SHARE_GOAL, and the
share of the cores that other processes took meanwhile (the machine's busy share less the step's),
which lowers the step's own. The goal is a figure, not an
exit status: exit 1 only when the record is missing or unreadable. --out gets the figures and a
short rendering beside it (.md).
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

SHARE_GOAL = 0.85
FIELDS = ("wall_seconds", "cpu_seconds", "main_process_cpu_seconds", "child_processes_cpu_seconds",
          "sweep_ngspice_cpu_seconds", "cores", "share")


class UsageError(RuntimeError):
    """A usage record that is missing, or lacks a figure."""


def read_usage(path: Path) -> dict:
    if not path.is_file():
        raise UsageError(f"{path}: no usage record; `pisublib characterise` writes it")
    record = json.loads(path.read_text())
    for row in [*record.get("supplies", []), record.get("total", {})]:
        missing = [k for k in FIELDS if k not in row]
        if missing:
            raise UsageError(f"{path}: {row.get('label', 'a row')} lacks {', '.join(missing)}")
    if not record.get("supplies"):
        raise UsageError(f"{path}: no supply rows")
    return record


def commit() -> str:
    proc = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return proc.stdout.strip() if proc.returncode == 0 else "unknown (git describe failed)"


def row(r: dict) -> str:
    busy = r.get("machine_busy_share")
    others = "not read" if busy is None else f"{max(busy - r['share'], 0.0) * 100:.0f} %"
    return (f"| {r['label']} | {r['wall_seconds']:.0f} | {r['cpu_seconds']:.0f} | {r['child_processes_cpu_seconds']:.0f} "
            f"| {r['sweep_ngspice_cpu_seconds']:.0f} | {r['main_process_cpu_seconds']:.0f} "
            f"| {r['share'] * 100:.0f} % ({r['share'] * r['cores'] * 100:.0f} % of {r['cores'] * 100} %) | {others} |")


def render(record: dict, checkout: str) -> str:
    total = record["total"]
    lines = [
        f"# characterise CPU share: run of {record['date']}, cells {', '.join(record['cells'])}, "
        f"{record['jobs']} workers on {total['cores']} cores; checkout now {checkout}",
        f"- load average (1, 5, 15 min) at the run's start {', '.join(f'{x:.2f}' for x in record['load_average_start'])}, "
        f"at its end {', '.join(f'{x:.2f}' for x in record['load_average_end'])}",
        "",
        "| supply | wall s | CPU s | child processes CPU s | ngspice CPU s of the sweeps | main process CPU s | share "
        "| other processes' share |",
        "|---|---|---|---|---|---|---|---|",
        *[row(r) for r in record["supplies"]],
        row(total),
        "",
        f"- share of the whole step: {total['share'] * 100:.1f} % (goal at least {SHARE_GOAL * 100:.0f} %: "
        f"{'met' if total['share'] >= SHARE_GOAL else 'not met'})",
        "- child processes: the pool workers and every ngspice run; the sweeps' ngspice (domain probe, "
        "refinement, final sweep) is measured apart, the rest of the child CPU is the workers' Python and "
        "the truth-table, slew-factor and leave-out check runs; other processes' share: the whole "
        "machine's busy share (/proc/stat) over the same time less this step's",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--usage", default="build/results/characterise_usage.json")
    ap.add_argument("--out", default="build/reports/bench_usage.json")
    args = ap.parse_args(argv)
    try:
        record = read_usage(Path(args.usage))
    except (UsageError, json.JSONDecodeError, TypeError, AttributeError) as exc:
        print(f"bench: characterise CPU share could not be read: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    checkout = commit()
    text = render(record, checkout)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(dict(record, checkout=checkout, goal=SHARE_GOAL,
                                   printed=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())), indent=1))
    out.with_suffix(".md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
