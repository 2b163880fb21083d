"""The JSON record of one supply's characterisation (build/results/<library>.json).

It holds what the report and the checks read back: the netlists, the cells,
the timing groups and arcs characterised, per family of cells the shipped (or
scaled) grid and the refined one with each refinement round, its insertions
and the miss that caused each, the domain probe and its floors, the ngspice
cost of every phase, every measured point of the final sweep (by state), and
the arcs that the leave-out check left out.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from pathlib import Path

from pisublib.characterize.corner import Corner
from pisublib.characterize.domain import Domain
from pisublib.characterize.families import Family
from pisublib.characterize.grid import SlewFactor
from pisublib.characterize.refine import Insertion, Miss, Refinement
from pisublib.characterize.sweep import Cost
from pisublib.characterize.tasks import SweepResult
from pisublib.liberty.data import LibraryData


@dataclass
class CornerRun:
    """Everything one supply's characterisation made, before the leave-out check."""
    corner: Corner
    netlist: Path
    data: LibraryData
    results: list[SweepResult]
    families: list[Family]
    domain: Domain
    factor: SlewFactor | None
    reused: int = 0                    # points of the final tables taken from the refinement's runs
    groups: list = field(default_factory=list)   # every timing group of the cells (characterize.arcs.TimingArc)


def cost_record(cost: Cost, points: int) -> dict:
    return dict(points=points, transients=cost.transients, cpu_seconds=cost.cpu_seconds)


def miss_dict(m: Miss) -> dict:
    slew, load = m.point.slew_load
    return dict(cell=m.cell, pin=m.pin, state=m.state, in_edge=m.in_edge, quantity=m.quantity, axis=m.point.axis,
                slew=slew, load=load, predicted=m.predicted, measured=m.measured,
                relative_error=m.error / abs(m.measured), half_bound=m.allowed, label=m.label)


def insertion_dict(i: Insertion) -> dict:
    return dict(axis=i.axis, value=i.value, lo=i.lo, hi=i.hi, round=i.round, cause=miss_dict(i.cause))


def worst_miss(misses: list[Miss]) -> dict | None:
    """The miss of greatest relative error (None when the round had none)."""
    worst = None
    for m in misses:
        if worst is None or m.error / abs(m.measured) > worst.error / abs(worst.measured):
            worst = m
    return None if worst is None else miss_dict(worst)


def refinement_record(ref: Refinement) -> dict:
    rounds = [dict(round=r.round, grid=[len(r.grid.slews), len(r.grid.loads)], training_points=r.training_points,
                   nodes=cost_record(r.node_cost, r.node_runs), training=cost_record(r.training_cost, r.training_runs),
                   misses=len(r.misses), worst=worst_miss(r.misses), inserted=[insertion_dict(i) for i in r.inserted])
              for r in ref.rounds]
    return dict(rounds=rounds, inserted=[insertion_dict(i) for i in ref.inserted],
                unresolved=[miss_dict(m) for m in ref.unresolved])


def _sum(costs: list[Cost]) -> Cost:
    total = Cost()
    for c in costs:
        total.add(c)
    return total


def family_costs(f: Family) -> dict:
    """ngspice cost of one family's refinement. 'shipped_grid' is round 1's node sweep: the shipped (or
    scaled) grid run alone, as a characterisation without refinement would run it."""
    rounds = f.refinement.rounds
    refine = _sum([r.node_cost for r in rounds] + [r.training_cost for r in rounds])
    return dict(shipped_grid=cost_record(rounds[0].node_cost, rounds[0].node_runs) if rounds else None,
                refinement=cost_record(refine, sum(r.node_runs + r.training_runs for r in rounds)))


def costs_record(run: CornerRun) -> dict:
    """ngspice cost of each phase, over every family."""
    fams = [family_costs(f) for f in run.families]
    final = _sum([r.cost for r in run.results])

    def total(phase: str) -> dict:
        parts = [c[phase] for c in fams if c[phase] is not None]
        return dict(points=sum(p["points"] for p in parts), transients=sum(p["transients"] for p in parts),
                    cpu_seconds=sum(p["cpu_seconds"] for p in parts))

    return dict(shipped_grid=total("shipped_grid"),
                domain_probe=cost_record(run.domain.cost, sum(len(p.loads) for p in run.domain.probes)),
                refinement=total("refinement"),
                final_sweep=dict(cost_record(final, sum(len(r.points) for r in run.results) - run.reused),
                                 taken_from_refinement=run.reused))


def family_record(f: Family) -> dict:
    return dict(name=f.name, cells=list(f.cells), base_grid=asdict(f.base), grid=asdict(f.refinement.grid),
                refinement=refinement_record(f.refinement), costs=family_costs(f))


def domain_record(run: CornerRun) -> dict:
    probes = [dict(cell=p.cell, pin=p.pin, state=p.state, in_edge=p.in_edge, slew=p.slew, loads=list(p.loads),
                   delays=list(p.delays)) for p in run.domain.probes]
    return dict(floors=run.domain.floors, probes=probes)


def sweeps_record(run: CornerRun) -> list[dict]:
    return [dict(cell=r.task.arc.cell, pin=r.task.arc.pin, output=r.task.arc.output, sense=r.task.arc.sense,
                 side=dict(r.task.arc.side), in_edge=r.task.in_edge, points=[asdict(p) for p in r.points])
            for r in run.results]


def group_records(data: LibraryData) -> list[dict]:
    """Every timing group the candidate library holds: its pin, when, sense and output edges."""
    return [dict(cell=c.name, pin=a.related_pin, when=a.when or "", sense=a.timing_sense,
                 out_edges=[e for e in ("rise", "fall") if f"cell_{e}" in a.tables])
            for c in data.cells for p in c.pins for a in p.arcs]


def state_spread(run: CornerRun) -> list[dict]:
    """For each unconditioned group over several states of one sense (no when groups beside it):
    the greatest relative difference between its states' values at one node, per quantity (the
    states it writes the worst of); nodes where a state's value is not positive (delays that change
    sign below a load floor) are not counted."""
    by_state = {(r.task.arc, r.task.in_edge): r.points for r in run.results}
    out = []
    for g in run.groups:
        if g.when is not None or len(g.states) < 2 or g.sense == "non_unate" or \
                any(o.pin == g.pin and o.when for o in run.groups if o.cell == g.cell):
            continue
        spread = {}
        for q in ("delay", "transition"):
            worst = 0.0
            for e in ("rise", "fall"):
                rows = [[getattr(p, q) for p in by_state[(a, e)]] for a in g.states]
                for values in zip(*rows):
                    lo, hi = min(values), max(values)
                    if lo > 0:
                        worst = max(worst, (hi - lo) / lo)
            spread[q] = worst
        out.append(dict(cell=g.cell, pin=g.pin, states=[a.condition for a in g.states], **spread))
    return out


def corner_record(run: CornerRun, left_out: list[dict], reference_netlist: Path) -> dict:
    """arcs: (cell, pin, when, output edge) of every timing group and output edge characterised."""
    factor = run.factor
    slew = None if factor is None else dict(
        factor=factor.factor, text=factor.describe(), vdd=factor.vdd, nominal_vdd=factor.nominal_vdd,
        load=factor.load, input_transition=factor.input_transition,
        transitions={f"{v:g}V {e}": t for (v, e), t in factor.transitions.items()})
    groups = group_records(run.data)
    arcs = [[g["cell"], g["pin"], g["when"], e] for g in groups for e in g["out_edges"]]
    return dict(library=run.data.name, vdd=run.corner.vdd, netlist=str(Path(run.netlist).resolve()),
                reference_netlist=str(Path(reference_netlist).resolve()),
                cells=list(dict.fromkeys(c.name for c in run.data.cells)), arcs=arcs, groups=groups,
                state_spread=state_spread(run),
                families=[family_record(f) for f in run.families], slew_factor=slew,
                domain=domain_record(run), costs=costs_record(run), sweeps=sweeps_record(run), left_out=left_out)
