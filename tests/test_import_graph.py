"""No import circle among the package's modules (issue 13, part 4).

The graph is read from the source with ast, every import statement counted wherever it stands
(module level, inside a function, under `if TYPE_CHECKING:`), so that a circle hidden from the
interpreter by a late or type-only import is still one. The scan is tried on a made-up package
with a circle, and on one with a module that does not parse, before it is trusted on pisublib.
"""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "src" / "pisublib"


def module_names(package: Path) -> dict[str, Path]:
    """dotted module name -> file, for every .py file under the package folder."""
    names = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[".".join(parts)] = path
    return names


def _targets(node: ast.AST, module: str, is_package: bool) -> list[str]:
    if isinstance(node, ast.Import):
        return [a.name for a in node.names]
    if not isinstance(node, ast.ImportFrom):
        return []
    if node.level:
        base = module.split(".") if is_package else module.split(".")[:-1]
        base = base[:len(base) - node.level + 1]
        target = ".".join(base + ([node.module] if node.module else []))
    else:
        target = node.module or ""
    return [target] + [f"{target}.{a.name}" for a in node.names]


def import_graph(package: Path) -> dict[str, set[str]]:
    """module -> the package's modules it imports (a SyntaxError names the file that fails)."""
    names = module_names(package)
    graph = {}
    for module, path in names.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        is_package = path.name == "__init__.py"
        graph[module] = {t for node in ast.walk(tree) for t in _targets(node, module, is_package)
                         if t in names and t != module}
    return graph


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Every circle met by a depth-first walk, as the list of modules round it."""
    state: dict[str, int] = {}
    found: list[list[str]] = []

    def walk(node: str, path: list[str]) -> None:
        state[node] = 1
        path.append(node)
        for nxt in sorted(graph[node]):
            if state.get(nxt) == 1:
                found.append(path[path.index(nxt):] + [nxt])
            elif nxt not in state:
                walk(nxt, path)
        path.pop()
        state[node] = 2

    for node in sorted(graph):
        if node not in state:
            walk(node, [])
    return found


def _package(tmp_path: Path, files: dict[str, str]) -> Path:
    root = tmp_path / "madeup"
    for name, text in {"__init__.py": "", **files}.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def test_pisublib_has_no_import_circle():
    graph = import_graph(PACKAGE)
    assert len(graph) > 50, f"only {len(graph)} modules found under {PACKAGE}"
    assert "pisublib.characterize.record" in graph and "pisublib.flow" in graph
    assert circles(graph) == []


def test_record_and_flow_import_one_way():
    graph = import_graph(PACKAGE)
    assert "pisublib.characterize.record" in graph["pisublib.flow"]
    assert "pisublib.flow" not in graph["pisublib.characterize.record"]


@pytest.mark.parametrize("a_text", [
    "from madeup.b import g\n",
    "from typing import TYPE_CHECKING\nif TYPE_CHECKING:\n    from madeup.b import g\n",
    "def f():\n    from .b import g\n    return g\n",
    "import madeup.b\n",
])
def test_a_circle_is_found_however_the_import_is_written(tmp_path, a_text):
    root = _package(tmp_path, {"a.py": a_text, "b.py": "from madeup.a import f\n\ndef g():\n    return 1\n"})
    found = circles(import_graph(root))
    assert found and set(found[0]) == {"madeup.a", "madeup.b"}


def test_a_three_module_circle_in_a_subpackage_is_found(tmp_path):
    root = _package(tmp_path, {"sub/__init__.py": "", "sub/a.py": "from ..c import h\n",
                               "b.py": "from madeup.sub.a import x\n", "c.py": "from . import b\n"})
    found = circles(import_graph(root))
    assert found and set(found[0]) == {"madeup.sub.a", "madeup.b", "madeup.c"}


def test_one_way_imports_give_no_circle(tmp_path):
    root = _package(tmp_path, {"a.py": "from madeup.b import g\n", "b.py": "import json\n\ndef g():\n    return 1\n"})
    assert circles(import_graph(root)) == []


def test_a_module_that_does_not_parse_fails_the_scan(tmp_path):
    root = _package(tmp_path, {"a.py": "from madeup.b import (g\n", "b.py": ""})
    with pytest.raises(SyntaxError, match="a.py"):
        import_graph(root)
