"""The delay surface of every arc over slew, load, temperature and supply.

Inside a grid cell of temperature and supply, each of the four corner conditions'
tables is read bilinearly at the slew and load, and the four values are blended
bilinearly in temperature and supply. Every axis is linear, because delays can be
zero or negative at large slews and small loads. A point outside the grid is an
error: the surface never extrapolates.
"""

from __future__ import annotations

from bisect import bisect_right

from . import liberty
from .characterise import DISABLE_SETTINGS, CharacteriseError, bilinear
from .conditions import Condition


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


def corners(temperatures, supplies, temperature: float, voltage: float) -> list[tuple[tuple[float, float], float]]:
    """The four grid conditions around a point, each with its weight."""
    i, u = bracket(temperatures, temperature, "temperature")
    j, v = bracket(supplies, voltage, "supply")
    return [((temperatures[i], supplies[j]), (1 - u) * (1 - v)),
            ((temperatures[i], supplies[j + 1]), (1 - u) * v),
            ((temperatures[i + 1], supplies[j]), u * (1 - v)),
            ((temperatures[i + 1], supplies[j + 1]), u * v)]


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


def value_at(tables: dict[tuple[float, float], dict], temperatures, supplies, condition: Condition,
             state, edge: str, quantity: str, slew: float, load: float) -> float:
    """One delay or transition of one state's edge at a point inside the grid.

    state names the timing group (related_pin, pin, timing_type, timing_sense, when),
    as an arc state or a result table's state does.
    """
    key = (state.related_pin, state.pin, state.timing_type, state.timing_sense, state.when)
    total = 0.0
    for corner, weight in corners(temperatures, supplies, condition.temperature, condition.voltage):
        if corner not in tables:
            raise SurfaceError(f"no result table at {corner[0]:g} C, {corner[1]:g} V")
        table = tables[corner]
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

    tables maps (temperature, supply) to that grid condition's result table. The four
    around the point must all be there and complete. Each edge's slew and load axes
    are the union of the four corners' axes.
    """
    weighted = corners(temperatures, supplies, condition.temperature, condition.voltage)
    around = []
    for key, weight in weighted:
        if key not in tables:
            raise SurfaceError(f"no result table at {key[0]:g} C, {key[1]:g} V")
        table = tables[key]
        if not liberty.complete(table):
            raise SurfaceError(f"{table['cell']} has misses at {table['condition']}")
        around.append((table, weight))

    first = around[0][0]
    names = [table["condition"] for table, _ in around]
    by_key = [{_state_key(s): s for s in table["states"]} for table, _ in around]
    if any(set(states) != set(by_key[0]) for states in by_key):
        raise SurfaceError(f"{first['cell']}: the states differ between {', '.join(names)}")

    states = []
    for key, template in by_key[0].items():
        edges = {}
        for edge_name in template["edges"]:
            parts = [states_of[key]["edges"].get(edge_name) for states_of in by_key]
            if any(part is None for part in parts):
                raise SurfaceError(f"{first['cell']} {key}: edge {edge_name} missing at one of {', '.join(names)}")
            slews = _union(part["slews"] for part in parts)
            loads = _union(part["loads"] for part in parts)
            values = {}
            for quantity in ("delay", "transition"):
                values[quantity] = [[sum(weight * _read(part, quantity, s, l)
                                         for part, (_, weight) in zip(parts, around))
                                     for l in loads] for s in slews]
            edges[edge_name] = {"slews": slews, "loads": loads, **values}
        states.append({**{k: v for k, v in template.items() if k != "edges"}, "edges": edges})

    pins = {pin for table, _ in around for pin in table["capacitance"]}
    if any(set(table["capacitance"]) != pins for table, _ in around):
        raise SurfaceError(f"{first['cell']}: the pins with a capacitance differ between {', '.join(names)}")
    capacitance = {}
    for pin, by_edge in first["capacitance"].items():
        capacitance[pin] = {}
        for edge_name in by_edge:
            try:
                capacitance[pin][edge_name] = sum(w * t["capacitance"][pin][edge_name] for t, w in around)
            except KeyError:
                raise SurfaceError(f"{first['cell']}: no {edge_name} capacitance of {pin} at one of "
                                   f"{', '.join(names)}") from None

    result = {
        "cell": first["cell"], "condition": condition.name, "process": condition.process,
        "temperature": condition.temperature, "voltage": condition.voltage,
        "grid_corner": first["grid_corner"], "states": states, "capacitance": capacitance,
        "misses": [], "surface": {"corners": names, "weights": [w for _, w in around]},
    }
    three_state = [name for name in ("output_capacitance", *DISABLE_SETTINGS)
                   if any(name in table for table, _ in around)]
    for name in three_state:
        if any(name not in table for table, _ in around):
            raise SurfaceError(f"{first['cell']}: {name} is missing at one of {', '.join(names)}")
    if "output_capacitance" in first:
        result["output_capacitance"] = {}
        for pin in first["output_capacitance"]:
            try:
                result["output_capacitance"][pin] = sum(w * t["output_capacitance"][pin] for t, w in around)
            except KeyError:
                raise SurfaceError(f"{first['cell']}: no output capacitance of {pin} at one of "
                                   f"{', '.join(names)}") from None
        for name in DISABLE_SETTINGS:
            values = {t.get(name) for t, _ in around}
            if len(values) != 1 or None in values:
                raise SurfaceError(f"{first['cell']}: {name} differs between {', '.join(names)}")
            result[name] = values.pop()
    return result
