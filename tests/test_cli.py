"""User errors on the command line: one line on stderr and no ngspice."""

import json
import os
from pathlib import Path

import pytest

from tundra_arcs import flow, liberty, netlist, ngspice
from tundra_arcs.cli import main

REAL_CHECK_MISSES = flow.check_misses
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"


def never(*args, **kwargs):
    raise AssertionError("the command went past its checks")


@pytest.fixture(autouse=True)
def no_work(monkeypatch):
    for name in ("run", "characterise_all", "write_libraries", "check_misses"):
        monkeypatch.setattr(flow, name, never)
    monkeypatch.setattr(ngspice, "run", never)
    yield
    netlist.use_netlists(None)


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def error_line(capsys, argv: list[str]) -> str:
    code = main(argv)
    error = capsys.readouterr().err

    assert code != 0
    assert "Traceback" not in error
    assert len(error.splitlines()) == 1
    return error.strip()


@pytest.mark.parametrize("argv", [
    ["discover", "xnor2_1", "nosuchcell"],
    ["run", "--cells", "nosuchcell"],
    ["characterise", "--cells", "nosuchcell"],
    ["run", "--rerun-cells", "nosuchcell"],
])
def test_unknown_cell(kit, capsys, tmp_path, argv):
    if argv[0] != "discover":
        argv = argv + ["--build", str(tmp_path)]

    line = error_line(capsys, argv)

    assert line == "tundra-arcs: unknown cell nosuchcell (not in sky130_fd_sc_hd)"


@pytest.mark.parametrize("command", ["run", "characterise", "write", "misses"])
def test_bad_condition_name(kit, capsys, tmp_path, command):
    line = error_line(capsys, [command, "--conditions", "tt_025C_1v80", "tt_25C_1v8", "--build", str(tmp_path)])

    assert "not a condition name: 'tt_25C_1v8'" in line


@pytest.mark.parametrize("command, use", [
    ("run", "grids and thresholds"),
    ("characterise", "grids and thresholds"),
])
def test_condition_without_kit_liberty(kit, capsys, tmp_path, command, use):
    line = error_line(capsys, [command, "--conditions", "tt_033C_1v33", "--build", str(tmp_path)])

    assert "the kit has no Liberty for tt_033C_1v33" in line
    assert use in line


def test_write_off_the_kit_corners_needs_the_grid(kit, capsys, tmp_path):
    line = error_line(capsys, ["write", "--conditions", "tt_033C_1v33", "--build", str(tmp_path)])

    assert line == f"tundra-arcs: {tmp_path}/grid/release/grid.json is missing; build the release grid first"


def test_write_outside_the_grid(kit, capsys, tmp_path):
    folder = tmp_path / "grid" / "ci"
    folder.mkdir(parents=True)
    (folder / "grid.json").write_text(json.dumps({
        "process": "tt", "temperatures": [-40.0, -20.0], "supplies": [1.2, 1.3], "midpoints": [],
        "cells": ["sky130_fd_sc_hd__inv_1"], "grid_corner": "tt_025C_1v80"}))

    line = error_line(capsys, ["write", "--grid", "ci", "--cells", "inv_1", "--conditions", "tt_n10C_1v25",
                               "--build", str(tmp_path)])

    assert line == ("tundra-arcs: temperature -10 lies outside the grid (-40 to -20), "
                    "and the surface never extrapolates")


def test_rerun_condition_without_kit_liberty(kit, capsys, tmp_path):
    argv = ["run", "--rerun-conditions", "ff_n40C_1v99", "--build", str(tmp_path)]

    assert "the kit has no Liberty for ff_n40C_1v99" in error_line(capsys, argv)


@pytest.mark.parametrize("argv", [["discover", "xnor2_1"], ["run"], ["write"]])
def test_pdk_root_unset(monkeypatch, capsys, tmp_path, argv):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    if argv[0] != "discover":
        argv = argv + ["--build", str(tmp_path)]

    assert error_line(capsys, argv) == "tundra-arcs: PDK_ROOT is not set"


@pytest.mark.parametrize("argv", [["discover", "xnor2_1"], ["run"], ["characterise"], ["write"]])
def test_pdk_root_without_kit(monkeypatch, capsys, tmp_path, argv):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    if argv[0] != "discover":
        argv = argv + ["--build", str(tmp_path / "build")]

    line = error_line(capsys, argv)

    assert line == f"tundra-arcs: no sky130_fd_sc_hd kit under PDK_ROOT {empty}"


def test_error_during_the_work(kit, monkeypatch, capsys, tmp_path):
    def missing(*args):
        raise liberty.LibertyError("missing result table results/tt_025C_1v80/xnor2_1.json")

    monkeypatch.setattr(flow, "write_libraries", missing)
    argv = ["write", "--cells", "xnor2_1", "--conditions", "tt_025C_1v80", "--build", str(tmp_path)]

    assert error_line(capsys, argv) == "tundra-arcs: missing result table results/tt_025C_1v80/xnor2_1.json"


def test_bug_keeps_its_traceback(kit, monkeypatch, tmp_path):
    def broken(*args):
        raise KeyError("delay")

    monkeypatch.setattr(flow, "write_libraries", broken)

    with pytest.raises(KeyError):
        main(["write", "--cells", "xnor2_1", "--conditions", "tt_025C_1v80", "--build", str(tmp_path)])


def test_misses_before_write(kit, capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "check_misses", REAL_CHECK_MISSES)

    line = error_line(capsys, ["misses", "--conditions", "tt_025C_1v80", "--build", str(tmp_path)])

    assert "misses.json is missing; write the library first" in line



def with_build(argv: list[str], build) -> list[str]:
    return argv if argv[0] == "discover" else argv + ["--build", str(build), "--variant", "kit_c"]


@pytest.mark.parametrize("argv", [
    ["discover", "xnor2_1"],
    ["characterise", "--cells", "xnor2_1"],
    ["run", "--cells", "xnor2_1"],
    ["write", "--cells", "xnor2_1"],
])
def test_missing_netlist_folder(kit, capsys, tmp_path, argv):
    line = error_line(capsys, with_build(argv, tmp_path) + ["--netlists", str(tmp_path / "nothing")])

    assert line == f"tundra-arcs: netlist folder {tmp_path}/nothing not found"


@pytest.mark.parametrize("argv", [
    ["discover", "xnor2_1", "inv_1"],
    ["characterise", "--cells", "inv_1"],
    ["run", "--cells", "xnor2_1", "--rerun-cells", "inv_1"],
    ["write", "--cells", "inv_1", "xnor2_1"],
])
def test_netlist_folder_without_the_cell(kit, capsys, tmp_path, argv):
    line = error_line(capsys, with_build(argv, tmp_path) + ["--netlists", str(EXTRACTED)])

    assert line == (f"tundra-arcs: {EXTRACTED}/sky130_fd_sc_hd__inv_1.spice: "
                    "no netlist for cell sky130_fd_sc_hd__inv_1 in the chosen netlist folder")


def test_discover_from_a_netlist_folder(kit, capsys):
    assert main(["discover", "xnor2_1", "--netlists", str(EXTRACTED)]) == 0
    assert "Y = (!A&!B) | (A&B)" in capsys.readouterr().out
    assert netlist.cell_netlist("xnor2_1") == EXTRACTED / "sky130_fd_sc_hd__xnor2_1.spice"

    assert main(["discover", "xnor2_1"]) == 0
    assert netlist.cell_netlist("xnor2_1") == netlist.kit_netlist("sky130_fd_sc_hd")


def test_characterise_reads_the_netlist_folder(kit, monkeypatch, tmp_path):
    read = []

    def characterise_all(cells, conditions, build, jobs):
        read.extend((netlist.read_cell(cell).path, build) for cell in cells)
        return []

    monkeypatch.setattr(flow, "characterise_all", characterise_all)
    argv = ["characterise", "--cells", "xnor2_1", "--conditions", "tt_025C_1v80", "--build", str(tmp_path),
            "--netlists", str(EXTRACTED), "--variant", "kit_c"]

    assert main(argv) == 0
    assert read == [(str(EXTRACTED / "sky130_fd_sc_hd__xnor2_1.spice"), tmp_path / "kit_c")]


@pytest.mark.parametrize("command", ["characterise", "run", "write"])
def test_other_netlists_need_a_variant(kit, capsys, tmp_path, command):
    line = error_line(capsys, [command, "--cells", "xnor2_1", "--build", str(tmp_path),
                               "--netlists", str(EXTRACTED)])

    assert line == "tundra-arcs: --netlists needs --variant, so that the libraries do not take the kit's names"


@pytest.mark.parametrize("command", ["characterise", "run", "write"])
def test_a_variant_needs_its_netlists(kit, capsys, tmp_path, command):
    line = error_line(capsys, [command, "--cells", "xnor2_1", "--build", str(tmp_path), "--variant", "kit_c"])

    assert line == "tundra-arcs: the kit_c variant reads its cells with --netlists DIR or --netlist FILE"


@pytest.mark.parametrize("variant", ["../kit", "Kit_C", "kit c", "1lvt"])
def test_a_variant_that_is_not_a_plain_name_is_refused(kit, capsys, tmp_path, variant):
    line = error_line(capsys, ["write", "--cells", "xnor2_1", "--build", str(tmp_path), "--variant", variant,
                               "--netlists", str(EXTRACTED)])

    assert line == f"tundra-arcs: variant {variant!r} is not a plain lower-case name"


