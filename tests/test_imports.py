"""The package's import graph, module-level and function-level imports alike."""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "fathom_leak"


def imports_of(path: Path, package_root: Path) -> set:
    """The project's modules that one file imports, by dotted name."""
    module = ".".join(path.with_suffix("").relative_to(package_root.parent).parts)
    package = module.removesuffix(".__init__") if path.name == "__init__.py" else module.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level:
            parts = package.split(".")
            base = ".".join(parts[:len(parts) - node.level + 1])
            if node.module:
                found.add(f"{base}.{node.module}")
            else:
                found |= {f"{base}.{alias.name}" for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").split(".")[0] == package_root.name:
            found.add(node.module)
        elif isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.split(".")[0] == package_root.name}
    return found


def graph_of(package_root: Path) -> dict:
    graph = {}
    for path in sorted(package_root.rglob("*.py")):
        module = ".".join(path.with_suffix("").relative_to(package_root.parent).parts).removesuffix(".__init__")
        graph[module] = imports_of(path, package_root)
    return graph


def cycles(graph: dict) -> list:
    """Each cycle that a depth-first walk finds, as the list of its modules."""
    found, done = [], set()

    def walk(node, path):
        if node in path:
            found.append(path[path.index(node):] + [node])
            return
        if node in done:
            return
        for target in sorted(graph.get(node, ())):
            walk(target, path + [node])
        done.add(node)
    for node in sorted(graph):
        walk(node, [])
    return found


def test_the_package_imports_no_module_that_imports_it_back():
    graph = graph_of(PACKAGE)
    assert "fathom_leak.report" in graph and "fathom_leak.predict" in graph["fathom_leak.device_terms"]
    assert cycles(graph) == []


def test_a_cycle_is_found_whichever_module_starts(tmp_path):
    package = tmp_path / "pkg"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "a.py").write_text("from . import b\n")
    (package / "b.py").write_text("def late():\n    from .c import name\n")
    (package / "c.py").write_text("from .a import thing\n")
    assert cycles(graph_of(package)) == [["pkg.a", "pkg.b", "pkg.c", "pkg.a"]]
    (package / "c.py").write_text("import os\n")
    assert cycles(graph_of(package)) == []


def test_a_garbled_module_fails(tmp_path):
    package = tmp_path / "pkg"
    package.mkdir()
    (package / "a.py").write_text("from . import (\n")
    try:
        graph_of(package)
    except SyntaxError:
        return
    raise AssertionError("a module that does not parse gave a graph")
