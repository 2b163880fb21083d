"""The deck of one sample, one cell and one supply (decks/templates/variability.sp.j2).

The cell is written out as a subcircuit of its own (variability_cell.sp.j2): every transistor of the
kit netlist, its gate behind a series source of the sample's delta-Vth, its W and L the sample's.
Every input pin has a ramp source of its own whose start and end levels are deck parameters; each
point sets them (the arc's pin ramps on its input edge, the side inputs hold their levels) with the
input transition and the load by alterparam, then reset and one transient, as arc_sweep.sp.j2 does;
its waveform (v(in), v(out), i(vin) of the arc's pin) is written with wrdata and measured in Python
as the characterisation measures (characterize.sweep.measure_point).
"""
from __future__ import annotations

import math
from pathlib import Path

from pisublib.characterize import measure
from pisublib.characterize.corner import Corner
from pisublib.characterize.sweep import MAX_STEPS, Point
from pisublib.decks.render import render, spice_number
from pisublib.extract.devices import GEOMETRY_PARAMS, spice_length
from pisublib.kit.netlist import SUPPLY_PORTS, Subckt

from .draws import DeviceDraw
from .points import StudyPoint

OUTPUT_NODE = "out"


class DeckError(ValueError):
    """Draws or points that do not fit the cell they are written for."""


def subckt_name(cell: str) -> str:
    return f"{cell}_drawn"


def device_rows(sub: Subckt, draws: dict[str, DeviceDraw]) -> list[dict]:
    """One row a transistor for variability_cell.sp.j2; the draws must be the cell's transistors, of
    their models, around the netlist's W and L."""
    names = {t.name for t in sub.transistors}
    if set(draws) != names:
        raise DeckError(f"{sub.name}: draws of {sorted(draws)}, transistors {sorted(names)}")
    rows = []
    for t in sub.transistors:
        d = draws[t.name]
        w, l = spice_length(t.params["w"]), spice_length(t.params["l"])
        if d.model != t.model or not (math.isclose(d.w_nominal_m, w, rel_tol=1e-9)
                                      and math.isclose(d.l_nominal_m, l, rel_tol=1e-9)):
            raise DeckError(f"{sub.name} {t.name}: drawn as a {d.model} around W {d.w_nominal_m:g} L "
                            f"{d.l_nominal_m:g}, the netlist has a {t.model} of W {w:g} L {l:g}")
        geometry = " ".join(f"{k}={t.params[k]}" for k in GEOMETRY_PARAMS if k in t.params)
        rows.append(dict(name=t.name, model=t.model, drain=t.drain, gate=t.gate, source=t.source, bulk=t.bulk,
                         dvth=spice_number(d.dvth_v), w=spice_number(d.w_m), l=spice_number(d.l_m),
                         w_nominal=spice_number(w), l_nominal=spice_number(l), ng=t.params.get("ng", "1"),
                         geometry=geometry))
    return rows


def input_pins(sub: Subckt, output: str) -> list[str]:
    return [p for p in sub.signal_ports if p != output]


def connections(sub: Subckt, output: str) -> list[str]:
    """The instance's nodes in port order: the output, in_<pin> for each input, the rails."""
    return [OUTPUT_NODE if p == output else p.lower() if p in SUPPLY_PORTS else f"in_{p.lower()}"
            for p in sub.ports]


def levels(point: StudyPoint, inputs: list[str]) -> dict[str, tuple[str, str]]:
    """pin -> (start, end) level: the arc's pin from one rail to the other on its input edge, every
    side input at its state's level."""
    arc, vdd = point.arc.arc, point.vdd
    side = dict(arc.side)
    out = {}
    for pin in inputs:
        if pin == arc.pin:
            start, end = (0.0, vdd) if point.arc.in_edge == "rise" else (vdd, 0.0)
        elif pin in side:
            start = end = vdd if side[pin] else 0.0
        else:
            raise DeckError(f"{point.label}: input {pin} is neither the arc's pin nor a side input")
        out[pin] = (spice_number(start), spice_number(end))
    return out


def deck_point(point: StudyPoint, window: Point, inputs: list[str], th: measure.Thresholds, index: int) -> dict:
    """The template's values of one point: ramp, load, window, step, levels and its waveform file."""
    if (window.slew, window.load) != (point.slew, point.load):
        raise DeckError(f"{point.label}: window of another point ({window.slew:g} s, {window.load:g} F)")
    tfull = measure.ramp_full_time(point.slew, point.arc.in_edge, th)
    td = 0.05 * tfull + 1e-12
    tstop = td + tfull + window.tail
    tmax = tstop / MAX_STEPS if window.max_step is None else min(window.max_step, tstop / MAX_STEPS)
    return dict(label=point.label, pin=point.arc.arc.pin, levels=levels(point, inputs), td=spice_number(td),
                tfull=spice_number(tfull), load=spice_number(point.load), tstop=spice_number(tstop),
                tstep=spice_number(tstop / 1000), tmax=spice_number(tmax), data=f"point_{index:03d}.dat")


def render_deck(sample: int, sub: Subckt, draws: dict[str, DeviceDraw], corner: Corner,
                points: list[StudyPoint], windows: list[Point], th: measure.Thresholds) -> str:
    """The deck of one sample of one cell at one supply: the points in the order given, point k's
    waveform in point_<k>.dat."""
    if not points or len(points) != len(windows):
        raise DeckError(f"{sub.name}: {len(points)} points and {len(windows)} windows")
    cells = {p.cell for p in points}
    outputs = {p.arc.arc.output for p in points}
    if cells != {sub.name} or len(outputs) != 1 or any(abs(p.vdd - corner.vdd) > 1e-12 for p in points):
        raise DeckError(f"{sub.name} at {corner.vdd:g} V: points of cells {sorted(cells)}, outputs "
                        f"{sorted(outputs)}, supplies {sorted({p.vdd for p in points})}")
    output = outputs.pop()
    inputs = input_pins(sub, output)
    return render("variability.sp.j2", sample=sample, cell=sub.name, vdd=spice_number(corner.vdd),
                  corner=corner.mos, temperature=corner.temperature, corner_lib=corner.corner_lib(),
                  subckt_name=subckt_name(sub.name), ports=list(sub.ports), devices=device_rows(sub, draws),
                  inputs=inputs, connections=connections(sub, output),
                  points=[deck_point(p, w, inputs, th, k) for k, (p, w) in enumerate(zip(points, windows))])


def deck_name(sample: int, cell: str, corner: Corner) -> str:
    tag = "nominal" if sample < 0 else f"s{sample:03d}"
    return f"{tag}_{cell}_{corner.label}.sp"


def run_folder(root: Path, sample: int, cell: str, corner: Corner) -> Path:
    tag = "nominal" if sample < 0 else f"s{sample:03d}"
    return Path(root) / tag / f"{cell}_{corner.label}"
