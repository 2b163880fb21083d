"""pisublib's command line: arguments -> pipeline calls."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from pisublib import flow
from pisublib.characterize.corner import NETLIST_KINDS
from pisublib.progress import bar, set_quiet

QUIET_HELP = "no progress bars or step lines on stderr (results and errors are still printed)"


def _characterise(args) -> int:
    """Each supply's job in turn; build/results/characterise_usage.json gets the step's wall and CPU
    seconds per supply and in total, and its share of the machine (characterize.usage)."""
    from pisublib.characterize.usage import run_measured

    cfg = flow.JobConfig(cells=tuple(args.cells), supplies=tuple(args.supply), mos=args.corner,
                         temperature=args.temperature, build=Path(args.build), jobs=args.jobs,
                         netlist=Path(args.netlist) if args.netlist else None, netlist_kind=args.netlist_kind,
                         grids_from=Path(args.grids_from) if args.grids_from else None)
    written, out, record = run_measured(cfg)
    for path in written:
        print(f"wrote {path}")
    total = record["total"]
    print(f"CPU share {total['share'] * 100:.0f} % of {total['cores']} cores "
          f"({total['cpu_seconds']:.0f} CPU s in {total['wall_seconds']:.0f} s); wrote {out}")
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


SUBSET_HELP = """\
Keep the header of IN (every non-cell group and attribute, in order) and the named cells, in
library order, and write them split by cell into OUT (00_header.lib, one file a cell,
99_footer.lib); `make OUT.lib` merges them. Every template stays, also those only dropped cells
use. A cell name that IN lacks is an error naming it and the nearest names. IN may be a Liberty
file or a folder of split files. Nothing is written when the command fails.

example:
  pisublib subset sg13g2_stdcell_typ_1p20V_25C.lib --cells sg13g2_nand2_1 sg13g2_inv_1 --out build/two
"""

MERGE_HELP = """\
Write the union of the cells of libraries made at one operating point, split by cell into OUT.
The header is the first file's; templates and bus types that only a later file defines are added
after it. Any operating condition, nom_voltage/nom_process/nom_temperature, unit, threshold, slew
derate, voltage_map, or template or bus type of the same name that another file holds with
another value is an error naming it, both files and both values. A cell in more than one file is
taken from the later file, said on stderr. Nothing is written when the command fails.

example:
  pisublib merge build/lib/a.lib build/lib/b.lib --out build/ab && make build/ab.lib
"""

EDIT_HELP = """\
Apply edits to one library, in the order given on the command line, and write it split by cell.
PATH is the form the compare module prints: steps kind(args) or a bare name, each with an optional
#n (n-th match), down to an attribute, e.g. cell(sg13g2_inv_1)/pin(Y)/timing()#1/cell_rise/values;
a leading library(NAME)/ step is allowed. A path that matches nothing or more than one item is an
error. --set changes an existing attribute (a complex attribute's value is its argument list, e.g.
'"0.1, 0.2", "0.3, 0.4"'); a number stays a number and a table must fit its index. --delete
removes an attribute or a whole group. Nothing is written when the command fails.

example:
  pisublib edit IN.lib --set 'cell(sg13g2_inv_1)/area=6.0' \\
      --delete 'cell(sg13g2_inv_1)/pin(A)/max_transition' --rename-library NAME --out DIR
"""


class _EditAction(argparse.Action):
    """Keeps every edit option, with its operation, in command-line order."""

    def __call__(self, parser, namespace, values, option_string=None):
        edits = list(getattr(namespace, "edits", None) or [])
        edits.append((option_string.lstrip("-"), values))
        namespace.edits = edits


def _run_command(name: str, run) -> int:
    from pisublib.liberty.model import LibertyError
    from pisublib.liberty.write import replace_split

    try:
        result, out = run()
        paths = replace_split(result.tree, out)
    except (LibertyError, OSError) as exc:
        print(f"pisublib {name}: error: {exc}", file=sys.stderr)
        return 1
    for notice in result.notices:
        print(notice, file=sys.stderr)
    print(f"wrote {len(paths)} files to {out} ({len(paths) - 2} cells); `make {out}.lib` merges them")
    return 0


def _subset(args) -> int:
    from pisublib.liberty import commands

    return _run_command("subset", lambda: (commands.subset(commands.read_source(args.input), args.cells),
                                           Path(args.out)))


def _merge(args) -> int:
    from pisublib.liberty import commands

    return _run_command("merge", lambda: (commands.merge([commands.read_source(p) for p in args.inputs]),
                                          Path(args.out)))


def _edit(args) -> int:
    from pisublib.liberty import commands

    edits = [commands.Edit(op, text) for op, text in (args.edits or [])]
    return _run_command("edit", lambda: (commands.edit(commands.read_source(args.input), edits),
                                         Path(args.out)))


def _extract(args) -> int:
    from pisublib.extract import run
    from pisublib.extract.devices import DeviceError
    from pisublib.extract.model import FitError
    from pisublib.extract.sweeps import SweepError
    from pisublib.kit.paths import KitError

    try:
        results = run.extract(args.corner, args.temperature, Path(args.out), Path(args.work), args.jobs,
                              Path(args.netlist) if args.netlist else None)
    except (ValueError, DeviceError, FitError, SweepError, KitError) as exc:
        print(f"pisublib extract: error: {exc}", file=sys.stderr)
        return 1
    print(run.table(results))
    for _, path in results:
        print(f"wrote {path}")
    return 0


EXTRACT_NETLISTS_HELP = """\
Extract each cell from the kit's standard-cell GDS with Magic (the kit's magicrc and extraction
style: devices and parasitic capacitances to substrate and between nets; no resistance), check it
against the kit netlist's subcircuit of the same name (ports, the device lists with model,
connections, w and l, and netgen under the kit's set-up), and write the cells that pass into
OUT/sg13g2_stdcell_extracted.spice, each with the kit's name and port order (the characterise
command's --netlist takes it), and OUT/extracted.json: per cell the verdict, the extracted
capacitance on each port net (F), the element counts and Magic's settings. Each cell runs in a
folder of its own under WORK. A cell that fails is left out of the netlist and named; the
command then exits 1.
"""


def _extract_netlists(args) -> int:
    from pisublib.kit.paths import KitError
    from pisublib.layout.extracted import extract_netlists
    from pisublib.layout.tools import LayoutError

    try:
        outcome = extract_netlists(args.cells, Path(args.out), Path(args.work), args.jobs)
    except (LayoutError, KitError, OSError) as exc:
        print(f"pisublib extract-netlists: error: {exc}", file=sys.stderr)
        return 1
    for r in outcome.results:
        caps = r.record.get("capacitance", {})
        figures = ", ".join(f"{net} {c['total_F'] * 1e15:.3f} fF" for net, c in caps.items() if c["role"] != "supply")
        print(f"{'PASS' if r.ok else 'FAIL'}  {r.cell}: {figures or '(no capacitance read)'}; {r.reason[:400]}")
    print(f"wrote {outcome.netlist} ({len(outcome.results) - len(outcome.failed)} cells) and {outcome.record}"
          f" in {outcome.wall_seconds:.1f} s")
    if outcome.failed:
        print(f"pisublib extract-netlists: left out of the netlist, failing the layout check: "
              f"{', '.join(r.cell for r in outcome.failed)}", file=sys.stderr)
        return 1
    return 0


EXTRACT_HELP = """\
Run ngspice Id-Vg and Id-Vd sweeps of sg13_lv_nmos and sg13_lv_pmos (every size the specification's
six cells use, and L at 0.9 and 1.1 times 0.13 um at one width a type) in one ngspice session a
corner, fit I0, m, eta and gamma of the sub-threshold current by least squares on log current
with Vth0 held at its criterion, and write one parameter file a corner into OUT. A device set
that misses the 5 % bound at the leave-out check's points is left out of the file and listed.

example:
  pisublib extract --corner mos_tt mos_ss --out build/extract
"""


SCALE_HELP = """\
Rebuild delay and transition tables at a supply below threshold from the cells' own node equations:
every transistor of the kit netlist with the sub-threshold current of its size (the parameters of
one corner, from `pisublib extract`), solved in time with an input ramp, the node capacitances
fitted on a reference, a library this project characterised below threshold (one is enough).
NOMINAL is a library it wrote at the nominal supply (the specification's form scales its tables;
that form is measured by `pisublib check`, not written). --fit reads the capacitances from a fit
record an earlier run wrote (OUT/node_fit.json, or build/scale/node_fit.json of `make`) instead of
fitting them again. Each supply is written split by cell into OUT/<library>/ (a header, one file a
cell, a footer) through a staging folder, with OUT/<library>.json beside it; `make
OUT/<library>.lib` joins it. Refused, with nothing written: a library this project did not write
(the kit's shipped files among them), a parameter file of another corner, a supply outside the
domain (the extractor's box, below the least Vth0 of the cells' parameter sets), a missing or
garbled fit record.

example:
  pisublib scale build/lib/sg13g2_pisublib_tt_1p20V_25C.lib \\
      --params build/extract/subthreshold_mos_tt_25C.json \\
      --references build/lib/sg13g2_pisublib_tt_0p30V_25C.lib --supply 0.25 --out build/scaled
"""


def _scale(args) -> int:
    import json

    from pisublib import scale_job
    from pisublib.extract.params_file import ParamsFileError
    from pisublib.kit import header
    from pisublib.kit.paths import KitError
    from pisublib.liberty.model import LibertyError
    from pisublib.liberty.reader import read_library
    from pisublib.models import node_fit, node_model, scale, scaled_library
    from pisublib.models.stack import ModelError

    try:
        model, params = scale.load_model(Path(args.params), Path(args.netlist) if args.netlist else
                                         scale_job.paths.stdcell_spice())
        nominal = read_library(Path(args.nominal))
        refs = scale.read_references([Path(p) for p in args.references], params["corner"])
        left_out = scale_job.read_left_out(Path(args.left_out)) if args.left_out else set()
        th = header.thresholds(header.shipped_library())
        fit = None
        if args.fit:
            nodes = scale_job.read_nodes(model, Path(args.fit))
        else:
            ref = scaled_library.fitted_reference(refs, scale_job.REFERENCE_SUPPLY)
            fit = node_fit.fit_capacitances(model, model.netlist, ref.lib, th, jobs=args.jobs).record()
            nodes = node_model.NodeModel.from_record(model, model.netlist, fit)
        results = []
        with bar(len(args.supply), "scale: supplies written", "supply") as meter:
            for v in args.supply:
                results.append(scaled_library.scale_library(model, nodes, params, Path(args.params), nominal, refs,
                                                            v, th, left_out))
                meter.update(1)
        if fit is not None:
            Path(args.out).mkdir(parents=True, exist_ok=True)
            (Path(args.out) / "node_fit.json").write_text(json.dumps(fit, indent=1))
        for r in results:
            out = scale_job.write_scaled(r, Path(args.out) / r.data.name, left_out, refs, Path(args.params))
            print(f"wrote {out} ({len(r.data.cells)} cells); `make {out}.lib` joins it")
            for c in r.cells:
                if c.floor is None:
                    print(f"left out {c.cell}: {c.reason}", file=sys.stderr)
    except (scale.ScaleError, ModelError, node_model.NodeModelError, node_fit.FitError, ParamsFileError,
            LibertyError, KitError, OSError) as exc:
        print(f"pisublib scale: error: {exc}", file=sys.stderr)
        return 1
    return 0


def _scale_check(args) -> int:
    from pisublib import scale_job

    out = scale_job.leave_out_check(Path(args.build), args.corner, args.temperature, args.jobs)
    print(f"wrote {out}")
    return 0


def _add_scale_commands(sub) -> None:
    raw = argparse.RawDescriptionHelpFormatter
    s = sub.add_parser("scale", help="sub-threshold tables from the CV/I model", description=SCALE_HELP,
                       formatter_class=raw)
    s.add_argument("nominal", metavar="NOMINAL.lib")
    s.add_argument("--params", required=True, metavar="FILE", help="a parameter file of pisublib extract")
    s.add_argument("--references", nargs="+", required=True, metavar="REF.lib",
                   help="one library or more this project wrote below threshold; the fit's is the one nearest 0.30 V")
    s.add_argument("--supply", nargs="+", type=float, required=True, metavar="V")
    s.add_argument("--out", required=True, metavar="DIR")
    s.add_argument("--left-out", metavar="FILE", help="the leave-out check's list (pisublib scale-check)")
    s.add_argument("--fit", metavar="FILE", help="the node capacitances' fit record of an earlier run")
    s.add_argument("--jobs", type=int, default=flow.JobConfig().jobs, help="worker processes of the fit")
    s.add_argument("--netlist", help="a copy of the kit netlist to read the cells' transistors from")
    s.add_argument("--quiet", action="store_true", help=QUIET_HELP)
    s.set_defaults(func=_scale)
    k = sub.add_parser("scale-check", help="scale's leave-out check: direct runs at its check supplies")
    k.add_argument("--build", default="build")
    k.add_argument("--corner", default="mos_tt")
    k.add_argument("--temperature", type=float, default=25.0)
    k.add_argument("--jobs", type=int, default=flow.JobConfig().jobs)
    k.add_argument("--quiet", action="store_true", help=QUIET_HELP)
    k.set_defaults(func=_scale_check)


VARIABILITY_HELP = """The variability study: Vth, L and W of every transistor of the 0.30 V library's cells
drawn Gaussian (sigma = 10 % / 3 of nominal; Vth the extracted Vth0 of the device's set, L and W the
kit netlist's) with a fixed seed; one ngspice deck a sample (every gate behind a series source of its
delta-Vth, L and W as instance parameters) at every input arc's two points (the grid's middle node
and its fast-input heavy-load node) at 0.30 V (the characterised library's grid) and 0.25 V (the
scaled library's); the node model and the specification's pure form on the same draws; per arc,
supply and point the means and sigma/mu of both, a CSV, a histogram an arc and a contact sheet.
Reads BUILD's libraries, parameter file and node fit record (make runs it after `make scaled`)."""


def _variability(args) -> int:
    from pisublib import variability_job
    from pisublib.extract.params_file import ParamsFileError
    from pisublib.kit.paths import KitError
    from pisublib.liberty.model import LibertyError
    from pisublib.models import node_circuit, scale
    from pisublib.variability import draws, model_runs, points, runs
    from pisublib.verify.variability_checks import SigmaCheckError

    try:
        out = Path(args.out or variability_job.study_dir(args.build))
        rows = (variability_job.model_side(Path(args.build), out) if args.model_only else
                variability_job.run(Path(args.build), out, args.seed, args.samples, tuple(args.supply), args.jobs))
    except (draws.DrawsError, points.PointsError, runs.VariabilityError, model_runs.ModelRunError,
            SigmaCheckError, scale.ScaleError, node_circuit.NodeModelError, ParamsFileError, LibertyError,
            KitError, OSError) as exc:
        print(f"pisublib variability: error: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {rows}")
    return 0


def _add_variability_command(sub) -> None:
    from pisublib import variability_job

    v = sub.add_parser("variability", help="Monte Carlo of Vth, L and W: the model against ngspice per arc",
                       description=VARIABILITY_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    v.add_argument("--build", default="build")
    v.add_argument("--seed", type=int, default=variability_job.SEED)
    v.add_argument("--samples", type=int, default=variability_job.SAMPLES)
    v.add_argument("--supply", nargs="+", type=float, default=list(variability_job.SUPPLIES), metavar="V",
                   help="of 0.3 and 0.25 V (both by default)")
    v.add_argument("--out", metavar="DIR", help="default BUILD/variability")
    v.add_argument("--jobs", type=int, default=flow.JobConfig().jobs)
    v.add_argument("--model-only", action="store_true",
                   help="the model side alone, on the study already in --out (its draws and nominal runs)")
    v.add_argument("--quiet", action="store_true", help=QUIET_HELP)
    v.set_defaults(func=_variability)


def _add_commands(sub) -> None:
    from pisublib.extract.run import DEFAULT_CORNERS

    x = sub.add_parser("extract", help="sub-threshold device parameters from ngspice sweeps",
                       description=EXTRACT_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    x.add_argument("--corner", nargs="+", default=list(DEFAULT_CORNERS), help="cornerMOSlv sections")
    x.add_argument("--temperature", type=float, default=25.0)
    x.add_argument("--out", default="build/extract", metavar="DIR")
    x.add_argument("--work", default="build/extract/runs", metavar="DIR", help="run folders of the sweeps")
    x.add_argument("--jobs", type=int, default=flow.JobConfig().jobs)
    x.add_argument("--netlist", help="a copy of the kit netlist to read the device sizes from")
    x.add_argument("--quiet", action="store_true", help=QUIET_HELP)
    x.set_defaults(func=_extract)
    n = sub.add_parser("extract-netlists", help="cells extracted from the kit's GDS with parasitic capacitances",
                       description=EXTRACT_NETLISTS_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    n.add_argument("--cells", nargs="+", default=list(flow.DEFAULT_CELLS))
    n.add_argument("--out", default="build/extracted", metavar="DIR")
    n.add_argument("--work", default="build/extracted/runs", metavar="DIR", help="one run folder a cell")
    n.add_argument("--jobs", type=int, default=flow.JobConfig().jobs)
    n.add_argument("--quiet", action="store_true", help=QUIET_HELP)
    n.set_defaults(func=_extract_netlists)
    raw = argparse.RawDescriptionHelpFormatter
    s = sub.add_parser("subset", help="keep the header and the named cells of a library",
                       description=SUBSET_HELP, formatter_class=raw)
    s.add_argument("input", metavar="IN.lib")
    s.add_argument("--cells", nargs="+", required=True)
    s.add_argument("--out", required=True, metavar="DIR")
    s.set_defaults(func=_subset)
    m = sub.add_parser("merge", help="the union of the cells of libraries of one operating point",
                       description=MERGE_HELP, formatter_class=raw)
    m.add_argument("inputs", nargs="+", metavar="A.lib")
    m.add_argument("--out", required=True, metavar="DIR")
    m.set_defaults(func=_merge)
    e = sub.add_parser("edit", help="set, delete and rename in one library",
                       description=EDIT_HELP, formatter_class=raw)
    e.add_argument("input", metavar="IN.lib")
    e.add_argument("--set", action=_EditAction, metavar="PATH=VALUE", dest="edits")
    e.add_argument("--delete", action=_EditAction, metavar="PATH", dest="edits")
    e.add_argument("--rename-library", action=_EditAction, metavar="NAME", dest="edits")
    e.add_argument("--rename-cell", action=_EditAction, metavar="OLD=NEW", dest="edits")
    e.add_argument("--out", required=True, metavar="DIR")
    e.set_defaults(func=_edit)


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
    c.add_argument("--netlist", help="the netlist to characterise instead of the kit's: a copy of the kit's, or "
                   "the Magic-extracted one (with --netlist-kind extracted)")
    c.add_argument("--netlist-kind", choices=NETLIST_KINDS, default="plain",
                   help="which netlist --netlist is: plain (the kit's, no parasitics; the default) or extracted "
                   "(Magic's, with parasitics: the library's name and file name carry 'extracted')")
    c.add_argument("--grids-from", metavar="RECORD.json",
                   help="take the refined index grids of an earlier job's record (build/results/<library>.json) "
                   "instead of refining: every shipped index value of this point must be in them; this "
                   "job's own load floors are inserted; the unseen-points gate judges the result")
    c.add_argument("--quiet", action="store_true", help=QUIET_HELP)
    c.set_defaults(func=_characterise)
    k = sub.add_parser("check", help="run every gate on the written libraries")
    k.add_argument("--build", default="build")
    k.add_argument("--jobs", type=int, default=flow.JobConfig().jobs)
    k.add_argument("--quiet", action="store_true", help=QUIET_HELP)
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
    _add_commands(sub)
    _add_scale_commands(sub)
    _add_variability_command(sub)
    return p


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    set_quiet(getattr(args, "quiet", False))
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
