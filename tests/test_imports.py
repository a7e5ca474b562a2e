# Import graph of the scripts

import ast
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
SHARED = {"benchparts", "loopmeas", "spicerun"}


def local_imports(path, names):
    """Modules of scripts/ that a script imports anywhere in its text."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            found.add(node.module.split(".")[0])
    return found & names


def graph():
    paths = {path.stem: path for path in SCRIPTS.glob("*.py")}
    return {name: local_imports(path, set(paths)) for name, path in paths.items()}


def cycle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(edges[name]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_the_scripts_import_no_circle():
    found = cycle(graph())
    assert found is None, "import circle: " + " -> ".join(found)


def test_shared_modules_import_no_bench():
    edges = graph()
    for name in SHARED:
        assert edges[name] <= SHARED, f"{name} imports {', '.join(sorted(edges[name] - SHARED))}"


def test_a_circle_is_found():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set()}) is None


def test_every_script_imports():
    sys.path.insert(0, str(SCRIPTS))
    try:
        for name in sorted(graph()):
            print(f"importing {name}", flush=True)
            __import__(name)
    finally:
        sys.path.remove(str(SCRIPTS))
