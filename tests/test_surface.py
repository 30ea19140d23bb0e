"""Interpolation inside a result table (characterise.bilinear) and over the temperature and supply grid."""

import copy
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from tundra_arcs.characterise import CharacteriseError, bilinear
from tundra_arcs.conditions import Condition
from tundra_arcs.surface import SurfaceError, bracket, corners, table_at, value_at

# uneven axes, as in the kit's grids, so a wrong interval width shows
SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.07]


def plane(slew, load):
    return -0.3 + 2.0 * slew - 40.0 * load + 90.0 * slew * load


TABLE = [[plane(s, l) for l in LOADS] for s in SLEWS]


@pytest.mark.parametrize("slew, load", [
    (0.03, 0.001),
    (0.12, 0.005),
    (1.1, 0.05),
    (1.5, 0.07),
    (0.01, 0.04),
    (0.7, 0.0005),
])
def test_bilinear_surface_is_reproduced(slew, load):
    assert bilinear(TABLE, SLEWS, LOADS, slew, load) == pytest.approx(plane(slew, load), abs=1e-12)


def test_corners_all_different_with_negative_and_zero():
    table = [[0.0, -2.0], [3.0, 8.0]]

    assert bilinear(table, [1.0, 3.0], [10.0, 20.0], 2.0, 15.0) == pytest.approx(2.25)
    assert bilinear(table, [1.0, 3.0], [10.0, 20.0], 1.5, 17.5) == pytest.approx(
        0.75 * 0.25 * 0.0 + 0.75 * 0.75 * -2.0 + 0.25 * 0.25 * 3.0 + 0.25 * 0.75 * 8.0)
    assert bilinear(table, [1.0, 3.0], [10.0, 20.0], 3.0, 10.0) == 3.0


def test_last_interval_of_both_axes():
    table = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 7.0, 20.0]]

    assert bilinear(table, [0.0, 1.0, 3.0], [0.0, 1.0, 5.0], 2.0, 3.0) == pytest.approx((5 + 9 + 7 + 20) / 4)
    assert bilinear(table, [0.0, 1.0, 3.0], [0.0, 1.0, 5.0], 3.0, 5.0) == 20.0


def test_half_interval_error_is_caught():
    # the cell centre must be the mean of the corners; an interval taken twice or
    # half as wide would put the point at a corner or a quarter of the way across
    table = [[0.0, 0.0], [0.0, 4.0]]
    value = bilinear(table, [0.1, 0.3], [0.01, 0.05], 0.2, 0.03)

    assert value == pytest.approx(1.0, abs=1e-9)
    assert value != pytest.approx(0.25, abs=0.1)
    assert value != pytest.approx(4.0, abs=0.1)


@pytest.mark.parametrize("slew, load", [(0.009, 0.001), (1.51, 0.001), (0.1, 0.0004), (0.1, 0.071)])
def test_outside_the_table_raises(slew, load):
    with pytest.raises(CharacteriseError, match="outside"):
        bilinear(TABLE, SLEWS, LOADS, slew, load)


# surface over temperature and supply

CASES = Path(__file__).parent / "cases" / "results"
CELL = "sky130_fd_sc_hd__a21oi_1"
TEMPERATURES = [-40.0, -25.0, 0.0, 85.0]
SUPPLIES = [1.2, 1.35, 1.4, 1.8]
GROUPS = [("A1", "A2&!B1", 0.0), ("B1", "!A1&A2", 0.2)]


def state(related_pin, when):
    return SimpleNamespace(related_pin=related_pin, pin="Y", timing_type="combinational",
                           timing_sense="negative_unate", when=when)


def ramp(x, at):
    return max(0.0, x - at)


def multilinear(s, l, T, V):
    # the ramps bend only at grid values, so every grid cell stays multilinear
    return (-0.3 + 2.0 * s - 40.0 * l + 90.0 * s * l
            + 0.004 * T - 0.7 * V + 0.01 * T * V
            + 0.03 * s * T - 5.0 * l * V + 0.002 * s * l * T * V
            + 1.5 * ramp(s, 0.2) * ramp(T, -25.0) - 3.0 * ramp(l, 0.01) * ramp(V, 1.4)
            + 0.05 * ramp(T, 0.0) * ramp(V, 1.35) * s * l + 0.4 * ramp(s, 0.05) * ramp(l, 0.002))


def transition_of(delay):
    return 0.5 * delay - 0.1


def result(temperature, voltage, delay, slews=SLEWS, loads=LOADS, capacitance=0.0017):
    """A result table of a21oi_1 at one grid condition; delay is a function of slew and load."""
    states = []
    for related_pin, when, offset in GROUPS:
        edges = {}
        for edge, shift in (("rise", 0.0), ("fall", 0.03)):
            values = [[delay(s, l) + offset + shift for l in loads] for s in slews]
            edges[edge] = {"slews": list(slews), "loads": list(loads), "delay": values,
                           "transition": [[transition_of(v) for v in row] for row in values]}
        states.append({"related_pin": related_pin, "pin": "Y", "timing_type": "combinational",
                       "timing_sense": "negative_unate", "when": when, "sdf_cond": "", "side": {},
                       "edges": edges})
    return {"cell": CELL, "condition": Condition("tt", temperature, voltage).name, "process": "tt",
            "temperature": temperature, "voltage": voltage, "grid_corner": "tt_025C_1v80",
            "states": states, "capacitance": {"A1": {"rise": capacitance, "fall": capacitance + 1e-4}},
            "misses": []}


def grid_tables(function=multilinear, temperatures=TEMPERATURES, supplies=SUPPLIES):
    return {(T, V): result(T, V, lambda s, l, T=T, V=V: function(s, l, T, V))
            for T in temperatures for V in supplies}


TABLES = grid_tables()


def constant_tables(values, temperatures=(-40.0, -20.0), supplies=(1.2, 1.3)):
    """2x2 grid whose four tables are each flat in slew and load, values in corner order."""
    keys = [(T, V) for T in temperatures for V in supplies]
    return {key: result(*key, lambda s, l, c=c: c) for key, c in zip(keys, values)}


def at(temperature, voltage):
    return Condition("tt", temperature, voltage)


# bracket and corners

@pytest.mark.parametrize("value, index, fraction", [
    (-40.0, 0, 0.0),
    (-31.0, 0, 0.6),
    (-25.0, 1, 0.0),
    (-5.0, 1, 0.8),
    (42.5, 2, 0.5),
    (85.0, 2, 1.0),
])
def test_bracket_uneven_axis(value, index, fraction):
    i, u = bracket(TEMPERATURES, value, "temperature")

    assert i == index
    assert u == pytest.approx(fraction)


@pytest.mark.parametrize("axis", [[1.2], [], [1.2, 1.2, 1.3], [1.3, 1.2], [1.2, 1.4, 1.3]])
def test_bracket_rejects_an_axis_not_rising(axis):
    with pytest.raises(SurfaceError, match="not rising"):
        bracket(axis, 1.25, "supply")


@pytest.mark.parametrize("value", [-40.01, 85.01, float("nan")])
def test_bracket_never_extrapolates(value):
    with pytest.raises(SurfaceError, match="outside the grid"):
        bracket(TEMPERATURES, value, "temperature")


def test_corner_weights():
    # -35 C is a quarter of the way up, 1.28 V four fifths
    weights = dict(corners([-40.0, -20.0], [1.2, 1.3], -35.0, 1.28))

    assert set(weights) == {(-40.0, 1.2), (-40.0, 1.3), (-20.0, 1.2), (-20.0, 1.3)}
    assert weights[(-40.0, 1.2)] == pytest.approx(0.75 * 0.2)
    assert weights[(-40.0, 1.3)] == pytest.approx(0.75 * 0.8)
    assert weights[(-20.0, 1.2)] == pytest.approx(0.25 * 0.2)
    assert weights[(-20.0, 1.3)] == pytest.approx(0.25 * 0.8)
    assert sum(weights.values()) == pytest.approx(1.0)


# value_at

POINTS = [
    (0.03, 0.001, -31.0, 1.26),
    (0.12, 0.005, -10.0, 1.37),
    (0.7, 0.003, -25.0, 1.5),
    (1.1, 0.05, 60.0, 1.65),
    (1.5, 0.07, 85.0, 1.8),
    (0.01, 0.0005, -40.0, 1.2),
]


@pytest.mark.parametrize("slew, load, temperature, voltage", POINTS)
@pytest.mark.parametrize("related_pin, when, offset", GROUPS)
def test_multilinear_surface_is_reproduced(slew, load, temperature, voltage, related_pin, when, offset):
    expected = multilinear(slew, load, temperature, voltage) + offset
    arc = state(related_pin, when)
    condition = at(temperature, voltage)

    def read(edge, quantity):
        return value_at(TABLES, TEMPERATURES, SUPPLIES, condition, arc, edge, quantity, slew, load)

    assert read("rise", "delay") == pytest.approx(expected, abs=1e-12)
    assert read("fall", "delay") == pytest.approx(expected + 0.03, abs=1e-12)
    assert read("rise", "transition") == pytest.approx(transition_of(expected), abs=1e-12)
    assert read("fall", "transition") == pytest.approx(transition_of(expected + 0.03), abs=1e-12)


def test_tables_differ_at_every_corner():
    values = {key: table["states"][0]["edges"]["rise"]["delay"][1][1] for key, table in TABLES.items()}

    assert len(set(values.values())) == len(values)
    assert min(values.values()) < 0 < max(values.values())


def test_one_point_by_hand():
    # corner order (-40, 1.2), (-40, 1.3), (-20, 1.2), (-20, 1.3)
    tables = constant_tables([1.0, 2.0, 4.0, -8.0])
    value = value_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-35.0, 1.28), state("A1", "A2&!B1"),
                     "rise", "delay", 0.3, 0.02)

    # u = (-35 + 40) / 20 = 0.25 and v = (1.28 - 1.2) / 0.1 = 0.8, so the weights are
    # 0.75 * 0.2 = 0.15, 0.75 * 0.8 = 0.6, 0.25 * 0.2 = 0.05 and 0.25 * 0.8 = 0.2:
    # 0.15 * 1 + 0.6 * 2 + 0.05 * 4 + 0.2 * -8 = 0.15 + 1.2 + 0.2 - 1.6 = -0.05
    assert value == pytest.approx(-0.05, abs=1e-12)

    # temperature and supply swapped would give 1.05, weights swapped 1.5, twice the step -0.1
    for wrong in (1.05, 1.5, -0.1):
        assert value != pytest.approx(wrong, abs=1e-3)


def test_negative_and_zero_entries():
    tables = constant_tables([0.0, -0.02, 0.01, -0.05])
    arc = state("A1", "A2&!B1")

    def read(temperature, voltage):
        return value_at(tables, [-40.0, -20.0], [1.2, 1.3], at(temperature, voltage), arc, "rise", "delay",
                        0.2, 0.01)

    assert read(-40.0, 1.2) == 0.0
    assert read(-20.0, 1.3) == pytest.approx(-0.05)
    assert read(-30.0, 1.25) == pytest.approx((0.0 - 0.02 + 0.01 - 0.05) / 4)
    assert read(-30.0, 1.2) == pytest.approx(0.005)


@pytest.mark.parametrize("slew, load, temperature, voltage, axis", [
    (0.1, 0.005, -40.5, 1.3, "temperature"),
    (0.1, 0.005, 85.5, 1.3, "temperature"),
    (0.1, 0.005, 0.0, 1.19, "supply"),
    (0.1, 0.005, 0.0, 1.81, "supply"),
    (0.009, 0.005, 0.0, 1.3, "outside"),
    (1.51, 0.005, 0.0, 1.3, "outside"),
    (0.1, 0.0004, 0.0, 1.3, "outside"),
    (0.1, 0.071, 0.0, 1.3, "outside"),
])
def test_outside_the_grid_raises(slew, load, temperature, voltage, axis):
    with pytest.raises(SurfaceError, match=axis):
        value_at(TABLES, TEMPERATURES, SUPPLIES, at(temperature, voltage), state("A1", "A2&!B1"),
                 "rise", "delay", slew, load)


@pytest.mark.parametrize("temperatures", [[-40.0], [-40.0, -40.0, 85.0], [85.0, -40.0]])
def test_value_at_rejects_a_bad_temperature_axis(temperatures):
    with pytest.raises(SurfaceError, match="not rising"):
        value_at(TABLES, temperatures, SUPPLIES, at(-30.0, 1.3), state("A1", "A2&!B1"), "rise", "delay", 0.1, 0.005)


def test_value_at_rejects_a_slew_axis_not_rising():
    slews = [0.01, 0.5, 0.2]
    tables = {(T, V): result(T, V, lambda s, l: s + l, slews=slews) for T in (-40.0, -20.0) for V in (1.2, 1.3)}

    with pytest.raises(SurfaceError):
        value_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25), state("A1", "A2&!B1"), "rise", "delay",
                 0.1, 0.005)


def test_value_at_needs_its_corners_and_state():
    tables = constant_tables([0.1, 0.2, 0.3, 0.4])
    args = ([-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))

    with pytest.raises(SurfaceError, match="no result table at -20 C, 1.3 V"):
        value_at({k: v for k, v in tables.items() if k != (-20.0, 1.3)}, *args, state("A1", "A2&!B1"),
                 "rise", "delay", 0.1, 0.005)
    with pytest.raises(SurfaceError, match="no rise edge"):
        value_at(tables, *args, state("A1", "!A2&!B1"), "rise", "delay", 0.1, 0.005)
    with pytest.raises(SurfaceError, match="no high edge"):
        value_at(tables, *args, state("A1", "A2&!B1"), "high", "delay", 0.1, 0.005)

    tables[(-40.0, 1.3)]["states"][0]["edges"]["rise"]["delay"][0][0] = None
    with pytest.raises(SurfaceError, match="missed points"):
        value_at(tables, *args, state("A1", "A2&!B1"), "rise", "delay", 0.1, 0.005)


# table_at

def test_table_at_reproduces_the_surface():
    condition = at(60.0, 1.65)
    table = table_at(TABLES, TEMPERATURES, SUPPLIES, condition)

    assert table["condition"] == "tt_060C_1v65"
    assert (table["temperature"], table["voltage"], table["misses"]) == (60.0, 1.65, [])
    assert [(s["related_pin"], s["when"]) for s in table["states"]] == [(p, w) for p, w, _ in GROUPS]
    assert table["surface"]["corners"] == ["tt_000C_1v40", "tt_000C_1v80", "tt_085C_1v40", "tt_085C_1v80"]
    for group, (_, _, offset) in zip(table["states"], GROUPS):
        rise = group["edges"]["rise"]
        assert rise["slews"] == SLEWS and rise["loads"] == LOADS
        for i, s in enumerate(SLEWS):
            for j, l in enumerate(LOADS):
                expected = multilinear(s, l, 60.0, 1.65) + offset
                assert rise["delay"][i][j] == pytest.approx(expected, abs=1e-12)
                assert rise["transition"][i][j] == pytest.approx(transition_of(expected), abs=1e-12)


def test_table_at_blends_capacitance_with_the_same_weights():
    tables = {}
    for (T, V), c in zip([(-40.0, 1.2), (-40.0, 1.3), (-20.0, 1.2), (-20.0, 1.3)], [0.0017, 0.0019, 0.0016, 0.0023]):
        tables[(T, V)] = result(T, V, lambda s, l: s, capacitance=c)
    table = table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-35.0, 1.28))

    assert table["surface"]["weights"] == pytest.approx([0.15, 0.6, 0.05, 0.2])
    rise = 0.15 * 0.0017 + 0.6 * 0.0019 + 0.05 * 0.0016 + 0.2 * 0.0023
    assert table["capacitance"]["A1"]["rise"] == pytest.approx(rise, abs=1e-15)
    assert table["capacitance"]["A1"]["fall"] == pytest.approx(rise + 1e-4, abs=1e-15)


def test_table_at_takes_the_union_of_the_corner_axes():
    # the two -40 C tables carry a bent point at 0.3 ns; the others read it off their line
    tables = constant_tables([0.1, 0.2, 0.3, 0.4])
    for key, c in (((-40.0, 1.2), 0.1), ((-40.0, 1.3), 0.2)):
        tables[key] = result(*key, lambda s, l, c=c: c + s + (0.05 if s == 0.3 else 0.0),
                             slews=[0.01, 0.3, 1.5])
    for key, c in (((-20.0, 1.2), 0.3), ((-20.0, 1.3), 0.4)):
        tables[key] = result(*key, lambda s, l, c=c: c + s)
    table = table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))
    rise = table["states"][0]["edges"]["rise"]

    assert rise["slews"] == [0.01, 0.05, 0.2, 0.3, 1.5]
    assert rise["loads"] == LOADS
    # equal weights: (0.1 + 0.2 + 0.3 + 0.4) / 4 + 0.3 + (0.05 + 0.05) / 4
    assert rise["delay"][3] == pytest.approx([0.575] * len(LOADS))
    # the -40 C tables read 0.2 ns off their line from 0.01 to 0.3 ns
    assert rise["delay"][2] == pytest.approx([0.25 + 0.2 + 0.5 * 0.05 * (0.19 / 0.29)] * len(LOADS))


def test_table_at_needs_four_complete_corners():
    tables = constant_tables([0.1, 0.2, 0.3, 0.4])
    args = ([-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))

    with pytest.raises(SurfaceError, match="no result table at -40 C, 1.2 V"):
        table_at({k: v for k, v in tables.items() if k != (-40.0, 1.2)}, *args)

    missed = copy.deepcopy(tables)
    missed[(-20.0, 1.2)]["misses"] = [{"arc": "A1->Y", "edge": "rise", "why": "did not settle"}]
    with pytest.raises(SurfaceError, match="misses at tt_n20C_1v20"):
        table_at(missed, *args)

    empty = copy.deepcopy(tables)
    empty[(-20.0, 1.3)]["states"][1]["edges"]["fall"]["transition"][2][1] = None
    with pytest.raises(SurfaceError, match="misses at tt_n20C_1v30"):
        table_at(empty, *args)


def test_table_at_rejects_differing_states():
    tables = constant_tables([0.1, 0.2, 0.3, 0.4])
    tables[(-40.0, 1.3)]["states"][1]["when"] = "!A1&!A2"

    with pytest.raises(SurfaceError, match="states differ"):
        table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))


def test_table_at_rejects_a_missing_edge():
    tables = constant_tables([0.1, 0.2, 0.3, 0.4])
    del tables[(-20.0, 1.3)]["states"][0]["edges"]["fall"]

    with pytest.raises(SurfaceError, match="edge fall missing"):
        table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))


# three-state fields (ebufn_2)

def ebufn_tables(output=(0.0028, 0.0030, 0.0027, 0.0033)):
    base = json.loads((CASES / "ebufn_2.json").read_text())
    tables = {}
    for (T, V), c in zip([(-40.0, 1.2), (-40.0, 1.3), (-20.0, 1.2), (-20.0, 1.3)], output):
        table = copy.deepcopy(base)
        table.update(condition=Condition("tt", T, V).name, temperature=T, voltage=V, output_capacitance={"Z": c})
        tables[(T, V)] = table
    return tables


def test_three_state_fields_are_blended_or_kept():
    table = table_at(ebufn_tables(), [-40.0, -20.0], [1.2, 1.3], at(-35.0, 1.28))

    assert table["output_capacitance"]["Z"] == pytest.approx(0.15 * 0.0028 + 0.6 * 0.0030
                                                             + 0.05 * 0.0027 + 0.2 * 0.0033, abs=1e-15)
    assert table["disable_hold_share"] == 0.1
    assert table["disable_current_share"] == 0.1
    assert table["disable_floor_ua"] == 1.0


@pytest.mark.parametrize("name, value", [("disable_hold_share", 0.2), ("disable_current_share", 0.05),
                                         ("disable_floor_ua", 2.0)])
def test_three_state_fields_must_agree(name, value):
    tables = ebufn_tables()
    tables[(-20.0, 1.3)][name] = value

    with pytest.raises(SurfaceError, match=f"{name} differs"):
        table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))


@pytest.mark.parametrize("key", [(-40.0, 1.3), (-20.0, 1.3)])
def test_three_state_fields_missing_at_a_later_corner(key):
    tables = ebufn_tables()
    del tables[key]["disable_floor_ua"]

    with pytest.raises(SurfaceError, match="disable_floor_ua (differs|is missing)"):
        table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))

    tables = ebufn_tables()
    del tables[key]["output_capacitance"]
    with pytest.raises(SurfaceError, match="(no output capacitance of Z|output_capacitance is missing)"):
        table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))


def test_three_state_fields_missing_at_the_first_corner():
    tables = ebufn_tables()
    for name in ("output_capacitance", "disable_hold_share", "disable_current_share", "disable_floor_ua"):
        del tables[(-40.0, 1.2)][name]

    with pytest.raises(SurfaceError):
        table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))
