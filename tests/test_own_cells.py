"""Cells read from netlist files of their own (--netlist FILE with --like CELL)."""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tundra_arcs import characterise, flow, kitlib, netlist, ngspice
from tundra_arcs.cli import main
from tundra_arcs.conditions import parse

CASES = Path(__file__).parent / "cases"
FLAVOURS = CASES / "flavours"
TT = parse("tt_025C_1v80")
FF = parse("ff_n40C_1v95")
LVT_INV = FLAVOURS / "lvt" / "tundra_lvt__inv_1.spice"
LVT_EBUFN = FLAVOURS / "lvt" / "tundra_lvt__ebufn_2.spice"


@pytest.fixture(autouse=True)
def fresh(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    netlist.use_netlists(None)
    netlist.forget_own_cells()
    yield
    netlist.use_netlists(None)
    netlist.forget_own_cells()


def error_line(capsys, argv: list[str]) -> tuple[str, int]:
    code = main(argv)
    error = capsys.readouterr().err

    assert code in (1, 2)
    assert "Traceback" not in error
    assert len(error.splitlines()) == 1
    return error.strip(), code


def cell_text(path: Path) -> str:
    """A flavour netlist without its generated-by line."""
    return "".join(path.read_text().splitlines(keepends=True)[1:])


# one-line errors

@pytest.mark.parametrize("command", ["discover", "characterise", "run", "write"])
def test_a_missing_netlist_file_is_one_line(capsys, tmp_path, command):
    extra = [] if command == "discover" else ["--variant", "lvt", "--build", str(tmp_path)]
    line, code = error_line(capsys, [command, "--netlist", str(tmp_path / "nofile.spice"), "--like", "inv_1", *extra])

    assert line == f"tundra-arcs: {tmp_path / 'nofile.spice'}: no such netlist file"
    assert code == 2


def test_a_file_with_no_subckt_is_one_line(capsys, tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* a comment and nothing else\n")
    line, code = error_line(capsys, ["discover", "--netlist", str(path), "--like", "inv_1"])

    assert line == f"tundra-arcs: {path}: no .subckt in the file"
    assert code == 2


def test_a_file_with_two_cells_needs_a_name(capsys, tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(cell_text(LVT_INV) + cell_text(FLAVOURS / "lvt" / "tundra_lvt__nand2_1.spice"))
    line, code = error_line(capsys, ["characterise", "--netlist", str(path), "--like", "inv_1",
                                     "--variant", "lvt", "--build", str(tmp_path)])

    assert line == (f"tundra-arcs: {path} holds 2 cells (tundra_lvt__inv_1, tundra_lvt__nand2_1); "
                    "choose one with --cells")
    assert code == 2

    # named, the same file reads
    assert main(["discover", "tundra_lvt__nand2_1", "--netlist", str(path), "--like", "nand2_1"]) == 0
    assert "cell tundra_lvt__nand2_1  (4 transistors)" in capsys.readouterr().out


def test_a_like_that_names_no_kit_cell_is_one_line(capsys):
    line, code = error_line(capsys, ["discover", "--netlist", str(LVT_INV), "--like", "nokit_1"])

    assert line == "tundra-arcs: --like nokit_1: no such cell in sky130_fd_sc_hd"
    assert code == 2


def test_ports_that_differ_from_the_like_cell_are_one_line(capsys):
    line, code = error_line(capsys, ["discover", "--netlist", str(LVT_INV), "--like", "nand2_1"])

    assert line == (f"tundra-arcs: {LVT_INV}: tundra_lvt__inv_1 has ports A VGND VNB VPB VPWR Y, "
                    "but sky130_fd_sc_hd__nand2_1 has pins A B VGND VNB VPB VPWR Y")
    assert code == 2


def test_a_port_renamed_in_the_file_is_caught(capsys, tmp_path):
    path = tmp_path / "renamed.spice"
    path.write_text(cell_text(LVT_INV).replace(" Y\n", " OUT\n", 1).replace(" Y ", " OUT "))
    line, _ = error_line(capsys, ["discover", "--netlist", str(path), "--like", "inv_1"])

    assert "has ports A OUT VGND VNB VPB VPWR, but sky130_fd_sc_hd__inv_1 has pins" in line


def test_an_own_cell_may_not_take_a_kit_name(capsys, tmp_path):
    path = tmp_path / "kitname.spice"
    path.write_text(cell_text(LVT_INV).replace("tundra_lvt__inv_1", "sky130_fd_sc_hd__inv_1"))
    line, _ = error_line(capsys, ["discover", "--netlist", str(path), "--like", "inv_1"])

    assert line.endswith("takes a name of the kit's; an own cell needs a name of its own")


@pytest.mark.parametrize("argv, message", [
    (["run", "--netlist", str(LVT_INV), "--like", "inv_1"], "--netlist needs --variant"),
    (["run", "--variant", "lvt", "--netlist", str(LVT_INV)], "each --netlist FILE needs its own --like CELL"),
    (["run", "--variant", "lvt", "--netlist", str(LVT_INV), "--like", "inv_1", "--like", "nand2_1"],
     "each --netlist FILE needs its own --like CELL (1 files, 2 --like)"),
    (["discover", "inv_1", "--like", "inv_1"], "--like names the kit cell that a --netlist FILE is like"),
    (["write", "--variant", "lvt", "--netlist", str(LVT_INV), "--like", "inv_1", "--cells", "nand2_1"],
     "nand2_1: in none of the --netlist files"),
    (["write", "--variant", "lvt"], "the lvt variant reads its cells with --netlists DIR or --netlist FILE"),
])
def test_usage_errors(capsys, argv, message):
    line, code = error_line(capsys, argv)

    assert message in line
    assert code == 2


def kit_table(cell: str = "clkbuf_8") -> dict:
    """A case table of the kit's clkbuf_8 with its one planted miss filled from its row, so that it is written."""
    table = json.loads((CASES / "results" / f"{cell}.json").read_text())
    table["misses"] = []
    for state in table["states"]:
        for edge in state["edges"].values():
            for key in ("delay", "transition"):
                for row in edge[key]:
                    row[:] = [value if value is not None else next(v for v in row if v is not None)
                              for value in row]
    return table


def place(build: Path, table: dict) -> Path:
    path = flow.table_path(build, TT, table["cell"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("missing, message", [
    ("misses", " has no misses"),
    ("states", " has no states"),
    ("edges", ": state 1 has no edges"),
    ("delay", ": state 1, rise edge has no delay"),
])
def test_a_result_table_with_a_missing_key_is_one_line(capsys, tmp_path, missing, message):
    table = kit_table()
    if missing in table:
        del table[missing]
    elif missing in table["states"][0]:
        del table["states"][0][missing]
    else:
        del table["states"][0]["edges"]["rise"][missing]
    path = place(tmp_path, table)
    line, code = error_line(capsys, ["write", "--cells", "clkbuf_8", "--conditions", "tt_025C_1v80",
                                     "--build", str(tmp_path)])

    assert line == f"tundra-arcs: {path}{message}"
    assert code == 1


def test_a_result_table_with_a_key_of_the_wrong_kind_is_one_line(capsys, tmp_path):
    table = kit_table()
    table["states"] = {"not": "a list"}
    path = place(tmp_path, table)
    line, code = error_line(capsys, ["write", "--cells", "clkbuf_8", "--conditions", "tt_025C_1v80",
                                     "--build", str(tmp_path)])

    assert line == f"tundra-arcs: {path}: states is not a list"
    assert code == 1


# the kit, lvt and svt builds (design review R20)

def library_cells(path: Path) -> tuple[str, list[str]]:
    library = parse_liberty(path.read_text())
    return str(library.args[0]).strip('"'), [str(group.args[0]).strip('"') for group in library.get_groups("cell")]


def test_kit_lvt_and_svt_write_three_separate_libraries(tmp_path):
    root = tmp_path / "build"
    place(root, kit_table())
    assert main(["write", "--cells", "clkbuf_8", "--conditions", "tt_025C_1v80", "--build", str(root)]) == 0
    kit = root / "lib" / "tt_025C_1v80" / "tundra_tt_025C_1v80.lib"
    before = kit.read_bytes()

    for flavour in ("lvt", "svt"):
        name = f"tundra_{flavour}__clkbuf_8"
        source = FLAVOURS / flavour / f"{name}.spice"
        netlist.own_cell(source, "clkbuf_8")
        # the kit's figures under the flavour cell's name: this test is about files and names
        place(root / flavour, {**kit_table(), "cell": name})
        netlist.forget_own_cells()
        assert main(["write", "--variant", flavour, "--netlist", str(source), "--like", "clkbuf_8",
                     "--conditions", "tt_025C_1v80", "--build", str(root)]) == 0

    libraries = sorted(path.relative_to(root) for path in root.rglob("*.lib"))
    assert libraries == [Path("lib/tt_025C_1v80/tundra_tt_025C_1v80.lib"),
                         Path("lvt/lib/tt_025C_1v80/tundra_lvt_tt_025C_1v80.lib"),
                         Path("svt/lib/tt_025C_1v80/tundra_svt_tt_025C_1v80.lib")]
    assert kit.read_bytes() == before
    assert library_cells(kit) == ("tundra_tt_025C_1v80", ["sky130_fd_sc_hd__clkbuf_8"])
    area = kitlib.read_area("sky130_fd_sc_hd__clkbuf_8")
    for flavour in ("lvt", "svt"):
        path = root / flavour / "lib" / "tt_025C_1v80" / f"tundra_{flavour}_tt_025C_1v80.lib"
        assert library_cells(path) == (f"tundra_{flavour}_tt_025C_1v80", [f"tundra_{flavour}__clkbuf_8"])
        text = path.read_text()
        assert f"tundra_{flavour}__clkbuf_8 has no layout, so it takes the area, thresholds and index grids " \
               "of sky130_fd_sc_hd__clkbuf_8" in " ".join(text.split("*/")[0].split())
        assert f"{flavour} flavour's cell netlists" in " ".join(text.split("*/")[0].split())
        assert re.search(rf"area : {area:g};", text)
        assert (root / flavour / "verilog" / f"tundra_{flavour}__clkbuf_8.v").is_file()
    assert "has no layout" not in before.decode()


def test_own_cells_key_their_tables_by_their_own_netlist(tmp_path):
    lvt = netlist.own_cell(LVT_INV, "inv_1").name
    svt = netlist.own_cell(FLAVOURS / "svt" / "tundra_svt__inv_1.spice", "inv_1").name

    keys = {flow.cell_key(name) for name in (lvt, svt, "inv_1")}
    assert len(keys) == 3
    assert flow.table_path(tmp_path, TT, lvt).parts[-3].startswith("tundra_lvt__inv_1.")
    assert characterise.full(lvt) == lvt and characterise.full("inv_1") == "sky130_fd_sc_hd__inv_1"
    assert netlist.like(lvt) == "sky130_fd_sc_hd__inv_1"


# the three-state index of a cell read with --like (design review R21)

def fake_capacitance(figures: dict):
    def measured(task, folder):
        return {condition.name: {"Z": {"average": figures[(task.cell, condition.name)],
                                       "states": {"A=0,TE_B=1": 0.001, "A=1,TE_B=1": 0.002}}}
                for condition in task.conditions}
    return measured


@pytest.mark.parametrize("own, kit", [((0.006, 0.007), (0.003, 0.0025)), ((0.007, 0.006), (0.0025, 0.003))])
def test_the_index_is_the_kit_cells_external_loads_plus_the_largest_own_capacitance(tmp_path, monkeypatch,
                                                                                    own, kit):
    name = netlist.own_cell(LVT_EBUFN, "ebufn_2").name
    kit_cell = "sky130_fd_sc_hd__ebufn_2"
    figures = {(name, TT.name): own[0], (name, FF.name): own[1], (kit_cell, TT.name): kit[0],
               (kit_cell, FF.name): kit[1]}
    monkeypatch.setattr(characterise, "driver_off_capacitance", fake_capacitance(figures))

    tasks = flow.plan_tasks([name], [TT, FF], tmp_path)

    assert len(tasks) == 2
    for task in tasks:
        kit_grids = kitlib.read_cell(kit_cell, task.grid_corner)
        for pair, (slews, loads) in task.grids.items():
            kit_slews, kit_loads = kit_grids.grid(pair[0], pair[1])
            assert slews == list(kit_slews)
            assert loads == pytest.approx([load - max(kit) + max(own) for load in kit_loads], abs=1e-7)
        assert task.index["Z"]["own_pf"] == max(own) and task.index["Z"]["kit_pf"] == max(kit)
        assert task.index["Z"]["like"] == kit_cell


def test_kit_cells_and_cells_with_no_three_state_output_keep_the_kit_index(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "driver_off_capacitance", lambda task, folder: pytest.fail("measured"))
    name = netlist.own_cell(LVT_INV, "inv_1").name

    for cell, kit_cell in ((name, "sky130_fd_sc_hd__inv_1"), ("ebufn_2", "sky130_fd_sc_hd__ebufn_2")):
        (task,) = flow.plan_tasks([cell], [TT], tmp_path)
        kit_grids = kitlib.read_cell(kit_cell, TT.name)
        for pair, (slews, loads) in task.grids.items():
            assert (tuple(slews), tuple(loads)) == tuple(map(tuple, kit_grids.grid(pair[0], pair[1])))
        assert task.index == {}


def second_simulation(cell: Path, name: str, a_level: int, folder: Path) -> float:
    """Driver-off capacitance at Z under one state, written apart from the bench: an ideal
    source ramps Z from 0 to the supply over 100 ps and its charge up to 1 ns after the ramp is
    divided by the supply."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cell.read_text())
    vdd = 1.8
    deck = "\n".join([
        f"* driver-off capacitance of {name} at Z with A={a_level}, second simulation",
        ngspice.model_section("tt").rstrip(),
        '.include "cell.spice"',
        ".temp 25",
        f"vpwr vpwr 0 {vdd}",
        f"va a 0 {a_level * vdd}",
        f"vte te_b 0 {vdd}",
        f"vz z 0 pwl(0 0 20p 0 120p {vdd})",
        f"x1 a te_b 0 0 vpwr vpwr z {name}",
        ".control",
        "set num_threads=1",
        "tran 0.5p 1.12n",
        "meas tran q integ i(vz) from=0 to=1.12n",
        f'echo "c=$&q" > second.txt',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "second.sp").write_text(deck)
    ngspice.run(folder / "second.sp", folder)
    text = (folder / "second.txt").read_text().strip()
    return abs(float(text.split("=")[1])) / vdd


def test_the_bench_reports_z_for_each_releasing_state_and_a_second_simulation_agrees(tmp_path):
    name = netlist.own_cell(LVT_EBUFN, "ebufn_2").name
    (task,) = characterise.tasks_for([name], [TT], tmp_path)

    measured = characterise.driver_off_capacitance(task, tmp_path / "bench")["tt_025C_1v80"]["Z"]

    states = measured["states"]
    assert sorted(states) == ["A=0,TE_B=1", "A=1,TE_B=1"]
    assert measured["average"] == pytest.approx(sum(states.values()) / 2, rel=1e-5)
    # the lvt PMOS drain on Z with A high is what makes the two states differ
    assert states["A=1,TE_B=1"] > 3 * states["A=0,TE_B=1"]
    for level in (0, 1):
        second = second_simulation(LVT_EBUFN, name, level, tmp_path / f"second{level}") * 1e12
        assert states[f"A={level},TE_B=1"] == pytest.approx(second, rel=0.01)


# a coupling dip before the output's own edge (the lvt xnor2_1's B fall with A high)

def dip_deck(cell: Path, name: str, slew_ns: float, load_pf: float) -> str:
    """B falls over the slew's full ramp with A high; Y's dip and its last crossings, written apart from the bench."""
    header = kitlib.read_header("tt_025C_1v80")
    ramp = slew_ns * 1e-9 * header.slew_derate_from_library / (
        (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100)
    return "\n".join([
        f"* {name}: B fall with A high, second simulation",
        ngspice.model_section("tt").rstrip(),
        '.include "cell.spice"',
        ".temp 25",
        "vpwr vpwr 0 1.8",
        "va a 0 1.8",
        f"vb b 0 pwl(0 1.8 20p 1.8 {20e-12 + ramp:.6g} 0)",
        f"cy y 0 {load_pf * 1e-12:.6g}",
        f"x1 a b 0 0 vpwr vpwr y {name}",
        ".control",
        "set num_threads=1",
        "tran 0.2p 400p",
        "meas tran dip min v(y) from=20p to=60p",
        "meas tran tb when v(b)=0.9 cross=1",
        "meas tran t50 when v(y)=0.9 fall=last",
        "meas tran t80 when v(y)=1.44 fall=last",
        "meas tran t20 when v(y)=0.36 fall=last",
        'echo "dip=$&dip tb=$&tb t50=$&t50 t80=$&t80 t20=$&t20" > second.txt',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def test_a_coupling_dip_before_the_edge_is_not_taken_for_it(tmp_path):
    path = FLAVOURS / "lvt" / "tundra_lvt__xnor2_1.spice"
    name = netlist.own_cell(path, "xnor2_1").name
    (task,) = characterise.tasks_for([name], [TT], tmp_path)
    index = next(i for i, edge in enumerate(task.edges)
                 if edge.state.related_pin == "B" and edge.state.when == "A" and edge.output_edge == "fall")
    slew, load = 0.01, 0.0005

    values, _, _ = characterise.session(task, [(index, slew, load)], tmp_path / "bench")
    measured, miss = characterise.measure(values[(TT, index, characterise._key(slew), characterise._key(load))],
                                          task.edges[index], slew, TT, kitlib.read_header(TT.name))

    folder = tmp_path / "second"
    folder.mkdir()
    (folder / "cell.spice").write_text(path.read_text())
    (folder / "second.sp").write_text(dip_deck(path, name, slew, load))
    ngspice.run(folder / "second.sp", folder)
    second = {key: float(value) for key, value in
              (pair.split("=") for pair in (folder / "second.txt").read_text().split())}

    # the dip reaches below the 80% point, so a first crossing would start the transition there
    assert second["dip"] < 0.8 * 1.8
    assert miss is None
    derate = kitlib.read_header(TT.name).slew_derate_from_library
    assert measured["transition"] == pytest.approx((second["t20"] - second["t80"]) * 1e9 / derate, rel=0.01)
    assert measured["delay"] == pytest.approx((second["t50"] - second["tb"]) * 1e9, rel=0.01)


def test_the_header_gives_a_three_state_index_read_with_like(tmp_path):
    name = netlist.own_cell(FLAVOURS / "svt" / "tundra_svt__ebufn_2.spice", "ebufn_2").name
    table = {**json.loads((CASES / "results" / "ebufn_2.json").read_text()), "cell": name, "misses": [],
             "three_state_index": {"Z": {"own_pf": 0.0028803, "kit_pf": 0.0028592}}}
    place(tmp_path, table)

    flow.write_libraries([name], [TT], tmp_path, "svt")

    text = (tmp_path / "lib" / "tt_025C_1v80" / "tundra_svt_tt_025C_1v80.lib").read_text()
    header = " ".join(text.split("*/")[0].split())
    assert "Its Z index is the kit's less 2.86 fF, the kit cell's own Z capacitance, plus its own 2.88 fF." in header
