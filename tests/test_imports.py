"""Import structure of the northpulse package."""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "python" / "northpulse"


def package_imports():
    """Each module's imports of sibling modules, at any depth of its code."""
    graph = {}
    for path in sorted(PACKAGE.glob("*.py")):
        tree = ast.parse(path.read_text())
        names = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    names.add(node.module.split(".")[0])
                else:
                    names.update(alias.name for alias in node.names)
        graph[path.stem] = names
    return graph


def find_circle(graph):
    """The first import circle in the graph, as a list of modules, or None."""
    state = {}

    def visit(module, trail):
        if state.get(module) == "open":
            return trail + [module]
        if state.get(module) == "done":
            return None
        state[module] = "open"
        for imported in sorted(graph.get(module, ())):
            circle = visit(imported, trail + [module])
            if circle:
                return circle
        state[module] = "done"
        return None

    for module in sorted(graph):
        circle = visit(module, [])
        if circle:
            return circle
    return None


def test_package_has_no_import_circle():
    graph = package_imports()
    assert {"bench", "model", "params", "sim", "record"} <= set(graph)
    assert find_circle(graph) is None


def test_circle_is_found():
    assert find_circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert find_circle({"a": {"b"}, "b": set()}) is None


def test_model_takes_the_record_from_its_own_module():
    graph = package_imports()
    assert "bench" not in graph["model"]
    assert "params" not in graph["model"]
    assert "record" in graph["model"]
    assert graph["record"] == set()
