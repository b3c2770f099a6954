"""No import circle, and no step importing a step above it, with late imports inside functions counted too."""

import ast
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "imports"
# the shared base is step 0; the command line above every step
STEPS = {"sizing": 1, "benches": 2, "layout": 3, "cli": 4, "__main__": 4}


def modules(root, package):
    """Dotted name of every module of the package under root, with its path."""
    folder = Path(root) / package
    found = {}
    for path in sorted(folder.rglob("*.py")):
        parts = (package,) + path.relative_to(folder).with_suffix("").parts
        found[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    if not found:
        raise FileNotFoundError(f"{folder} holds no Python module")
    return found


def imports(root, package):
    """The package's own modules that each of its modules imports."""
    found = modules(root, package)
    graph = {}
    for name, path in found.items():
        here = name if path.name == "__init__.py" else name.rpartition(".")[0]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parts = here.split(".")
                    base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
                targets.update(f"{base}.{alias.name}" if f"{base}.{alias.name}" in found else base for alias in node.names)
        graph[name] = sorted(target for target in targets if target in found and target != name)
    return graph


def circles(graph):
    """Every import circle once, each as the modules along it from its least name."""
    found = set()

    def walk(path):
        for target in graph[path[-1]]:
            if target in path:
                circle = path[path.index(target):]
                start = circle.index(min(circle))
                found.add(tuple(circle[start:] + circle[:start]))
            else:
                walk(path + [target])

    for name in graph:
        walk([name])
    return sorted(found)


def step(name):
    parts = name.split(".")
    return STEPS.get(parts[1], 0) if len(parts) > 1 else 0


def upward(graph):
    """Imports of a step above the importing module's own."""
    return sorted((name, target) for name, targets in graph.items() for target in targets if step(target) > step(name))


def test_the_package_has_no_import_circle_and_no_import_upward():
    graph = imports(Path(__file__).parents[1], "aruslope")
    assert {"aruslope.sizing.pump", "aruslope.benches.transfer", "aruslope.layout.pump"} <= set(graph)
    assert "aruslope.sizing" in graph["aruslope.sizing.channel"]
    assert circles(graph) == []
    assert upward(graph) == []


def test_a_circle_through_a_late_import_is_found():
    graph = imports(CASES / "circle", "pkg")
    assert graph["pkg.c"] == ["pkg.a"]
    assert circles(graph) == [("pkg.a", "pkg.b", "pkg.c")]


def test_an_import_one_step_up_is_found_and_one_within_its_step_is_not():
    graph = imports(CASES / "upward", "pkg")
    assert graph["pkg.benches.packet"] == ["pkg.benches.transfer", "pkg.sizing.pump"]
    assert graph["pkg.layout.pump"] == ["pkg.benches.packet", "pkg.sizing"]
    assert circles(graph) == []
    assert upward(graph) == [("pkg.benches.transfer", "pkg.layout.channel"), ("pkg.sizing.pump", "pkg.layout.channel")]


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError):
        imports(CASES / "garbled", "pkg")


def test_a_missing_package_fails():
    with pytest.raises(FileNotFoundError):
        imports(CASES, "nokit_package")
