"""The checks of scale's libraries: the unseen-supplies gate and the specification's form measured.

The gate: direct ngspice runs (verify.unseen, the gate's positions: every interval of both axes
and the four corner cells of every table, from each output's min_capacitance up) on every
library scale wrote at scale_job.GATE_SUPPLIES, supplies that neither the reference nor the
capacitance fit used; the leave-out check ran them too, at its own positions. The
specification's bound, 5 % or 2 ps. Every arc of the reference is in the written library and
passes, or is on the leave-out list.

The specification's form (models.spec_form) is evaluated at the leave-out check's direct runs, per
arc class, quantity and supply, and reported: it is not written, so it gates nothing.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from pisublib import scale_job
from pisublib.characterize.corner import Corner
from pisublib.liberty.reader import read_library
from pisublib.characterize.arcs import Arc, states_of_group
from pisublib.kit import header
from pisublib.models import scale, scaled_library, spec_form
from pisublib.verify import unseen
from pisublib.verify.gates import Verdict

EDGES = ("rise", "fall")


class ScaleCheckError(RuntimeError):
    """A scaled library or record that is missing or cannot be read."""


def scaled_paths(build: Path) -> dict[float, Path]:
    """The joined scaled library of every gate supply (make joins build/scale/lib/<library>/)."""
    out = {}
    for vdd in scale_job.GATE_SUPPLIES:
        name = Corner(vdd).liberty_name
        path = scale_job.scale_dir(build) / "lib" / f"{name}.lib"
        if not path.is_file():
            raise ScaleCheckError(f"scaled library missing: {path} (run `make scaled`)")
        out[vdd] = path
    return out


def left_out_inputs(build: Path, lib_path: Path) -> set[tuple[str, str, str, str]]:
    """(cell, pin, when or '', output edge) of the arcs the leave-out check left out, from the scaled
    library's record; a cell the library does not hold is an error."""
    record_path = lib_path.parent / f"{lib_path.stem}.json"
    try:
        record = json.loads(record_path.read_text())
        keys = {tuple(k) for k in record["left_out"]}
        if any(len(k) != 4 for k in keys):
            raise ValueError("a left-out arc is not (cell, pin, when, output edge)")
    except (OSError, KeyError, TypeError, ValueError) as exc:
        raise ScaleCheckError(f"{record_path}: no leave-out list ({exc})") from None
    lib = read_library(lib_path)
    for cell, *_ in keys:
        if cell not in lib.cells:
            raise ScaleCheckError(f"{record_path}: left-out arc of a cell {cell} the library does not hold")
    return keys


def expected_arcs(refs: list[scale.Reference]) -> set[tuple[str, str, str, str]]:
    """Every timing group and output edge of the references' cells: what scale writes unless it leaves
    it out."""
    return scaled_library.expected_keys(refs)


def row_state(lib, row) -> Arc:
    """The state whose run gave a row's measured value (the group's only state when it has one)."""
    cell = lib.cells[row.cell]
    out = scale.output_pins(cell)[0]
    inputs = [p.name for p in cell.pins.values() if p.direction == "input"]
    group = states_of_group(row.cell, out.function, inputs, out.name, row.pin, "non_unate", row.when or None)
    found = [s for s in group.states if (s.condition if s.side else "") == row.state] if row.state else \
        list(group.states[:1]) if len(group.states) == 1 else []
    if len(found) != 1:
        raise ScaleCheckError(f"{row.label}: no single state {row.state!r} in its group")
    return found[0]


@dataclass
class SupplyGate:
    vdd: float
    verdict: Verdict
    rows: list


def judge_supplies(gates: list[SupplyGate]) -> tuple[bool, list[str]]:
    """Every supply passes; the failing supplies named."""
    if not gates:
        return False, ["no supply judged"]
    failing = [f"{g.vdd:g} V: {g.verdict.summary()[:300]}" for g in gates if not g.verdict.passed]
    return not failing, failing


def class_of(model: scale.Model, lib, row) -> str:
    """The arc class of the state that gave the row's measured value, on the row's output edge."""
    return model.arc_model(row_state(lib, row)).paths[row.predicted_edge].arc_class.name


def _class_key(name: str, quantity: str) -> str:
    return f"{name} {quantity}"


def written_by_class(model, libs: dict[float, object], gates: list[SupplyGate]) -> dict[str, dict]:
    """Worst error of the written form per arc class and quantity, then supply (str), over every
    gated row: its share of the bound, relative error and where it lies."""
    out: dict[str, dict] = {}
    classes: dict[tuple, str] = {}
    for g in gates:
        for r in g.rows:
            if not r.gated:
                continue
            where = (g.vdd, r.cell, r.pin, r.when, r.state, r.predicted_edge)
            if where not in classes:
                classes[where] = class_of(model, libs[g.vdd], r)
            per = out.setdefault(_class_key(classes[where], r.quantity), {})
            cur = per.get(f"{g.vdd:g}")
            if cur is None or r.error / r.allowed > cur["of_bound"]:
                per[f"{g.vdd:g}"] = dict(of_bound=r.error / r.allowed, relative=r.relative_error, vdd=g.vdd,
                                         at=r.label, predicted=r.predicted, measured=r.measured)
    return out


def leave_out_rows(build: Path) -> list[tuple[float, unseen.Comparison]]:
    """(supply, row) of every direct run of scale's leave-out check (every arc, at its supplies)."""
    path = scale_job.scale_dir(build) / "leave_out_rows.json"
    try:
        records = json.loads(path.read_text())
        rows = [(float(m["vdd"]), unseen.Comparison(m["library"], m["cell"], m["pin"], m["in_edge"], m["quantity"],
                                                    m["slew"], m["load"], m["predicted"], m["measured"],
                                                    m["out_edge"], m["out_edge"], when=m["when"], state=m["state"]))
                for m in records]
    except (OSError, KeyError, TypeError, ValueError) as exc:
        raise ScaleCheckError(f"{path}: cannot read the leave-out check's rows ({exc})") from None
    if not rows:
        raise ScaleCheckError(f"{path}: no row")
    return rows


def nominal_key(nominal, state: Arc) -> tuple[str, str]:
    """The nominal library's group of one state: its own when group, else its pin's unconditioned one."""
    out = scale.output_pins(nominal.cells[state.cell])[0]
    for t in out.timings:
        if t.related_pin == state.pin and t.when:
            inputs = [p.name for p in nominal.cells[state.cell].pins.values() if p.direction == "input"]
            group = states_of_group(state.cell, out.function, inputs, out.name, t.related_pin, "non_unate", t.when)
            if group.states == (state,):
                return (state.pin, t.when)
    return (state.pin, "")


def spec_form_figures(model, nominal, refs, rows: list[tuple[float, unseen.Comparison]], th) -> dict:
    """The specification's form at direct runs of every arc (the leave-out check's, at supplies neither
    the reference nor the fit used): per arc class and quantity its K, and per supply its worst
    relative error and where it lies, with the written form's worst at the same rows. Each row is
    predicted by the model of the state that gave its measured value, on that state's nominal table."""
    fits = spec_form.fit_all(model, nominal, refs, th)
    lib = refs[-1].lib
    items, written, states, keys = [], {}, {}, {}
    for vdd, r in rows:
        where = (r.cell, r.pin, r.when, r.state)
        if where not in states:
            states[where] = row_state(lib, r)
            keys[where] = nominal_key(nominal, states[where])
        am = model.arc_model(states[where])
        name = am.paths[r.predicted_edge].arc_class.name
        fit = fits.get((name, r.quantity))
        if fit is None:
            raise ScaleCheckError(f"{r.label}: no K fitted for class {name} ({r.quantity})")
        pred = spec_form.spec_value(model, nominal, am, r.predicted_edge, r.quantity, vdd, r.slew, r.load, fit.k,
                                    keys[where])
        key = _class_key(name, r.quantity)
        items.append((key, fit, pred, r, vdd))
        per = written.setdefault(key, {})
        per[f"{vdd:g}"] = max(per.get(f"{vdd:g}", 0.0), r.relative_error)
    figures = class_figures(items)
    for key, f in figures.items():
        f["written_worst"] = written[key]
    return figures


def class_figures(items) -> dict[str, dict]:
    """items: (class and quantity, KFit, prediction, direct-run row, supply). Per key: K, the rows,
    how many miss the bound, and per supply (str) the rows, misses and the greatest relative error
    with where it lies."""
    figures: dict[str, dict] = {}
    for key, fit, pred, r, vdd in items:
        err = abs(pred - r.measured) / abs(r.measured) if r.measured else math.inf
        f = figures.setdefault(key, dict(k=fit.k, fit_points=fit.points, fit_rms_log=fit.rms_log, rows=0,
                                         misses=0, supplies={}))
        miss = int(abs(pred - r.measured) > r.allowed)
        f["rows"] += 1
        f["misses"] += miss
        at = f["supplies"].setdefault(f"{vdd:g}", dict(rows=0, misses=0, worst=-1.0))
        at["rows"] += 1
        at["misses"] += miss
        if err > at["worst"]:
            at.update(worst=err, at=r.label, predicted=pred, measured=r.measured)
    for f in figures.values():
        f["worst"] = max(at["worst"] for at in f["supplies"].values())
    return figures


def scale_gate(build: Path, work: Path, jobs: int, mos: str = "mos_tt", temperature: float = 25.0):
    """The gate over every gate supply, with the written form's and the specification's form's
    figures per arc class."""
    model, params, params_path, nominal, refs = scale_job.load_inputs(build, mos, temperature)
    th = header.thresholds(header.shipped_library())
    paths = scaled_paths(build)
    expected = expected_arcs(refs)
    libs = {vdd: read_library(path) for vdd, path in paths.items()}
    left_out = {vdd: left_out_inputs(build, path) for vdd, path in paths.items()}
    batches = [unseen.Batch(lib, unseen.pos.GATE, True, work / "scale_gate" / f"{vdd:g}V") for vdd, lib in libs.items()]
    gates = []
    measured_all = unseen.measure_batches(batches, mos, scale_job.paths.stdcell_spice(), th, jobs)
    for (vdd, lib), measured in zip(libs.items(), measured_all):
        rows = unseen.compare_library(lib, measured)
        gates.append(SupplyGate(vdd, unseen.judge_unseen(rows, expected, left_out[vdd]), rows))
    passed, failing = judge_supplies(gates)
    figures = dict(supplies={f"{g.vdd:g}": dict(points=sum(1 for r in g.rows if r.gated),
                                                worst_of_bound=g.verdict.worst_value,
                                                worst_at=getattr(g.verdict.worst, "label", None))
                             for g in gates},
                   written_by_class=written_by_class(model, libs, gates),
                   spec_form=spec_form_figures(model, nominal, refs, leave_out_rows(build), th),
                   listed_misses=[f"{r.label}: error {r.relative_error * 100:.1f} % (bound "
                                  f"{r.allowed / abs(r.measured) * 100:.1f} %), below the declared min_capacitance"
                                  for g in gates for r in unseen.outside_misses(g.rows)])
    summary = ("; ".join(f"{g.vdd:g} V worst {g.verdict.worst_value:.3f} of the bound" for g in gates)
               if passed else "; ".join(failing))
    figures.update(section_title="scale: the written form and the specification's form at unseen supplies",
                   section_text=section_text(figures, refs, build))
    return passed, summary, figures


FLOOR_GOAL = 1.5       # the goal: a scaled floor at most this many times the direct one


def _pct(value: float | None) -> str:
    return "-" if value is None else f"{value * 100:.2f} %"


def written_table(figures: dict, supplies: list[str]) -> list[str]:
    """Per arc class and quantity, at each gate supply: the written form's worst at the gate (its
    share of the bound) and at the leave-out check."""
    head = " | ".join(f"{v} V gate (of bound) | {v} V check" for v in supplies)
    lines = [f"| arc class | quantity | {head} |", "|---|---|" + "---|" * (2 * len(supplies))]
    for key, spec in sorted(figures["spec_form"].items()):
        name, quantity = key.rsplit(" ", 1)
        gate = figures["written_by_class"].get(key, {})
        cells = []
        for v in supplies:
            g = gate.get(v)
            cells += [f"{g['relative'] * 100:.2f} % ({g['of_bound']:.2f})" if g else "left out",
                      _pct(spec["written_worst"].get(v))]
        lines.append(f"| {name} | {quantity} | {' | '.join(cells)} |")
    return lines


def spec_table(figures: dict, supplies: list[str]) -> list[str]:
    """Per arc class and quantity: the specification's form's K and, at each supply, its worst at the
    leave-out check's rows and how many of them miss the bound."""
    lines = [f"| arc class | quantity | K | {' | '.join(f'{v} V worst (misses)' for v in supplies)} |",
             "|---|---|---|" + "---|" * len(supplies)]
    for key, spec in sorted(figures["spec_form"].items()):
        name, quantity = key.rsplit(" ", 1)
        cells = [f"{at['worst'] * 100:.1f} % ({at['misses']} of {at['rows']})" if (at := spec["supplies"].get(v))
                 else "-" for v in supplies]
        lines.append(f"| {name} | {quantity} | {spec['k']:.4g} | {' | '.join(cells)} |")
    return lines


def floor_rows(left: dict) -> list[dict]:
    """Each gate supply's cells: the scaled floor, the direct one and their ratio (None where the
    direct probe found no floor in its span)."""
    rows = []
    for f in left.get("floors", []):
        ratio = f["scaled_floor"] / f["direct_floor"] if f.get("direct_floor") else None
        rows.append(dict(f, ratio=ratio, over_goal=ratio is None or ratio > FLOOR_GOAL))
    return rows


def floor_table(rows: list[dict]) -> list[str]:
    lines = ["| supply | cell | scaled floor (fF) | direct floor (fF) | scaled / direct |", "|---|---|---|---|---|"]
    for f in rows:
        direct = (f"{f['direct_floor'] * 1e15:.3g}" if f.get("direct_floor") else
                  f"not measured: {f['probe_error'][:120]}" if f.get("probe_error") else
                  f"above the probe's {f['probe_loads'][1] * 1e15:.3g}")
        ratio = f"{f['ratio']:.2f}" if f["ratio"] is not None else "-"
        lines.append(f"| {f['vdd']:g} V | {f['cell']} | {f['scaled_floor'] * 1e15:.3g} | {direct} | {ratio} |")
    return lines


def fit_table(record: dict) -> list[str]:
    """Per cell and input pin: the fitted coefficients' worst and median relative error over the
    reference's table points the fit used, and their count."""
    lines = ["| cell | pin | worst | median | points |", "|---|---|---|---|---|"]
    for cell, pins in record["cells"].items():
        for pin, e in pins.items():
            lines.append(f"| {cell} | {pin} | {e['worst'] * 100:.2f} % | {e['median'] * 100:.2f} % | {e['points']} |")
    return lines


def greatest_spec_class(spec: dict) -> str:
    """The arc class and quantity whose specification's-form worst error is the greatest."""
    if not spec:
        raise ScaleCheckError("no arc class of the specification's form to report")
    return max(spec, key=lambda k: spec[k]["worst"])


def section_text(figures: dict, refs, build: Path) -> str:
    """The report's section: the fit, both forms' figures per arc class and supply, the floors."""
    left = json.loads((scale_job.scale_dir(build) / "left_out.json").read_text())
    supplies = list(figures["supplies"])
    lines = [f"Written form: the cells' node equations, capacitances fitted on the {refs[0].vdd:g} V library "
             f"({refs[0].lib.source}). Leave-out check at {', '.join(f'{v:g}' for v in left['check_supplies'])} V "
             f"(its position lists, every arc); gate at {', '.join(supplies)} V (the gate's positions, the written "
             "arcs). Error = |model - ngspice| / ngspice; bound 5 % or 2 ps. The former written form "
             "(weights on two directly characterised references 0.1 V apart, a tau term and two DC terms) is "
             "no longer built: it is neither written nor reported.", ""]
    fit = json.loads(scale_job.fit_path(build).read_text())
    lines += [f"The capacitance fit on the {fit['supply']:g} V library (delay and transition tables, from each "
              "output's min_capacitance up), its error at the points it used:", ""]
    lines += fit_table(fit)
    lines += ["", "The written form at the gate's and the leave-out check's direct runs:", ""]
    lines += written_table(figures, supplies)
    lines += ["", "The specification's form (not written), at the leave-out check's rows:", ""]
    lines += spec_table(figures, supplies)
    worst_key = greatest_spec_class(figures["spec_form"])
    lines += ["", "The specification's form scales the 1.20 V tables, whose shape is not the sub-threshold one "
              "(the switching point moves from mid-supply, slow-input delays follow the input ramp and change "
              "sign at light loads), by one factor a class; its greatest error is "
              f"{figures['spec_form'][worst_key]['worst'] * 100:.1f} % ({worst_key})."]
    lines += ["", f"Load floors (min_capacitance): scale's from the model's delays, the direct one from "
              f"ngspice (the leave-out check's probe); goal: scaled at most {FLOOR_GOAL:g} times direct.", ""]
    lines += floor_table(floor_rows(left))
    lines += ["", "Left out by the leave-out check (each on the unmet list with its error):"]
    lines += [f"- {m['cell']} {m['pin']}{' when ' + m['when'] if m['when'] else ''} output {m['out_edge']} "
              f"{m['quantity']} at {m['vdd']:g} V: "
              f"{m['relative_error'] * 100:.2f} %" for m in left["misses"]] or ["- none"]
    return "\n".join(lines)
