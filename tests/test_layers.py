# Import layers

import ast
from collections import deque, namedtuple
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parents[1] / "src" / "numthreshwave"

Import = namedtuple("Import", "target line function")


def read_imports(folder, package):
    """Maps every module of the package to its imports of the package's own modules."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no package folder at {folder}")

    # name every module file
    labels, files = {}, {}
    for path in sorted(folder.rglob("*.py")):
        parts = path.relative_to(folder).with_suffix("").parts
        name = ".".join((package, *parts)).removesuffix(".__init__")
        labels[name] = ".".join(parts)
        files[name] = path
    if not labels:
        raise FileNotFoundError(f"no modules in {folder}")

    def nearest(name):
        while name not in labels and "." in name:
            name = name.rpartition(".")[0]
        return name if name in labels else None

    def own(name):
        return name == package or name.startswith(package + ".")

    imports = {}
    for name, path in files.items():
        try:
            tree = ast.parse(path.read_bytes(), filename=str(path))
        except SyntaxError as error:
            raise SyntaxError(f"{path} does not parse: line {error.lineno}: {error.msg}") from error

        # find the innermost function around every node
        function_of = {}
        for node in ast.walk(tree):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                for inner in ast.walk(node):
                    function_of[inner] = node.name

        # resolve every import of the package's own modules
        here = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = []
        for node in ast.walk(tree):
            targets = []
            if isinstance(node, ast.Import):
                targets = [nearest(alias.name) for alias in node.names if own(alias.name)]
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    parts = here.split(".")
                    if node.level > len(parts):
                        continue
                    base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
                else:
                    base = node.module
                if not own(base):
                    continue
                for alias in node.names:
                    module = f"{base}.{alias.name}"
                    targets.append(module if module in labels else nearest(base))
            for target in targets:
                if target is not None and target != name:
                    found.append(Import(labels[target], node.lineno, function_of.get(node)))
        imports[labels[name]] = sorted(found)
    return imports


def circles(imports):
    """Gives every group of modules that import each other, as circles that cover its imports."""
    graph = {module: sorted({entry.target for entry in entries}) for module, entries in imports.items()}

    # split the graph into strongly connected groups (Tarjan)
    index, low, stack, groups = {}, {}, [], []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        for target in graph[node]:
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
                groups.append(sorted(group))

    for node in graph:
        if node not in index:
            visit(node)

    def path_back(start, goal, members):
        previous = {start: None}
        queue = deque([start])
        while queue:
            node = queue.popleft()
            if node == goal:
                steps = [node]
                while previous[steps[-1]] is not None:
                    steps.append(previous[steps[-1]])
                return steps[::-1]
            for target in graph[node]:
                if target in members and target not in previous:
                    previous[target] = node
                    queue.append(target)

    def rotate(modules):
        first = modules.index(min(modules))
        return modules[first:] + modules[:first] + (modules[first],)

    # close every import of a group through the shortest way back
    found = []
    for group in sorted(groups):
        members = set(group)
        loops = set()
        for source in group:
            for target in graph[source]:
                if target in members:
                    loops.add(rotate((source, *path_back(target, source, members)[:-1])))
        found.append(sorted(loops, key=lambda loop: (len(loop), loop)))
    return found


def describe(groups, imports):
    """Writes every circle with the place of each import that it adds."""
    def places(source, target):
        return ", ".join(
            f"inside function {entry.function}, line {entry.line}" if entry.function else f"top, line {entry.line}"
            for entry in imports[source] if entry.target == target
        )

    lines, shown = [], set()
    for loops in groups:
        lines.append("import group: " + ", ".join(sorted({module for loop in loops for module in loop})))
        for loop in loops:
            steps = [step for step in zip(loop, loop[1:]) if step not in shown]
            if not steps:
                continue
            lines.append("import circle: " + " -> ".join(loop))
            lines += [f"  {source} -> {target}: {places(source, target)}" for source, target in steps]
            shown.update(steps)
    return "\n".join(lines)


def check(folder, package):
    imports = read_imports(folder, package)
    count = sum(len(entries) for entries in imports.values())
    print(f"{package}: {len(imports)} modules, {count} own imports")
    groups = circles(imports)
    if groups:
        print(describe(groups, imports))
    return imports, groups


def write_package(root, files, package="pkg"):
    folder = root / package
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_package_has_no_circle():
    imports, groups = check(PACKAGE, "numthreshwave")
    assert len(imports) > 1
    assert not groups, describe(groups, imports)


def test_two_module_circle_is_found(tmp_path):
    folder = write_package(tmp_path, {
        "__init__.py": "",
        "a.py": "from . import b\n",
        "b.py": "import os\n\nfrom . import a\n",
    })
    imports, groups = check(folder, "pkg")
    assert groups == [[("a", "b", "a")]]
    text = describe(groups, imports)
    assert "import circle: a -> b -> a" in text
    assert "b -> a: top, line 3" in text


def test_circle_through_function_is_found(tmp_path):
    folder = write_package(tmp_path, {
        "__init__.py": "",
        "a.py": "from . import b\n\nVALUE = 1\n",
        "b.py": "import pkg.c\n",
        "c.py": "def load():\n    from .a import VALUE\n    return VALUE\n",
    })
    imports, groups = check(folder, "pkg")
    assert groups == [[("a", "b", "c", "a")]]
    text = describe(groups, imports)
    assert "import circle: a -> b -> c -> a" in text
    assert "c -> a: inside function load, line 2" in text


def test_layered_package_passes(tmp_path):
    folder = write_package(tmp_path, {
        "__init__.py": "",
        "a.py": "from . import b, c\n\n\ndef run():\n    from . import d\n    return d\n",
        "b.py": "from .d import VALUE\n",
        "c.py": "from pkg import d\n",
        "d.py": "VALUE = 1\n",
    })
    imports, groups = check(folder, "pkg")
    assert groups == []
    assert imports["a"] == [Import("b", 1, None), Import("c", 1, None), Import("d", 5, "run")]
    assert imports["b"] == [Import("d", 1, None)]
    assert imports["c"] == [Import("d", 1, None)]
    assert imports["d"] == [] and imports["__init__"] == []


def test_import_forms_resolve(tmp_path):
    folder = write_package(tmp_path, {
        "__init__.py": "def helper():\n    return 1\n",
        "a.py": "from . import helper\n\nNAME = 1\n",
        "b.py": "from .a import NAME\n",
        "c.py": "import numpy\nimport pkgx\nfrom . import a, helper\nfrom .c import CONSTANT\nfrom .. import outside\n\nCONSTANT = 2\n",
        "sub/__init__.py": "",
        "sub/d.py": "from .. import a\nfrom ..b import NAME\nfrom pkg.sub import e\nimport pkg.sub.e\n",
        "sub/e.py": "class Loader:\n    from .. import b\n",
    })
    imports, groups = check(folder, "pkg")
    assert groups == []
    assert imports["a"] == [Import("__init__", 1, None)]
    assert imports["b"] == [Import("a", 1, None)]
    assert imports["c"] == [Import("__init__", 3, None), Import("a", 3, None)]
    assert imports["sub.d"] == [Import("a", 1, None), Import("b", 2, None),
                                Import("sub.e", 3, None), Import("sub.e", 4, None)]
    assert imports["sub.e"] == [Import("b", 2, None)]


def test_syntax_error_names_file(tmp_path):
    folder = write_package(tmp_path, {"__init__.py": "", "good.py": "", "broken.py": "def run(:\n"})
    with pytest.raises(SyntaxError, match=r"broken\.py does not parse: line 1"):
        read_imports(folder, "pkg")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no package folder"):
        read_imports(tmp_path / "pkg", "pkg")


def test_folder_without_modules_fails(tmp_path):
    (tmp_path / "pkg" / "decks").mkdir(parents=True)
    (tmp_path / "pkg" / "decks" / "session.sp").write_text("* session\n")
    with pytest.raises(FileNotFoundError, match="no modules"):
        read_imports(tmp_path / "pkg", "pkg")
