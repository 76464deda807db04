# Package structure

import ast
import re
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "grazespan"
UNIT_NAME = re.compile(r"^[afpnumk]?(f|s|ohm)$", re.I)
JSON_CALLS = {"load", "loads", "dump", "dumps"}
# JSON that is no result file: the run lock's record, rewritten in place under its flock, and a value quoted in
# an error message
OTHER_JSON = {("grazespan.lock", "read_holder"), ("grazespan.lock", "take"), ("grazespan.kit", "shown")}


def module_name(path, package):
    parts = list(path.relative_to(package.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def modules(package=PACKAGE):
    return {module_name(path, package): ast.parse(path.read_text(), str(path))
            for path in sorted(package.rglob("*.py"))}


def imports(name, tree, known):
    """The modules of the package that a module imports anywhere in its text, function bodies included."""
    package = name if name in ("grazespan", "grazespan.checks") else name.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            base = package.split(".")[:len(package.split(".")) - node.level + 1] if node.level else []
            target = ".".join(base + ([node.module] if node.module else []))
            for alias in node.names:
                found.add(f"{target}.{alias.name}" if f"{target}.{alias.name}" in known else target)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return {module for module in found if module in known and module != name}


def circles(graph):
    """Every set of two or more modules that import each other in a loop (Tarjan's strongly connected sets)."""
    index, low, stack, found = {}, {}, [], []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        for target in sorted(graph[node]):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while not group or group[-1] != node:
                group.append(stack.pop())
            if len(group) > 1:
                found.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return found


def calls(tree):
    """(function, call) of every call in a module, with the name of the function that holds it."""
    found = []

    def walk(node, function):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef)):
                walk(child, child.name)
                continue
            if isinstance(child, ast.Call):
                found.append((function, child))
            walk(child, function)

    walk(tree, None)
    return found


def test_import_graph_has_no_circle():
    trees = modules()
    graph = {name: imports(name, tree, trees) for name, tree in trees.items()}
    print(f"structure: {len(graph)} modules, {sum(len(targets) for targets in graph.values())} imports")
    assert graph["grazespan.inversion_report"] >= {"grazespan.inversion", "grazespan.checks.inversion"}
    assert circles(graph) == []


def test_circle_finder_finds_a_circle():
    graph = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    assert circles(graph) == [["a", "b", "c"]]
    assert circles({"a": {"b"}, "b": set()}) == []


def test_import_graph_sees_a_circle_through_a_function_body(tmp_path):
    package = tmp_path / "grazespan"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "first.py").write_text("from .second import value\n")
    (package / "second.py").write_text("def value():\n    from .first import value\n")
    trees = modules(package)
    graph = {name: imports(name, tree, trees) for name, tree in trees.items()}
    assert circles(graph) == [["grazespan.first", "grazespan.second"]]


def test_one_is_number():
    found = [(name, node.lineno) for name, tree in modules().items() for node in ast.walk(tree)
             if isinstance(node, ast.FunctionDef) and node.name.lstrip("_").replace("_", "") == "isnumber"]
    print(f"structure: is_number defined at {found}")
    assert [name for name, _ in found] == ["grazespan.units"]


def unit_tables(tree):
    """Dictionaries that map unit names such as fF or ns to numbers."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Dict) and node.keys:
            keys = [key.value if isinstance(key, ast.Constant) else None for key in node.keys]
            numbers = all(isinstance(value, ast.Constant) and isinstance(value.value, (int, float))
                          for value in node.values)
            if numbers and all(isinstance(key, str) and UNIT_NAME.match(key) for key in keys):
                found.append((node.lineno, keys))
    return found


def test_one_unit_table():
    tables = {name: unit_tables(tree) for name, tree in modules().items()}
    tables = {name: found for name, found in tables.items() if found}
    print(f"structure: tables of unit names {tables}")
    assert tables == {}


@pytest.mark.parametrize("text, found", [('UNITS = {"aF": 1e-18, "fF": 1e-15}', True),
                                         ('C_UNITS = {"FF": 1e-15, "PF": 1e-12}', True),
                                         ('bound = {"percent": percent, "ps": 2.0}', False),
                                         ('layers = {"met1": 0.14, "met2": 0.14}', False)])
def test_unit_tables_are_recognised(text, found):
    assert bool(unit_tables(ast.parse(text))) is found


@pytest.mark.parametrize("key, unit", [("fF", True), ("KOHM", True), ("ps", True), ("F", True), ("layer", False),
                                       ("ff_n40C_1v95", False), ("tt", False)])
def test_unit_names_are_recognised(key, unit):
    assert bool(UNIT_NAME.match(key)) is unit


def test_one_reader_of_the_accuracy_limits():
    readers, named = [], []
    for name, tree in modules().items():
        for function, call in calls(tree):
            target = call.func
            if isinstance(target, ast.Attribute) and isinstance(target.value, ast.Name) \
                    and target.value.id == "tomllib" and target.attr in ("load", "loads"):
                readers.append((name, function))
        named += [name for node in ast.walk(tree) if isinstance(node, ast.Constant) and node.value == "accuracy.toml"]
    print(f"structure: TOML read in {readers}, accuracy.toml named in {named}")
    assert readers == [("grazespan.kit", "read_toml")]
    assert named == ["grazespan.spec"]


def test_result_files_go_through_records():
    found = set()
    for name, tree in modules().items():
        for function, call in calls(tree):
            target = call.func
            if isinstance(target, ast.Attribute) and isinstance(target.value, ast.Name) \
                    and target.value.id == "json" and target.attr in JSON_CALLS:
                found.add((name, function))
    outside = found - OTHER_JSON
    print(f"structure: json called in {sorted(found)}")
    assert {name for name, _ in outside} == {"grazespan.records"}


def test_only_the_command_builds_a_kit():
    found = [(name, function) for name, tree in modules().items() for function, call in calls(tree)
             if isinstance(call.func, ast.Name) and call.func.id == "Kit"]
    print(f"structure: Kit built in {found}")
    assert found == [("grazespan.cli", "__missing__")]
