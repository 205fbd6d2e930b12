"""The one registry of cells, and the package's import graph.

durloom.cells is the one map from a cell to its generator; the Makefile's cell lists and the
sign-off's [library] name the same cells. The package has no import circle: every import, at the
top of a module or inside a function, is an edge (a late import inside a function only hides a
circle; durloom design note, section 5).
"""

import ast
import re
import tomllib
from pathlib import Path

import pytest

from durloom.cells import GENERATORS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def makefile_cells(path: Path = ROOT / "Makefile") -> set[str]:
    text = path.read_text()
    lists = dict(re.findall(r"(?m)^(PRIM_CELLS|BLOCK_CELLS)\s*:=\s*(.*)$", text))
    if set(lists) != {"PRIM_CELLS", "BLOCK_CELLS"}:
        raise ValueError(f"{path}: PRIM_CELLS and BLOCK_CELLS not both found")
    return set(lists["PRIM_CELLS"].split()) | set(lists["BLOCK_CELLS"].split())


def test_registry_makefile_and_sign_off_name_the_same_cells():
    library = tomllib.loads((ROOT / "signoff" / "frontend.toml").read_text())["library"]["cells"]
    assert set(GENERATORS) == makefile_cells() == set(library)


def import_edges(package: Path) -> dict[str, set[str]]:
    """{module: modules of the same package it imports}, from the source by ast."""
    name = package.name
    modules = {}
    for path in package.rglob("*.py"):
        parts = list(path.relative_to(package.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts = parts[:-1]
        modules[".".join(parts)] = path
    edges = {}
    for module, path in modules.items():
        is_package = path.name == "__init__.py"
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            targets = []
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = module.split(".") if is_package else module.split(".")[:-1]
                    base = base[:len(base) - (node.level - 1)]
                    stem = ".".join(base + ([node.module] if node.module else []))
                else:
                    stem = node.module or ""
                # `from pkg import sub` imports the module pkg.sub where there is one.
                targets = [f"{stem}.{a.name}" if f"{stem}.{a.name}" in modules else stem for a in node.names]
            found.update(t for t in targets if t == name or t.startswith(name + "."))
        edges[module] = {t for t in found if t in modules and t != module}
    return edges


def import_circle(edges: dict[str, set[str]]) -> list[str]:
    """One circle of imports as a list of modules (first repeated at the end), or []."""
    state, stack = {}, []

    def visit(module):
        state[module] = "open"
        stack.append(module)
        for nxt in sorted(edges.get(module, ())):
            if state.get(nxt) == "open":
                return stack[stack.index(nxt):] + [nxt]
            if nxt not in state and (circle := visit(nxt)):
                return circle
        state[module] = "done"
        stack.pop()
        return []

    for module in sorted(edges):
        if module not in state and (circle := visit(module)):
            return circle
    return []


def test_durloom_has_no_import_circle():
    edges = import_edges(ROOT / "durloom")
    assert "durloom.layout.build" in edges and "durloom.cells" in edges["durloom.layout.build"]
    assert import_circle(edges) == []


def test_a_circle_through_a_from_import_is_found():
    edges = import_edges(CASES / "import_circle" / "pkg")
    assert edges["pkg.a"] == {"pkg.b"} and edges["pkg.b"] == {"pkg.a"} and edges["pkg.c"] == set()
    assert import_circle(edges) in (["pkg.a", "pkg.b", "pkg.a"], ["pkg.b", "pkg.a", "pkg.b"])


@pytest.mark.parametrize("edges", [
    {"m.x": {"m.y"}, "m.y": {"m.z"}, "m.z": set()},
    {"m.z": set(), "m.y": {"m.z"}, "m.x": {"m.y"}},
])
def test_a_chain_in_either_order_is_no_circle(edges):
    assert import_circle(edges) == []


def test_a_garbled_makefile_fails(tmp_path):
    bad = tmp_path / "Makefile"
    bad.write_text("PRIM_CELLS := a\n")
    with pytest.raises(ValueError, match="not both found"):
        makefile_cells(bad)
