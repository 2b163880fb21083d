"""A planted fault in `pisublib merge`: the merge keeps the first file's voltage, takes the later tables.

The fault is tests/patches/merge_keeps_first_voltage.patch (its first lines say it is a deliberate
test bug), applied with `patch -p1` to a copy of the package made in a temporary folder; nothing in
src/ knows of it. The copy's merge is run in a subprocess whose PYTHONPATH is the copy, on the
written 1.20 V and 0.30 V libraries, in each order. The merged library declares the first file's
nom_voltage and operating conditions and holds the later file's cells, tables and all. The
unpatched package's unseen-points direct runs on it (ngspice at the declared voltage) must fail on
value on every arc; a simulator error there raises, and fails the test. The same two inputs given
to the unpatched merge are refused, naming nom_voltage and both values, and nothing is written.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

import pisublib
from pisublib import cli
from pisublib.liberty.compare import diff_groups
from pisublib.liberty.parse import parse_file
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import merge_split
from pisublib.kit import header, paths
from pisublib.verify import unseen

from planted import patched_copy

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "patches" / "merge_keeps_first_voltage.patch"
PATCHED_FILE = Path("pisublib") / "liberty" / "commands.py"
JOBS = max(1, os.cpu_count() or 1)

ORDERS = [("1p20V", "0p30V"), ("0p30V", "1p20V")]
OPERATING_POINT = ("nom_voltage", "default_operating_conditions")


def _files(tree: Path) -> dict[Path, bytes]:
    return {p.relative_to(tree): p.read_bytes() for p in sorted(tree.rglob("*"))
            if p.is_file() and "__pycache__" not in p.parts}


@pytest.fixture(scope="module")
def patched_src(tmp_path_factory) -> Path:
    """A copy of src/pisublib with the planted patch applied; the folder to put on PYTHONPATH."""
    return patched_copy(PATCH, ROOT / "src" / "pisublib", tmp_path_factory.mktemp("patched"))


def _patched_env(patched_src: Path) -> dict[str, str]:
    return {**os.environ, "PYTHONPATH": str(patched_src)}


def test_the_patch_changes_only_commands_py_in_the_copy(patched_src):
    ours, theirs = _files(ROOT / "src" / "pisublib"), _files(patched_src / "pisublib")
    assert sorted(ours) == sorted(theirs), "the patch added or removed files"
    changed = [p for p in ours if ours[p] != theirs[p]]
    assert changed == [PATCHED_FILE.relative_to("pisublib")], changed
    assert PATCH.read_text().splitlines()[0].startswith("DELIBERATE TEST BUG")


def test_the_subprocess_imports_the_patched_copy(patched_src):
    done = subprocess.run([sys.executable, "-c", "import pisublib; print(pisublib.__file__)"],
                          env=_patched_env(patched_src), cwd=patched_src.parent, capture_output=True,
                          text=True, check=True)
    assert Path(done.stdout.strip()) == patched_src / "pisublib" / "__init__.py", done.stdout


# The merge runs on three cells of each written library (cut by `pisublib subset`): an inverter, a
# two-input NAND and the xor2 with its when and non_unate groups. The direct runs of the 1.20 V
# header over the 0.30 V tables run microsecond ramps at 1.20 V, which the whole set makes long.
MERGED_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1")


def _subset(lib: Path, out: Path) -> Path:
    assert cli.main(["subset", str(lib), "--cells", *MERGED_CELLS, "--out", str(out)]) == 0
    joined = out.with_suffix(".lib")
    joined.write_text(merge_split(out))
    return joined


@pytest.fixture(scope="module", params=ORDERS, ids=lambda o: f"{o[0]}_then_{o[1]}")
def planted_merge(request, patched_src, written_libraries, tmp_path_factory):
    """(first label, later label, merged Liberty file) made by the patched copy's CLI merge."""
    first, later = request.param
    work = tmp_path_factory.mktemp(f"merge_{first}_{later}")
    small = {label: _subset(written_libraries[label], work / f"{label}_cells") for label in (first, later)}
    out = work / "merged"
    done = subprocess.run([sys.executable, "-m", "pisublib.cli", "merge", str(small[first]),
                           str(small[later]), "--out", str(out)],
                          env=_patched_env(patched_src), cwd=patched_src.parent, capture_output=True, text=True)
    assert done.returncode == 0, f"the patched merge failed (exit {done.returncode}):\n{done.stderr}"
    assert "taken from" in done.stderr, done.stderr
    merged = work / "merged.lib"
    merged.write_text(merge_split(out))
    return first, later, merged, small


def test_patched_merge_declares_the_first_voltage_and_holds_the_later_tables(planted_merge):
    first, later, merged, small = planted_merge
    tree, a, b = parse_file(merged), parse_file(small[first]), parse_file(small[later])
    for name in OPERATING_POINT:
        assert tree.attribute(name).value == a.attribute(name).value != b.attribute(name).value, name
    ops = list(tree.groups("operating_conditions"))
    assert len(ops) == 1 and diff_groups(ops[0], next(a.groups("operating_conditions"))) == []
    assert read_library(merged).nom_voltage == read_library(small[first]).nom_voltage
    assert [c.name for c in tree.groups("cell")] == list(MERGED_CELLS)
    assert [c.name for c in tree.groups("cell")] == [c.name for c in b.groups("cell")]
    for cell in b.groups("cell"):
        assert diff_groups(tree.group("cell", cell.name), cell) == [], cell.name
        assert diff_groups(tree.group("cell", cell.name), a.group("cell", cell.name)) != [], cell.name


def _worst_and_least(rows) -> str:
    by_arc: dict[tuple[str, str, str, str], list] = {}
    for r in rows:
        by_arc.setdefault(r.key, []).append(r)
    return "; ".join(
        f"{unseen.arc_label(arc)}: {sum(r.error > r.allowed for r in rs)}/{len(rs)} miss, worst error "
        f"{max(r.error for r in rs):.4g} s, error/allowed "
        f"{min(r.error / r.allowed for r in rs):.3g}..{max(r.error / r.allowed for r in rs):.3g}, relative "
        f"{min(r.relative_error for r in rs):.3g}..{max(r.relative_error for r in rs):.3g}"
        for arc, rs in sorted(by_arc.items()))


@pytest.mark.slow
def test_unseen_points_fail_on_value_on_every_arc(planted_merge, tmp_path):
    """The gate's positions only (its extra points below a floor and at grid nodes judge nothing)."""
    first, later, merged, _ = planted_merge
    lib = read_library(merged)
    measured = unseen.measure_library(lib, "mos_tt", paths.stdcell_spice(), header.thresholds(lib), tmp_path / "run", JOBS,
                                      extras=False)
    rows = unseen.compare_library(lib, measured, extras=False)
    arcs = unseen.library_arcs(lib)
    verdict = unseen.judge_unseen(rows, arcs)
    summary = _worst_and_least(rows)
    assert not verdict.passed, f"the gate passed a {first} header over {later} tables: {summary}"
    assert arcs and {r.key for r in rows} == arcs, summary
    missed = {r.key for r in rows if r.error > r.allowed}
    assert missed == arcs, f"arcs with no value miss: {sorted(arcs - missed)}; {summary}"


@pytest.mark.parametrize("order", ORDERS, ids=lambda o: f"{o[0]}_then_{o[1]}")
def test_unpatched_merge_refuses_naming_the_voltage(order, written_libraries, tmp_path, capsys):
    assert Path(pisublib.__file__).resolve().is_relative_to(ROOT / "src"), pisublib.__file__
    a, b = (written_libraries[label] for label in order)
    va, vb = (parse_file(p).attribute("nom_voltage").value for p in (a, b))
    assert va != vb
    parent = tmp_path / "parent"
    parent.mkdir()
    out = parent / "merged"
    assert cli.main(["merge", str(a), str(b), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert f"nom_voltage differs: {a} has {va}, {b} has {vb}" in err, err
    assert not out.exists() and list(parent.iterdir()) == []
