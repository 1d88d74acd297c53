import ast
from pathlib import Path

import pytest

PACKAGE = Path("muster_card")


def module_name(path):
    parts = list(path.with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def import_graph(root=PACKAGE):
    """{module: modules of the package that it imports}, imports inside functions included."""
    modules = {module_name(path.relative_to(root.parent)): path for path in sorted(root.rglob("*.py"))}
    graph = {}
    for name, path in modules.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
                found |= {f"{target}.{alias.name}" if f"{target}.{alias.name}" in modules else target
                          for alias in node.names}
            elif isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names}
        graph[name] = {target for target in found
                       if target in modules and target != name and not name.startswith(target + ".")}
    return graph


def circles(graph):
    """Each import circle once, as the list of its modules from the least name."""
    found = set()
    for start in graph:
        stack = [[start]]
        while stack:
            path = stack.pop()
            for target in graph[path[-1]]:
                if target == start:
                    first = path.index(min(path))
                    found.add(tuple(path[first:] + path[:first]))
                elif target not in path:
                    stack.append(path + [target])
    return sorted(found)


def test_the_package_has_no_import_circle():
    assert circles(import_graph()) == []


def write(folder, files):
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_a_circle_through_a_function_level_import_is_found(tmp_path):
    write(tmp_path / "nokit", {"__init__.py": "", "a.py": "from . import b\n",
                               "b.py": "def f():\n    from .sub import c\n",
                               "sub/__init__.py": "", "sub/c.py": "from .. import a\n"})
    assert circles(import_graph(tmp_path / "nokit")) == [("nokit.a", "nokit.b", "nokit.sub.c")]


def test_one_way_imports_are_no_circle(tmp_path):
    write(tmp_path / "nokit", {"__init__.py": "", "a.py": "from . import b\nfrom .b import name\n",
                               "b.py": "import os\n"})
    assert circles(import_graph(tmp_path / "nokit")) == []


def test_a_module_that_does_not_parse_fails(tmp_path):
    write(tmp_path / "nokit", {"__init__.py": "", "a.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        import_graph(tmp_path / "nokit")
