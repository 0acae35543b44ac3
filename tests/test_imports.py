import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "etlow"


def imported_modules(path: Path) -> set[str]:
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module:
                found.add(node.module.split(".")[0])
            elif node.level == 1 or node.module == "etlow":
                found |= {alias.name for alias in node.names}
            elif node.module and node.module.startswith("etlow."):
                found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("etlow.")}
    return found


def import_graph() -> dict[str, set[str]]:
    modules = {path.stem: path for path in PACKAGE.glob("*.py")}
    return {name: imported_modules(path) & set(modules) - {name} for name, path in modules.items()}


def cycle(graph: dict[str, set[str]]) -> list[str]:
    state, trail = {}, []

    def visit(name):
        state[name] = "open"
        trail.append(name)
        for child in sorted(graph[name]):
            if state.get(child) == "open":
                return trail[trail.index(child):] + [child]
            if child not in state:
                found = visit(child)
                if found:
                    return found
        state[name] = "done"
        trail.pop()
        return []

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return []


def test_no_module_imports_one_that_imports_it_back():
    graph = import_graph()
    assert {"cells", "characterise", "liberty", "views"} <= set(graph)
    assert cycle(graph) == []


def test_cycle_finder_sees_a_circle_in_either_order():
    assert cycle({"a": {"b"}, "b": {"a"}}) in (["a", "b", "a"], ["b", "a", "b"])
    assert cycle({"b": {"a"}, "a": {"c"}, "c": {"b"}}) != []
    assert cycle({"a": {"b"}, "b": set()}) == []


def test_cells_sit_below_the_characteriser_and_the_views_above_both():
    graph = import_graph()
    assert "cells" in graph["characterise"]
    assert not graph["cells"] & {"characterise", "liberty", "views"}
    assert {"cells", "characterise", "liberty"} <= graph["views"]
