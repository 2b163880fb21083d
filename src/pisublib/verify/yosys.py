"""Yosys runs: mapping the 4-bit adder with a written library, and proving the mapping.

Mapping: `read_liberty -lib`, `synth`, then ABC with a genlib written from the
Liberty's own cell functions and areas, the classic script `strash; dc2; map`.
ABC's `read_lib` (behind `abc -liberty`) refuses a library of fewer than three
cell classes ("Library with only 2 cell classes cannot be used."), which ruled
it out while the libraries held two cells.  With sg13g2_nor2_1 they hold three,
and Yosys 0.69 was run on the adder with `abc -liberty` on both written
libraries: ABC reads them; its default script then crashes in `&nf` (exit 139,
"ABC failed with status B"), after ABC's warning that the library has no
buffer; with `-script +strash;dc2;map` it maps the adder onto the three cells.
The genlib route stays.  After mapping, every cell left must be one of the
library's.

Equivalence: two SAT proofs of miter(RTL, mapped netlist), one with the cells'
functions read from the Liberty (`read_liberty` without -lib) and one with the
kit's own Verilog cell models, so that a wrong function in the written Liberty
(which ABC would map faithfully) fails the second proof.  A model found, a
missing proof line or any error is a failing verdict or a YosysError.

Yosys runs with TMPDIR=/tmp and TERM=xterm: ABC hangs when TERM is unset or
dumb and TMPDIR is long.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from pisublib.kit import paths
from pisublib.liberty.model import LibertyError
from pisublib.liberty.reader import read_library
from pisublib.verify.sta import design_path
from pisublib.verify.tool_scripts import render

DONE_MARKER = "PISUBLIB-YOSYS-DONE"
ABC_SCRIPT = "+strash;dc2;map"
_PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
_PROOF_FAILED = "SAT proof finished - model found: FAIL!"
# Warnings Yosys may print that say nothing about the library or the mapping.
_HARMLESS_WARNINGS = (
    # ABC's scorr on a design with no flip-flops
    re.compile(r"ABC: Warning: The network is combinational"),
    # the library has no buffer; the classic mapper needs none
    re.compile(r"ABC: Warnings: genlib library reader cannot detect the buffer gate"),
)


class YosysError(RuntimeError):
    """A Yosys run failed or its output could not be read; the message names the run folder."""


@dataclass(frozen=True)
class LibertyCell:
    name: str
    area: float
    inputs: tuple[str, ...]
    output: str
    function: str

    @property
    def expression(self) -> str:
        return genlib_expression(self.function, self.name)


@dataclass(frozen=True)
class YosysRun:
    run_dir: Path
    script: Path
    log: str
    warnings: tuple[str, ...]


@dataclass(frozen=True)
class Proof:
    cell_models: str          # "liberty" or "kit Verilog"
    passed: bool
    detail: str
    run_dir: Path


@dataclass
class EquivalenceVerdict:
    proofs: list[Proof] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return len(self.proofs) == 2 and all(p.passed for p in self.proofs)

    def summary(self) -> str:
        return "; ".join(f"{p.cell_models}: {'proved' if p.passed else 'FAILED'} ({p.detail})"
                         for p in self.proofs) or "no proof ran"


@dataclass(frozen=True)
class AdderMapping:
    netlist: Path
    json: Path
    cells: dict[str, int]
    equivalence: EquivalenceVerdict


# ---------------------------------------------------------------- Liberty cells

def library_cells(lib_path: Path) -> list[LibertyCell]:
    """Every cell of lib_path, read by the Liberty reader, each with one output pin and its function.

    An unreadable library raises YosysError, and so does each cell that the genlib
    cannot hold, named: a pin neither input nor output, other than exactly one output
    pin with a function, a function naming a pin that is not an input, or no area.
    """
    try:
        library = read_library(lib_path)
    except LibertyError as exc:
        raise YosysError(f"Liberty not read: {exc}") from exc
    cells = []
    for cell in library.cells.values():
        odd = [f"{p.name} ({p.direction or 'no direction'})" for p in cell.pins.values()
               if p.direction not in ("input", "output")]
        if odd:
            raise YosysError(f"{lib_path}:{cell.line}: cell {cell.name} has pin(s) that are neither input nor "
                             f"output: {', '.join(odd)}")
        outputs = [p for p in cell.pins.values() if p.direction == "output"]
        with_function = [p for p in outputs if p.function]
        if len(outputs) != 1 or len(with_function) != 1:
            raise YosysError(
                f"{lib_path}:{cell.line}: cell {cell.name} has {len(outputs)} output pin(s) "
                f"({', '.join(p.name for p in outputs) or 'none'}), {len(with_function)} with a function; "
                "the genlib and the proofs take one output pin with its function")
        if cell.area is None:
            raise YosysError(f"{lib_path}:{cell.line}: cell {cell.name} has no area")
        inputs = tuple(p.name for p in cell.pins.values() if p.direction == "input")
        unknown = sorted(set(re.findall(r"[A-Za-z_]\w*", outputs[0].function)) - set(inputs))
        if unknown:
            raise YosysError(f"{lib_path}:{cell.line}: cell {cell.name} function {outputs[0].function!r} names "
                             f"{', '.join(unknown)}, not among its input pins {', '.join(inputs) or '(none)'}")
        cells.append(LibertyCell(name=cell.name, area=cell.area, inputs=inputs,
                                 output=outputs[0].name, function=outputs[0].function))
    return cells


def genlib_expression(function: str, cell: str) -> str:
    """Liberty function syntax in genlib syntax; an AND written as a space is refused."""
    if re.search(r"[\w)']\s+[\w(!]", function):
        raise YosysError(f"cell {cell}: function {function!r} joins terms by a space; not converted")
    return function.replace("&", "*").replace("|", "+").replace(" ", "")


def kit_cell_models(cells: list[str], out: Path) -> Path:
    """The kit's Verilog modules of `cells`, their specify blocks left out, written to `out`."""
    source = paths.stdcell_verilog()
    text = source.read_text()
    modules = []
    for cell in cells:
        found = re.search(rf"^\s*module\s+{re.escape(cell)}\s*\(.*?^\s*endmodule\b", text, re.S | re.M)
        if found is None:
            raise YosysError(f"kit Verilog {source} has no module {cell}")
        modules.append(re.sub(r"\bspecify\b.*?\bendspecify\b", "", found.group(0), flags=re.S))
    out.write_text("// Kit Verilog cell models, specify blocks left out\n" + "\n\n".join(modules) + "\n")
    return out


# ---------------------------------------------------------------- running

def yosys_env() -> dict[str, str]:
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env["TERM"] = "xterm"
    return env


def run_yosys(script_text: str, run_dir: Path, name: str, allow_failure: bool = False) -> tuple[YosysRun, int]:
    """Runs one Yosys script; fails on an unknown warning, an error (unless allowed) or no end marker."""
    exe = shutil.which("yosys")
    if exe is None:
        raise YosysError("yosys is not on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    script, log = run_dir / f"{name}.ys", run_dir / f"{name}.log"
    script.write_text(script_text)
    proc = subprocess.run([exe, "-q", "-l", log.name, "-s", script.name], cwd=run_dir, env=yosys_env(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log_text = log.read_text() if log.is_file() else ""
    warnings = tuple(ln.strip() for ln in log_text.splitlines() if "warning" in ln.lower())
    unknown = [w for w in warnings if not any(p.search(w) for p in _HARMLESS_WARNINGS)]
    if unknown:
        raise YosysError(f"Yosys warned on {script}: {unknown[0]}")
    if proc.returncode != 0 and not allow_failure:
        raise YosysError(f"Yosys exited {proc.returncode} on {script}: {_first_error(log_text + proc.stderr)}")
    if proc.returncode == 0 and DONE_MARKER not in log_text:
        raise YosysError(f"Yosys did not reach the end of {script}")
    return YosysRun(run_dir=run_dir, script=script, log=log_text, warnings=warnings), proc.returncode


def _first_error(text: str) -> str:
    for line in text.splitlines():
        if "ERROR" in line:
            return line.strip()
    return "(no ERROR line)"


# ---------------------------------------------------------------- mapping and proofs

def write_genlib(lib_path: Path, out: Path) -> list[LibertyCell]:
    cells = library_cells(lib_path)
    if not cells:
        raise YosysError(f"{lib_path} has no cell")
    out.write_text(render("yosys_cells.genlib.j2", YosysError, source=lib_path.name, cells=cells))
    return cells


def map_design(lib_path: Path, rtl: Path, top: str, run_dir: Path) -> tuple[Path, Path, dict[str, int]]:
    """Maps rtl with the cells of lib_path; returns mapped Verilog, JSON and cell counts."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cells = write_genlib(lib_path, run_dir / "cells.genlib")
    mapped_v, mapped_json = run_dir / f"{top}_mapped.v", run_dir / f"{top}_mapped.json"
    script = render("yosys_map.ys.j2", YosysError, liberty=lib_path, rtl=rtl, top=top,
                    genlib=run_dir / "cells.genlib", abc_script=ABC_SCRIPT, cells=[c.name for c in cells],
                    mapped_verilog=mapped_v.name, mapped_json=mapped_json.name, done_marker=DONE_MARKER)
    run_yosys(script, run_dir, "map")
    counts = cell_counts(mapped_json, top)
    return mapped_v, mapped_json, counts


def cell_counts(mapped_json: Path, top: str) -> dict[str, int]:
    try:
        cells = json.loads(mapped_json.read_text())["modules"][top]["cells"]
        types = [cell["type"] for cell in cells.values()]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as exc:
        raise YosysError(f"mapped netlist {mapped_json} unreadable for module {top}: "
                         f"{type(exc).__name__}: {exc}") from exc
    if not types:
        raise YosysError(f"mapped netlist {mapped_json} has no cell in module {top}")
    counts: dict[str, int] = {}
    for name in types:
        counts[name] = counts.get(name, 0) + 1
    return counts


def prove_equivalent(rtl: Path, top: str, mapped_v: Path, cell_models: Path, liberty_models: bool,
                     run_dir: Path) -> Proof:
    """SAT proof of miter(rtl, mapped_v); a model found is a failed proof, anything else undecided raises."""
    label = "liberty" if liberty_models else "kit Verilog"
    script = render("yosys_equiv.ys.j2", YosysError, rtl=rtl, top=top, mapped_verilog=mapped_v,
                    cell_models=cell_models, cell_models_liberty=liberty_models, cell_models_source=label,
                    done_marker=DONE_MARKER)
    run, code = run_yosys(script, run_dir, "equiv", allow_failure=True)
    if code == 0 and _PROOF_PASSED in run.log:
        return Proof(cell_models=label, passed=True, detail="no counterexample", run_dir=run_dir)
    if code != 0 and _PROOF_FAILED in run.log:
        return Proof(cell_models=label, passed=False, detail="counterexample found", run_dir=run_dir)
    raise YosysError(f"equivalence proof undecided in {run.script} (exit {code}): {_first_error(run.log)}")


def map_adder(lib_path: Path, work_dir: Path) -> AdderMapping:
    """Maps designs/adder.v with lib_path and proves the mapped netlist equal to the RTL twice."""
    lib_path, work_dir = Path(lib_path).resolve(), Path(work_dir).resolve()
    if not lib_path.is_file():
        raise YosysError(f"Liberty file missing: {lib_path}")
    rtl = design_path("adder.v")
    mapped_v, mapped_json, counts = map_design(lib_path, rtl, "adder", work_dir / "map")
    kit_models = kit_cell_models(sorted(counts), work_dir / "map" / "kit_cells.v")
    verdict = EquivalenceVerdict()
    verdict.proofs.append(prove_equivalent(rtl, "adder", mapped_v, lib_path, True, work_dir / "equiv_liberty"))
    verdict.proofs.append(prove_equivalent(rtl, "adder", mapped_v, kit_models, False, work_dir / "equiv_kit"))
    return AdderMapping(netlist=mapped_v, json=mapped_json, cells=counts, equivalence=verdict)


def structural_json(lib_path: Path, netlist: Path, top: str, run_dir: Path) -> Path:
    """A structural netlist over the library's cells, written by Yosys as JSON."""
    lib_path = Path(lib_path).resolve()
    cells = library_cells(lib_path)
    out = Path(run_dir).resolve() / f"{top}.json"
    script = render("yosys_structural.ys.j2", YosysError, liberty=lib_path, netlist=Path(netlist).resolve(),
                    top=top, cells=[c.name for c in cells], json=out.name, done_marker=DONE_MARKER)
    run_yosys(script, Path(run_dir).resolve(), "structural")
    return out
