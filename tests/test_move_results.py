"""Moving result tables to the layout keyed by cell and netlist."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from move_results import main  # noqa: E402
from tundra_arcs import characterise, flow, netlist  # noqa: E402
from tundra_arcs.conditions import parse  # noqa: E402

CONDITION = parse("tt_025C_1v80")
CELL = "sky130_fd_sc_hd__inv_1"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"


@pytest.fixture(autouse=True)
def kit_netlists():
    yield
    netlist.use_netlists(None)


def old_table(build: Path, cell: str = CELL, digest: str | None = None, name: str | None = None) -> Path:
    task = characterise.tasks_for([cell], [CONDITION], build)[0]
    if digest is None:
        digest = characterise.inputs_hash(task, characterise.subckt_text(cell))
    path = build / "results" / CONDITION.name / f"{name or characterise.short(cell)}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "condition": CONDITION.name, "hash": digest, "states": []}))
    return path


def test_a_table_of_these_inputs_moves(tmp_path, capsys):
    old = old_table(tmp_path)
    text = old.read_text()

    assert main(["--build", str(tmp_path)]) == 0
    assert not old.exists() and not old.parent.exists()
    assert flow.table_path(tmp_path, CONDITION, CELL).read_text() == text
    assert "1 tables moved, 0 had a table at their new place, 0 left" in capsys.readouterr().out


def test_a_table_of_other_inputs_stays(tmp_path, capsys):
    old = old_table(tmp_path, digest="0" * 64)

    assert main(["--build", str(tmp_path)]) == 0
    assert old.exists()
    assert not flow.table_path(tmp_path, CONDITION, CELL).exists()
    assert "0 tables moved, 0 had a table at their new place, 1 left" in capsys.readouterr().out


def test_a_kit_table_does_not_move_under_other_netlists(tmp_path):
    old = old_table(tmp_path, cell="sky130_fd_sc_hd__xnor2_1")

    assert main(["--build", str(tmp_path), "--netlists", str(EXTRACTED)]) == 0
    assert old.exists()


def test_a_table_at_its_new_place_is_kept(tmp_path, capsys):
    old = old_table(tmp_path)
    target = flow.table_path(tmp_path, CONDITION, CELL)
    target.parent.mkdir(parents=True)
    target.write_text("{}")

    assert main(["--build", str(tmp_path)]) == 0
    assert old.exists() and target.read_text() == "{}"
    assert "0 tables moved, 1 had a table at their new place" in capsys.readouterr().out


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.write_text('{"cell": '), "garbled result table"),
    (lambda path: path.write_text('{"cell": "sky130_fd_sc_hd__inv_1"}'), "garbled result table"),
    (lambda path: path.rename(path.with_name("nand2_1.json")), "holds sky130_fd_sc_hd__inv_1 at tt_025C_1v80"),
    (lambda path: path.parent.rename(path.parent.with_name("tt_25C_1v8")), "garbled result table"),
])
def test_a_spoilt_table_fails(tmp_path, capsys, spoil, message):
    spoil(old_table(tmp_path))

    assert main(["--build", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_no_results_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path)]) == 1
    assert "no result tables under" in capsys.readouterr().err
