"""Variants: their own folders and library names, and result tables keyed by cell and netlist."""

import json
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tundra_arcs import characterise, flow, netlist
from tundra_arcs.conditions import parse

CASES = Path(__file__).parent / "cases" / "results"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
CONDITION = parse("tt_025C_1v80")
A21OI = "sky130_fd_sc_hd__a21oi_1"


@pytest.fixture(autouse=True)
def kit_netlists():
    netlist.use_netlists(None)
    yield
    netlist.use_netlists(None)


def test_library_names():
    assert flow.library_name("tt_025C_1v80") == "tundra_tt_025C_1v80"
    assert flow.library_name("tt_025C_1v80", "kit_c") == "tundra_kit_c_tt_025C_1v80"
    assert flow.library_path(Path("build/kit_c"), "ss_n40C_1v28", "kit_c") == \
        Path("build/kit_c/lib/ss_n40C_1v28/tundra_kit_c_ss_n40C_1v28.lib")
    assert flow.library_name("tt_025C_1v80", "lvt") == "tundra_lvt_tt_025C_1v80"
    assert flow.library_name("tt_025C_1v80", "mycells") == "tundra_mycells_tt_025C_1v80"
    for bad in ("../kit", "Lvt", "lvt svt", "_lvt"):
        with pytest.raises(flow.MissesError, match="not a plain lower-case name"):
            flow.library_name("tt_025C_1v80", bad)


def test_cell_key_follows_the_netlist():
    kit = flow.cell_key("xnor2_1")
    netlist.use_netlists(EXTRACTED)
    extracted = flow.cell_key("sky130_fd_sc_hd__xnor2_1")

    assert kit.startswith("sky130_fd_sc_hd__xnor2_1.") and extracted.startswith("sky130_fd_sc_hd__xnor2_1.")
    assert kit != extracted
    assert flow.table_path(Path("b"), CONDITION, "xnor2_1") == \
        Path("b/results") / extracted / "tt_025C_1v80" / "xnor2_1.json"


def test_tasks_file_their_tables_by_cell_key(tmp_path):
    (task,) = flow.plan_tasks(["inv_1"], [CONDITION], tmp_path)

    assert task.results == tmp_path / "results" / flow.cell_key("inv_1")
    assert characterise.result_path(task.results, CONDITION, task.cell) == \
        flow.table_path(tmp_path, CONDITION, "inv_1")


def variant_netlists(folder: Path) -> Path:
    """The kit's a21oi_1 with one wiring capacitance added, as an extraction would give it."""
    folder.mkdir()
    text = characterise.subckt_text(A21OI).replace(".ends", "Cw0 A1 VGND 1e-16\n.ends")
    (folder / f"{A21OI}.spice").write_text(text)
    return folder


def place(build: Path) -> None:
    target = flow.table_path(build, CONDITION, A21OI)
    target.parent.mkdir(parents=True)
    shutil.copy(CASES / "a21oi_1.json", target)


def test_kit_and_variant_write_separate_libraries(tmp_path):
    root = tmp_path / "build"
    place(root)
    flow.write_libraries([A21OI], [CONDITION], root)
    kit = root / "lib" / "tt_025C_1v80" / "tundra_tt_025C_1v80.lib"
    before = kit.read_bytes()

    netlist.use_netlists(variant_netlists(tmp_path / "netlists"))
    with pytest.raises(Exception, match="missing result table"):
        # the kit's table is not read for the variant's netlist, even in the same folder
        flow.write_libraries([A21OI], [CONDITION], root, "kit_c")
    place(root / "kit_c")
    flow.write_libraries([A21OI], [CONDITION], root / "kit_c", "kit_c")
    variant = root / "kit_c" / "lib" / "tt_025C_1v80" / "tundra_kit_c_tt_025C_1v80.lib"

    assert kit.read_bytes() == before
    assert str(parse_liberty(variant.read_text()).args[0]).strip('"') == "tundra_kit_c_tt_025C_1v80"
    assert str(parse_liberty(before.decode()).args[0]).strip('"') == "tundra_tt_025C_1v80"
    assert "extracted netlists" in variant.read_text().split("*/")[0]
    assert "extracted" not in before.decode().split("*/")[0]
    assert json.loads((variant.parent / "misses.json").read_text()) == []
