"""Imports"""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "axmel"
BENCHES = ("axmel.margins", "axmel.rate", "axmel.characterise", "axmel.bias")


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path, name, modules):
    """The axmel modules that one module imports anywhere in its text, in functions too."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in modules else base for alias in node.names]
        else:
            continue

        # Take the longest axmel module that a dotted name starts with
        for target in targets:
            while target and target not in modules:
                target = target.rpartition(".")[0]
            if target:
                found.add(target)
    return found - {name}


@pytest.fixture(scope="module")
def graph():
    paths = {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}
    found = {name: sorted(imported(path, name, paths)) for name, path in paths.items()}
    for name, targets in found.items():
        print(f"{name} -> {', '.join(targets) or '-'}")
    return found


def reached(graph, start):
    """Every module that start imports, directly or through others."""
    seen, waiting = set(), list(graph[start])
    while waiting:
        name = waiting.pop()
        if name not in seen:
            seen.add(name)
            waiting += graph[name]
    return seen


def test_every_form_of_import_is_read(cases, graph):
    found = imported(cases / "imports_forms.txt", "axmel.forms", graph)
    print(sorted(found))
    assert found == {"axmel", "axmel.spice", "axmel.cells.mos", "axmel.cdl", "axmel.rate", "axmel.liberty",
                     "axmel.cells.mcml_latch"}

    # build imports draw and lef inside build_cells alone
    assert {"axmel.cdl", "axmel.draw", "axmel.lef"} <= set(graph["axmel.build"])


def test_no_import_cycle(graph):
    state, path = {}, []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for target in graph[name]:
            if state.get(target) == "open":
                pytest.fail("import cycle: " + " -> ".join(path[path.index(target):] + [target]))
            if target not in state:
                visit(target)
        path.pop()
        state[name] = "done"

    for name in graph:
        if name not in state:
            visit(name)
    print(f"{len(graph)} modules, no cycle")


def test_no_cell_imports_the_build(graph):
    for name in graph:
        if name.startswith("axmel.cells"):
            print(f"{name} reaches {', '.join(sorted(reached(graph, name))) or 'nothing'}")
            assert "axmel.build" not in reached(graph, name), name


def test_benches_import_spice_and_not_each_other(graph):
    for name in BENCHES:
        print(f"{name} imports {', '.join(graph[name])}")
        assert "axmel.spice" in graph[name], name
        assert not reached(graph, name) & (set(BENCHES) - {name}), name
