"""The delay surface of every arc over slew, load, temperature and supply.

Within one grid condition a table is read bilinearly at the slew and load, as OpenSTA
reads it. Across conditions each value is a not-a-knot cubic spline through every grid
supply, then through every grid temperature, which comes down to one weight for each
grid condition. A point outside the grid is an error, because the surface never extrapolates.
"""

from __future__ import annotations

from bisect import bisect_right

import numpy
from scipy.interpolate import CubicSpline

from .. import liberty
from ..characterise import DISABLE_SETTINGS, CharacteriseError, bilinear
from ..conditions import Condition

METHOD = "not-a-knot cubic spline in supply then temperature"


class SurfaceError(Exception):
    pass


def bracket(axis, value: float, name: str) -> tuple[int, float]:
    """Index of the interval that holds value and the fraction of the way across it."""
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise SurfaceError(f"{name} axis {list(axis)} is not rising with two values or more")
    if not axis[0] <= value <= axis[-1]:
        raise SurfaceError(f"{name} {value:g} lies outside the grid ({axis[0]:g} to {axis[-1]:g}), "
                           "and the surface never extrapolates")
    i = max(0, min(len(axis) - 2, bisect_right(axis, value) - 1))
    return i, (value - axis[i]) / (axis[i + 1] - axis[i])


def spline_weights(axis, value: float, name: str) -> list[float]:
    """One weight for each axis value, so that the spline at value is the weighted sum of the data.

    Two values give a straight line and three the parabola through them, as scipy's
    not-a-knot condition does with so few points.
    """
    bracket(axis, value, name)
    size = len(axis)
    # on a grid value the spline returns the value itself, set exactly so that no 1e-16 weights appear
    if value in axis:
        weights = [0.0] * size
        weights[list(axis).index(value)] = 1.0
        return weights
    spline = CubicSpline([float(x) for x in axis], numpy.eye(size), bc_type="not-a-knot")
    return [float(w) for w in spline(value)]


def weights(temperatures, supplies, temperature: float, voltage: float) -> list[tuple[tuple[float, float], float]]:
    """Every grid condition (temperature, supply) with its weight at a point, exact zeros left out."""
    by_temperature = spline_weights(temperatures, temperature, "temperature")
    by_supply = spline_weights(supplies, voltage, "supply")
    return [((t, v), a * b)
            for t, a in zip(temperatures, by_temperature) if a != 0.0
            for v, b in zip(supplies, by_supply) if b != 0.0]


def _state_key(state: dict) -> tuple:
    return (state["related_pin"], state["pin"], state["timing_type"], state["timing_sense"], state["when"])


def _union(axes) -> list[float]:
    values = {f"{x:.9g}": x for axis in axes for x in axis}
    return sorted(values.values())


def _read(edge: dict, key: str, slew: float, load: float) -> float:
    for name in ("slews", "loads"):
        axis = edge[name]
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise SurfaceError(f"{name} {list(axis)} of a table is not rising with two values or more")
    try:
        return bilinear(edge[key], edge["slews"], edge["loads"], slew, load)
    except CharacteriseError as error:
        raise SurfaceError(str(error)) from None


def _weighted_tables(tables, temperatures, supplies, condition: Condition) -> list[tuple[dict, float]]:
    weighted = weights(temperatures, supplies, condition.temperature, condition.voltage)
    for t in temperatures:
        for v in supplies:
            if (t, v) not in tables:
                raise SurfaceError(f"no result table at {t:g} C, {v:g} V")
    return [(tables[key], weight) for key, weight in weighted]


def value_at(tables: dict[tuple[float, float], dict], temperatures, supplies, condition: Condition,
             state, edge: str, quantity: str, slew: float, load: float) -> float:
    """One delay or transition of one state's edge at a point inside the grid.

    tables maps every grid condition (temperature, supply) to its result table. state
    names the timing group (related_pin, pin, timing_type, timing_sense, when), as an
    arc state or a result table's state does.
    """
    key = (state.related_pin, state.pin, state.timing_type, state.timing_sense, state.when)
    total = 0.0
    for table, weight in _weighted_tables(tables, temperatures, supplies, condition):
        found = [s for s in table["states"] if _state_key(s) == key]
        if len(found) != 1 or edge not in found[0]["edges"]:
            raise SurfaceError(f"{table['cell']} at {table['condition']}: no {edge} edge of {key}")
        part = found[0]["edges"][edge]
        if any(v is None for row in part[quantity] for v in row):
            raise SurfaceError(f"{table['cell']} at {table['condition']}: {key} {edge} has missed points")
        total += weight * _read(part, quantity, slew, load)
    return total


def table_at(tables: dict[tuple[float, float], dict], temperatures, supplies, condition: Condition) -> dict:
    """One cell's result table at a condition inside the grid, from its grid tables.

    tables maps every grid condition (temperature, supply) to its result table, and
    each one with a weight must be complete. Each edge's slew and load axes are the
    union of the axes of the tables with a weight.
    """
    weighted = _weighted_tables(tables, temperatures, supplies, condition)
    for table, _ in weighted:
        if not liberty.complete(table):
            raise SurfaceError(f"{table['cell']} has misses at {table['condition']}")

    first = weighted[0][0]
    cell = first["cell"]
    by_key = [{_state_key(s): s for s in table["states"]} for table, _ in weighted]
    for (table, _), states_of in zip(weighted, by_key):
        if set(states_of) != set(by_key[0]):
            raise SurfaceError(f"{cell}: the states differ between {first['condition']} and {table['condition']}")

    states = []
    for key, template in by_key[0].items():
        for (table, _), states_of in zip(weighted, by_key):
            here = set(states_of[key]["edges"])
            for edge_name in sorted(set(template["edges"]) ^ here):
                where = table if edge_name not in here else first
                raise SurfaceError(f"{cell} {key}: edge {edge_name} missing at {where['condition']}")
        edges = {}
        for edge_name in template["edges"]:
            parts = [(states_of[key]["edges"][edge_name], weight)
                     for (_, weight), states_of in zip(weighted, by_key)]
            slews = _union(part["slews"] for part, _ in parts)
            loads = _union(part["loads"] for part, _ in parts)
            values = {}
            for quantity in ("delay", "transition"):
                values[quantity] = [[sum(weight * _read(part, quantity, s, l) for part, weight in parts)
                                     for l in loads] for s in slews]
            edges[edge_name] = {"slews": slews, "loads": loads, **values}
        states.append({**{k: v for k, v in template.items() if k != "edges"}, "edges": edges})

    pins = set(first["capacitance"])
    for table, _ in weighted:
        if set(table["capacitance"]) != pins:
            raise SurfaceError(f"{cell}: the pins with a capacitance differ between {first['condition']} "
                               f"and {table['condition']}")
    capacitance = {}
    for pin, by_edge in first["capacitance"].items():
        capacitance[pin] = {}
        for edge_name in by_edge:
            total = 0.0
            for table, weight in weighted:
                if edge_name not in table["capacitance"][pin]:
                    raise SurfaceError(f"{cell}: no {edge_name} capacitance of {pin} at {table['condition']}")
                total += weight * table["capacitance"][pin][edge_name]
            capacitance[pin][edge_name] = total

    result = {
        "cell": cell, "condition": condition.name, "process": condition.process,
        "temperature": condition.temperature, "voltage": condition.voltage,
        "grid_corner": first["grid_corner"], "states": states, "capacitance": capacitance, "misses": [],
        "surface": {"method": METHOD, "temperatures": list(temperatures), "supplies": list(supplies)},
    }

    # three-state fields
    for name in ("output_capacitance", *DISABLE_SETTINGS):
        if any(name in table for table, _ in weighted):
            for table, _ in weighted:
                if name not in table:
                    raise SurfaceError(f"{cell}: {name} is missing at {table['condition']}")
    if "output_capacitance" in first:
        result["output_capacitance"] = {}
        for pin in first["output_capacitance"]:
            total = 0.0
            for table, weight in weighted:
                if pin not in table["output_capacitance"]:
                    raise SurfaceError(f"{cell}: no output capacitance of {pin} at {table['condition']}")
                total += weight * table["output_capacitance"][pin]
            result["output_capacitance"][pin] = total
        for name in DISABLE_SETTINGS:
            for table, _ in weighted:
                if table[name] != first[name]:
                    raise SurfaceError(f"{cell}: {name} differs between {first['condition']} "
                                       f"and {table['condition']}")
            result[name] = first[name]
    return result
