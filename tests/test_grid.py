"""Grid refinement and off-grid conditions (pure parts of grid.py, no ngspice)."""

import dataclasses
import json
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from tundra_arcs import characterise, flow
from tundra_arcs.analysis import grid
from tundra_arcs.characterise import Edge
from tundra_arcs.conditions import Condition
from tundra_arcs.analysis.grid import GridError, Midpoint, check_off_grid, choose_splits, midpoint, midpoints

BOUND = (5.0, 2.0)


def point(kind, interval, temperature, voltage):
    return Midpoint(kind, interval, Condition("tt", temperature, voltage))


def both_orders(items):
    return [dict(items), dict(reversed(items))]


# midpoint naming

@pytest.mark.parametrize("a, b, digits, expected", [
    (-40.0, -20.0, 2, -30.0),
    (-40.0, -37.5, 2, -38.75),
    (-40.0, -39.98, 2, -39.99),
    (1.2, 1.3, 3, 1.25),
    (1.2, 1.25, 3, 1.225),
    (1.8, 1.95, 3, 1.875),
])
def test_midpoint_with_a_name(a, b, digits, expected):
    assert midpoint(a, b, digits) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("a, b, digits", [
    (-40.0, -39.99, 2),
    (-40.0, -38.75, 2),
    (1.2, 1.201, 3),
    (1.2, 1.225, 3),
])
def test_midpoint_without_a_name(a, b, digits):
    assert midpoint(a, b, digits) is None


def test_midpoints_of_one_cell():
    found = midpoints("tt", [-40.0, -20.0], [1.2, 1.3])

    assert found == [
        point("temperature", (0, -1), -30.0, 1.2),
        point("temperature", (0, -1), -30.0, 1.3),
        point("supply", (-1, 0), -40.0, 1.25),
        point("supply", (-1, 0), -20.0, 1.25),
        point("centre", (0, 0), -30.0, 1.25),
    ]


def test_midpoints_of_uneven_axes():
    found = midpoints("tt", [-40.0, -20.0, 25.0], [1.2, 1.3])
    by_kind = {kind: [p for p in found if p.kind == kind] for kind in ("temperature", "supply", "centre")}

    assert len(by_kind["temperature"]) == 2 * 2
    assert len(by_kind["supply"]) == 3
    assert [p.condition.temperature for p in by_kind["centre"]] == [-30.0, 2.5]
    assert [p.interval for p in by_kind["centre"]] == [(0, 0), (1, 0)]


def test_midpoints_skip_an_interval_without_a_name():
    found = midpoints("tt", [-40.0, -39.99, -19.99], [1.2, 1.201, 1.301])

    assert {p.interval for p in found if p.kind == "temperature"} == {(1, -1)}
    assert {p.interval for p in found if p.kind == "supply"} == {(-1, 1)}
    assert [p.interval for p in found if p.kind == "centre"] == [(1, 1)]
    assert all(p.condition.name for p in found)


# splits

@pytest.mark.parametrize("ratio, split", [(0.5001, True), (0.4999, False), (0.5, False)])
def test_split_threshold(ratio, split):
    ratios = {point("temperature", (0, -1), -30.0, 1.2): ratio}

    assert choose_splits([-40.0, -20.0], [1.2, 1.3], ratios, 0, 5) == (([-30.0] if split else []), [])


@pytest.mark.parametrize("ratio, split", [(0.5001, True), (0.4999, False), (0.5, False)])
def test_split_threshold_of_a_supply(ratio, split):
    ratios = {point("supply", (-1, 0), -40.0, 1.25): ratio}

    assert choose_splits([-40.0, -20.0], [1.2, 1.3], ratios, 0, 5) == ([], ([1.25] if split else []))


def test_split_threshold_is_a_parameter():
    ratios = {point("temperature", (0, -1), -30.0, 1.2): 0.3}

    assert choose_splits([-40.0, -20.0], [1.2, 1.3], ratios, 0, 5, threshold=0.25) == ([-30.0], [])
    assert choose_splits([-40.0, -20.0], [1.2, 1.3], ratios, 0, 5, threshold=0.3) == ([], [])


@pytest.mark.parametrize("first, second, expected", [(0.7, 0.9, -10.0), (0.9, 0.7, -30.0)])
def test_worse_temperature_interval_first(first, second, expected):
    # a temperature split costs one condition a supply, so a limit of 2 allows one
    items = [(point("temperature", (0, -1), -30.0, 1.2), first),
             (point("temperature", (1, -1), -10.0, 1.2), second)]

    for ratios in both_orders(items):
        assert choose_splits([-40.0, -20.0, 0.0], [1.2, 1.3], ratios, 0, 2) == ([expected], [])
        assert choose_splits([-40.0, -20.0, 0.0], [1.2, 1.3], ratios, 0, 4) == ([-30.0, -10.0], [])


def test_interval_takes_its_worst_midpoint():
    # interval 0 misses 0.6 at 1.2 V but 0.9 at 1.3 V, which beats interval 1 at 0.8
    items = [(point("temperature", (0, -1), -30.0, 1.2), 0.6),
             (point("temperature", (1, -1), -10.0, 1.2), 0.8),
             (point("temperature", (0, -1), -30.0, 1.3), 0.9)]

    for ratios in both_orders(items):
        assert choose_splits([-40.0, -20.0, 0.0], [1.2, 1.3], ratios, 0, 2) == ([-30.0], [])


@pytest.mark.parametrize("temperature, supply, expected", [
    (0.45, 0.3, ([-30.0], [])),
    (0.3, 0.45, ([], [1.25])),
])
def test_centre_splits_the_axis_that_misses_more(temperature, supply, expected):
    # every interval midpoint is under the threshold, so only the centre asks for a split
    items = [(point("centre", (0, 0), -30.0, 1.25), 0.8),
             (point("temperature", (0, -1), -30.0, 1.2), 0.1),
             (point("temperature", (0, -1), -30.0, 1.3), temperature),
             (point("supply", (-1, 0), -40.0, 1.25), supply),
             (point("supply", (-1, 0), -20.0, 1.25), 0.2)]

    for ratios in both_orders(items):
        assert choose_splits([-40.0, -20.0], [1.2, 1.3], ratios, 0, 5) == expected


@pytest.mark.parametrize("added, limit, split", [(0, 2, True), (0, 1, False), (3, 5, True), (4, 5, False)])
def test_temperature_split_costs_one_condition_a_supply(added, limit, split):
    ratios = {point("temperature", (1, -1), -10.0, 1.2): 0.9}

    assert choose_splits([-40.0, -20.0, 0.0], [1.2, 1.3], ratios, added, limit) == (([-10.0] if split else []), [])


@pytest.mark.parametrize("added, limit, split", [(0, 3, True), (0, 2, False), (2, 5, True), (3, 5, False)])
def test_supply_split_costs_one_condition_a_temperature(added, limit, split):
    ratios = {point("supply", (-1, 0), 0.0, 1.25): 0.9}

    assert choose_splits([-40.0, -20.0, 0.0], [1.2, 1.3], ratios, added, limit) == ([], ([1.25] if split else []))


@pytest.mark.parametrize("temperature, supply, limit, expected", [
    # temperature first costs 2, then the supply costs 4 (one a temperature, the new one included)
    (0.9, 0.8, 6, ([-30.0], [1.25])),
    (0.9, 0.8, 5, ([-30.0], [])),
    # supply first costs 3, then the temperature costs 3
    (0.8, 0.9, 6, ([-30.0], [1.25])),
    (0.8, 0.9, 5, ([], [1.25])),
])
def test_split_cost_counts_the_splits_before_it(temperature, supply, limit, expected):
    items = [(point("temperature", (0, -1), -30.0, 1.2), temperature),
             (point("supply", (-1, 0), -40.0, 1.25), supply)]

    for ratios in both_orders(items):
        assert choose_splits([-40.0, -20.0, 0.0], [1.2, 1.3], ratios, 0, limit) == expected


def test_interval_without_a_named_midpoint_is_not_split():
    ratios = {point("temperature", (0, -1), -39.995, 1.2): 0.9,
              point("supply", (-1, 0), -40.0, 1.2005): 0.9}

    assert choose_splits([-40.0, -39.99], [1.2, 1.201], ratios, 0, 40) == ([], [])


def test_unknown_midpoint_splits_first():
    # build_grid gives a midpoint with any missing row an infinite ratio
    items = [(point("temperature", (0, -1), -30.0, 1.2), 3.0),
             (point("temperature", (1, -1), -10.0, 1.2), float("inf"))]

    for ratios in both_orders(items):
        assert choose_splits([-40.0, -20.0, 0.0], [1.2, 1.3], ratios, 0, 2) == ([-10.0], [])


# off-grid conditions

TEMPERATURES = [-40.0, -30.0, -20.0]
SUPPLIES = [1.2, 1.25, 1.3]


@pytest.mark.parametrize("condition", [Condition("tt", -30.0, 1.23), Condition("tt", -33.0, 1.25)])
def test_off_grid_condition_on_a_grid_value(condition):
    with pytest.raises(GridError, match="refinement put a grid value"):
        check_off_grid(TEMPERATURES, SUPPLIES, [condition])


@pytest.mark.parametrize("condition", [
    Condition("tt", -41.0, 1.23),
    Condition("tt", -19.0, 1.23),
    Condition("tt", -33.0, 1.19),
    Condition("tt", -33.0, 1.31),
    Condition("tt", -40.0, 1.23),
    Condition("tt", -33.0, 1.3),
])
def test_off_grid_condition_outside_the_grid(condition):
    with pytest.raises(GridError, match="not inside the grid"):
        check_off_grid(TEMPERATURES, SUPPLIES, [condition])


def halvings(a, b, digits):
    middle = midpoint(a, b, digits)
    if middle is None:
        return set()
    return {middle} | halvings(a, middle, digits) | halvings(middle, b, digits)


def test_ci_corners_read_and_no_halving_reaches_them():
    ci = grid.SETS["ci"]
    conditions = grid.off_grid(ci)

    assert [c.name for c in conditions] == ["tt_n37C_1v21", "tt_n13C_1v37", "tt_019C_1v47"]

    temperatures = set().union(*(halvings(a, b, 2) for a, b in zip(ci.temperatures, ci.temperatures[1:])))
    supplies = set().union(*(halvings(a, b, 3) for a, b in zip(ci.supplies, ci.supplies[1:])))
    # 20 C halves four times to 1.25 C and 25 C twice to 6.25 C; once more needs a thousandth
    assert len(temperatures) == 15 + 15 + 3
    assert {-38.75, -21.25, 6.25, 18.75} <= temperatures
    assert sorted(supplies) == pytest.approx([1.225, 1.25, 1.275, 1.325, 1.35, 1.375, 1.425, 1.45, 1.475])
    for condition in conditions:
        assert all(abs(condition.temperature - t) > 1e-6 for t in temperatures)
        assert all(abs(condition.voltage - v) > 1e-6 for v in supplies)

    check_off_grid(sorted(temperatures | set(ci.temperatures)), sorted(supplies | set(ci.supplies)), conditions)


def corner(name="tt_n33C_1v23", process="tt", vdd="1.23", temp="-33", lib=None):
    lib = lib or f'["build/grid/ci/lib/{name}/tundra_{name}.lib"]'
    return f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\nlib = {lib}\n'


def read_corners(tmp_path, text):
    (tmp_path / "x.toml").write_text(text)
    return grid.off_grid(dataclasses.replace(grid.SETS["ci"], corners="x.toml"), tmp_path)


def test_off_grid_reads_a_corner_file(tmp_path):
    text = corner() + corner(name="tt_n37p5C_1v225", vdd="1.225", temp="-37.5")

    assert read_corners(tmp_path, text) == [Condition("tt", -33.0, 1.23), Condition("tt", -37.5, 1.225)]


def test_off_grid_corner_on_a_base_grid_value(tmp_path):
    (tmp_path / "x.toml").write_text(corner(name="tt_000C_1v23", temp="0",
                                            lib='["build/grid/release/lib/tt_000C_1v23/tundra_tt_000C_1v23.lib"]'))

    with pytest.raises(GridError, match="refinement put a grid value"):
        grid.off_grid(dataclasses.replace(grid.SETS["release"], corners="x.toml"), tmp_path)


def test_off_grid_needs_its_file(tmp_path):
    with pytest.raises(GridError, match="missing"):
        grid.off_grid(dataclasses.replace(grid.SETS["ci"], corners="x.toml"), tmp_path)


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = ", "x.toml"),
    ("corner = []\n", "lists no corner"),
    ('[library]\ncells = ["sky130_fd_sc_hd__inv_1"]\n', "lists no corner"),
    (corner(temp="-32"), "says tt_n32C_1v23"),
    (corner(vdd="1.24"), "says tt_n33C_1v24"),
    (corner(process="ss"), "says ss_n33C_1v23"),
    (corner(name="nokit_n33C_1v23"), "does not read"),
    (corner(temp='"cold"'), "does not read"),
    (corner().replace("temp = -33\n", ""), "does not read"),
    (corner(lib='["build/grid/release/lib/tt_n33C_1v23/tundra_tt_n33C_1v23.lib"]'), "must name lib"),
    (corner(lib='"build/grid/ci/lib/tt_n33C_1v23/tundra_tt_n33C_1v23.lib"'), "must name lib"),
    (corner().replace("lib = ", "libs = "), "must name lib"),
    (corner(name="tt_n45C_1v23", temp="-45"), "not inside the grid"),
])
def test_off_grid_rejects_a_bad_corner_file(tmp_path, text, message):
    with pytest.raises(GridError, match=message):
        read_corners(tmp_path, text)


def test_off_grid_rejects_a_corner_that_is_not_a_table(tmp_path):
    with pytest.raises(GridError):
        read_corners(tmp_path, 'corner = ["tt_n33C_1v23"]\n')


# surface misses

CELL = "sky130_fd_sc_hd__nand2_1"


def row(kind, interval, name, ratio, cell=CELL):
    return {"cell": cell, "kind": kind, "interval": list(interval), "condition": name, "ratio": ratio,
            "worst": None, "why": None if ratio is not None else "did not settle"}


STATE = {"temperatures": [-40.0, -20.0, 0.0], "supplies": [1.2, 1.3, 1.4], "midpoints": [
    row("centre", (0, 0), "tt_n30C_1v25", 1.2),
    row("centre", (1, 0), "tt_n10C_1v25", 4.0),
    row("centre", (0, 1), "tt_n30C_1v35", 4.0),
    row("temperature", (0, -1), "tt_n30C_1v20", 0.9),
    row("temperature", (0, -1), "tt_n30C_1v30", 1.0),
    row("temperature", (1, -1), "tt_n10C_1v20", 3.0),
    row("supply", (-1, 0), "tt_n40C_1v25", None),
    row("supply", (-1, 0), "tt_n20C_1v25", 1.01),
    row("supply", (-1, 1), "tt_n40C_1v35", 2.0),
    row("centre", (0, 0), "tt_n30C_1v25", 5.0, cell="sky130_fd_sc_hd__inv_1"),
]}


def test_surface_misses_of_the_cell_around_a_condition():
    found = grid.surface_misses(STATE, CELL, Condition("tt", -33.0, 1.23))

    assert [r["condition"] for r in found] == ["tt_n30C_1v25", "tt_n40C_1v25", "tt_n20C_1v25"]
    assert found[1]["ratio"] is None


def test_surface_misses_in_another_cell():
    # the cell -20 to 0 C by 1.30 to 1.40 V reads none of STATE's interval midpoints
    assert grid.surface_misses(STATE, CELL, Condition("tt", -10.0, 1.33)) == []

    state = dict(STATE, midpoints=STATE["midpoints"] + [row("temperature", (1, -1), "tt_n10C_1v30", 3.0),
                                                        row("supply", (-1, 1), "tt_n20C_1v35", 2.0)])
    found = grid.surface_misses(state, CELL, Condition("tt", -10.0, 1.33))

    assert [r["condition"] for r in found] == ["tt_n10C_1v30", "tt_n20C_1v35"]


def test_surface_misses_outside_the_grid():
    with pytest.raises(grid.surface.SurfaceError, match="outside the grid"):
        grid.surface_misses(STATE, CELL, Condition("tt", 5.0, 1.23))


def test_surface_misses_skip_a_temperature_midpoint_at_another_supply():
    # -30 C at 1.4 V checks the -40 and -20 C tables at 1.4 V, which the surface at 1.23 V never reads
    state = dict(STATE, midpoints=[row("temperature", (0, -1), "tt_n30C_1v40", 2.0)])

    assert grid.surface_misses(state, CELL, Condition("tt", -33.0, 1.23)) == []


# reference points

def edge(related_pin="A", when="B", output_edge="rise"):
    state = SimpleNamespace(related_pin=related_pin, pin="Y", timing_type="combinational",
                            timing_sense="negative_unate", when=when)
    return Edge(state, "fall" if output_edge == "rise" else "rise", output_edge)


def test_reference_points_centre_and_corners():
    first, second = edge(), edge(related_pin="B", when="A")
    task = SimpleNamespace(edges=[first, second], grids={
        first.pair: ([0.01, 0.1, 1.5], [0.0005, 0.005, 0.07]),
        second.pair: ([0.02, 0.5], [0.001, 0.03]),
    })

    assert grid.reference_points(task) == [
        (0, 0.1, 0.005), (0, 0.01, 0.0005), (0, 0.01, 0.07), (0, 1.5, 0.0005), (0, 1.5, 0.07),
        # on a 2 by 2 grid the centre pick is the last corner
        (1, 0.5, 0.03), (1, 0.02, 0.001), (1, 0.02, 0.03), (1, 0.5, 0.001),
    ]


def test_reference_points_of_edges_sharing_a_pair():
    first, second = edge(when="B"), edge(when="!B")
    task = SimpleNamespace(edges=[first, second], grids={first.pair: ([0.01, 1.5], [0.0005, 0.07])})

    points = grid.reference_points(task)

    assert len(points) == 8
    assert [p[1:] for p in points[:4]] == [p[1:] for p in points[4:]]


# midpoint errors

def flat_table(temperature, voltage, delay, transition):
    edge_table = {"slews": [0.01, 1.5], "loads": [0.0005, 0.07],
                  "delay": [[delay, delay], [delay, delay]],
                  "transition": [[transition, transition], [transition, transition]]}
    return {"cell": CELL, "condition": Condition("tt", temperature, voltage).name, "misses": [],
            "states": [{"related_pin": "A", "pin": "Y", "timing_type": "combinational",
                        "timing_sense": "negative_unate", "when": "B", "edges": {"rise": edge_table}}]}


def test_midpoint_errors_by_hand():
    assert characterise.limits(grid.ROOT) == BOUND

    arc = edge()
    task = SimpleNamespace(edges=[arc], grids={arc.pair: ([0.01, 1.5], [0.0005, 0.07])})
    tables = {(-40.0, 1.2): flat_table(-40.0, 1.2, 0.10, 0.010),
              (-40.0, 1.3): flat_table(-40.0, 1.3, 0.12, 0.012),
              (-20.0, 1.2): flat_table(-20.0, 1.2, 0.14, 0.014),
              (-20.0, 1.3): flat_table(-20.0, 1.3, 0.18, 0.016)}
    measured = {"delay": 0.130, "transition": 0.012}
    direct = {(0, 1.5, 0.07): (measured, None),
              (0, 0.01, 0.0005): (measured, None),
              (0, 0.01, 0.07): (None, {"why": "did not settle"}),
              (0, 1.5, 0.0005): (measured, None)}
    centre = point("centre", (0, 0), -30.0, 1.25)

    rows = grid.midpoint_errors(task, centre, direct, tables, [-40.0, -20.0], [1.2, 1.3], None, BOUND)

    assert len(rows) == 3 * 2 + 1
    missed = [r for r in rows if r["ratio"] is None]
    assert missed == [{"edge": "A->Y rise when B", "slew": 0.01, "load": 0.07, "quantity": None,
                       "ratio": None, "why": "did not settle"}]

    delay = next(r for r in rows if r["quantity"] == "delay")
    transition = next(r for r in rows if r["quantity"] == "transition")
    # delay: the centre is the mean (0.10 + 0.12 + 0.14 + 0.18) / 4 = 0.135 ns, off by 5 ps;
    # 5% of 0.130 ns is 6.5 ps, over the 2 ps floor, so the ratio is 5 / 6.5
    assert delay["table"] == pytest.approx(0.135)
    assert delay["ratio"] == pytest.approx(5 / 6.5)
    # transition: 0.013 ns against 0.012 ns is 1 ps off; 5% would be 0.6 ps, so the 2 ps floor holds
    assert transition["table"] == pytest.approx(0.013)
    assert transition["ratio"] == pytest.approx(0.5)
    assert all(r["edge"] == "A->Y rise when B" for r in rows)


def test_midpoint_errors_raise_off_the_grid():
    arc = edge()
    task = SimpleNamespace(edges=[arc], grids={arc.pair: ([0.01, 1.5], [0.0005, 0.07])})
    tables = {(T, V): flat_table(T, V, 0.1, 0.01) for T in (-40.0, -20.0) for V in (1.2, 1.3)}
    direct = {key: ({"delay": 0.1, "transition": 0.01}, None)
              for key in [(0, 1.5, 0.07), (0, 0.01, 0.0005), (0, 0.01, 0.07), (0, 1.5, 0.0005)]}

    with pytest.raises(grid.surface.SurfaceError, match="outside the grid"):
        grid.midpoint_errors(task, point("supply", (-1, 0), -40.0, 1.35), direct, tables,
                             [-40.0, -20.0], [1.2, 1.3], None, BOUND)


# writing a library off the grid

def scaled(source: dict, temperature: float, voltage: float, factor: float) -> dict:
    table = json.loads(json.dumps(source))
    table.update(condition=Condition("tt", temperature, voltage).name, temperature=temperature, voltage=voltage)
    for state in table["states"]:
        for edge in state["edges"].values():
            for key in ("delay", "transition"):
                edge[key] = [[value * factor for value in row] for row in edge[key]]
    return table


def test_write_off_the_grid(tmp_path, monkeypatch):
    monkeypatch.chdir(grid.ROOT)
    source = json.loads((Path(__file__).parent / "cases" / "results" / "a21oi_1.json").read_text())
    cells = ["sky130_fd_sc_hd__a21oi_1"]
    small = dataclasses.replace(grid.SETS["ci"], cells=tuple(cells))
    factors = {(-40.0, 1.2): 1.0, (-40.0, 1.3): 2.0, (-20.0, 1.2): 3.0, (-20.0, 1.3): 5.0}
    for (temperature, voltage), factor in factors.items():
        path = flow.table_path(tmp_path / "grid" / "ci", Condition("tt", temperature, voltage), cells[0])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(scaled(source, temperature, voltage, factor)))
    (tmp_path / "grid" / "ci" / "grid.json").write_text(json.dumps({
        "process": "tt", "grid_corner": "tt_025C_1v80", "cells": cells, "temperatures": [-40.0, -20.0],
        "supplies": [1.2, 1.3], "midpoints": []}))

    left = grid.write(small, [Condition("tt", -35.0, 1.27)], tmp_path)

    assert left == {"tt_n35C_1v27": []}
    text = grid.library_path(small, Condition("tt", -35.0, 1.27), tmp_path).read_text()
    assert 'operating_conditions ("tt_n35C_1v27")' in text
    assert "voltage : 1.27;" in text and "temperature : -35;" in text
    # weights at a quarter of the way in temperature and 0.7 of the way in supply:
    # 0.75*0.3*1 + 0.75*0.7*2 + 0.25*0.3*3 + 0.25*0.7*5 = 2.375, so the first delay 0.101 ns becomes 0.239875
    assert '"0.239875, ' in text
    assert not (tmp_path / "grid" / "ci" / "verilog").exists()

    grid.write(small, [Condition("tt", -35.0, 1.27)], tmp_path, models=True)
    assert (tmp_path / "grid" / "ci" / "verilog" / "sky130_fd_sc_hd__a21oi_1.v").is_file()

    # a path with no delay at a condition leaves the model its function only
    real = grid.verilog.module

    def no_overlap(recognised, ranges=None):
        if ranges is not None:
            raise grid.verilog.VerilogError("the A1 to Y rise range of a condition is empty")
        return real(recognised, ranges)
    monkeypatch.setattr(grid.verilog, "module", no_overlap)
    monkeypatch.setattr(grid, "off_grid", lambda grid_set: [Condition("tt", -35.0, 1.27)])
    grid.write(small, [Condition("tt", -35.0, 1.27)], tmp_path, models=True)
    model = (tmp_path / "grid" / "ci" / "verilog" / "sky130_fd_sc_hd__a21oi_1.v").read_text()
    assert "assign Y" in model and "specify" not in model

    with pytest.raises(grid.surface.SurfaceError, match="outside the grid"):
        grid.write(small, [Condition("tt", -35.0, 1.35)], tmp_path)


def test_base_characterises_the_base_grid_only(tmp_path, monkeypatch, capsys):
    release = grid.SETS["release"]
    calls = []

    def characterised(grid_set, temperatures, supplies, build, jobs):
        calls.append((grid_set, temperatures, supplies, build, jobs))
        return [{"transients": 12, "seconds": 1.5}, {"transients": 30, "seconds": 2.0}], {}

    def never(*arguments, **options):
        raise AssertionError("--base must not check, refine or write")
    monkeypatch.setattr(grid, "characterise_grid", characterised)
    for name in ("build_grid", "check_midpoints", "check_part", "write", "off_grid"):
        monkeypatch.setattr(grid, name, never)

    assert grid.main(["release", "--base", "--jobs", "3", "--build", str(tmp_path)]) == 0

    assert calls == [(release, list(release.temperatures), list(release.supplies), tmp_path, 3)]
    assert capsys.readouterr().out.strip() == \
        "grid release: base grid on one index, 42 transients in 2 sessions, 3.5 s in sessions"


@pytest.mark.parametrize("error", [GridError("garbled point store"),
                                   characterise.CharacteriseError("garbled point store")])
def test_base_reports_a_failed_run(tmp_path, monkeypatch, capsys, error):
    def fails(*arguments):
        raise error
    monkeypatch.setattr(grid, "characterise_grid", fails)

    assert grid.main(["ci", "--base", "--build", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.err.strip() == "grid: garbled point store"
    assert captured.out == ""


@pytest.mark.parametrize("arguments", [["release", "--temperatures", "150", "125"], ["nokit", "--base"],
                                       ["release", "--base", "--jobs", "two"]])
def test_grid_refuses_unknown_arguments(arguments, monkeypatch, capsys):
    def never(*arguments, **options):
        raise AssertionError("nothing must run")
    monkeypatch.setattr(grid, "characterise_grid", never)
    monkeypatch.setattr(grid, "build_grid", never)

    with pytest.raises(SystemExit) as stop:
        grid.main(arguments)
    assert stop.value.code == 2
    assert "error:" in capsys.readouterr().err


# pools sharing a run

def lock_task(tmp_path):
    return SimpleNamespace(folder=tmp_path / "runs" / "inv_1.tt.tt_n40C_1v20")


def test_shared_runs_and_frees_the_lock(tmp_path):
    task = lock_task(tmp_path)
    lock = tmp_path / "runs" / "inv_1.tt.tt_n40C_1v20.lock"

    assert grid.shared(lambda t: {"held": lock.is_file()}, task) == {"held": True}
    assert sorted(p.name for p in (tmp_path / "runs").iterdir()) == []


def test_shared_frees_the_lock_when_the_task_fails(tmp_path):
    def broken(task):
        raise characterise.CharacteriseError("out of order")

    with pytest.raises(characterise.CharacteriseError):
        grid.shared(broken, lock_task(tmp_path))
    assert list((tmp_path / "runs").iterdir()) == []


@pytest.mark.parametrize("content", ["999999999", "garbled"])
def test_shared_takes_over_a_dead_lock(tmp_path, content):
    lock = tmp_path / "runs" / "inv_1.tt.tt_n40C_1v20.lock"
    lock.parent.mkdir()
    lock.write_text(content)

    assert grid.shared(lambda t: "ran", lock_task(tmp_path)) == "ran"
    assert not lock.exists()


def test_shared_waits_for_a_live_lock(tmp_path, monkeypatch):
    import threading
    monkeypatch.setattr(grid, "LOCK_POLL", 0.02)
    lock = tmp_path / "runs" / "inv_1.tt.tt_n40C_1v20.lock"
    lock.parent.mkdir()
    lock.write_text(str(os.getpid()))
    order = []

    def release():
        order.append("released")
        lock.unlink()
    timer = threading.Timer(0.2, release)
    timer.start()

    result = grid.shared(lambda t: order.append("ran") or "ran", lock_task(tmp_path))
    timer.join()

    assert result == "ran"
    assert order == ["released", "ran"]
