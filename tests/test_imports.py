import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PACKAGE = "selmora"


# reading the imports
def module_names(folder, package):
    """{dotted name: file} of every module under folder, which is read as the package."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is not a folder")
    names = {}
    for path in sorted(folder.rglob("*.py")):
        parts = [package, *path.relative_to(folder).with_suffix("").parts]
        if parts[-1] == "__init__":
            parts.pop()
        names[".".join(parts)] = path
    if not names:
        raise FileNotFoundError(f"{folder} holds no module")
    return names


def resolve(name, names):
    """The module that an imported name means: the name itself, else the module that holds it."""
    while name and name not in names:
        name = name.rpartition(".")[0]
    return name or None


def imported(module, path, names, package):
    """Names of the package's modules that one module imports, at the top or inside functions."""
    own_package = module if path.name == "__init__.py" else module.rpartition(".")[0]
    wanted = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            wanted += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = own_package.split(".")
                base = ".".join(base[:len(base) - node.level + 1])
                source = f"{base}.{node.module}" if node.module else base
            else:
                source = node.module
            wanted += [f"{source}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.Call) and called_name(node.func) == "import_module":
            first = node.args[0] if node.args else None
            if not (isinstance(first, ast.Constant) and isinstance(first.value, str)):
                raise ValueError(f"{path}:{node.lineno}: import_module with a name that is not written out")
            wanted.append(own_package + first.value if first.value.startswith(".") else first.value)
    inside = {name for name in wanted if name == package or name.startswith(package + ".")}
    return {resolve(name, names) for name in inside} - {None}


def called_name(function):
    if isinstance(function, ast.Attribute):
        return function.attr
    return function.id if isinstance(function, ast.Name) else None


def import_graph(folder, package=PACKAGE):
    names = module_names(folder, package)
    return {module: imported(module, path, names, package) for module, path in names.items()}


# finding cycles
def cycles(graph):
    """One closed path through each group of modules that import each other, as [a, b, ..., a]."""
    found = []
    for group in strongly_connected(graph):
        first = min(group)
        if len(group) == 1 and first not in graph[first]:
            continue
        found.append(path_back(graph, group, first))
    return sorted(found)


def strongly_connected(graph):
    # Tarjan's algorithm, with an explicit stack so a deep chain cannot exceed the recursion limit
    index, low, on_stack, stack, groups = {}, {}, set(), [], []
    for start in sorted(graph):
        if start in index:
            continue
        work = [(start, iter(sorted(graph[start])))]
        index[start] = low[start] = len(index)
        stack.append(start)
        on_stack.add(start)
        while work:
            node, children = work[-1]
            child = next(children, None)
            if child is not None:
                if child not in index:
                    index[child] = low[child] = len(index)
                    stack.append(child)
                    on_stack.add(child)
                    work.append((child, iter(sorted(graph[child]))))
                elif child in on_stack:
                    low[node] = min(low[node], index[child])
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[node])
            if low[node] == index[node]:
                group = set()
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    group.add(member)
                    if member == node:
                        break
                groups.append(group)
    return groups


def path_back(graph, group, first):
    """The shortest path from first back to itself inside the group."""
    paths = {child: [first, child] for child in sorted(graph[first]) if child in group}
    frontier = list(paths)
    while first not in paths:
        if not frontier:
            raise ValueError(f"{sorted(group)} holds no path from {first} back to itself")
        following = []
        for node in frontier:
            for child in sorted(graph[node]):
                if child in group and child not in paths:
                    paths[child] = paths[node] + [child]
                    following.append(child)
        frontier = following
    return paths[first]


def assert_one_way(graph):
    found = cycles(graph)
    assert not found, "import cycles: " + "; ".join(" -> ".join(cycle) for cycle in found)


# made-up packages
def test_a_pair_that_imports_each_other_fails():
    graph = import_graph(CASES / "imports_cycle")
    assert cycles(graph) == [["selmora.a", "selmora.b", "selmora.a"]]
    with pytest.raises(AssertionError, match="selmora.a -> selmora.b -> selmora.a"):
        assert_one_way(graph)


def test_every_form_of_import_is_read_and_a_chain_passes():
    graph = import_graph(CASES / "imports_chain")
    assert graph == {
        "selmora": set(),
        "selmora.top": {"selmora.middle", "selmora.bottom", "selmora.side", "selmora.sub.leaf"},
        "selmora.middle": {"selmora.bottom", "selmora.side"},
        "selmora.side": {"selmora.bottom"},
        "selmora.bottom": set(),
        "selmora.sub": set(),
        "selmora.sub.leaf": {"selmora.bottom"},
    }
    assert_one_way(graph)


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"a"}}, [["a", "a"]]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}, [["a", "b", "c", "a"]]),
    ({"a": {"b"}, "b": {"a"}, "c": {"d"}, "d": {"c"}}, [["a", "b", "a"], ["c", "d", "c"]]),
    ({"a": {"b", "c"}, "b": {"c"}, "c": set()}, []),
], ids=["self", "ring_of_three", "two_pairs", "diamond"])
def test_cycles_of_a_made_up_graph(edges, expected):
    assert cycles(edges) == expected


@pytest.mark.parametrize("folder, error, message", [
    ("imports_garbled", SyntaxError, "invalid syntax"),
    ("imports_dynamic", ValueError, "loader.py:5: import_module with a name that is not written out"),
    ("imports_nothing", FileNotFoundError, "is not a folder"),
], ids=["garbled", "name_not_written_out", "missing"])
def test_a_package_that_cannot_be_read_fails(folder, error, message):
    with pytest.raises(error, match=message):
        import_graph(CASES / folder)


def test_a_folder_without_modules_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="holds no module"):
        import_graph(tmp_path)


# selmora itself
BENCH_MODULES = {"selmora.bench", "selmora.stimulus", "selmora.trim", "selmora.bracket", "selmora.benches"}


def test_the_bench_modules_import_one_way():
    graph = import_graph(ROOT / "selmora")
    assert BENCH_MODULES <= set(graph)
    tangled = [sorted(group) for group in strongly_connected(graph)
               if group & BENCH_MODULES and (len(group) > 1 or group <= graph[min(group)])]
    assert not tangled, f"modules that import each other: {tangled}"


@pytest.mark.xfail(strict=True, reason="selmora:miss:import_cycle_power_summer power.current_paths imports "
                                       "laser_driver.summer inside the function, and summer imports draw_legs "
                                       "from power")
def test_selmora_imports_one_way():
    assert_one_way(import_graph(ROOT / "selmora"))
