import ast
import pathlib
import shutil
import subprocess
import sys
import textwrap

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
NFET = "nfet_g5v0d10v5"


def modules(folder, package):
    found = {}
    for path in sorted((folder / package).rglob("*.py")):
        parts = list(path.relative_to(folder).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def imports(folder, package):
    """Each module of the package with the package's modules it imports, at any depth of its code."""
    known = modules(folder, package)
    graph = {}
    for name, path in known.items():
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.module:
                named = {f"{node.module}.{alias.name}" for alias in node.names}
                targets.update(named & known.keys() or {node.module})
        graph[name] = {target for target in targets if target in known and target != name}
    if not graph:
        raise AssertionError(f"no module of {package} under {folder}")
    return graph


def closure(graph, start):
    """Every module that start reaches through its imports."""
    seen, todo = set(), [start]
    while todo:
        for target in graph[todo.pop()]:
            if target not in seen:
                seen.add(target)
                todo.append(target)
    return seen


def circles(graph):
    """Every set of modules that import each other, through any chain."""
    reached = {name: closure(graph, name) for name in graph}
    found = {frozenset(name for name in graph if name in reached[start] and start in reached[name]) for start in graph if start in reached[start]}
    return sorted(sorted(group) for group in found)


# one-way imports
def test_package_imports_run_one_way():
    assert circles(imports(ROOT, "rastercells")) == []


def test_circle_through_a_function_import_is_found():
    graph = imports(CASES / "circular", "looped")

    assert graph["looped.third"] == {"looped.second"}
    assert circles(graph) == [["looped.first", "looped.second"]]


def test_package_without_modules_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(AssertionError, match="no module of empty"):
        imports(tmp_path, "empty")


def test_garbled_module_fails(tmp_path):
    shutil.copytree(CASES / "circular" / "looped", tmp_path / "looped")
    (tmp_path / "looped" / "third.py").write_text("from looped import (\n")
    with pytest.raises(SyntaxError):
        imports(tmp_path, "looped")


# primitives without the sizing
@pytest.mark.parametrize("primitive", sorted(name for name in modules(ROOT, "rastercells") if name.startswith("rastercells.primitives.")))
def test_primitive_imports_nothing_of_the_detector(primitive):
    reached = closure(imports(ROOT, "rastercells"), primitive)

    assert not reached & {"rastercells.sizing", "rastercells.ideal", "rastercells.averaging", "rastercells.variants", "rastercells.build"}
    assert not any(name.startswith("rastercells.cells") for name in reached)


def test_mirror_draws_in_a_tree_without_a_sizing(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rastercells", tree / "rastercells", ignore=shutil.ignore_patterns("__pycache__"))
    script = textwrap.dedent(
        f"""
        import sys
        from rastercells.draw import write_gds
        from rastercells.primitives.mirror import mirror
        drawn = mirror({NFET!r}, 5, 1, (1, 3), fingers=2)
        write_gds(drawn.cell, {str(tmp_path / "mirror.gds")!r})
        print(drawn.netlist.spice())
        print("sizing imported" if "rastercells.sizing" in sys.modules else "no sizing")
        """
    )
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(tree)}, capture_output=True, text=True, timeout=120)

    assert result.returncode == 0, result.stderr
    assert not (tree / "build").exists()
    assert "no sizing" in result.stdout
    assert f"M2 D2 D1 S S sky130_fd_pr__{NFET} W=5 L=1 m=6" in result.stdout
    assert (tmp_path / "mirror.gds").stat().st_size > 0
