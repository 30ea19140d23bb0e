"""The package layout: checks sit apart, and nothing they judge imports them."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "tundra_arcs"

PRODUCT = {"netlist", "logic", "recognise", "arcs", "characterise", "ngspice", "kitlib", "conditions",
           "liberty", "verilog", "flow", "cli"}
ANALYSIS = {"surface", "grid", "pointkey", "ztc"}
CHECKS = {"confirm", "disable_check", "threestate", "ac_capacitance", "paths", "timed_paths", "sdf", "mapping"}


def module_name(path: Path) -> str:
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(source: str, name: str) -> set[str]:
    """Every module a source imports, at any depth of the file, as absolute dotted names."""
    package = name.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")
                base = base[:len(base) - node.level + 1]
                stem = ".".join(base + ([node.module] if node.module else []))
            else:
                stem = node.module
            found.add(stem)
            found.update(f"{stem}.{alias.name}" for alias in node.names)
        elif isinstance(node, ast.Call) and isinstance(node.func, (ast.Name, ast.Attribute)):
            called = node.func.id if isinstance(node.func, ast.Name) else node.func.attr
            if called in ("import_module", "__import__") and node.args and isinstance(node.args[0], ast.Constant):
                found.add(str(node.args[0].value))
    return found


def imports_a_check(source: str, name: str) -> list[str]:
    return sorted(m for m in imported(source, name)
                  if m == "tundra_arcs.checks" or m.startswith("tundra_arcs.checks."))


def modules():
    for path in sorted(PACKAGE.rglob("*.py")):
        yield module_name(path), path


def test_modules_sit_in_their_folders():
    names = {name for name, _ in modules()}
    assert {f"tundra_arcs.{m}" for m in PRODUCT} <= names
    assert {f"tundra_arcs.analysis.{m}" for m in ANALYSIS} <= names
    assert {f"tundra_arcs.checks.{m}" for m in CHECKS} <= names
    for moved in ANALYSIS | CHECKS:
        assert f"tundra_arcs.{moved}" not in names


def test_no_product_or_analysis_module_imports_a_check():
    offenders = {}
    for name, path in modules():
        if name.startswith("tundra_arcs.checks"):
            continue
        found = imports_a_check(path.read_text(), name)
        if found:
            offenders[name] = found
    assert offenders == {}


@pytest.mark.parametrize("source", [
    "from ..checks import confirm\n",
    "from ..checks.confirm import run\n",
    "from tundra_arcs.checks import sdf\n",
    "import tundra_arcs.checks.paths\n",
    "def late():\n    from ..checks.mapping import TOP\n    return TOP\n",
    "import importlib\nmodule = importlib.import_module('tundra_arcs.checks.sdf')\n",
])
def test_a_planted_import_of_a_check_is_found(source):
    assert imports_a_check(source, "tundra_arcs.analysis.grid")


def test_product_relative_import_resolves():
    assert imports_a_check("from .checks import confirm\n", "tundra_arcs.flow") == \
        ["tundra_arcs.checks", "tundra_arcs.checks.confirm"]
    assert imports_a_check("from . import characterise\nfrom .analysis import grid\n", "tundra_arcs.flow") == []
    assert imports_a_check("from .. import flow\n", "tundra_arcs.analysis.ztc") == []


def test_garbled_source_fails():
    with pytest.raises(SyntaxError):
        imports_a_check("from .. import (\n", "tundra_arcs.analysis.ztc")
