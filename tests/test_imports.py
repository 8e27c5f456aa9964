# ---------------------------------------------------------------------------
# test_imports.py   Layers of the package and no import circle
# ---------------------------------------------------------------------------

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# lowest first; a module imports from its own layer or those below
LAYERS = (
    ("nyara.errors", "nyara.geometry", "nyara.rules", "nyara.layers", "nyara.devices",
     "nyara.netlist", "nyara.ngspice", "nyara.picture"),
    ("nyara", "nyara.cell", "nyara.routing", "nyara.primitives"),
    ("nyara.blocks",),
    ("nyara.catalog",),
    ("nyara.sizing", "nyara.checks"),
    ("nyara.build",),
)


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def modules():
    return {module_name(path): path for path in sorted((ROOT / "nyara").rglob("*.py"))}


def imports(path, known):
    """Own modules that a file imports, and the lines of those imports not at module level."""
    tree = ast.parse(path.read_text())
    top = {id(node) for node in tree.body}
    found, hidden = set(), []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            names = [f"{node.module}.{alias.name}" if f"{node.module}.{alias.name}" in known
                     else node.module for alias in node.names]
        else:
            continue
        own = [name for name in names if name.split(".")[0] == "nyara"]
        found.update(own)
        if own and id(node) not in top:
            hidden.append(node.lineno)
    return found, hidden


def graph():
    known = modules()
    return {name: imports(path, known)[0] for name, path in known.items()}


def layer(name):
    for rank, members in enumerate(LAYERS):
        for member in members:
            if name == member or member != "nyara" and name.startswith(member + "."):
                return rank
    raise AssertionError(f"{name} is in no layer")


def circle(edges):
    """One import circle as a list of modules, or None."""
    state, trail = {}, []

    def visit(name):
        state[name] = "open"
        trail.append(name)
        for other in sorted(edges.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state and (found := visit(other)):
                return found
        state[name] = "done"
        trail.pop()
        return None

    for name in sorted(edges):
        if name not in state and (found := visit(name)):
            return found
    return None


def test_no_import_circle():
    assert circle(graph()) is None


def test_circle_finder_sees_a_planted_circle():
    assert circle({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == ["a", "b", "c", "a"]
    assert circle({"a": {"b"}, "b": set(), "c": {"b"}}) is None


def test_every_import_goes_down_or_across():
    upward = [f"{name} -> {other}" for name, others in graph().items() for other in others
              if layer(other) > layer(name)]
    assert not upward


def test_own_imports_sit_at_module_level():
    known = modules()
    hidden = {name: imports(path, known)[1] for name, path in known.items()}
    assert not {name: lines for name, lines in hidden.items() if lines}
