"""Interpolation inside a result table (characterise.bilinear) and over the temperature and supply grid."""

import copy
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from tundra_arcs.characterise import CharacteriseError, bilinear
from tundra_arcs.conditions import Condition
from tundra_arcs.analysis.surface import SurfaceError, bracket, spline_weights, table_at, value_at, weights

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
# five uneven values on each axis, so the spline has an inner knot and a wrong spacing shows
TEMPERATURES = [-40.0, -25.0, 0.0, 50.0, 85.0]
SUPPLIES = [1.2, 1.35, 1.4, 1.6, 1.8]
GROUPS = [("A1", "A2&!B1", 0.0), ("B1", "!A1&A2", 0.2)]


def state(related_pin, when):
    return SimpleNamespace(related_pin=related_pin, pin="Y", timing_type="combinational",
                           timing_sense="negative_unate", when=when)


def ramp(x, at):
    return max(0.0, x - at)


def bicubic(s, l, T, V):
    # bilinear between the slew and load grid values, at most cubic in temperature and in supply
    t = T / 100
    v = V - 1.5
    return (-0.3 + 2.0 * s - 40.0 * l + 90.0 * s * l
            + (0.2 + 0.5 * t - 0.8 * t ** 2 + 0.6 * t ** 3) * (1.0 - 0.4 * v + 1.5 * v ** 2 - 2.0 * v ** 3)
            + s * (0.3 * t - 0.2 * t ** 3) + l * (5.0 * v ** 2 - 8.0 * v ** 3) + 2.0 * s * l * t * v
            + 0.7 * t ** 3 * v ** 3 - 0.4 * t ** 2 * v
            + 1.5 * ramp(s, 0.2) * t ** 3 - 3.0 * ramp(l, 0.01) * v ** 3
            + 0.4 * ramp(s, 0.05) * ramp(l, 0.002) * (1.0 + t * v))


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


def capacitance_of(T, V):
    t = T / 100
    v = V - 1.5
    return 0.0017 + 0.0002 * t - 0.0003 * t ** 3 + 0.0004 * v ** 2 * t - 0.0005 * v ** 3


def grid_tables(function=bicubic, temperatures=TEMPERATURES, supplies=SUPPLIES):
    return {(T, V): result(T, V, lambda s, l, T=T, V=V: function(s, l, T, V), capacitance=capacitance_of(T, V))
            for T in temperatures for V in supplies}


TABLES = grid_tables()


def constant_tables(values, temperatures=(-40.0, -20.0), supplies=(1.2, 1.3)):
    """A grid whose tables are each flat in slew and load, values in temperature-major order."""
    keys = [(T, V) for T in temperatures for V in supplies]
    return {key: result(*key, lambda s, l, c=c: c) for key, c in zip(keys, values, strict=True)}


def at(temperature, voltage):
    return Condition("tt", temperature, voltage)


def read(tables, temperatures, supplies, temperature, voltage, slew=0.3, load=0.02, edge="rise"):
    return value_at(tables, temperatures, supplies, at(temperature, voltage), state("A1", "A2&!B1"),
                    edge, "delay", slew, load)


# bracket

@pytest.mark.parametrize("value, index, fraction", [
    (-40.0, 0, 0.0),
    (-31.0, 0, 0.6),
    (-25.0, 1, 0.0),
    (-5.0, 1, 0.8),
    (37.5, 2, 0.75),
    (85.0, 3, 1.0),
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


# spline weights

def test_two_values_give_a_line():
    assert spline_weights([0.0, 1.0], 0.3, "supply") == pytest.approx([0.7, 0.3], abs=1e-15)
    assert spline_weights([1.2, 1.3], 1.28, "supply") == pytest.approx([0.2, 0.8], abs=1e-12)


def test_three_values_give_the_parabola():
    # Lagrange weights on 0, 1, 3: at 2 they are (1)(-1)/3 = -1/3, (2)(-1)/(-2) = 1 and (2)(1)/6 = 1/3,
    # at 0.5 they are (-0.5)(-2.5)/3, (0.5)(-2.5)/(-2) and (0.5)(-0.5)/6
    assert spline_weights([0.0, 1.0, 3.0], 2.0, "t") == pytest.approx([-1 / 3, 1.0, 1 / 3], abs=1e-12)
    assert spline_weights([0.0, 1.0, 3.0], 0.5, "t") == pytest.approx([1.25 / 3, 0.625, -0.25 / 6], abs=1e-12)


def test_four_values_give_the_interpolating_cubic():
    # x**4 on 0, 1, 2, 3: the spline is the one cubic through the four points, off by
    # x(x-1)(x-2)(x-3) = -0.9375 at 0.5, so it reads 0.0625 + 0.9375 = 1.0
    w = spline_weights([0.0, 1.0, 2.0, 3.0], 0.5, "t")

    assert w == pytest.approx([0.3125, 0.9375, -0.3125, 0.0625], abs=1e-12)
    assert sum(a * b for a, b in zip(w, [0.0, 1.0, 16.0, 81.0])) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("x, expected", [(0.5, 0.625), (3.5, 150.625)])
def test_five_values_give_the_not_a_knot_spline(x, expected):
    # not-a-knot on 0..4 makes one cubic p of [0, 2] and q = p + c(x-2)**3 of [2, 4]. For x**4,
    # p(1) = 1, p(2) = 16, p(3) + c = 81 and p(4) + 8c = 256 give p = 4x - 8x**2 + 5x**3 and
    # c = 6, so p(0.5) = 0.625 and q(3.5) = 130.375 + 20.25 = 150.625. The quartic through
    # the points would give 0.0625 and a natural spline -0.304.
    w = spline_weights([0.0, 1.0, 2.0, 3.0, 4.0], x, "t")

    assert sum(a * b for a, b in zip(w, [0.0, 1.0, 16.0, 81.0, 256.0])) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("axis", [TEMPERATURES, SUPPLIES, [0.0, 1.0], [0.0, 1.0, 3.0]])
def test_weights_sum_to_one_and_are_one_hot_on_the_grid(axis):
    for k, x in enumerate(axis):
        w = spline_weights(axis, x, "axis")
        assert w == [1.0 if i == k else 0.0 for i in range(len(axis))]
    for a, b in zip(axis, axis[1:]):
        for u in (0.1, 0.5, 0.93):
            assert sum(spline_weights(axis, a + u * (b - a), "axis")) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("value", [-40.01, 85.01, float("nan")])
def test_spline_weights_never_extrapolate(value):
    with pytest.raises(SurfaceError, match="temperature .* outside the grid"):
        spline_weights(TEMPERATURES, value, "temperature")


@pytest.mark.parametrize("axis", [[1.2], [], [1.2, 1.2, 1.3, 1.4], [1.2, 1.4, 1.3, 1.5]])
def test_spline_weights_reject_an_axis_not_rising(axis):
    with pytest.raises(SurfaceError, match="not rising"):
        spline_weights(axis, 1.25, "supply")


def test_weights_of_a_two_by_two_grid():
    # -35 C is a quarter of the way up, 1.28 V four fifths
    w = dict(weights([-40.0, -20.0], [1.2, 1.3], -35.0, 1.28))

    assert set(w) == {(-40.0, 1.2), (-40.0, 1.3), (-20.0, 1.2), (-20.0, 1.3)}
    assert w[(-40.0, 1.2)] == pytest.approx(0.75 * 0.2)
    assert w[(-40.0, 1.3)] == pytest.approx(0.75 * 0.8)
    assert w[(-20.0, 1.2)] == pytest.approx(0.25 * 0.2)
    assert w[(-20.0, 1.3)] == pytest.approx(0.25 * 0.8)


def test_weights_are_the_product_of_the_axes():
    w = weights(TEMPERATURES, SUPPLIES, 60.0, 1.37)
    by_temperature = spline_weights(TEMPERATURES, 60.0, "temperature")
    by_supply = spline_weights(SUPPLIES, 1.37, "supply")

    assert [key for key, _ in w] == [(t, v) for t in TEMPERATURES for v in SUPPLIES]
    for (t, v), weight in w:
        assert weight == pytest.approx(by_temperature[TEMPERATURES.index(t)] * by_supply[SUPPLIES.index(v)],
                                       rel=1e-14)
    assert sum(weight for _, weight in w) == pytest.approx(1.0, abs=1e-12)


def test_weights_on_a_grid_line_keep_that_line_only():
    assert [key for key, _ in weights(TEMPERATURES, SUPPLIES, 0.0, 1.37)] == [(0.0, v) for v in SUPPLIES]
    assert [key for key, _ in weights(TEMPERATURES, SUPPLIES, -31.0, 1.6)] == [(t, 1.6) for t in TEMPERATURES]
    assert weights(TEMPERATURES, SUPPLIES, 50.0, 1.35) == [((50.0, 1.35), 1.0)]


@pytest.mark.parametrize("temperature, voltage, axis", [
    (-40.01, 1.3, "temperature"), (85.01, 1.3, "temperature"),
    (0.0, 1.1999, "supply"), (0.0, 1.8001, "supply"),
])
def test_weights_never_extrapolate(temperature, voltage, axis):
    with pytest.raises(SurfaceError, match=f"{axis} .* outside the grid"):
        weights(TEMPERATURES, SUPPLIES, temperature, voltage)


# value_at

POINTS = [
    (0.03, 0.001, -31.0, 1.26),
    (0.12, 0.005, -10.0, 1.37),
    (0.7, 0.003, 25.0, 1.5),
    (1.1, 0.05, 70.0, 1.7),
    (1.3, 0.04, 84.0, 1.79),
    (1.5, 0.07, 85.0, 1.8),
    (0.01, 0.0005, -40.0, 1.2),
    (0.4, 0.02, 0.0, 1.65),
    (0.06, 0.06, 60.0, 1.35),
]


@pytest.mark.parametrize("slew, load, temperature, voltage", POINTS)
@pytest.mark.parametrize("related_pin, when, offset", GROUPS)
def test_bicubic_surface_is_reproduced(slew, load, temperature, voltage, related_pin, when, offset):
    expected = bicubic(slew, load, temperature, voltage) + offset
    arc = state(related_pin, when)
    condition = at(temperature, voltage)

    def read_edge(edge, quantity):
        return value_at(TABLES, TEMPERATURES, SUPPLIES, condition, arc, edge, quantity, slew, load)

    assert read_edge("rise", "delay") == pytest.approx(expected, abs=1e-9)
    assert read_edge("fall", "delay") == pytest.approx(expected + 0.03, abs=1e-9)
    assert read_edge("rise", "transition") == pytest.approx(transition_of(expected), abs=1e-9)
    assert read_edge("fall", "transition") == pytest.approx(transition_of(expected + 0.03), abs=1e-9)


def test_tables_differ_at_every_grid_condition():
    values = {key: table["states"][0]["edges"]["rise"]["delay"][1][1] for key, table in TABLES.items()}

    assert len(set(values.values())) == len(values)
    assert min(values.values()) < 0 < max(values.values())


def test_bicubic_surface_bends_between_grid_values():
    # the linear blend of the four conditions around the point misses the surface here
    temperature, voltage = 70.0, 1.7
    around = [(50.0, 1.6), (50.0, 1.8), (85.0, 1.6), (85.0, 1.8)]
    u, v = (70.0 - 50.0) / 35.0, 0.5
    linear = sum(w * bicubic(0.3, 0.02, *key) for key, w in zip(around, [(1 - u) * (1 - v), (1 - u) * v,
                                                                          u * (1 - v), u * v]))
    exact = bicubic(0.3, 0.02, temperature, voltage)

    assert abs(linear - exact) > 1e-3
    assert read(TABLES, TEMPERATURES, SUPPLIES, temperature, voltage) == pytest.approx(exact, abs=1e-9)


@pytest.mark.parametrize("points, x, expected", [(4, 0.5, 1.0), (4, 2.5, 40.0), (5, 0.5, 0.625), (5, 3.5, 150.625)])
def test_quartic_in_temperature_misses_by_the_hand_error(points, x, expected):
    # x = (T + 40) / 20 and the tables hold x**4; four points are off by x(x-1)(x-2)(x-3),
    # -0.9375 at 0.5 and 2.5, and five points read as worked out for spline_weights above
    temperatures = [-40.0 + 20.0 * k for k in range(points)]
    supplies = [1.2, 1.3]
    tables = constant_tables([float(k) ** 4 for k in range(points) for _ in supplies], temperatures, supplies)

    for voltage in (1.2, 1.23, 1.3):
        assert read(tables, temperatures, supplies, -40.0 + 20.0 * x, voltage) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("points, x, expected", [(4, 0.5, 1.0), (4, 2.5, 40.0), (5, 0.5, 0.625), (5, 3.5, 150.625)])
def test_quartic_in_supply_misses_by_the_hand_error(points, x, expected):
    temperatures = [-40.0, -20.0]
    supplies = [round(1.2 + 0.1 * k, 6) for k in range(points)]
    tables = constant_tables([float(k) ** 4 for _ in temperatures for k in range(points)], temperatures, supplies)

    for temperature in (-40.0, -33.0, -20.0):
        assert read(tables, temperatures, supplies, temperature, 1.2 + 0.1 * x) == pytest.approx(expected, abs=1e-9)


def test_one_point_by_hand():
    # temperature-major order (-40, 1.2), (-40, 1.3), (-20, 1.2), (-20, 1.3); two values an axis give a line
    tables = constant_tables([1.0, 2.0, 4.0, -8.0])
    value = read(tables, [-40.0, -20.0], [1.2, 1.3], -35.0, 1.28)

    # u = (-35 + 40) / 20 = 0.25 and v = (1.28 - 1.2) / 0.1 = 0.8, so the weights are
    # 0.75 * 0.2 = 0.15, 0.75 * 0.8 = 0.6, 0.25 * 0.2 = 0.05 and 0.25 * 0.8 = 0.2:
    # 0.15 * 1 + 0.6 * 2 + 0.05 * 4 + 0.2 * -8 = 0.15 + 1.2 + 0.2 - 1.6 = -0.05
    assert value == pytest.approx(-0.05, abs=1e-12)

    # temperature and supply swapped would give 1.05, weights swapped 1.5, twice the step -0.1
    for wrong in (1.05, 1.5, -0.1):
        assert value != pytest.approx(wrong, abs=1e-3)


def test_negative_and_zero_entries():
    tables = constant_tables([0.0, -0.02, 0.01, -0.05])

    def read_at(temperature, voltage):
        return read(tables, [-40.0, -20.0], [1.2, 1.3], temperature, voltage, slew=0.2, load=0.01)

    assert read_at(-40.0, 1.2) == 0.0
    assert read_at(-20.0, 1.3) == -0.05
    assert read_at(-30.0, 1.25) == pytest.approx((0.0 - 0.02 + 0.01 - 0.05) / 4)
    assert read_at(-30.0, 1.2) == pytest.approx(0.005)


@pytest.mark.parametrize("slew, load, temperature, voltage, axis", [
    (0.1, 0.005, -40.01, 1.3, "temperature"),
    (0.1, 0.005, 85.01, 1.3, "temperature"),
    (0.1, 0.005, 0.0, 1.1999, "supply"),
    (0.1, 0.005, 0.0, 1.8001, "supply"),
    (0.009, 0.005, 0.0, 1.3, "outside"),
    (1.51, 0.005, 0.0, 1.3, "outside"),
    (0.1, 0.0004, 0.0, 1.3, "outside"),
    (0.1, 0.071, 0.0, 1.3, "outside"),
])
def test_outside_the_grid_raises(slew, load, temperature, voltage, axis):
    with pytest.raises(SurfaceError, match=axis):
        value_at(TABLES, TEMPERATURES, SUPPLIES, at(temperature, voltage), state("A1", "A2&!B1"),
                 "rise", "delay", slew, load)


@pytest.mark.parametrize("temperatures", [[-40.0], [-40.0, -40.0, 85.0], [85.0, -40.0], [-40.0, 0.0, -25.0, 85.0]])
def test_value_at_rejects_a_bad_temperature_axis(temperatures):
    with pytest.raises(SurfaceError, match="temperature axis .* not rising"):
        value_at(TABLES, temperatures, SUPPLIES, at(-30.0, 1.3), state("A1", "A2&!B1"), "rise", "delay", 0.1, 0.005)


@pytest.mark.parametrize("supplies", [[1.2], [1.2, 1.35, 1.35, 1.8], [1.8, 1.2], [1.2, 1.4, 1.35, 1.8]])
def test_value_at_rejects_a_bad_supply_axis(supplies):
    with pytest.raises(SurfaceError, match="supply axis .* not rising"):
        value_at(TABLES, TEMPERATURES, supplies, at(-30.0, 1.3), state("A1", "A2&!B1"), "rise", "delay", 0.1, 0.005)


def test_value_at_rejects_a_slew_axis_not_rising():
    slews = [0.01, 0.5, 0.2]
    tables = {(T, V): result(T, V, lambda s, l: s + l, slews=slews) for T in (-40.0, -20.0) for V in (1.2, 1.3)}

    with pytest.raises(SurfaceError, match="slews .* not rising"):
        read(tables, [-40.0, -20.0], [1.2, 1.3], -30.0, 1.25, slew=0.1, load=0.005)


@pytest.mark.parametrize("missing", [(-40.0, 1.2), (85.0, 1.8), (50.0, 1.35)])
@pytest.mark.parametrize("temperature, voltage", [(-31.0, 1.26), (0.0, 1.26), (-31.0, 1.4)])
def test_value_at_needs_every_grid_table(missing, temperature, voltage):
    # the point sits in the first interval or on a grid line, yet the whole grid must be there
    tables = {key: table for key, table in TABLES.items() if key != missing}

    with pytest.raises(SurfaceError, match=f"no result table at {missing[0]:g} C, {missing[1]:g} V"):
        read(tables, TEMPERATURES, SUPPLIES, temperature, voltage, slew=0.1, load=0.005)


def test_value_at_needs_its_state_and_edge():
    tables = constant_tables([0.1, 0.2, 0.3, 0.4])
    args = ([-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))

    with pytest.raises(SurfaceError, match="no rise edge"):
        value_at(tables, *args, state("A1", "!A2&!B1"), "rise", "delay", 0.1, 0.005)
    with pytest.raises(SurfaceError, match="no high edge"):
        value_at(tables, *args, state("A1", "A2&!B1"), "high", "delay", 0.1, 0.005)


@pytest.mark.parametrize("key", [(-40.0, 1.35), (85.0, 1.8)])
def test_value_at_rejects_missed_points(key):
    tables = copy.deepcopy(TABLES)
    tables[key]["states"][0]["edges"]["rise"]["delay"][3][0] = None

    with pytest.raises(SurfaceError, match="missed points"):
        read(tables, TEMPERATURES, SUPPLIES, -31.0, 1.26, slew=0.1, load=0.005)


# table_at

def test_table_at_reproduces_value_at():
    condition = at(70.0, 1.7)
    table = table_at(TABLES, TEMPERATURES, SUPPLIES, condition)

    assert table["condition"] == "tt_070C_1v70"
    assert (table["temperature"], table["voltage"], table["misses"]) == (70.0, 1.7, [])
    assert table["surface"] == {"method": "not-a-knot cubic spline in supply then temperature",
                                "temperatures": TEMPERATURES, "supplies": SUPPLIES}
    assert [(s["related_pin"], s["when"]) for s in table["states"]] == [(p, w) for p, w, _ in GROUPS]
    for group, (related_pin, when, offset) in zip(table["states"], GROUPS):
        for edge, shift in (("rise", 0.0), ("fall", 0.03)):
            part = group["edges"][edge]
            assert part["slews"] == SLEWS and part["loads"] == LOADS
            for i, s in enumerate(SLEWS):
                for j, l in enumerate(LOADS):
                    for quantity in ("delay", "transition"):
                        assert part[quantity][i][j] == pytest.approx(
                            value_at(TABLES, TEMPERATURES, SUPPLIES, condition, state(related_pin, when), edge,
                                     quantity, s, l), abs=1e-12)
                    expected = bicubic(s, l, 70.0, 1.7) + offset + shift
                    assert part["delay"][i][j] == pytest.approx(expected, abs=1e-9)
                    assert part["transition"][i][j] == pytest.approx(transition_of(expected), abs=1e-9)


def test_table_at_blends_capacitance_with_the_same_weights():
    tables = {}
    for (T, V), c in zip([(-40.0, 1.2), (-40.0, 1.3), (-20.0, 1.2), (-20.0, 1.3)], [0.0017, 0.0019, 0.0016, 0.0023]):
        tables[(T, V)] = result(T, V, lambda s, l: s, capacitance=c)
    table = table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-35.0, 1.28))

    rise = 0.15 * 0.0017 + 0.6 * 0.0019 + 0.05 * 0.0016 + 0.2 * 0.0023
    assert table["capacitance"]["A1"]["rise"] == pytest.approx(rise, abs=1e-15)
    assert table["capacitance"]["A1"]["fall"] == pytest.approx(rise + 1e-4, abs=1e-15)

    for temperature, voltage in ((-31.0, 1.26), (70.0, 1.7), (0.0, 1.5)):
        table = table_at(TABLES, TEMPERATURES, SUPPLIES, at(temperature, voltage))
        assert table["capacitance"]["A1"]["rise"] == pytest.approx(capacitance_of(temperature, voltage), abs=1e-15)
        assert table["capacitance"]["A1"]["fall"] == pytest.approx(capacitance_of(temperature, voltage) + 1e-4,
                                                                   abs=1e-15)


def test_table_at_takes_the_union_of_the_axes():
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


def test_table_at_takes_the_union_from_a_far_condition():
    tables = copy.deepcopy(TABLES)
    tables[(85.0, 1.8)] = result(85.0, 1.8, lambda s, l: bicubic(s, l, 85.0, 1.8), loads=[0.0005, 0.002, 0.03, 0.07],
                                 capacitance=capacitance_of(85.0, 1.8))
    rise = table_at(tables, TEMPERATURES, SUPPLIES, at(-31.0, 1.26))["states"][0]["edges"]["rise"]

    assert rise["loads"] == [0.0005, 0.002, 0.01, 0.03, 0.07]


@pytest.mark.parametrize("missing", [(-40.0, 1.2), (85.0, 1.8)])
def test_table_at_needs_every_grid_table(missing):
    tables = {key: table for key, table in TABLES.items() if key != missing}

    with pytest.raises(SurfaceError, match=f"no result table at {missing[0]:g} C, {missing[1]:g} V"):
        table_at(tables, TEMPERATURES, SUPPLIES, at(-31.0, 1.26))


def test_table_at_rejects_misses_anywhere_on_the_grid():
    tables = copy.deepcopy(TABLES)
    tables[(85.0, 1.8)]["misses"] = [{"arc": "A1->Y", "edge": "rise", "why": "did not settle"}]
    with pytest.raises(SurfaceError, match="misses at tt_085C_1v80"):
        table_at(tables, TEMPERATURES, SUPPLIES, at(-31.0, 1.26))

    tables = copy.deepcopy(TABLES)
    tables[(50.0, 1.2)]["states"][1]["edges"]["fall"]["transition"][2][1] = None
    with pytest.raises(SurfaceError, match="misses at tt_050C_1v20"):
        table_at(tables, TEMPERATURES, SUPPLIES, at(-31.0, 1.26))


@pytest.mark.parametrize("key", [(-40.0, 1.2), (85.0, 1.8)])
def test_table_at_rejects_differing_states(key):
    tables = copy.deepcopy(TABLES)
    tables[key]["states"][1]["when"] = "!A1&!A2"

    with pytest.raises(SurfaceError, match="states differ"):
        table_at(tables, TEMPERATURES, SUPPLIES, at(-30.0, 1.25))


@pytest.mark.parametrize("key", [(-40.0, 1.2), (85.0, 1.8)])
def test_table_at_rejects_a_missing_edge(key):
    tables = copy.deepcopy(TABLES)
    del tables[key]["states"][0]["edges"]["fall"]

    with pytest.raises(SurfaceError, match="edge fall missing"):
        table_at(tables, TEMPERATURES, SUPPLIES, at(-30.0, 1.25))


# three-state fields (ebufn_2)

def ebufn_tables(temperatures=(-40.0, -20.0), supplies=(1.2, 1.3), output=(0.0028, 0.0030, 0.0027, 0.0033)):
    base = json.loads((CASES / "ebufn_2.json").read_text())
    tables = {}
    keys = [(T, V) for T in temperatures for V in supplies]
    for (T, V), c in zip(keys, output, strict=True):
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


def test_output_capacitance_follows_the_spline():
    output = [capacitance_of(T, V) + 0.001 for T in TEMPERATURES for V in SUPPLIES]
    tables = ebufn_tables(TEMPERATURES, SUPPLIES, output)

    for temperature, voltage in ((-31.0, 1.26), (70.0, 1.7)):
        table = table_at(tables, TEMPERATURES, SUPPLIES, at(temperature, voltage))
        assert table["output_capacitance"]["Z"] == pytest.approx(capacitance_of(temperature, voltage) + 0.001,
                                                                 abs=1e-15)


@pytest.mark.parametrize("name, value", [("disable_hold_share", 0.2), ("disable_current_share", 0.05),
                                         ("disable_floor_ua", 2.0)])
def test_three_state_fields_must_agree(name, value):
    tables = ebufn_tables()
    tables[(-20.0, 1.3)][name] = value

    with pytest.raises(SurfaceError, match=f"{name} differs"):
        table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))


@pytest.mark.parametrize("key", [(-40.0, 1.3), (-20.0, 1.3)])
def test_three_state_fields_missing_at_a_later_condition(key):
    tables = ebufn_tables()
    del tables[key]["disable_floor_ua"]

    with pytest.raises(SurfaceError, match="disable_floor_ua (differs|is missing)"):
        table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))

    tables = ebufn_tables()
    del tables[key]["output_capacitance"]
    with pytest.raises(SurfaceError, match="(no output capacitance of Z|output_capacitance is missing)"):
        table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))


def test_three_state_fields_missing_at_the_first_condition():
    tables = ebufn_tables()
    for name in ("output_capacitance", "disable_hold_share", "disable_current_share", "disable_floor_ua"):
        del tables[(-40.0, 1.2)][name]

    with pytest.raises(SurfaceError, match="is missing at tt_n40C_1v20"):
        table_at(tables, [-40.0, -20.0], [1.2, 1.3], at(-30.0, 1.25))
