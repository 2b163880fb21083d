"""pisublib's command line: arguments -> pipeline calls."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from pisublib import flow


def _characterise(args) -> int:
    cfg = flow.JobConfig(cells=tuple(args.cells), supplies=tuple(args.supply), mos=args.corner,
                         temperature=args.temperature, build=Path(args.build), jobs=args.jobs,
                         netlist=Path(args.netlist) if args.netlist else None)
    for path in flow.run_job(cfg):
        print(f"wrote {path}")
    return 0


def _check(args) -> int:
    from pisublib.verify.run_checks import run_checks, write_results

    results = run_checks(Path(args.build), args.jobs)
    out = write_results(results, Path(args.build) / "reports" / "checks.json")
    for r in results:
        print(f"{'PASS' if r.passed else 'FAIL'}  {r.gate} [{r.subject}]: {r.summary[:400]}")
    print(f"wrote {out}")
    return 0 if all(r.passed for r in results) else 1


def _report(args) -> int:
    from pisublib.report import render_report

    text = render_report(Path(args.build), args.command_line)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    return 0


def _unmet(args) -> int:
    from pisublib.unmet import UnmetError, render

    try:
        print(render(Path(args.unmet), Path(args.build)))
    except (UnmetError, KeyError, TypeError) as exc:
        print(f"pisublib unmet: cannot make the unmet list: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    return 0


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="pisublib", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True)
    c = sub.add_parser("characterise", help="characterise cells with ngspice and write split Liberty")
    c.add_argument("--cells", nargs="+", default=list(flow.DEFAULT_CELLS))
    c.add_argument("--supply", nargs="+", type=float, default=list(flow.DEFAULT_SUPPLIES))
    c.add_argument("--corner", default="mos_tt")
    c.add_argument("--temperature", type=float, default=25.0)
    c.add_argument("--build", default="build")
    c.add_argument("--jobs", type=int, default=flow.JobConfig().jobs)
    c.add_argument("--netlist", help="a copy of the kit netlist to characterise instead of the kit's")
    c.set_defaults(func=_characterise)
    k = sub.add_parser("check", help="run every gate on the written libraries")
    k.add_argument("--build", default="build")
    k.add_argument("--jobs", type=int, default=flow.JobConfig().jobs)
    k.set_defaults(func=_check)
    r = sub.add_parser("report", help="write the short report of a checked build")
    r.add_argument("--build", default="build")
    r.add_argument("--out", default="build/reports/spine.md")
    r.add_argument("--command-line", default="make")
    r.set_defaults(func=_report)
    u = sub.add_parser("unmet", help="print the unmet list: UNMET.md and this build's measured misses")
    u.add_argument("--build", default="build")
    u.add_argument("--unmet", default="UNMET.md")
    u.set_defaults(func=_unmet)
    return p


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
