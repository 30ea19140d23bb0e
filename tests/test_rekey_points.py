"""The one move of the release grid's point stores from the module key to the deck key."""

import dataclasses
import json
import sys
from pathlib import Path

import pytest

from tundra_arcs import characterise
from tundra_arcs.analysis import grid, pointkey

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rekey_points  # noqa: E402

CELL = "sky130_fd_sc_hd__inv_1"


@pytest.fixture
def small():
    return dataclasses.replace(grid.SETS["ci"], cells=(CELL,))


def keys(small, build):
    task = characterise.plan(CELL, small.process, [25.0], [1.8], small.grid_corner, grid.folder(small, build),
                             label="index")
    netlist = characterise.subckt_text(CELL)
    return characterise.point_key(task, netlist), pointkey.point_key(task, netlist)


def store(small, build, condition, key):
    path = grid.folder(small, build) / "points" / condition / "inv_1.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"key": key, "cell": CELL, "condition": condition, "points": [[0, 0.01, 0.0005, {}]],
                                "capacitance": {}, "transients": 3, "seconds": 1.5, "sessions": 1}))
    return path


def test_old_keys_move_and_others_stay(small, tmp_path):
    old, new = keys(small, tmp_path)
    moved = store(small, tmp_path, "tt_025C_1v20", old)
    had = store(small, tmp_path, "tt_025C_1v30", new)
    other = store(small, tmp_path, "tt_025C_1v40", "0" * 64)

    counts = rekey_points.rekey(small, tmp_path)

    assert counts == {"moved": 1, "already": 1, "left": 1}
    data = json.loads(moved.read_text())
    assert data["key"] == new and data["points"] == [[0, 0.01, 0.0005, {}]] and data["seconds"] == 1.5
    assert json.loads(had.read_text())["key"] == new
    assert json.loads(other.read_text())["key"] == "0" * 64


def test_garbled_or_missing_stores_fail(small, tmp_path):
    with pytest.raises(grid.GridError, match="no point stores"):
        rekey_points.rekey(small, tmp_path)

    path = store(small, tmp_path, "tt_025C_1v20", "x")
    path.write_text('{"key": ')
    with pytest.raises(grid.GridError, match="garbled"):
        rekey_points.rekey(small, tmp_path)

    path.write_text('{"cell": "inv_1"}')
    with pytest.raises(grid.GridError, match="garbled"):
        rekey_points.rekey(small, tmp_path)

    path.unlink()
    stranger = grid.folder(small, tmp_path) / "points" / "tt_025C_1v20" / "nand2_1.json"
    stranger.write_text(json.dumps({"key": "x"}))
    with pytest.raises(grid.GridError, match="not a cell"):
        rekey_points.rekey(small, tmp_path)


def test_command_fails_without_stores(tmp_path, capsys):
    assert rekey_points.main(["ci", "--build", str(tmp_path)]) == 1
    assert "no point stores" in capsys.readouterr().err
