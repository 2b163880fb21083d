"""Yosys runs: mapping the 4-bit adder with a written library, and proving the mapping.

Mapping: `read_liberty -lib`, `synth`, then `abc -liberty LIB` with ABC's default
script (Yosys 0.69: strash; &get -n; &fraig -x; &put; scorr; dc2; dretime;
strash; &get -n; &dch -f; &nf; &put), no -script, no -D.  After mapping, every
cell left must be one of the library's.

What was run on this machine's Yosys 0.69 (the adder, `abc -liberty`):
- ABC's default script ends on signal 11 ("ABC failed with status B"; yosys-abc
  run alone on the same script exits 139, in `&nf`, after read_scl's warning
  "genlib library reader cannot detect the buffer gate") on every library
  without a buffer cell: the written 1.20, 0.30 and scaled 0.25 V libraries of
  sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 (as written at commit fe4d2ce),
  the kit's typical corner cut to those three cells, and cut to six cells
  without sg13g2_buf_8.  It ends the
  same way on the kit's six cells without sg13g2_inv_1 (no inverter), and on a
  seven-cell library whose sg13g2_inv_1 function was changed into a buffer.
- With a buffer and an inverter it maps: those three written libraries with a
  one-input cell of function "A" added, the kit's three cells with
  sg13g2_buf_8, and the kit's seven cells (sg13g2_a21oi_1, sg13g2_mux2_1 and
  sg13g2_xor2_1 with when-conditioned and non_unate groups), also with every
  time value times 1000, with every timing group of sg13g2_buf_8 or of all seven
  cells left out, and with some tables of other cells left out; the three
  written libraries with the kit's four other cells added (times 1, 1000, 3000).
  On each seven-cell library the adder maps onto 12 sg13g2_nand2_1 and 8
  sg13g2_xor2_1.  `-D 1000` behaves the same as no -D (the crash without a
  buffer included).
- A library of two cell classes (sg13g2_nand2_1 and sg13g2_nor2_1) is not
  converted (ABC's read_lib needs three); Yosys then warns "failed to rename
  ... falling back to liberty format", which fails the run.
- `-script +strash;dc2;map` maps the libraries without a buffer or an inverter,
  warning that there is none, but aborts (status 6, ABC's assertion "Delay > 0"
  in Abc_SclProduceGenlibStr) on a library whose sg13g2_buf_8 has no timing
  group, which scale's left-out arcs can make; the default script maps that one.
So a library without a buffer cell (one input, the function that input) or an
inverter cell (one input, its negation) is refused by name before Yosys runs;
the genlib route of the three-cell libraries is gone.

Yosys 0.69 converts each `-liberty` file to ABC's SCL form once and keeps it in
$TMPDIR/yosys-liberty-scl-cache-<uid>, keyed by the file's path and reused while
it is not older than the file (mtime in whole seconds): a library rewritten at
the same path within that second was mapped with the cells of its earlier
text (measured).  ABC is therefore given a copy in the run folder whose name
carries a hash of the library's bytes.  The conversion's own messages do not
reach the log.

Equivalence: two SAT proofs of miter(RTL, mapped netlist), one with the cells'
functions read from the Liberty (`read_liberty` without -lib) and one with the
kit's own Verilog cell models, so that a wrong function in the written Liberty
(which ABC would map faithfully) fails the second proof.  The kit writes
sg13g2_mux2_1 with a user-defined primitive (ihp_mux2 of sg13g2_udp.v), which
neither read_verilog nor read_slang of Yosys 0.69 reads; each primitive a
mapped cell uses is written as a module whose output is its table read at every
0/1 input (a table that leaves a 0/1 input open, is sequential or gives x
there is refused).  A model found, a missing proof line or any error is a
failing verdict or a YosysError.

Yosys runs with TMPDIR=/tmp and TERM=xterm: ABC hangs when TERM is unset or
dumb and TMPDIR is long.
"""
from __future__ import annotations

import glob
import hashlib
import itertools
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
_PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
_PROOF_FAILED = "SAT proof finished - model found: FAIL!"
# Warnings Yosys may print that say nothing about the library or the mapping.
_HARMLESS_WARNINGS = (
    # ABC's scorr on a design with no flip-flops
    re.compile(r"ABC: Warning: The network is combinational"),
)
UDP_FILE = "sg13g2_udp.v"


class YosysError(RuntimeError):
    """A Yosys run failed or its output could not be read; the message names the run folder."""


@dataclass(frozen=True)
class LibertyCell:
    name: str
    area: float
    inputs: tuple[str, ...]
    output: str
    function: str

    def _plain_function(self) -> str:
        return re.sub(r"[\s()]", "", self.function)

    @property
    def is_buffer(self) -> bool:
        """One input, and the output's function is that input."""
        return len(self.inputs) == 1 and self._plain_function() == self.inputs[0]

    @property
    def is_inverter(self) -> bool:
        """One input, and the output's function is its negation (!A or A')."""
        return len(self.inputs) == 1 and self._plain_function() in (f"!{self.inputs[0]}", f"{self.inputs[0]}'")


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

    An unreadable library raises YosysError, and so does each cell that the mapping
    and the proofs cannot take, named: a pin neither input nor output, other than
    exactly one output pin with a function, a function naming a pin that is not an
    input, or no area.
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
                "the mapping and the proofs take one output pin with its function")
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


def mappable_cells(lib_path: Path) -> list[LibertyCell]:
    """library_cells of lib_path; a library with no cell, no buffer cell or no inverter cell is
    refused (see the module's notes)."""
    cells = library_cells(lib_path)
    if not cells:
        raise YosysError(f"{lib_path} has no cell")
    lacking = [kind for kind, have in (("buffer cell (one input, the function that input)",
                                        any(c.is_buffer for c in cells)),
                                       ("inverter cell (one input, its negation)",
                                        any(c.is_inverter for c in cells))) if not have]
    if lacking:
        raise YosysError(f"{lib_path} has no {' and no '.join(lacking)} among {', '.join(c.name for c in cells)}: "
                         "ABC's default script ends on signal 11 in &nf without one (Yosys 0.69), "
                         "so the adder is not mapped")
    return cells


# ---------------------------------------------------------------- kit Verilog models

def _udp_rows(body: str, name: str, width: int, where: str) -> list[tuple[str, str]]:
    table = re.search(r"\btable\b(.*?)\bendtable\b", body, re.S)
    if table is None:
        raise YosysError(f"{where}: primitive {name} has no table")
    rows = []
    for raw in re.sub(r"//[^\n]*", "", table.group(1)).split(";"):
        if not raw.strip():
            continue
        fields = [f.split() for f in raw.split(":")]
        if len(fields) != 2 or len(fields[0]) != width or len(fields[1]) != 1 \
                or not all(re.fullmatch(r"[01x?b]", e) for e in fields[0] + fields[1]):
            raise YosysError(f"{where}: primitive {name} row {raw.strip()!r} is not a combinational row "
                             f"of {width} inputs (0, 1, x, ?, b) and one output")
        rows.append(("".join(fields[0]), fields[1][0]))
    return rows


def _udp_value(rows: list[tuple[str, str]], bits: tuple[str, ...], name: str, where: str) -> str:
    hits = {out for ins, out in rows
            if all(e == v or e in "?b" for e, v in zip(ins, bits))}
    if hits not in ({"0"}, {"1"}):
        raise YosysError(f"{where}: primitive {name} gives {' or '.join(sorted(hits)) or 'no row (x)'} "
                         f"at inputs {''.join(bits)}; only a 0/1 function of 0/1 inputs is taken")
    return hits.pop()


def udp_module(source: str, name: str, where: str) -> str:
    """The kit primitive `name` of source as a Verilog module: its table read at every 0/1 input."""
    found = re.search(rf"\bprimitive\s+{re.escape(name)}\s*\(([^)]*)\)\s*;(.*?)\bendprimitive\b", source, re.S)
    if found is None:
        raise YosysError(f"{where} has no primitive {name}")
    ports = [p.strip() for p in found.group(1).split(",")]
    if len(ports) < 2 or not all(re.fullmatch(r"[A-Za-z_]\w*", p) for p in ports):
        raise YosysError(f"{where}: primitive {name} port list {found.group(1)!r} not read")
    if re.search(r"\breg\b|\binitial\b", found.group(2)):
        raise YosysError(f"{where}: primitive {name} is sequential; only combinational primitives are taken")
    out, ins = ports[0], ports[1:]
    rows = _udp_rows(found.group(2), name, len(ins), where)
    terms = [" & ".join(f"{'' if b == '1' else '~'}{p}" for p, b in zip(ins, bits))
             for bits in itertools.product("01", repeat=len(ins))
             if _udp_value(rows, bits, name, where) == "1"]
    expr = " | ".join(f"({t})" for t in terms) or "1'b0"
    return (f"// kit primitive {name} ({where}), its table read at every 0/1 input\n"
            f"module {name} ({', '.join(ports)});\n  output {out};\n  input {', '.join(ins)};\n"
            f"  assign {out} = {expr};\nendmodule")


def kit_cell_models(cells: list[str], out: Path) -> Path:
    """The kit's Verilog modules of `cells`, their specify blocks left out, and the kit
    primitives they use written as modules (see udp_module), written to `out`."""
    source = paths.stdcell_verilog()
    text = source.read_text()
    modules, primitives = [], []
    for cell in cells:
        found = re.search(rf"^\s*module\s+{re.escape(cell)}\s*\(.*?^\s*endmodule\b", text, re.S | re.M)
        if found is None:
            raise YosysError(f"kit Verilog {source} has no module {cell}")
        module = re.sub(r"\bspecify\b.*?\bendspecify\b", "", found.group(0), flags=re.S)
        modules.append(_name_primitive_instances(module, cell, primitives))
    if primitives:
        udp = source.with_name(UDP_FILE)
        if not udp.is_file():
            raise YosysError(f"kit primitives file missing: {udp} (used by {', '.join(cells)})")
        udp_text = udp.read_text()
        modules += [udp_module(udp_text, name, str(udp)) for name in dict.fromkeys(primitives)]
    out.write_text("// Kit Verilog cell models, specify blocks left out\n" + "\n\n".join(modules) + "\n")
    return out


def _name_primitive_instances(module: str, cell: str, primitives: list[str]) -> str:
    """Gives each unnamed instance of a kit primitive (ihp_*) a name, as a module instance needs one."""
    count = itertools.count()

    def named(m: re.Match) -> str:
        primitives.append(m.group(2))
        return f"{m.group(1)}{m.group(2)} {cell}_udp{next(count)} ("
    return re.sub(r"^(\s*)(ihp_\w+)\s*\(", named, module, flags=re.M)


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
    log.unlink(missing_ok=True)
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

def liberty_copy(lib_path: Path, run_dir: Path) -> Path:
    """A copy of lib_path in run_dir named by a hash of its bytes, for ABC's SCL cache (see the module's
    notes); copies of other bytes left there by earlier runs are removed."""
    data = lib_path.read_bytes()
    out = run_dir / f"{lib_path.stem}.{hashlib.sha256(data).hexdigest()[:16]}.lib"
    for old in run_dir.glob(f"{glob.escape(lib_path.stem)}.{'[0-9a-f]' * 16}.lib"):
        if old != out:
            old.unlink()
    if not (out.is_file() and out.read_bytes() == data):
        tmp = out.with_suffix(".tmp")
        tmp.write_bytes(data)
        tmp.replace(out)
    return out


def map_design(lib_path: Path, rtl: Path, top: str, run_dir: Path,
               cells: list[LibertyCell]) -> tuple[Path, Path, dict[str, int]]:
    """Maps rtl with `abc -liberty` on (a copy of) lib_path; every cell left must be one of `cells`.
    Returns mapped Verilog, JSON and cell counts."""
    run_dir.mkdir(parents=True, exist_ok=True)
    liberty = liberty_copy(lib_path, run_dir)
    mapped_v, mapped_json = run_dir / f"{top}_mapped.v", run_dir / f"{top}_mapped.json"
    for stale in (mapped_v, mapped_json):
        stale.unlink(missing_ok=True)
    script = render("yosys_map.ys.j2", YosysError, liberty=liberty, source=lib_path, rtl=rtl, top=top,
                    cells=[c.name for c in cells], mapped_verilog=mapped_v.name, mapped_json=mapped_json.name,
                    done_marker=DONE_MARKER)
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
    passed, failed = _PROOF_PASSED in run.log, _PROOF_FAILED in run.log
    if code == 0 and passed and not failed:
        return Proof(cell_models=label, passed=True, detail="no counterexample", run_dir=run_dir)
    if code != 0 and failed and not passed:
        return Proof(cell_models=label, passed=False, detail="counterexample found", run_dir=run_dir)
    raise YosysError(f"equivalence proof undecided in {run.script} (exit {code}): {_first_error(run.log)}")


def map_adder(lib_path: Path, work_dir: Path) -> AdderMapping:
    """Maps designs/adder.v with lib_path and proves the mapped netlist equal to the RTL twice."""
    lib_path, work_dir = Path(lib_path).resolve(), Path(work_dir).resolve()
    if not lib_path.is_file():
        raise YosysError(f"Liberty file missing: {lib_path}")
    rtl = design_path("adder.v")
    cells = mappable_cells(lib_path)
    mapped_v, mapped_json, counts = map_design(lib_path, rtl, "adder", work_dir / "map", cells)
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
