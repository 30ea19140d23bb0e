"""Second simulation of the temperature searches, in a deck written apart from the search and the bench.

Every found or flat supply row of a search is run again every 5 C from -40 to 150 C, and every
crossing voltage is run with its two neighbours 0.1 V away over the grid temperatures. An edge
that stops switching is run once at its lowest switching supply and once at its highest missed
one, each in the window the search last gave it. A cell's sweeps, crossings and switching points
take one ngspice session each, all rendered from decks/sweep.sp, and the judging functions below
hold the searched values against ours.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path
from string import Template

from .. import kitlib, logic, ngspice
from ..characterise import models_path, subckt_text
from ..netlist import read_cell
from ..recognise import recognise

KIT = "sky130_fd_sc_hd"
DECK = Path(__file__).parents[1] / "decks" / "sweep.sp"
ROOT = Path(__file__).resolve().parents[3]

COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
TYPES = (COMBINATIONAL, ENABLE, DISABLE)
EDGES = ("rise", "fall")

# judging
DENSE = tuple(range(-40, 151, 5))
NEIGHBOUR_V = 0.1
SHARE = 0.01
FLOOR_NS = 0.001
TEMPERATURE_C = 5.0

# deck settings
# Trapezoidal steps with trtol=1 rather than the default 7 keep the truncation error control
# tight on the edge, where the largest step of a 200th of the window would be too coarse.
START = 20e-12
OPTIONS = "reltol=1e-5 trtol=1"
POINTS = 200
RAIL_MARGIN = 0.02

# The window runs five searched delays past the ramp. A transient that has not settled runs
# again with a window four times longer.
RETRIES = 3
LEAST_GUESS_NS = 0.02
SETTLE_FACTOR = 5
TAIL = 100e-12

# three-state outputs
HOLD = 1e-3
CAPACITANCE_RAMP = 100e-12
CAPACITANCE_SETTLE = 1e-9    # the charge keeps flowing after the ramp, as in the bench

# A disable holds the output HELD_SHARE of the swing from its driven rail through a 10 S
# conductance and ends at the time the driver's current spends above each share of its value
# before the edge from DRIVER_LOW to DRIVER_HIGH, averaged over those shares. A P or S line of
# a disable carries that current in amperes in vstart (before the edge) and vend (at the end).
DISABLE_HOLD = 10.0
# The held output does not move, so the truncation control gathers no steps where the driver's
# current falls, and the trapezoidal current is off by the step. The ebufn_2 disable rise at
# 1.5 ns and 128 fF, 1.95 V and 150 C read 54.49 ps at 200 points a window, 53.05 at 500 and
# 52.71 ps at 1000 and at 4000.
DISABLE_POINTS = 1000
HELD_SHARE = 0.1
DRIVER_SHARE = 0.1
DRIVER_LOW = DRIVER_SHARE / 2
DRIVER_HIGH = 3 * DRIVER_SHARE / 2
DRIVER_FLOOR = 1e-6
DISABLE_MISSES = ("driver current below the floor", "driver current did not settle below 5%")

# Where an edge stops switching, each end runs once to the window the search gave it, with the
# largest step fixed at a 2000th of that window. On the xnor2_1 ends of up to 2 us, a step four
# times smaller moved the end voltages by under 0.1 mV and the 50% crossings by under 0.02%.
WINDOW_STEPS = 2000
MISSES = ("did not switch", "switched the wrong way", "did not settle", *DISABLE_MISSES)

TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM", re.M)
KEYS = {
    "T": ("run", "temp"),
    "K": ("run", "temp", "c"),
    "P": ("run", "temp", "runs", "win", "tin", "t50", "vstart", "vend"),
    "S": ("run", "temp", "win", "tin", "t50", "t20", "t80", "vstart", "vend"),
}


class ConfirmError(Exception):
    pass


class DeckTemplate(Template):
    delimiter = "@"


@dataclass(frozen=True)
class Edge:
    related_pin: str
    pin: str
    timing_type: str
    input_edge: str
    output_edge: str
    side: tuple


@dataclass(frozen=True)
class Run:
    """One point at one supply over a list of temperatures, for slot (check kind, check number, place).

    A run with a window is a single transient to that end, with no retry.
    """
    slot: tuple
    edge: Edge
    slew_ns: float
    load_pf: float
    supply_v: float
    temperatures: tuple
    guess_ns: float
    window_ns: float | None = None


@dataclass
class Session:
    name: str
    cell: str
    process: str
    grid_corner: str
    folder: Path
    runs: list[Run] = field(default_factory=list)


@dataclass
class CellPlan:
    cell: str
    sweeps: list[dict] = field(default_factory=list)
    crossings: list[dict] = field(default_factory=list)
    switching: list[dict] = field(default_factory=list)
    skipped: list[dict] = field(default_factory=list)
    sessions: list[Session] = field(default_factory=list)


def short(cell: str) -> str:
    return cell.split("__")[-1]


def full(cell: str) -> str:
    return cell if cell.startswith(KIT + "__") else f"{KIT}__{cell}"


# search files

def _is_number(value) -> bool:
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


KINDS = {
    "number": (_is_number, "a number"),
    "text": (lambda value: isinstance(value, str), "text"),
    "list": (lambda value: isinstance(value, list), "a list"),
    "object": (lambda value: isinstance(value, dict), "an object"),
}


def _field(data, key: str, where: str, kind: str, choices=None):
    if not isinstance(data, dict):
        raise ConfirmError(f"{where} is not an object")
    if key not in data:
        raise ConfirmError(f"{where} lacks {key}")
    test, word = KINDS[kind]
    value = data[key]
    if not test(value):
        raise ConfirmError(f"{where}.{key} is not {word}: {value!r}")
    if choices is not None and value not in choices:
        raise ConfirmError(f"{where}.{key} is {value!r}, not one of {', '.join(choices)}")
    return value


def check_search(data, where: str) -> None:
    """Fails on anything the confirmation reads that is missing or of the wrong kind."""
    for key in ("cell", "process", "grid_corner"):
        _field(data, key, where, "text")
    temperatures = _field(data, "grid_temperatures", where, "list")
    if not temperatures or not all(_is_number(value) for value in temperatures):
        raise ConfirmError(f"{where}.grid_temperatures is not a list of numbers")
    for index, search in enumerate(_field(data, "searches", where, "list")):
        at = f"{where}: searches[{index}]"
        for key in ("name", "related_pin", "pin"):
            _field(search, key, at, "text")
        _field(search, "timing_type", at, "text", TYPES)
        _field(search, "input_edge", at, "text", EDGES)
        _field(search, "output_edge", at, "text", EDGES)
        side = _field(search, "side", at, "object")
        if not all(isinstance(pin, str) and value in (0, 1) and not isinstance(value, bool)
                   for pin, value in side.items()):
            raise ConfirmError(f"{at}.side must give each pin 0 or 1: {side!r}")
        if _field(search, "slew_ns", at, "number") <= 0 or _field(search, "load_pf", at, "number") < 0:
            raise ConfirmError(f"{at}: slew must be positive and load not negative")
        _check_switching(_field(search, "switching", at, "object"), f"{at}.switching")
        crossing = _field(search, "crossing", at, "object")
        _field(crossing, "status", f"{at}.crossing", "text", ("crossings", "none in range", "failed"))
        for number, item in enumerate(_field(crossing, "crossings", f"{at}.crossing", "list")):
            if _field(item, "vztc_v", f"{at}.crossing.crossings[{number}]", "number") <= NEIGHBOUR_V:
                raise ConfirmError(f"{at}.crossing.crossings[{number}].vztc_v is too low")
        for number, row in enumerate(_field(search, "temperatures", at, "list")):
            row_at = f"{at}.temperatures[{number}]"
            if _field(row, "supply_v", row_at, "number") <= 0:
                raise ConfirmError(f"{row_at}.supply_v is not positive")
            if _field(row, "status", row_at, "text", ("found", "flat", "failed")) == "failed":
                continue
            _field(row, "direction", row_at, "text", ("direct", "inverted"))
            for end in ("worst", "best"):
                _field(row, end, row_at, "object")
                _field(row[end], "temperature_c", f"{row_at}.{end}", "number")
                _field(row[end], "delay_ns", f"{row_at}.{end}", "number")


def _check_switching(switching: dict, at: str) -> None:
    if not isinstance(switching.get("stops"), bool):
        raise ConfirmError(f"{at}.stops is not true or false: {switching.get('stops')!r}")
    if not switching["stops"]:
        return
    for key in ("highest_missed_v", "missed_at_c", "window_ns"):
        _field(switching, key, at, "number")
    _field(switching, "why", at, "text", MISSES)
    for key in ("lowest_switching_v", "lowest_window_ns"):
        if key not in switching:
            raise ConfirmError(f"{at} lacks {key}")
    if switching["lowest_switching_v"] is None:
        return
    lowest = _field(switching, "lowest_switching_v", at, "number")
    _field(switching, "lowest_window_ns", at, "number")
    if lowest <= switching["highest_missed_v"]:
        raise ConfirmError(f"{at}: lowest switching supply {lowest:g} V is not above the highest missed "
                           f"{switching['highest_missed_v']:g} V")
    if min(switching["window_ns"], switching["lowest_window_ns"], switching["highest_missed_v"]) <= 0:
        raise ConfirmError(f"{at}: windows and supplies must be positive")


def read_search(path: Path) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ConfirmError(f"{path}: cannot read: {error}") from None
    check_search(data, str(path))
    return data


def read_searches(folder: Path) -> list[tuple[Path, dict]]:
    if not folder.is_dir():
        raise ConfirmError(f"{folder}: no such directory, run tundra_arcs.analysis.ztc first")
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise ConfirmError(f"{folder}: no search file")
    return [(path, read_search(path)) for path in paths]


# the cell

@dataclass
class CellBench:
    name: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    floating: dict[str, list[dict]]
    recognised: object


def cell_bench(cell: str) -> CellBench:
    netlist = read_cell(full(cell), kit=KIT)
    recognised = recognise(netlist)
    roles = {recognised.power: "vpwr", recognised.nwell: "vpb", recognised.ground: "vgnd", recognised.pwell: "vnb"}
    floating = {}
    for pin in recognised.outputs:
        if recognised.three_state.get(pin):
            floating[pin] = [vector for vector in logic.vectors(recognised.inputs)
                             if recognised.evaluate(vector)[pin] == "Z"]
    return CellBench(name=netlist.name, ports=[roles.get(port, port.lower()) for port in netlist.ports],
                     inputs=list(recognised.inputs), outputs=list(recognised.outputs),
                     floating=floating, recognised=recognised)


def edge_of(search: dict, bench: CellBench, where: str) -> Edge:
    """The search's edge, once the cell's logic agrees that it moves the output as stated."""
    related, pin, kind = search["related_pin"], search["pin"], search["timing_type"]
    side = search["side"]
    if related not in bench.inputs or pin not in bench.outputs:
        raise ConfirmError(f"{where}: {bench.name} has no arc from {related} to {pin}")
    if sorted(side) != sorted(p for p in bench.inputs if p != related):
        raise ConfirmError(f"{where}: side {side} does not hold every other input of {bench.name}")
    if kind != COMBINATIONAL and pin not in bench.floating:
        raise ConfirmError(f"{where}: {pin} of {bench.name} is not a three-state output")

    final = 1 if search["input_edge"] == "rise" else 0
    before = bench.recognised.evaluate({related: 1 - final, **side})[pin]
    after = bench.recognised.evaluate({related: final, **side})[pin]
    up = search["output_edge"] == "rise"
    wanted = {COMBINATIONAL: (1 - up, int(up)), ENABLE: ("Z", int(up)), DISABLE: (1 - up, "Z")}[kind]
    if (before, after) != wanted:
        raise ConfirmError(f"{where}: {related} {search['input_edge']} with {side} takes {pin} from {before} "
                           f"to {after}, not a {kind} {search['output_edge']}")
    return Edge(related, pin, kind, search["input_edge"], search["output_edge"],
                tuple((p, side[p]) for p in bench.inputs if p != related))


# planning

def _row_guess(row: dict) -> float:
    return max(abs(row["worst"]["delay_ns"]), abs(row["best"]["delay_ns"]))


def _curve_guess(search: dict, supply: float) -> float:
    """Largest delay of the scan at the scan supply nearest the given one, for the window only."""
    curve = search.get("curve") if isinstance(search.get("curve"), dict) else {}
    supplies = curve.get("supplies_v") if isinstance(curve.get("supplies_v"), list) else []
    table = curve.get("delay_ns") if isinstance(curve.get("delay_ns"), list) else []
    rows = [row for row in table if isinstance(row, list)]
    values = []
    if supplies and all(_is_number(value) for value in supplies):
        column = min(range(len(supplies)), key=lambda k: abs(supplies[k] - supply))
        values = [row[column] for row in rows if column < len(row) and _is_number(row[column])]
    if not values:
        values = [value for row in rows for value in row if _is_number(value)]
    return max((abs(value) for value in values), default=1.0)


def _chunks(items: list, size: int | None) -> list[list]:
    if not size or size <= 0:
        return [items]
    return [items[k:k + size] for k in range(0, len(items), size)]


def plan_cell(data: dict, where: str, folder: Path, per_session: int | None = None) -> CellPlan:
    bench = cell_bench(data["cell"])
    name = short(bench.name)
    plan = CellPlan(cell=bench.name)
    grid = tuple(float(t) for t in data["grid_temperatures"])
    sweep_groups: list[list[Run]] = []
    crossing_groups: list[list[Run]] = []
    switching_groups: list[list[Run]] = []
    for index, search in enumerate(data["searches"]):
        edge = edge_of(search, bench, f"{where}: searches[{index}]")
        sweeps: list[Run] = []
        crossings: list[Run] = []
        for row in search["temperatures"]:
            if row["status"] == "failed":
                plan.skipped.append({"name": search["name"], "supply_v": row["supply_v"],
                                     "why": row.get("why") or "search failed"})
                continue
            slot = ("sweep", len(plan.sweeps), 0)
            plan.sweeps.append({"name": search["name"], "row": row})
            sweeps.append(Run(slot, edge, search["slew_ns"], search["load_pf"], row["supply_v"],
                              tuple(float(t) for t in DENSE), _row_guess(row)))
        crossing = search["crossing"]
        if crossing["status"] == "failed":
            why = crossing.get("why") if isinstance(crossing.get("why"), str) else None
            failures = search.get("failures") if isinstance(search.get("failures"), list) else []
            plan.skipped.append({"name": search["name"], "supply_v": None,
                                 "why": why or "; ".join(map(str, failures)) or "crossing search failed"})
        for item in crossing["crossings"]:
            centre = item["vztc_v"]
            supplies = [round(centre - NEIGHBOUR_V, 6), round(centre, 6), round(centre + NEIGHBOUR_V, 6)]
            number = len(plan.crossings)
            plan.crossings.append({"name": search["name"], "vztc_v": centre, "supplies_v": supplies})
            for place, supply in enumerate(supplies):
                crossings.append(Run(("crossing", number, place), edge, search["slew_ns"], search["load_pf"],
                                     supply, grid, _curve_guess(search, supply)))

        switching = search["switching"]
        ends: list[Run] = []
        if switching["stops"] and switching["lowest_switching_v"] is not None:
            number = len(plan.switching)
            temperature = (float(switching["missed_at_c"]),)
            plan.switching.append({"name": search["name"], "missed_at_c": switching["missed_at_c"],
                                   "lowest_switching_v": switching["lowest_switching_v"],
                                   "highest_missed_v": switching["highest_missed_v"]})
            for place, (supply, key) in enumerate(((switching["lowest_switching_v"], "lowest_window_ns"),
                                                   (switching["highest_missed_v"], "window_ns"))):
                ends.append(Run(("switching", number, place), edge, search["slew_ns"], search["load_pf"],
                                supply, temperature, switching[key], window_ns=switching[key]))
        sweep_groups.append(sweeps)
        crossing_groups.append(crossings)
        switching_groups.append(ends)

    for kind, groups in (("sweeps", sweep_groups), ("crossings", crossing_groups),
                         ("switching", switching_groups)):
        chunks = [chunk for chunk in _chunks(groups, per_session) if any(chunk)]
        for number, chunk in enumerate(chunks):
            label = f"{name}.{kind}" if len(chunks) == 1 else f"{name}.{kind}.{number + 1}"
            plan.sessions.append(Session(label, bench.name, data["process"], data["grid_corner"],
                                         folder / label, [run for group in chunk for run in group]))
    return plan


# the deck

def ramp_seconds(header, slew_ns: float) -> float:
    """0 to 100% time of a linear ramp whose lower-to-upper threshold time is the slew."""
    share = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100
    return slew_ns * 1e-9 * header.slew_derate_from_library / share


def window(run: Run, header) -> float:
    return START + ramp_seconds(header, run.slew_ns) + SETTLE_FACTOR * max(run.guess_ns, LEAST_GUESS_NS) * 1e-9 + TAIL


def _copy_name(pin: str, number: int) -> str:
    return f"off_{pin.lower()}_{number}"


def _netlist_parts(bench: CellBench) -> dict[str, str]:
    inputs = [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in bench.inputs]
    loads = [f"c{pin.lower()} {pin.lower()} 0 1f" for pin in bench.outputs]
    threestate = []
    if bench.floating:
        threestate.append("* three-state outputs: a holding conductance toward a level, and copies of the cell "
                          "with the output released and driven by a ramp")
    for pin, vectors in bench.floating.items():
        node = pin.lower()
        threestate += [f"vg_{node} g_{node} 0 pwl(0 0 1 0)",
                       f"vl_{node} l_{node} 0 0",
                       f"vih_{node} {node} h_{node} 0",
                       f"bh_{node} h_{node} 0 i = v(g_{node})*(v(h_{node}) - v(l_{node}))"]
        for number, vector in enumerate(vectors):
            copy = _copy_name(pin, number)
            nodes = {"vpwr": "vpwr", "vpb": "vpb", "vgnd": "vgnd", "vnb": "vnb"}
            for name in bench.inputs:
                nodes[name.lower()] = f"{copy}_{name.lower()}"
                threestate.append(f"v{copy}_{name.lower()} {copy}_{name.lower()} 0 {vector[name]}")
            for name in bench.outputs:
                nodes[name.lower()] = copy if name == pin else f"{copy}_{name.lower()}"
                if name != pin:
                    threestate.append(f"r{copy}_{name.lower()} {copy}_{name.lower()} 0 1g")
            threestate += [f"vramp_{copy} {copy} 0 pwl(0 0 1 0)",
                           f"x{copy} " + " ".join(nodes[port] for port in bench.ports) + f" {bench.name}"]
    return {"inputs": "\n".join(inputs), "loads": "\n".join(loads),
            "threestate": "\n\n" + "\n".join(threestate) if threestate else ""}


def _n(value: float) -> str:
    return f"{value:.6g}"


def _run_lines(number: int, run: Run, bench: CellBench, header) -> list[str]:
    edge = run.edge
    vdd = run.supply_v
    ramp = ramp_seconds(header, run.slew_ns)
    driven = edge.related_pin.lower()
    out = edge.pin.lower()
    side = ", ".join(f"{pin}={level}" for pin, level in edge.side) or "no side input"
    lines = [f"* run {number}: {edge.related_pin} {edge.input_edge} to {edge.pin} {edge.output_edge}, "
             f"{edge.timing_type}, {side}, {_n(vdd)} V",
             f"alter vpwr dc = {_n(vdd)}", f"alter vpb dc = {_n(vdd)}"]
    for pin, level in edge.side:
        lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {_n(level * vdd)} 1 {_n(level * vdd)} ]")
    low, high = (0, vdd) if edge.input_edge == "rise" else (vdd, 0)
    lines.append(f"alter @v{driven}[pwl] = [ 0 {_n(low)} {_n(START)} {_n(low)} {_n(START + ramp)} {_n(high)} ]")
    for pin in bench.outputs:
        if pin not in bench.floating:
            lines.append(f"alter c{pin.lower()} = {_n(run.load_pf * 1e-12)}")

    for pin, vectors in bench.floating.items():
        node = pin.lower()
        conductance, level = "[ 0 0 1 0 ]", 0.0
        if pin == edge.pin and edge.timing_type == ENABLE:
            # released before the edge, so the DC start holds the output at the rail it leaves
            conductance = f"[ 0 {HOLD:g} {_n(START / 4)} {HOLD:g} {_n(START / 2)} 0 ]"
            level = 0.0 if edge.output_edge == "rise" else vdd
        elif pin == edge.pin and edge.timing_type == DISABLE:
            conductance = f"[ 0 {_n(DISABLE_HOLD)} 1 {_n(DISABLE_HOLD)} ]"
            level = HELD_SHARE * vdd if edge.output_edge == "rise" else (1 - HELD_SHARE) * vdd
        lines += [f"alter @vg_{node}[pwl] = {conductance}", f"alter vl_{node} dc = {_n(level)}"]
        for copy_number, vector in enumerate(vectors):
            copy = _copy_name(pin, copy_number)
            lines += [f"alter v{copy}_{name.lower()} dc = {_n(vector[name] * vdd)}" for name in bench.inputs]
            lines.append(f"alter @vramp_{copy}[pwl] = [ 0 0 {_n(START)} 0 {_n(START + CAPACITANCE_RAMP)} {_n(vdd)} ]")

    # every edge names its end t50, because ngspice.run lets only a missed t50, t20 or t80 pass
    threshold = header.output_threshold_pct_rise / 100 * vdd
    crossing = "rise" if edge.output_edge == "rise" else "fall"
    if edge.timing_type == DISABLE:
        measure = _driver_lines(edge, out, "    ", START + ramp)
        settled = f"(vstart < {DRIVER_FLOOR:g}) | ((t50 > 0) & (vend < {DRIVER_LOW:g}*vstart))"
    else:
        measure = [f"    meas tran t50 when v({out})={_n(threshold)} {crossing}=last"]
        if edge.output_edge == "rise":
            settled = f"(t50 > 0) & (vend > {_n((1 - RAIL_MARGIN) * vdd)})"
        else:
            settled = f"(t50 > 0) & (vend < {_n(RAIL_MARGIN * vdd)})"

    end = window(run, header) if run.window_ns is None else run.window_ns * 1e-9
    lines += [f"let win = {_n(end)}", f"foreach temp_c {' '.join(f'{t:g}' for t in run.temperatures)}"]
    if edge.pin in bench.floating:
        # the load index of a three-state output is its whole net, the output's own capacitance included
        vectors = bench.floating[edge.pin]
        span = START + CAPACITANCE_RAMP + CAPACITANCE_SETTLE
        charges = " + ".join(f"abs(q{k})" for k in range(len(vectors)))
        lines += ["  option temp = $temp_c",
                  f"  tran {_n(span / POINTS)} {_n(span)} 0 {_n(span / POINTS)}",
                  f'  echo "T run={number} temp=$temp_c" >> results.txt']
        lines += [f"  meas tran q{k} integ i(vramp_{_copy_name(edge.pin, k)}) from=0 to={_n(span)}"
                  for k in range(len(vectors))]
        lines += [f"  let coff = ({charges})/{len(vectors)}/{_n(vdd)}",
                  f"  let cext = {_n(run.load_pf * 1e-12)} - coff",
                  f'  echo "K run={number} temp=$temp_c c=$&coff" >> results.txt',
                  "  if cext < 0",
                  "    let cext = 0",
                  "  end",
                  f"  alter c{out} = $&cext",
                  "  destroy all"]
    if run.window_ns is not None:
        return lines + _window_lines(number, run, header, driven, out, end)
    lines += [
        "  let runs = 0",
        f"  while runs < {RETRIES + 1}",
        "    let runs = runs + 1",
        f"    let tmax = win/{DISABLE_POINTS if edge.timing_type == DISABLE else POINTS}",
        "    option temp = $temp_c",
        "    tran $&tmax $&win 0 $&tmax",
        f'    echo "T run={number} temp=$temp_c" >> results.txt',
        "    let tin = -1",
        f"    meas tran tin when v({driven})={_n(header.input_threshold_pct_rise / 100 * vdd)} cross=1",
        "    let t50 = -1",
        *([] if edge.timing_type == DISABLE else [f"    let vstart = v({out})[0]",
                                                  f"    let vend = v({out})[length(v({out}))-1]"]),
        *measure,
        f"    if {settled}",
        "      break",
        "    end",
        f"    if runs < {RETRIES + 1}",
        "      let win = win*4",
        "      destroy all",
        "    end",
        "  end",
        f'  echo "P run={number} temp=$temp_c runs=$&runs win=$&win tin=$&tin t50=$&t50 '
        f'vstart=$&vstart vend=$&vend" >> results.txt',
        "  destroy all",
        "end",
    ]
    return lines


def _driver_lines(edge: Edge, out: str, indent: str, ramp_end: float) -> list[str]:
    """vstart, vend, t20 (last fall through DRIVER_LOW) and t50 (the end) of a disable's driver current.

    The ammeter reads the current negative while the driver pulls down (0 to Z). t50 integrates
    how far the current's share of its start lies into the band from DRIVER_LOW to DRIVER_HIGH,
    and stays -1 unless t20 comes in the first half of the window after the ramp.
    """
    sign, way = (-1, "rise") if edge.output_edge == "rise" else (1, "fall")
    current = f"i(vih_{out})"
    width = DRIVER_HIGH - DRIVER_LOW
    return [f"{indent}let vstart = {sign}*{current}[0]",
            f"{indent}let vend = {sign}*{current}[length({current})-1]",
            f"{indent}let t20 = -1",
            f"{indent}if vstart >= {DRIVER_FLOOR:g}",
            f"{indent}  let share = {sign}*{current}/vstart",
            f"{indent}  let above = (abs(share - {DRIVER_LOW:g}) - abs(share - {DRIVER_HIGH:g}) + {width:g})/{2 * width:g}",
            f"{indent}  let moment = integ(above)",
            f"{indent}  let th_low = {sign * DRIVER_LOW:g}*vstart",
            f"{indent}  meas tran t20 when {current}=$&th_low {way}=last",
            f"{indent}  if (t20 > 0) & (t20 < ({_n(ramp_end)} + win)/2)",
            f"{indent}    let t50 = moment[length(moment)-1]",
            f"{indent}  end",
            f"{indent}end"]


def _window_lines(number: int, run: Run, header, driven: str, out: str, end: float) -> list[str]:
    """One transient to the window end, measuring what the bench needs to call the point settled."""
    edge = run.edge
    vdd = run.supply_v
    step = end / WINDOW_STEPS
    direction = "rise" if edge.output_edge == "rise" else "fall"
    shares = {"t50": header.output_threshold_pct_rise / 100, "t20": header.slew_lower_threshold_pct_rise / 100,
              "t80": header.slew_upper_threshold_pct_rise / 100}
    levels = {name: _n(share * vdd) for name, share in shares.items()}

    lines = ["  option temp = $temp_c",
             f"  tran {_n(step)} {_n(end)} 0 {_n(step)}",
             f'  echo "T run={number} temp=$temp_c" >> results.txt',
             "  let tin = -1",
             f"  meas tran tin when v({driven})={_n(header.input_threshold_pct_rise / 100 * vdd)} cross=1"]
    if edge.timing_type == DISABLE:
        ramp_end = START + ramp_seconds(header, run.slew_ns)
        lines += ["  let t50 = -1", *_driver_lines(edge, out, "  ", ramp_end), "  let t80 = t20"]
    else:
        lines += [f"  let vstart = v({out})[0]", f"  let vend = v({out})[length(v({out}))-1]"]
        for name, level in levels.items():
            lines += [f"  let {name} = -1", f"  let th_{name} = {level}",
                      f"  meas tran {name} when v({out})=$&th_{name} {direction}=last td={_n(START)}"]
    return lines + [f'  echo "S run={number} temp=$temp_c win=$&win tin=$&tin t50=$&t50 t20=$&t20 t80=$&t80 '
                    f'vstart=$&vstart vend=$&vend" >> results.txt',
                    "  destroy all",
                    "end"]


def render(session: Session, bench: CellBench, header) -> str:
    if header.output_threshold_pct_rise != header.output_threshold_pct_fall or \
            header.input_threshold_pct_rise != header.input_threshold_pct_fall:
        raise ConfirmError(f"{header.corner}: rise and fall thresholds differ, which the deck does not handle")
    body = []
    for number, run in enumerate(session.runs):
        body += _run_lines(number, run, bench, header)
    fields = dict(cell=bench.name, process=session.process, models=models_path(), netlist="cell.spice",
                  options=OPTIONS, vdd=_n(session.runs[0].supply_v), ports=" ".join(bench.ports),
                  results="results.txt", body="\n".join(body), **_netlist_parts(bench))
    return DeckTemplate(DECK.read_text()).substitute(fields)


# reading a session

def read_results(text: str, runs: list[Run], floating: set[str], source: str = "results.txt"):
    """Values by (run number, temperature) and the temperature of every transient, in run order.

    The lines must come exactly in the order the deck writes them, each key present and a number.
    """
    lines = text.splitlines()
    position = 0

    def take(kind: str, run: int, temperature: float) -> dict[str, float]:
        nonlocal position
        if position >= len(lines):
            raise ConfirmError(f"{source}: ends before the {kind} line of run {run} at {temperature:g} C")
        where = f"{source}:{position + 1}"
        fields = lines[position].split()
        position += 1
        if not fields or fields[0] != kind:
            raise ConfirmError(f"{where}: expected a {kind} line, got {lines[position - 1]!r}")
        pairs = [item.split("=", 1) if "=" in item else (item, None) for item in fields[1:]]
        names = tuple(name for name, _ in pairs)
        if names != KEYS[kind]:
            raise ConfirmError(f"{where}: expected keys {KEYS[kind]}, got {names}")
        values = {}
        for name, value in pairs:
            if not value:
                raise ConfirmError(f"{where}: no value for {name}")
            try:
                values[name] = ngspice.parse_number(value, where)
            except ngspice.NgspiceError as error:
                raise ConfirmError(str(error)) from None
        if values["run"] != run or abs(values["temp"] - temperature) > 1e-9:
            raise ConfirmError(f"{where}: run {values['run']:g} at {values['temp']:g} C out of order, "
                               f"expected run {run} at {temperature:g} C")
        return values

    results = {}
    transients = []
    for number, run in enumerate(runs):
        for temperature in run.temperatures:
            if run.edge.pin in floating:
                transients.append(take("T", number, temperature)["temp"])
                capacitance = take("K", number, temperature)["c"]
            else:
                capacitance = None
            if run.window_ns is not None:
                transients.append(take("T", number, temperature)["temp"])
                values = take("S", number, temperature)
                values["c"] = capacitance
                results[(number, temperature)] = values
                continue
            count = 0
            while position < len(lines) and lines[position].startswith("T "):
                transients.append(take("T", number, temperature)["temp"])
                count += 1
            values = take("P", number, temperature)
            if values["runs"] != count or not 1 <= count <= RETRIES + 1:
                raise ConfirmError(f"{source}: run {number} at {temperature:g} C reports {values['runs']:g} "
                                   f"transients, {count} written")
            values["c"] = capacitance
            results[(number, temperature)] = values
    if position != len(lines) - 1 or lines[position].strip() != "E":
        raise ConfirmError(f"{source}: no end mark after the last point, or lines after it")
    return results, transients


def check_temperatures(planned: list[float], log: str, source: str = "ngspice.out") -> None:
    """Every transient must have run at the temperature the deck set for it."""
    done = [float(value) for value in TEMPERATURE_LINE.findall(log)]
    if len(done) != len(planned):
        raise ConfirmError(f"{source}: {len(done)} analyses logged, {len(planned)} transients written")
    for number, (wanted, used) in enumerate(zip(planned, done)):
        if abs(wanted - used) > 1e-6:
            raise ConfirmError(f"{source}: transient {number + 1} ran at {used:g} C, not {wanted:g} C")


def judge_point(values: dict, edge: Edge, vdd: float, load_pf: float | None = None) -> tuple[float | None, str | None]:
    """Delay in ns of one transient, or why it has none (with the swing it made)."""
    if values["tin"] <= 0:
        raise ConfirmError("the input ramp never crossed its threshold")
    capacitance = values.get("c")
    if capacitance is not None and load_pf is not None and capacitance > load_pf * 1e-12:
        return None, f"load below the output's own {capacitance * 1e15:.2f} fF"
    if edge.timing_type == DISABLE:
        miss = _driver_miss(values)
        if miss:
            return None, f"{miss} ({_current_text(values)})"
        return (values["t50"] - values["tin"]) * 1e9, None
    swing = values["vend"] - values["vstart"]
    moved = "rise" if swing > 0 else "fall"
    text = f"swing {abs(swing):.3f} V {moved}"
    if abs(swing) < 0.5 * vdd:
        return None, f"did not switch ({text})"
    if moved != edge.output_edge:
        return None, f"switched the wrong way ({text})"
    if values["t50"] <= 0:
        return None, f"never crossed ({text})"
    if edge.timing_type != DISABLE:
        rail = vdd if edge.output_edge == "rise" else 0.0
        if abs(values["vend"] - rail) > RAIL_MARGIN * vdd:
            return None, f"did not settle in {values['win'] * 1e9:.3g} ns ({text})"
    return (values["t50"] - values["tin"]) * 1e9, None


def _driver_miss(values: dict) -> str | None:
    if values["vstart"] < DRIVER_FLOOR:
        return DISABLE_MISSES[0]
    if values["t50"] <= 0 or values["vend"] >= DRIVER_LOW * values["vstart"]:
        return DISABLE_MISSES[1]
    return None


def _current_text(values: dict) -> str:
    return f"driver {values['vstart'] * 1e6:.4g} uA before the edge, {values['vend'] * 1e6:.4g} uA at the end"


def settle_point(values: dict, edge: Edge, vdd: float, load_pf: float | None = None) -> dict:
    """Whether one transient settled by its window end as the bench judges it, or the miss it is.

    Settled means a swing over half the supply the expected way, the 50%, 20% and 80% crossings
    made, and the end within 2% of the supply from its rail. A disable is settled by its driver's
    current instead, and its end_v and swing_v are None.
    """
    if values["tin"] <= 0:
        raise ConfirmError("the input ramp never crossed its threshold")
    if edge.timing_type == DISABLE:
        capacitance = values.get("c")
        if capacitance is not None and load_pf is not None and capacitance > load_pf * 1e-12:
            miss = f"load below the output's own {capacitance * 1e15:.2f} fF"
        else:
            miss = _driver_miss(values)
        return {"window_ns": round(values["win"] * 1e9, 6), "settled": miss is None, "miss": miss,
                "end_v": None, "swing_v": None, "current_ua": round(values["vstart"] * 1e6, 5),
                "end_current_ua": round(values["vend"] * 1e6, 5),
                "t50_ns": round(values["t50"] * 1e9, 6) if values["t50"] > 0 else None}
    swing = values["vend"] - values["vstart"]
    moved = "rise" if swing > 0 else "fall"
    rail = vdd if edge.output_edge == "rise" else 0.0
    crossed = all(values[name] > 0 for name in ("t50", "t20", "t80"))
    at_rail = abs(values["vend"] - rail) < RAIL_MARGIN * vdd
    capacitance = values.get("c")

    if capacitance is not None and load_pf is not None and capacitance > load_pf * 1e-12:
        miss = f"load below the output's own {capacitance * 1e15:.2f} fF"
    elif abs(swing) < 0.5 * vdd:
        miss = "did not switch"
    elif moved != edge.output_edge:
        miss = "switched the wrong way"
    elif not (crossed and at_rail):
        miss = "did not settle"
    else:
        miss = None
    return {"window_ns": round(values["win"] * 1e9, 6), "settled": miss is None, "miss": miss,
            "end_v": round(values["vend"], 5), "swing_v": round(swing, 5),
            "t50_ns": round(values["t50"] * 1e9, 6) if values["t50"] > 0 else None}


def run_session(session: Session) -> dict:
    """Runs one session and returns per run the delay (or miss) at each temperature."""
    folder = session.folder
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("results.txt", "ngspice.out", "ngspice.err"):
        (folder / old).unlink(missing_ok=True)
    bench = cell_bench(session.cell)
    header = kitlib.read_header(session.grid_corner)
    (folder / "cell.spice").write_text(subckt_text(bench.name))
    deck = folder / "sweep.sp"
    deck.write_text(render(session, bench, header))

    started = time.monotonic()
    result = ngspice.run(deck, folder)
    seconds = time.monotonic() - started
    results = folder / "results.txt"
    text = results.read_text() if results.exists() else ""
    values, transients = read_results(text, session.runs, set(bench.floating), str(results))
    check_temperatures(transients, result.stdout, str(folder / "ngspice.out"))

    points = []
    for number, run in enumerate(session.runs):
        outcome = []
        for temperature in run.temperatures:
            point = values[(number, temperature)]
            if run.window_ns is not None:
                outcome.append({"temperature_c": temperature,
                                **settle_point(point, run.edge, run.supply_v, run.load_pf)})
                continue
            delay, why = judge_point(point, run.edge, run.supply_v, run.load_pf)
            outcome.append({"temperature_c": temperature, "delay_ns": delay, "why": why})
        points.append(outcome)
    return {"points": points, "transients": len(transients), "seconds": seconds}


def _run_safely(session: Session) -> dict:
    try:
        return run_session(session)
    except (ConfirmError, ngspice.NgspiceError, kitlib.KitLibertyError, OSError, ValueError) as error:
        return {"error": str(error).splitlines()[0] if str(error) else type(error).__name__}


# judging

def allowed_ns(reference_ns: float) -> float:
    return max(SHARE * abs(reference_ns), FLOOR_NS)


def end_order(first: float | None, last: float | None) -> str | None:
    if first is None or last is None:
        return None
    if last > first:
        return "direct"
    if last < first:
        return "inverted"
    return "equal"


def pick(temperatures, delays, largest: bool, near: float) -> tuple[float | None, float | None]:
    """The largest (or smallest) delay and its temperature, the tie nearest the searched temperature."""
    known = [(t, d) for t, d in zip(temperatures, delays) if d is not None]
    if not known:
        return None, None
    value = max(d for _, d in known) if largest else min(d for _, d in known)
    temperature = min((t for t, d in known if d == value), key=lambda t: abs(t - near))
    return temperature, value


def _end(row_end: dict, temperatures, delays, largest: bool) -> dict:
    searched_c, searched_ns = row_end["temperature_c"], row_end["delay_ns"]
    dense_c, dense_ns = pick(temperatures, delays, largest, searched_c)
    return {
        "searched_c": searched_c, "searched_ns": searched_ns, "dense_c": dense_c,
        "dense_ns": None if dense_ns is None else round(dense_ns, 7),
        "error_ns": None if dense_ns is None else round(abs(dense_ns - searched_ns), 7),
        "allowed_ns": round(allowed_ns(searched_ns), 7),
        "temperature_error_c": None if dense_c is None else abs(dense_c - searched_c),
    }


def judge_sweep(row: dict, temperatures, delays, misses=()) -> dict:
    """Status, ends, end order and reasons of one dense sweep against its search row.

    A flat row compares its delays and its dense spread only, because the temperature of a
    delay that hardly moves is not defined.
    """
    flat = row["status"] == "flat"
    why = list(misses)
    worst = _end(row["worst"], temperatures, delays, True)
    best = _end(row["best"], temperatures, delays, False)
    for label, end in (("worst", worst), ("best", best)):
        if end["dense_ns"] is None:
            why.append(f"no dense {label}")
            continue
        if end["error_ns"] > end["allowed_ns"]:
            why.append(f"dense {label} {end['dense_ns']:.4f} ns against {end['searched_ns']:.4f} ns searched, "
                       f"off {end['error_ns'] * 1e3:.2f} ps of {end['allowed_ns'] * 1e3:.2f} ps allowed")
        if not flat and end["temperature_error_c"] > TEMPERATURE_C:
            why.append(f"dense {label} at {end['dense_c']:g} C against {end['searched_c']:g} C searched")
    known = [d for d in delays if d is not None]
    spread = max(known) - min(known) if known else None
    record = {"status": "passed", "flat": flat, "worst": worst, "best": best,
              "end_order": {"reported": row["direction"],
                            "dense": end_order(_at(temperatures, delays, min(DENSE)),
                                               _at(temperatures, delays, max(DENSE)))},
              "spread_ns": None if spread is None else round(spread, 7)}
    if flat:
        limit = allowed_ns(row["worst"]["delay_ns"])
        record["note"] = "flat row: delays and the dense spread compared, not temperatures or end order"
        if spread is not None and spread > limit:
            why.append(f"flat row spreads {spread * 1e3:.2f} ps over the sweep, {limit * 1e3:.2f} ps allowed")
    elif record["end_order"]["dense"] not in (None, row["direction"]):
        why.append(f"end order {record['end_order']['dense']} against {row['direction']} searched")
    record["status"] = "failed" if why else "passed"
    record["why"] = why
    return record


def _at(temperatures, delays, temperature: float) -> float | None:
    for t, d in zip(temperatures, delays):
        if t == temperature:
            return d
    return None


def spread_of(delays) -> float | None:
    if not delays or any(d is None for d in delays):
        return None
    return max(delays) - min(delays)


def judge_crossing(spreads, misses=()) -> dict:
    """Passes when the spread at the crossing voltage is strictly below both neighbours' spreads."""
    why = list(misses)
    if not why and any(s is None for s in spreads):
        why.append("a supply has no spread")
    if not why:
        below, centre, above = spreads
        for label, neighbour in (("below", below), ("above", above)):
            if not centre < neighbour:
                why.append(f"spread {centre * 1e3:.3f} ps at the crossing is not below "
                           f"{neighbour * 1e3:.3f} ps 0.1 V {label}")
    return {"status": "failed" if why else "passed", "why": why}


def _end_text(supply: float, end: dict) -> str:
    state = "settled" if end["settled"] else end["miss"]
    if end.get("current_ua") is not None:
        return (f"{state} at {supply:g} V in {end['window_ns']:.4g} ns, driver {end['current_ua']:.4g} uA "
                f"before the edge and {end['end_current_ua']:.4g} uA at the end")
    return (f"{state} at {supply:g} V in {end['window_ns']:.4g} ns, ending at {end['end_v']:.3f} V "
            f"after a swing of {end['swing_v']:+.3f} V")


def judge_switching(lowest: dict, highest: dict, lowest_v: float, highest_v: float) -> dict:
    """Passes when the lowest switching supply settles and the highest missed one misses."""
    why = []
    if not lowest["settled"]:
        why.append(_end_text(lowest_v, lowest))
    if highest["settled"] or highest["miss"] not in MISSES:
        why.append(_end_text(highest_v, highest))
    return {"status": "failed" if why else "passed", "why": why}


# assembling a cell's record

def _misses(points: list[dict], supply: float | None = None) -> list[str]:
    at = f"{supply:g} V, " if supply is not None else ""
    return [f"no delay at {at}{p['temperature_c']:g} C: {p['why']}" for p in points if p["delay_ns"] is None]


def cell_record(plan: CellPlan, outcomes: dict, header: dict) -> dict:
    """The cell's output record from the session outcomes by run slot, or errors by slot."""
    sweeps = []
    for number, check in enumerate(plan.sweeps):
        row = check["row"]
        outcome = outcomes[("sweep", number, 0)]
        base = {"name": check["name"], "supply_v": row["supply_v"]}
        if "error" in outcome:
            sweeps.append({**base, "status": "failed", "flat": row["status"] == "flat",
                           "temperatures_c": list(DENSE), "delay_ns": [None] * len(DENSE),
                           "why": [f"session failed: {outcome['error']}"]})
            continue
        points = outcome["points"]
        temperatures = [p["temperature_c"] for p in points]
        delays = [None if p["delay_ns"] is None else round(p["delay_ns"], 7) for p in points]
        judged = judge_sweep(row, temperatures, delays, _misses(points))
        sweeps.append({**base, "status": judged.pop("status"), "flat": judged.pop("flat"),
                       "temperatures_c": [t if t != int(t) else int(t) for t in temperatures],
                       "delay_ns": delays, **judged})

    crossings = []
    for number, check in enumerate(plan.crossings):
        found = [outcomes[("crossing", number, place)] for place in range(3)]
        base = {"name": check["name"], "vztc_v": check["vztc_v"], "supplies_v": check["supplies_v"]}
        errors = [o["error"] for o in found if "error" in o]
        if errors:
            crossings.append({**base, "spread_ns": [None] * 3, "status": "failed",
                              "why": [f"session failed: {errors[0]}"]})
            continue
        spreads, misses = [], []
        for supply, outcome in zip(check["supplies_v"], found):
            spreads.append(spread_of([p["delay_ns"] for p in outcome["points"]]))
            misses += _misses(outcome["points"], supply)
        judged = judge_crossing(spreads, misses)
        crossings.append({**base, "spread_ns": [None if s is None else round(s, 7) for s in spreads], **judged})

    switching = []
    for number, check in enumerate(plan.switching):
        found = [outcomes[("switching", number, place)] for place in range(2)]
        errors = [o["error"] for o in found if "error" in o]
        if errors:
            switching.append({**check, "at_lowest": None, "at_highest": None, "status": "failed",
                              "why": [f"session failed: {errors[0]}"]})
            continue
        lowest, highest = ({key: value for key, value in o["points"][0].items() if key != "temperature_c"}
                           for o in found)
        judged = judge_switching(lowest, highest, check["lowest_switching_v"], check["highest_missed_v"])
        switching.append({**check, "at_lowest": lowest, "at_highest": highest, **judged})

    return {**header, "cell": plan.cell, "sweeps": sweeps, "crossings": crossings, "switching": switching,
            "skipped": plan.skipped}


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+dirty" if dirty else "")


def write_atomic(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(temporary, path)


def _line(cell: str, kind: str, record: dict) -> str:
    if kind == "switching":
        where = (f"{record['lowest_switching_v']:g} V settles and {record['highest_missed_v']:g} V misses "
                 f"at {record['missed_at_c']:g} C")
    else:
        where = f"{record['supply_v']:g} V" if kind == "sweep" else f"{record['vztc_v']:g} V"
    flat = " (flat)" if record.get("flat") else ""
    text = f"{short(cell)} {kind} {record['name']}, {where}{flat}: {record['status']}"
    return text + (f": {'; '.join(record['why'])}" if record["why"] else "")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m tundra_arcs.checks.confirm",
                                     description="dense sweeps, crossing and switching checks of the "
                                                 "temperature searches")
    parser.add_argument("set", help="search set under build/ztc, such as ci or release")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--keep-going", action="store_true",
                        help="exit 0 after writing even when a confirmation failed")
    parser.add_argument("--searches-per-session", type=int, default=0,
                        help="split each kind of check of a cell into sessions of this many searches")
    args = parser.parse_args(argv)

    base = args.build / "ztc" / args.set
    try:
        searches = read_searches(base / "searches")
        plans = [plan_cell(data, str(path), base / "confirm" / "runs", args.searches_per_session)
                 for path, data in searches]
    except (ConfirmError, kitlib.KitLibertyError, OSError, ValueError) as error:
        print(f"confirm: {error}", file=sys.stderr)
        return 2

    sessions = [session for plan in plans for session in plan.sessions]
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(sessions) or 1))) as pool:
        done = dict(zip((s.name for s in sessions), pool.map(_run_safely, sessions)))
    if sessions and all("error" in result for result in done.values()):
        for name, result in done.items():
            print(f"confirm: session {name}: {result['error']}", file=sys.stderr)
        return 2

    command = " ".join(["python -m tundra_arcs.checks.confirm", *argv])
    revision = commit()
    failed = checked = 0
    for plan in plans:
        outcomes = {}
        totals = {"transients": 0, "seconds": 0.0, "sessions": 0}
        for session in plan.sessions:
            result = done[session.name]
            totals["sessions"] += 1
            totals["transients"] += result.get("transients", 0)
            totals["seconds"] += result.get("seconds", 0.0)
            for number, run in enumerate(session.runs):
                if "error" in result:
                    outcomes[run.slot] = {"error": f"{session.name}: {result['error']}"}
                else:
                    outcomes[run.slot] = {"points": result["points"][number]}
        header = {"generator": "tundra_arcs.checks.confirm", "commit": revision, "command": command,
                  "cell": plan.cell, "transients": totals["transients"],
                  "seconds": round(totals["seconds"], 1), "sessions": totals["sessions"]}
        record = cell_record(plan, outcomes, header)
        write_atomic(base / "confirm" / f"{short(plan.cell)}.json", record)
        for kind, key in (("sweep", "sweeps"), ("crossing", "crossings"), ("switching", "switching")):
            for item in record[key]:
                print(_line(plan.cell, kind, item))
                checked += 1
                failed += item["status"] != "passed"
        for item in record["skipped"]:
            supply = "" if item["supply_v"] is None else f", {item['supply_v']:g} V"
            print(f"{short(plan.cell)} skipped {item['name']}{supply}: {item['why']}")
    print(f"confirm {args.set}: {checked - failed} of {checked} checks passed")
    if failed and not args.keep_going:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
