"""The point stores' key: the rendered deck, netlist, models and reader, not the rest of the code."""

import dataclasses
from pathlib import Path

import pytest

from tundra_arcs import characterise, ngspice
from tundra_arcs.analysis import grid, pointkey

INVERTER = "sky130_fd_sc_hd__inv_1"
THREE_STATE = "sky130_fd_sc_hd__ebufn_2"


def planned(cell, folder, temperatures=(25.0,), supplies=(1.8,)):
    return characterise.plan(cell, "tt", list(temperatures), list(supplies), "tt_025C_1v80", folder, label="index")


@pytest.fixture
def task(tmp_path):
    return planned(INVERTER, tmp_path)


@pytest.fixture(scope="module")
def netlist():
    return characterise.subckt_text(INVERTER)


def test_key_holds_no_condition_or_index(task, netlist, tmp_path):
    # a store serves every condition and every round of the index
    other = planned(INVERTER, tmp_path / "elsewhere", (-40.0, 150.0), (1.2, 1.95))
    pair = task.edges[0].pair
    slews, loads = task.grids[pair]
    refined = dataclasses.replace(task, grids={**task.grids, pair: (slews, sorted((*loads, 0.12458615)))})

    for changed in (other, refined):
        assert pointkey.point_key(changed, netlist) == pointkey.point_key(task, netlist)


def test_key_holds_the_edges_and_the_netlist(task, netlist):
    before = pointkey.point_key(task, netlist)
    # points are stored by edge index, so a new order is a new key
    reordered = dataclasses.replace(task, edges=list(reversed(task.edges)))
    fewer = dataclasses.replace(task, edges=task.edges[:1])
    edge = task.edges[0]
    other_input = dataclasses.replace(task, edges=[dataclasses.replace(edge, input_edge="fall"), *task.edges[1:]])

    for changed in (reordered, fewer, other_input):
        assert pointkey.point_key(changed, netlist) != before
    assert pointkey.point_key(task, netlist.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")) \
        != before
    assert pointkey.point_key(task, netlist + "* one more line\n") != before
    assert pointkey.point_key(task, netlist) == before


def test_deck_is_rendered_at_the_fixed_condition(task, tmp_path):
    other = planned(INVERTER, tmp_path / "elsewhere", (-40.0, 150.0), (1.2, 1.95))
    text = pointkey.deck(other)

    assert text == pointkey.deck(task)
    assert "foreach temp_c 25" in text and "foreach vdd_v 1.8" in text


def test_disable_settings_move_only_three_state_keys(tmp_path, monkeypatch):
    inverter = planned(INVERTER, tmp_path)
    three_state = planned(THREE_STATE, tmp_path)
    netlists = {task.cell: characterise.subckt_text(task.cell) for task in (inverter, three_state)}
    before = {task.cell: pointkey.point_key(task, netlists[task.cell]) for task in (inverter, three_state)}

    monkeypatch.setattr(characterise, "BAND_LOW", 0.04)

    assert pointkey.point_key(inverter, netlists[INVERTER]) == before[INVERTER]
    assert pointkey.point_key(three_state, netlists[THREE_STATE]) != before[THREE_STATE]


def test_deck_settings_move_every_key(task, netlist, monkeypatch):
    before = pointkey.point_key(task, netlist)
    monkeypatch.setattr(characterise, "OPTIONS", characterise.OPTIONS.replace("reltol=1e-5", "reltol=1e-4"))

    assert pointkey.point_key(task, netlist) != before


def test_code_that_builds_tables_keeps_the_key(task, netlist, monkeypatch):
    before = pointkey.point_key(task, netlist)
    monkeypatch.setattr(characterise, "measure", lambda *args: (None, None))
    monkeypatch.setattr(characterise, "error_ratio", lambda *args: 0.0)

    assert pointkey.point_key(task, netlist) == before


def test_reader_changes_move_the_key(task, netlist, monkeypatch, tmp_path):
    before = pointkey.point_key(task, netlist)

    def session(task, points, folder):
        return {}, 0, 0.0
    with monkeypatch.context() as patch:
        patch.setattr(characterise, "session", session)
        assert pointkey.point_key(task, netlist) != before

    copy = tmp_path / "ngspice.py"
    copy.write_text(Path(ngspice.__file__).read_text() + "\nADDED = 1\n")
    with monkeypatch.context() as patch:
        patch.setattr(ngspice, "__file__", str(copy))
        assert pointkey.point_key(task, netlist) != before

    copy.write_text(Path(ngspice.__file__).read_text() + "\n# a comment\n")
    with monkeypatch.context() as patch:
        patch.setattr(ngspice, "__file__", str(copy))
        assert pointkey.point_key(task, netlist) == before


def test_grid_reads_stores_by_this_key(monkeypatch, tmp_path):
    # the grid build takes its store keys from pointkey
    seen = []
    monkeypatch.setattr(grid.pointkey, "point_key", lambda task, netlist: seen.append(task.cell) or "k")
    small = dataclasses.replace(grid.SETS["ci"], cells=(INVERTER,))
    monkeypatch.setattr(grid.characterise, "limits", lambda root: (5.0, 2.0))

    class Stop(Exception):
        pass

    def stop(*args, **kwargs):
        raise Stop
    monkeypatch.setattr(grid, "_executor", stop)
    with pytest.raises(Stop):
        grid.characterise_grid(small, [25.0], [1.8], tmp_path, 1)
    assert seen == [INVERTER]
