"""One arc and one input edge over a list of (input transition, load) points.

All points run in one ngspice process (one deck, one run folder); waveforms
are written with wrdata and measured in Python. A point whose measurement
fails is run again, a fixed number of times, with a window four times longer;
then the sweep fails naming the cell, arc and point.
"""
from __future__ import annotations

import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pisublib.characterize import measure
from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.decks.render import render, spice_number
from pisublib.kit.netlist import Subckt
from pisublib.sim.ngspice import run_deck

RETRIES = 3
WINDOW_GROWTH = 4.0
MAX_STEPS = 400          # the largest time step is the window over this


class CharacterisationError(RuntimeError):
    """A point that could not be measured after its retries."""


@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    tail: float                    # time allowed after the input ramp ends
    max_step: float | None = None  # largest time step; None: the window over MAX_STEPS


@dataclass(frozen=True)
class PointResult:
    slew: float
    load: float
    delay: float
    transition: float
    out_edge: str
    input_capacitance: float  # F: the input pin's charge-to-threshold capacitance at this point
                              # (measure.threshold_capacitance; input_threshold_pct of the edge)


@dataclass
class Cost:
    """What a set of ngspice runs took: transient analyses run (retries included) and the CPU
    seconds of the ngspice processes (user + system, from the worker's child-process usage)."""
    transients: int = 0
    cpu_seconds: float = 0.0

    def add(self, other: "Cost") -> "Cost":
        self.transients += other.transients
        self.cpu_seconds += other.cpu_seconds
        return self


def _child_cpu_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def connections(subckt: Subckt, arc: Arc) -> list[str]:
    side = dict(arc.side)
    nodes = []
    for port in subckt.ports:
        if port == arc.pin:
            nodes.append("in")
        elif port == arc.output:
            nodes.append("out")
        elif port in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port in side:
            nodes.append(f"side_{port}")
        else:
            raise CharacterisationError(f"{arc.label}: port {port} has no connection")
    return nodes


def _deck_points(points: list[Point], in_edge: str, th: measure.Thresholds) -> list[dict]:
    rows = []
    for i, p in enumerate(points):
        tfull = measure.ramp_full_time(p.slew, in_edge, th)
        td = 0.05 * tfull + 1e-12
        tstop = td + tfull + p.tail
        tmax = tstop / MAX_STEPS if p.max_step is None else min(p.max_step, tstop / MAX_STEPS)
        rows.append(dict(td=spice_number(td), tfull=spice_number(tfull), load=spice_number(p.load),
                         tstop=spice_number(tstop), tstep=spice_number(tstop / 1000),
                         tmax=spice_number(tmax), data=f"point_{i:03d}.dat"))
    return rows


def render_sweep(subckt: Subckt, arc: Arc, in_edge: str, points: list[Point], corner: Corner,
                 netlist: Path, th: measure.Thresholds) -> str:
    side = [(f"{name}", spice_number(corner.vdd if level else 0.0)) for name, level in arc.side]
    return render("arc_sweep.sp.j2", cell=arc.cell, pin=arc.pin, output=arc.output,
                  in_edge=in_edge, out_edge=arc.output_edge(in_edge), vdd=spice_number(corner.vdd),
                  corner=corner.mos, temperature=corner.temperature, corner_lib=corner.corner_lib(),
                  netlist=str(Path(netlist).resolve()), side=side, connections=connections(subckt, arc),
                  points=_deck_points(points, in_edge, th))


def read_wrdata(path: Path) -> tuple[np.ndarray, ...]:
    if not path.is_file():
        raise measure.MeasureError(f"no waveform written: {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] < 4:
        raise measure.MeasureError(f"waveform too short or missing columns: {path}")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def measure_point(path: Path, point: Point, arc: Arc, in_edge: str, vdd: float,
                  th: measure.Thresholds) -> PointResult:
    """Delay, output transition and input capacitance of one point from its wrdata record.

    ngspice's i(vin) is positive into the input source's + terminal, so the current into the
    pin is -i(vin); the input capacitance is the charge it carried until v(in) crossed the
    edge's input threshold, over the voltage covered (measure.threshold_capacitance).
    """
    t, vin, vout, iin = read_wrdata(path)
    out_edge = measure.edge_direction(vout, vdd)
    if out_edge != arc.output_edge(in_edge):
        raise CharacterisationError(f"{arc.label}: input {in_edge} gave output {out_edge}, "
                                    f"but {arc.sense} expects {arc.output_edge(in_edge)}")
    return PointResult(point.slew, point.load,
                       measure.delay(t, vin, vout, vdd, in_edge, out_edge, th),
                       measure.transition(t, vout, vdd, out_edge, th), out_edge,
                       measure.threshold_capacitance(t, vin, -iin, vdd, in_edge,
                                                     measure.input_fraction(th, in_edge)))


def sweep_arc(subckt: Subckt, arc: Arc, in_edge: str, points: list[Point], corner: Corner,
              netlist: Path, th: measure.Thresholds, run_dir: Path,
              cost: Cost | None = None) -> list[PointResult]:
    """All points in one ngspice process; cost, when given, counts the transients and CPU seconds."""
    cost = cost if cost is not None else Cost()
    results: dict[int, PointResult] = {}
    pending = dict(enumerate(points))
    errors: dict[int, str] = {}
    for attempt in range(RETRIES + 1):
        order = sorted(pending)
        deck = render_sweep(subckt, arc, in_edge, [pending[i] for i in order], corner, netlist, th)
        started = _child_cpu_seconds()
        run_deck(deck, run_dir, name=f"sweep_try{attempt}.sp")
        cost.add(Cost(len(order), _child_cpu_seconds() - started))
        for k, i in enumerate(order):
            try:
                results[i] = measure_point(run_dir / f"point_{k:03d}.dat", pending[i], arc, in_edge,
                                           corner.vdd, th)
                del pending[i]
            except measure.MeasureError as exc:
                errors[i] = str(exc)
                p = pending[i]
                pending[i] = Point(p.slew, p.load, p.tail * WINDOW_GROWTH)
        if not pending:
            return [results[i] for i in range(len(points))]
    first = min(pending)
    raise CharacterisationError(
        f"{arc.label} input {in_edge} at {corner.label}: point (transition {points[first].slew:.4g} s, "
        f"load {points[first].load:.4g} F) not measured after {RETRIES} retries: {errors[first]}; "
        f"deck kept in {run_dir}")
