"""Imports between the characteriser's modules"""

import ast
from pathlib import Path

import pytest

PACKAGE = "kimira.char"
FOLDER = Path(__file__).resolve().parents[1] / "kimira" / "char"


def imported(tree, modules):
    """Modules of the package that one module's import statements name."""
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            if name.startswith(PACKAGE + ".") and name.split(".")[2] in modules:
                found.add(name.split(".")[2])
    return found


def graph():
    modules = {path.stem: ast.parse(path.read_text(), str(path)) for path in sorted(FOLDER.glob("*.py"))}
    return {name: imported(tree, modules) - {name} for name, tree in modules.items()}, modules


def circle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in sorted(edges[name]):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_no_module_of_the_characteriser_imports_another_in_a_circle():
    edges, _ = graph()
    print(f"checking {len(edges)} modules of {PACKAGE}")
    assert {"run", "flop", "liberty", "settings", "switch"} <= set(edges)
    assert circle(edges) is None, " -> ".join(circle(edges) or [])


def test_no_import_sits_inside_a_function():
    _, modules = graph()
    inner = []
    for name, tree in modules.items():
        for function in (node for node in ast.walk(tree) if isinstance(node, (ast.FunctionDef,
                                                                              ast.AsyncFunctionDef))):
            for node in ast.walk(function):
                if isinstance(node, (ast.Import, ast.ImportFrom)):
                    inner.append(f"{name}.{function.name} line {node.lineno}")
    assert inner == []


def test_shared_settings_come_from_their_own_module():
    edges, _ = graph()
    for name in ("check", "flopcheck", "compare", "flopcompare", "flop", "run", "switch"):
        assert "run" not in edges[name], name
    assert edges["settings"] <= {"deck", "cells"}


@pytest.mark.parametrize("edges, expected", [({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
                                             ({"a": {"b"}, "b": set(), "c": {"a", "b"}}, None)])
def test_circle_finder_on_small_graphs(edges, expected):
    assert circle(edges) == expected
