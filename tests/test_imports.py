import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "lucor"


# IMPORT GRAPH

def module_imports(source, modules):
    """Modules of the package that source imports, at the top or inside functions."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name.split(".") for alias in node.names]
            found.update(parts[1] for parts in names if parts[0] == "lucor" and len(parts) > 1)
        elif isinstance(node, ast.ImportFrom):
            parts = (node.module or "").split(".") if node.module else []
            if node.level == 0 and parts[:1] == ["lucor"]:
                parts = parts[1:]
            elif node.level != 1:
                continue
            if parts:
                found.add(parts[0])
            else:
                found.update(alias.name for alias in node.names)
    unknown = found - set(modules)
    if unknown:
        raise ValueError(f"imports of no module in the package: {', '.join(sorted(unknown))}")
    return found


def import_graph(folder):
    paths = {path.stem: path for path in sorted(Path(folder).glob("*.py")) if path.stem != "__init__"}
    if not paths:
        raise FileNotFoundError(f"no modules in {folder}")
    return {name: module_imports(path.read_text(), paths) for name, path in paths.items()}


def find_cycle(graph):
    """One cycle of the graph as a list of nodes that starts and ends on the same node, or None."""
    state, path = {}, []

    def visit(node):
        state[node] = "open"
        path.append(node)
        for target in sorted(graph.get(node, ())):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        path.pop()
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


# CYCLE FINDER

def test_finds_a_cycle_and_names_it():
    graph = {"top": {"a"}, "a": {"b"}, "b": {"c"}, "c": {"a"}}
    assert find_cycle(graph) == ["a", "b", "c", "a"]
    assert find_cycle({"a": {"a"}}) == ["a", "a"]


def test_diamond_is_no_cycle():
    assert find_cycle({"a": {"b", "c"}, "b": {"d"}, "c": {"d"}, "d": set()}) is None
    assert find_cycle({"d": set(), "c": {"d"}, "b": {"d"}, "a": {"c", "b"}}) is None


# GRAPH READER

def test_reads_imports_at_the_top_and_inside_functions():
    source = ("import os\nimport lucor.spice\nfrom lucor import lane, wake\nfrom lucor.decks import UI\n"
              "from . import front\n\n\ndef run():\n    from lucor import model\n")
    modules = {"spice", "lane", "wake", "decks", "front", "model", "cpu"}
    assert module_imports(source, modules) == {"spice", "lane", "wake", "decks", "front", "model"}


def test_import_of_a_missing_module_fails():
    with pytest.raises(ValueError, match="absent"):
        module_imports("from lucor import absent\n", {"lane"})
    with pytest.raises(SyntaxError):
        module_imports("from lucor import (lane\n", {"lane"})
    with pytest.raises(FileNotFoundError):
        import_graph(PACKAGE / "absent")


# PACKAGE

def test_package_imports_run_one_way():
    graph = import_graph(PACKAGE)
    assert "decks" in graph["lane"] and "decks" in graph["settle"]
    cycle = find_cycle(graph)
    assert cycle is None, "import cycle in lucor: " + " -> ".join(cycle)
