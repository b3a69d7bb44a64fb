# ---------------------------------------------------------------------------------------------
# test_imports.py: imports within omtix/char and omtix/compare run downward
# ---------------------------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

from omtix import tech

PACKAGES = ("char", "compare")


def imports_of(path, package):
    """The omtix modules that a file imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1:
                base = f"omtix.{package}"
            elif node.level == 2:
                base = "omtix"
            elif node.level == 0 and (node.module or "").startswith("omtix"):
                base = None
            else:
                continue
            module = node.module if base is None else \
                (f"{base}.{node.module}" if node.module else base)
            names = [f"{module}.{a.name}" for a in node.names]
            found.update(names + [module])
        elif isinstance(node, ast.Import):
            found.update(a.name for a in node.names if a.name.startswith("omtix"))
    return found


def graph():
    modules = {}
    for package in PACKAGES:
        for path in sorted((tech.ROOT / "omtix" / package).glob("*.py")):
            modules[f"omtix.{package}.{path.stem}"] = (path, package)
    return {name: {m for m in imports_of(path, package) if m in modules and m != name}
            for name, (path, package) in modules.items()}


def cycle(edges):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for nxt in sorted(edges.get(node, ())):
            if state.get(nxt) == "open":
                return trail[trail.index(nxt):] + [nxt] if nxt in trail else [node, nxt]
            if nxt not in state:
                found = visit(nxt, trail + [nxt])
                if found:
                    return found
        state[node] = "done"
        return None

    for start in sorted(edges):
        if start not in state:
            found = visit(start, [start])
            if found:
                return found
    return None


def test_no_module_imports_one_that_imports_it_back():
    edges = graph()
    assert "omtix.char.ngspice" in edges and "omtix.compare.bench" in edges
    assert cycle(edges) is None, " -> ".join(cycle(edges))


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"b"}}, ["b", "c", "b"]),
    ({"a": {"b"}, "b": {"c"}, "c": set()}, None),
])
def test_cycle_finder(edges, expected):
    assert cycle(edges) == expected


def test_a_function_level_import_counts(tmp_path):
    path = tmp_path / "late.py"
    path.write_text("def f():\n    from .run import Task\n    return Task\n")
    assert "omtix.char.run" in imports_of(path, "char")
