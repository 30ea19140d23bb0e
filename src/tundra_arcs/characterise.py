"""Characterisation of a cell's arcs in ngspice, one session per cell and process section.

A task renders decks/characterise.sp for one cell, one process and a set of
temperatures and supplies, runs it in its own folder and turns the tagged lines
into one result table per condition. Every edge of every sensitised state is
driven from its own DC state at each slew and load of the kit's grid. The output
edge that follows is measured, whichever way it goes, so that the arc list's
sense is checked by the run rather than assumed. An edge that never settles or
moves the wrong way is a named miss and gets no value.
"""

from __future__ import annotations

import ast
import functools
import hashlib
import json
import os
import time
import tomllib
from bisect import bisect_right
from dataclasses import dataclass, field, replace
from itertools import product
from pathlib import Path
from string import Template

from . import kitlib, logic, ngspice
from .arcs import COMBINATIONAL, DISABLE, ENABLE, derive_arcs
from .conditions import Condition
from .netlist import like, own_cells, read_cell
from .recognise import recognise

DECKS = Path(__file__).parent / "decks"
KIT = "sky130_fd_sc_hd"
KEYS = ("tries", "win", "t50", "t20", "t80", "vstart", "vend", "q")

# deck settings
START = 20e-12          # input edge start
FIRST_SPAN = 300e-12    # window guess for the first point of an edge
MIN_SPAN = 20e-12
RAIL_MARGIN = 0.02      # settled when the output is this close to a rail
RETRIES = 3
STEPS = 100             # least output points a window
# Gear with tight truncation and relative tolerances puts the time points on the output
# edge, where a uniform step spends them on the flat parts of a long window.
OPTIONS = "method=gear trtol=0.15 reltol=1e-5"
ROUNDS = 3              # sessions a task, the first on the kit grid
# Sessions after those, each only on the grid cells whose centre still misses the whole bound.
# A kink that the kit's index puts inside one interval needs three halvings, and the first
# three sessions give two: the lvt fa_1's B to COUT fall transition at tt_025C_1v80 bends
# between 0.2823 and 0.4665 ns and missed there by 2.40 to 3.31 ps after them.
MISS_ROUNDS = 2

# three-state bench
HOLD = 1e-3             # siemens, holds an output at its starting rail until just after t = 0
CAPACITANCE_RAMP = 100e-12
# The charge is counted for this long after the ramp. Behind an on PMOS the internal node of
# ebufn_2's driver keeps charging after Z has stopped: 50 ps counted 11.06 of the lvt cell's
# 12.57 fF with A high at tt_025C_1v80, and 1.68 of the kit cell's 2.23 fF at ss, -40 C, 1.20 V.
CAPACITANCE_SETTLE = 1e-9

# disable: the output is held HOLD_SHARE of the swing from its driven rail, and the delay ends
# at the time the driver's current spends above each share of its value before the edge from
# BAND_LOW to BAND_HIGH, averaged over those shares
HOLD_SHARE = 0.1
CURRENT_SHARE = 0.1
BAND_LOW = CURRENT_SHARE / 2
BAND_HIGH = 3 * CURRENT_SHARE / 2
# The disable hold is a conductance of 10 S, so the largest driver current we measured
# (193 uA, ff_n40C_1v95) moves the held level by 19 uV.
STIFF = 10.0
# The weakest driver that the grid runs carries 6.0 uA before the edge (1 to Z at 1.20 V, -40 C),
# and an off driver leaks at most 0.04 uA at the window's end (tt 150 C and ff 100 C). A floor of
# 1 uA keeps BAND_LOW of it above that leakage. At 0.90 V and -40 C the 1 to Z driver carries
# 0.08 uA, so the searches name that edge a miss there.
CURRENT_FLOOR = 1e-6
DISABLE_SETTINGS = ("disable_hold_share", "disable_current_share", "disable_floor_ua")
MISS_FLOOR = "driver current below the floor"
MISS_FALL = "driver current did not settle below 5%"


class CharacteriseError(Exception):
    pass


class DeckTemplate(Template):
    delimiter = "@"


def models_path() -> Path:
    return kitlib.pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def subckt_text(cell_name: str) -> str:
    """The cell's .subckt block, verbatim from the kit's SPICE."""
    cell = read_cell(cell_name, kit=KIT)
    lines = Path(cell.path).read_text().splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.lower().startswith(f".subckt {cell.name.lower()} ")), None)
    if start is None:
        raise CharacteriseError(f"{cell.name} not found in {cell.path}")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return "\n".join(lines[start:end + 1]) + "\n"


@dataclass
class Edge:
    """One output edge of one sensitised state.

    For a three-state group the output edge is Liberty's: an enable's rise ends at 1 and
    a disable's rise starts at 0 (0 to Z), where the output is held and does not move.
    """
    state: object
    input_edge: str
    output_edge: str

    @property
    def kind(self) -> str:
        return self.state.timing_type

    @property
    def pair(self) -> tuple[str, str, str, str]:
        """Edges of one pin pair, group type and output edge share a grid, so their worst state can be taken."""
        return (self.state.related_pin, self.state.pin, self.state.timing_type, self.output_edge)


@dataclass
class Task:
    cell: str
    process: str
    temperatures: tuple[float, ...]
    supplies: tuple[float, ...]
    grid_corner: str
    folder: Path
    results: Path
    edges: list[Edge] = field(default_factory=list)
    grids: dict = field(default_factory=dict)
    label: str = ""
    index: dict = field(default_factory=dict)

    @property
    def conditions(self) -> list[Condition]:
        return [Condition(self.process, t, v) for t in self.temperatures for v in self.supplies]

    @property
    def name(self) -> str:
        return f"{run_name(self.cell)}.{self.process}.{self.label or self.grid_corner}"


def short(cell: str) -> str:
    return cell.split("__")[-1]


def full(cell: str) -> str:
    if cell.startswith(KIT + "__") or cell in own_cells():
        return cell
    return f"{KIT}__{cell}"


def run_name(cell: str) -> str:
    """The short name of a kit cell, and the whole name of a cell read from its own file."""
    return short(cell) if cell.startswith(KIT + "__") else cell


def output_edge(input_edge: str, sense: str) -> str:
    if input_edge not in ("rise", "fall"):
        raise CharacteriseError(f"not an edge: {input_edge!r}")
    if sense == "positive_unate":
        return input_edge
    if sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise CharacteriseError(f"no single output edge for sense {sense}")


def three_state_edge(recognised, state) -> Edge:
    """The one edge of an enable or disable state, from the level the output is driven to or from."""
    if state.timing_sense not in ("positive_unate", "negative_unate"):
        raise CharacteriseError(f"no single input edge for sense {state.timing_sense}")
    input_edge = "rise" if state.timing_sense == "positive_unate" else "fall"
    final = 1 if input_edge == "rise" else 0
    if state.timing_type == ENABLE:
        level = recognised.evaluate({state.related_pin: final, **dict(state.side)})[state.pin]
    elif state.timing_type == DISABLE:
        level = recognised.evaluate({state.related_pin: 1 - final, **dict(state.side)})[state.pin]
    else:
        raise CharacteriseError(f"not a three-state group: {state.timing_type}")
    if level not in (0, 1):
        raise CharacteriseError(f"{state.related_pin} to {state.pin} when {state.when}: output not driven")
    if state.timing_type == ENABLE:
        return Edge(state, input_edge, "rise" if level == 1 else "fall")
    return Edge(state, input_edge, "rise" if level == 0 else "fall")


def plan(cell: str, process: str, temperatures, supplies, grid_corner: str, build: Path, label: str = "") -> Task:
    """The edges and grids of a cell at a process. A label names a slice of conditions that
    takes its grids from another condition's Liberty, as the ITD grid's tasks do."""
    name = full(cell)
    recognised = recognise(read_cell(name, kit=KIT))
    states, _ = derive_arcs(recognised)
    kit_cell = kitlib.read_cell(like(name), grid_corner)
    task = Task(
        cell=name, process=process,
        temperatures=tuple(sorted(temperatures)), supplies=tuple(supplies),
        grid_corner=grid_corner,
        folder=build / "runs" / f"{run_name(name)}.{process}.{label or grid_corner}",
        results=build / "results", label=label,
    )
    for state in states:
        if state.timing_type == COMBINATIONAL:
            edges = [Edge(state, edge, output_edge(edge, state.timing_sense)) for edge in ("rise", "fall")]
        else:
            edges = [three_state_edge(recognised, state)]
        for edge in edges:
            task.edges.append(edge)
            task.grids.setdefault(edge.pair, kit_cell.grid(state.related_pin, state.pin))
    if not task.edges:
        raise CharacteriseError(f"{name}: no arc to characterise")
    return task


def driver_off_capacitance(task: Task, folder: Path) -> dict[str, dict[str, dict]]:
    """Each three-state output's driver-off capacitance at every condition of the task, in pF:
    the average over its releasing input states, which the bench places against, and each state's own."""
    values, _, _ = session(task, [], folder)
    measured: dict[str, dict[str, dict]] = {}
    for condition in task.conditions:
        for key, farads in values.items():
            if key[0] != condition or key[1] != "capacitance":
                continue
            pin = measured.setdefault(condition.name, {}).setdefault(key[2], {"average": None, "states": {}})
            if len(key) == 3:
                pin["average"] = farads * 1e12
            else:
                pin["states"][key[3]] = farads * 1e12
    return measured


def like_index(tasks: list[Task], build: Path) -> list[Task]:
    """The load index of three-state outputs of cells read with --like.

    Such a cell keeps the kit cell's external loads, because its own output capacitance can
    differ a lot from the kit cell's: its index is the kit's less the kit cell's driver-off
    capacitance plus its own, each the largest over the conditions of the run. Both are
    measured first, by a session with no points. Other tasks come back as they are.
    """
    chosen = [task for task in tasks if task.cell in own_cells()
              and three_state_outputs(recognise(read_cell(task.cell, kit=KIT)))]
    measured: dict[tuple[str, str], dict] = {}
    for task in chosen:
        kit_task = plan(like(task.cell), task.process, task.temperatures, task.supplies, task.grid_corner,
                        build, task.label)
        for side, each in (("own", task), ("kit", kit_task)):
            folder = build / "runs" / f"{run_name(task.cell)}.{each.process}.{each.label or each.grid_corner}" / \
                f"capacitance_{side}"
            measured.setdefault((task.cell, side), {}).update(driver_off_capacitance(each, folder))

    replaced = {}
    for task in chosen:
        own, kit = measured[(task.cell, "own")], measured[(task.cell, "kit")]
        grids, index = dict(task.grids), {}
        for pin in three_state_outputs(recognise(read_cell(task.cell, kit=KIT))):
            own_largest = max(pins[pin]["average"] for pins in own.values())
            kit_largest = max(pins[pin]["average"] for pins in kit.values())
            for pair, (slews, loads) in task.grids.items():
                if pair[1] == pin:
                    grids[pair] = (list(slews), [round(load - kit_largest + own_largest, 7) for load in loads])
            index[pin] = {"own_pf": round(own_largest, 7), "kit_pf": round(kit_largest, 7),
                          "like": like(task.cell), "conditions": sorted(own),
                          "own_states_pf": {name: pins[pin]["states"] for name, pins in sorted(own.items())},
                          "kit_states_pf": {name: pins[pin]["states"] for name, pins in sorted(kit.items())}}
        replaced[id(task)] = replace(task, grids=grids, index=index)
    return [replaced.get(id(task), task) for task in tasks]


def three_state_outputs(recognised) -> list[str]:
    return [pin for pin in recognised.outputs if recognised.three_state.get(pin)]


def _ramp(header: kitlib.KitHeader, slew_ns: float) -> float:
    """Seconds from 0 to 100% of a linear ramp whose threshold-to-threshold time is the slew."""
    lower = header.slew_lower_threshold_pct_rise / 100
    upper = header.slew_upper_threshold_pct_rise / 100
    return slew_ns * 1e-9 * header.slew_derate_from_library / (upper - lower)


def _pwl(level_from: int, level_to: int, ramp: float) -> str:
    return f"[ 0 {level_from} {START:.6g} {level_from} {START + ramp:.6g} {level_to} ]"


def _check_thresholds(header: kitlib.KitHeader) -> None:
    if header.output_threshold_pct_rise != header.output_threshold_pct_fall or \
            header.input_threshold_pct_rise != header.input_threshold_pct_fall or \
            header.slew_lower_threshold_pct_rise != header.slew_lower_threshold_pct_fall or \
            header.slew_upper_threshold_pct_rise != header.slew_upper_threshold_pct_fall:
        raise CharacteriseError(f"{header.corner}: rise and fall thresholds differ, which the deck does not handle")


def render(task: Task, points: list[tuple[int, float, float]]) -> str:
    """The session deck for a list of (edge index, slew, load) points, in that order.

    A cell with a three-state output takes decks/tristate.sp, which adds the holding
    source on that output and measures its driver-off capacitance first at every condition.
    """
    header = kitlib.read_header(task.grid_corner)
    _check_thresholds(header)
    cell = read_cell(task.cell, kit=KIT)
    recognised = recognise(cell)
    roles = {recognised.power: "vpwr", recognised.nwell: "vpb", recognised.ground: "vgnd", recognised.pwell: "vnb"}
    ports = [roles.get(port, port.lower()) for port in cell.ports]

    inputs = []
    for pin in recognised.inputs:
        node = pin.lower()
        inputs += [
            f"v{node}_n {node}_n 0 pwl(0 0 1 0)",
            f"b{node} {node}_d 0 v = v(vpwr)*v({node}_n)",
            f"vi{node} {node}_d {node} 0",
        ]
    loads = [f"c{pin.lower()} {pin.lower()} 0 1f" for pin in recognised.outputs]
    floating = three_state_outputs(recognised)
    for pin in floating:
        node = pin.lower()
        loads += [
            f"vhold_g_{node} hold_g_{node} 0 pwl(0 0 1 0)",
            f"vhold_l_{node} hold_l_{node} 0 pwl(0 0 1 0)",
            f"vi{node}h {node} {node}_h 0",
            f"b{node}h {node}_h 0 i = v(hold_g_{node})*(v({node}_h) - v(vpwr)*v(hold_l_{node}))",
        ]

    fields = dict(
        cell=task.cell, process=task.process, models=ngspice.model_section(task.process).rstrip(),
        netlist="cell.spice", options=OPTIONS,
        vdd=f"{task.supplies[0]:g}", inputs="\n".join(inputs), ports=" ".join(ports),
        loads="\n".join(loads), span=f"{FIRST_SPAN:.6g}",
        temperatures=" ".join(f"{t:g}" for t in task.temperatures),
        supplies=" ".join(f"{v:g}" for v in task.supplies),
        input_threshold=f"{header.input_threshold_pct_rise / 100:g}",
        output_threshold=f"{header.output_threshold_pct_rise / 100:g}",
        slew_lower=f"{header.slew_lower_threshold_pct_rise / 100:g}",
        slew_upper=f"{header.slew_upper_threshold_pct_rise / 100:g}",
        rail_margin=f"{RAIL_MARGIN:g}", results="results.txt",
        body="\n".join("    " + line for line in _body(task, points, header, floating, recognised.outputs)),
    )
    if not floating:
        return DeckTemplate((DECKS / "characterise.sp").read_text()).substitute(fields)
    fields["capacitance"] = "\n".join("    " + line for line in _capacitance(recognised, floating))
    return DeckTemplate((DECKS / "tristate.sp").read_text()).substitute(fields)


def floating_vectors(recognised, pin: str) -> list[dict[str, int]]:
    """Input vectors under which the output floats, in vector order."""
    vectors = [v for v in logic.vectors(recognised.inputs) if recognised.evaluate(v)[pin] == "Z"]
    if not vectors:
        raise CharacteriseError(f"{recognised.cell.name}: {pin} never floats")
    return vectors


def _capacitance(recognised, floating: list[str]) -> list[str]:
    """Charge over a rail-to-rail ramp of each released output, held by the stiff source.

    The external capacitor is taken out for the ramp, so the charge is the cell's own,
    averaged over every input vector that releases the output.
    """
    lines = []
    window = START + CAPACITANCE_RAMP + CAPACITANCE_SETTLE
    for pin in floating:
        node = pin.lower()
        vectors = floating_vectors(recognised, pin)
        lines += [f"* driver-off capacitance of {pin}", f"alter c{node} = 0",
                  f"alter @vhold_g_{node}[pwl] = [ 0 1 1 1 ]",
                  f"alter @vhold_l_{node}[pwl] = {_pwl(0, 1, CAPACITANCE_RAMP)}",
                  f"let csum = 0"]
        for vector in vectors:
            for name, value in vector.items():
                lines.append(f"alter @v{name.lower()}_n[pwl] = [ 0 {value} 1 {value} ]")
            state = ",".join(f"{name}={value}" for name, value in vector.items())
            lines += [f"tran {window / STEPS:.6g} {window:.6g}",
                      f"meas tran q integ i(vi{node}h) from=0 to={window:.6g}",
                      "let cstate = abs(q)/$vdd_v",
                      f'echo "S {pin} {state} c=$&cstate" >> results.txt',
                      "let csum = csum + cstate",
                      "destroy all"]
        lines += [f"let c_{node} = csum/{len(vectors)}",
                  f'echo "O {pin} c=$&c_{node}" >> results.txt',
                  f"alter @vhold_g_{node}[pwl] = [ 0 0 1 0 ]"]
    return lines


def _holds(edge: Edge, floating: list[str]) -> list[str]:
    """Holding source settings of every three-state output for one edge."""
    lines = []
    for pin in floating:
        node = pin.lower()
        conductance, level = "[ 0 0 1 0 ]", 0
        if edge.state.pin == pin and edge.kind == ENABLE:
            # released after t = 0, so the DC start puts the output on the other rail and
            # nothing loads the level the enable drives
            conductance = f"[ 0 {HOLD:g} {START / 4:.6g} {HOLD:g} {START / 2:.6g} 0 ]"
            level = 0 if edge.output_edge == "rise" else 1
        elif edge.state.pin == pin and edge.kind == DISABLE:
            conductance = f"[ 0 {STIFF:g} 1 {STIFF:g} ]"
            level = HOLD_SHARE if edge.output_edge == "rise" else 1 - HOLD_SHARE
        lines += [f"alter @vhold_g_{node}[pwl] = {conductance}",
                  f"alter @vhold_l_{node}[pwl] = [ 0 {level} 1 {level} ]"]
    return lines


def _body(task: Task, points, header, floating=(), outputs=()) -> list[str]:
    lines: list[str] = []
    edge_index = slew_now = load_now = None
    for number, (index, slew, load) in enumerate(points):
        edge = task.edges[index]
        state = edge.state
        pin = state.related_pin.lower()
        out = state.pin.lower()
        ramp = _ramp(header, slew)
        if index != edge_index:
            lines.append(f"* {state.related_pin} to {state.pin} {edge.kind} {edge.output_edge} "
                         f"when {state.when or '1'}")
            for side, value in state.side:
                lines.append(f"alter @v{side.lower()}_n[pwl] = [ 0 {value} 1 {value} ]")
            lines += _holds(edge, floating)
            lines += [f"let span = {FIRST_SPAN:.6g}", f"let rowspan = {FIRST_SPAN:.6g}"]
            edge_index, slew_now, load_now = index, None, None
        new_row = slew != slew_now
        if new_row:
            start, end = (0, 1) if edge.input_edge == "rise" else (1, 0)
            lines += [f"alter @v{pin}_n[pwl] = {_pwl(start, end, ramp)}", "let span = rowspan"]
            slew_now, load_now = slew, None
        ratio = 1.0 if load_now is None else max(1.0, load / load_now)
        load_now = load
        input_cross = START + ramp * header.input_threshold_pct_rise / 100
        if state.pin in floating:
            # the index is the total net capacitance, the output's own included
            lines += [f"let cext = {load * 1e-12:.6g} - c_{out}",
                      "if cext < 0",
                      f'  echo "F load {load:g} pF below the driver-off capacitance of {state.pin}" >> results.txt',
                      "  let cext = 0",
                      "end",
                      f"alter c{out} = $&cext"]
        else:
            lines.append(f"alter c{out} = {load * 1e-12:.6g}")
        # another output carries the same load, as signoff's decks first place it
        lines += [f"alter c{other.lower()} = {load * 1e-12:.6g}" for other in outputs
                  if other != state.pin and other not in floating]
        if edge.kind == DISABLE:
            # The ammeter reads the driver's current negative while it pulls down (0 to Z).
            # t50 is the time the current spends above each share of its start from BAND_LOW to
            # BAND_HIGH, averaged over the shares, so a spike over the band counts as on and no
            # more and a bump into the band adds only its time there. A single crossing jumps
            # between neighbouring slews wherever a bump touches its level.
            # integ() is the trapezoid rule. meas integ switches to Simpson's rule on equal steps,
            # which misreads the clipped share by up to 1.6 ps.
            # t80 repeats t20, the last fall through BAND_LOW, only when that fall comes in the
            # first half of the window after the ramp.
            sign, way = (-1, "rise") if edge.output_edge == "rise" else (1, "fall")
            width = BAND_HIGH - BAND_LOW
            measures = [
                f"  let vstart = {sign}*i(vi{out}h)[0]",
                f"  let vend = {sign}*i(vi{out}h)[length(i(vi{out}h))-1]",
                f"  if vstart >= {CURRENT_FLOOR:g}",
                f"    let share = {sign}*i(vi{out}h)/vstart",
                f"    let above = (abs(share - {BAND_LOW:g}) - abs(share - {BAND_HIGH:g}) + {width:g})/{2 * width:g}",
                "    let moment = integ(above)",
                "    let t50 = moment[length(moment)-1]",
                f"    let th_low = {sign * BAND_LOW:g}*vstart",
                f"    meas tran t20 when i(vi{out}h)=$&th_low {way}=last",
                f"    if (t20 > 0) & (t20 < ({START + ramp:.6g} + win)/2)",
                "      let t80 = t20",
                "    end",
                "  end",
            ]
            settled = f"(vstart < {CURRENT_FLOOR:g}) | ((t80 > 0) & (vend < {BAND_LOW:g}*vstart))"
        else:
            # The last crossings, because a fast input edge can pull the output through a
            # threshold by its gate-to-drain coupling before the output's own edge: the lvt
            # xnor2_1's Y dips to 1.395 V at 36.7 ps from B's 10 ps fall with A high and 0.5 fF,
            # below its 80% point, and falls through it at 84.9 ps.
            measures = [
                f"  meas tran t50 when v({out})=$&th_out cross=last td={START:.6g}",
                f"  meas tran t20 when v({out})=$&th_lo cross=last td={START:.6g}",
                f"  meas tran t80 when v({out})=$&th_hi cross=last td={START:.6g}",
            ]
            settled = "(t50 > 0) & (t20 > 0) & (t80 > 0) & ((vend < rail_lo) | (vend > rail_hi))"
        lines += [
            f"let win = {START + ramp:.6g} + {4 * ratio:.6g}*span + 50p",
            "let tries = 0",
            f"while tries < {RETRIES + 1}",
            f"  let tstep = win/{STEPS}",
            "  tran $&tstep $&win",
            "  let t50 = -1",
            "  let t20 = -1",
            "  let t80 = -1",
            "  let q = 0",
            *measures,
            f"  meas tran q integ i(vi{pin}) from=0 to=$&win",
            *([] if edge.kind == DISABLE else [f"  let vstart = v({out})[0]",
                                               f"  let vend = v({out})[length(v({out}))-1]"]),
            f"  if {settled}",
            "    break",
            "  end",
            "  let win = win*4",
            "  let tries = tries + 1",
            "end",
            f'echo "R {number} tries=$&tries win=$&win t50=$&t50 t20=$&t20 t80=$&t80 '
            f'vstart=$&vstart vend=$&vend q=$&q" >> results.txt',
            "if (t50 > 0) & (t20 > 0) & (t80 > 0)",
            f"  let span = t50 - {input_cross:.6g} + abs(t80 - t20)",
            "end",
            # a slow ramp can turn the output before its own midpoint, so the delay and
            # with it the span can be negative
            f"if span < {MIN_SPAN:.6g}",
            f"  let span = {MIN_SPAN:.6g}",
            "end",
        ]
        if new_row:
            lines.append("let rowspan = span")
        lines.append("destroy all")
    return lines


def limits(root: Path = Path(".")) -> tuple[float, float]:
    """The specification's arc bound (percent, ps), from the locked limits file."""
    path = root / "signoff" / "tundra.limits.toml"
    if not path.is_file():
        raise CharacteriseError(f"missing {path}, which holds the arc bound")
    table = tomllib.loads(path.read_text()).get("limits", {})
    if "arc_error_pct" not in table or "arc_error_ps" not in table:
        raise CharacteriseError(f"{path} lacks arc_error_pct or arc_error_ps")
    return float(table["arc_error_pct"]), float(table["arc_error_ps"])


def source_key(text: str) -> str:
    """The syntax tree of a module's source without its docstrings.

    A result table's key holds this rather than the text, so a changed comment or
    docstring keeps finished tables and any change to the code voids them.
    """
    tree = ast.parse(text)
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)):
            body = node.body
            if body and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant) \
                    and isinstance(body[0].value.value, str):
                node.body = body[1:] or [ast.Pass()]
    return ast.dump(tree, annotate_fields=False, include_attributes=False)


@functools.cache
def code_key() -> str:
    """The measuring code: this module and the ngspice runner that parses its results."""
    return "\0".join(source_key(Path(path).read_text()) for path in (ngspice.__file__, __file__))


def point_key(task: Task, netlist: str) -> str:
    """What sets a point's raw values at a condition: decks, code, netlist, models and the edges."""
    digest = hashlib.sha256()
    models = models_path()
    template = (DECKS / "characterise.sp").read_text() + (DECKS / "tristate.sp").read_text()
    plan_text = json.dumps([task.cell, task.process, task.grid_corner,
                            [(e.pair, e.state.when, e.state.side, e.input_edge) for e in task.edges],
                            START, FIRST_SPAN, MIN_SPAN, RAIL_MARGIN, RETRIES, STEPS, OPTIONS])
    for part in (template, code_key(), netlist, str(models), str(models.stat().st_size),
                 ngspice.model_section(task.process), ngspice.spiceinit(), plan_text):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def inputs_hash(task: Task, netlist: str) -> str:
    digest = hashlib.sha256()
    models = models_path()
    template = (DECKS / "characterise.sp").read_text() + (DECKS / "tristate.sp").read_text()
    plan_text = json.dumps([task.cell, task.process, task.temperatures, task.supplies, task.grid_corner,
                            sorted((list(k), [list(a) for a in v]) for k, v in task.grids.items()),
                            [(e.pair, e.state.when, e.input_edge) for e in task.edges],
                            START, FIRST_SPAN, RAIL_MARGIN, RETRIES, STEPS, OPTIONS, ROUNDS, MISS_ROUNDS,
                            limits()])
    for part in (template, code_key(), netlist, str(models),
                 str(models.stat().st_size), ngspice.model_section(task.process), ngspice.spiceinit(), plan_text):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def result_path(build_results: Path, condition: Condition, cell: str) -> Path:
    return build_results / condition.name / f"{short(cell)}.json"


def _key(value: float) -> str:
    return f"{value:.9g}"


def centres(values) -> list[float]:
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def session(task: Task, points: list[tuple[int, float, float]], folder: Path) -> tuple[dict, int, float]:
    """Runs one ngspice session over the points at every condition of the task."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("results.txt", "ngspice.out", "ngspice.err"):
        (folder / old).unlink(missing_ok=True)
    (folder / "cell.spice").write_text(subckt_text(task.cell))
    (folder / "characterise.sp").write_text(render(task, points))
    started = time.monotonic()
    ngspice.run(folder / "characterise.sp", folder)
    seconds = time.monotonic() - started
    results = folder / "results.txt"
    text = results.read_text() if results.exists() else ""
    capacitances: dict = {}
    by_state: dict = {}
    parsed = ngspice.parse_results(text, KEYS, source=str(results), capacitances=capacitances, states=by_state)

    recognised = recognise(read_cell(task.cell, kit=KIT))
    floating = three_state_outputs(recognised)
    expected = len(points) * len(task.conditions)
    if len(parsed) != expected:
        raise CharacteriseError(f"{task.name}: {len(parsed)} points reported, {expected} expected")
    values = {}
    order = iter(parsed)
    for condition in task.conditions:
        for number, (index, slew, load) in enumerate(points):
            point = next(order)
            if point.condition != (condition.temperature, condition.voltage) or point.tag != (str(number),):
                raise CharacteriseError(f"{task.name}: point {point.tag} at {point.condition} out of order, "
                                        f"expected {number} at {condition.name}")
            values[(condition, index, _key(slew), _key(load))] = point.values
        measured = capacitances.get((condition.temperature, condition.voltage), {})
        if sorted(measured) != sorted(floating):
            raise CharacteriseError(f"{task.name}: driver-off capacitance of {sorted(measured)} at {condition.name}, "
                                    f"expected {sorted(floating)}")
        for pin, farads in measured.items():
            values[(condition, "capacitance", pin)] = farads
        states = by_state.get((condition.temperature, condition.voltage), {})
        for pin in floating:
            wanted = sorted(",".join(f"{n}={v}" for n, v in vector.items())
                            for vector in floating_vectors(recognised, pin))
            if sorted(state for p, state in states if p == pin) != wanted:
                raise CharacteriseError(f"{task.name}: driver-off capacitance of {pin} at {condition.name} "
                                        f"reported for {sorted(s for p, s in states if p == pin)}, expected {wanted}")
        for (pin, state), farads in states.items():
            values[(condition, "capacitance", pin, state)] = farads
    # a point that used up its retries leaves the loop with tries one past the last run
    transients = sum(min(int(p.values["tries"]), RETRIES) + 1 for p in parsed)
    transients += sum(len(floating_vectors(recognised, pin)) for pin in floating) * len(task.conditions)
    return values, transients, seconds


def measure(values: dict, edge: Edge, slew: float, condition: Condition, header) -> tuple[dict | None, dict | None]:
    """Delay and transition in ns of one point, or the miss it is.

    A disable's delay ends at the time the driver's current spends above each share of its
    value before the edge from BAND_LOW to BAND_HIGH, averaged over those shares, and its
    transition is zero, because the output is held.
    """
    outcome = judge(values, edge.output_edge, condition.voltage, edge.kind)
    if outcome is not None:
        return None, outcome
    input_cross = START + _ramp(header, slew) * header.input_threshold_pct_rise / 100
    transition = abs(values["t80"] - values["t20"]) * 1e9 / header.slew_derate_from_library
    return {
        "delay": (values["t50"] - input_cross) * 1e9,
        "transition": 0.0 if edge.kind == DISABLE else transition,
        "charge": abs(values["q"]),
    }, None


def bilinear(table, slews, loads, slew: float, load: float) -> float:
    """Linear in both axes inside the grid; outside it is an error, never an extrapolation."""
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CharacteriseError(f"({slew}, {load}) lies outside the table")
    i = max(0, min(len(slews) - 2, bisect_right(slews, slew) - 1))
    j = max(0, min(len(loads) - 2, bisect_right(loads, load) - 1))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def error_ratio(table_value: float, simulated: float, bound: tuple[float, float]) -> float:
    """Error of a table value against a simulation, as a share of the allowed error."""
    percent, picoseconds = bound
    allowed = max(abs(simulated) * percent / 100, picoseconds * 1e-3)
    return abs(table_value - simulated) / allowed


def run_task(task: Task, force: bool = False) -> dict:
    """Characterises the task's edges, refining its grids where the centre of a grid cell needs it.

    Round one runs the kit's grid and the centre of every grid cell. A centre whose
    interpolated delay or transition is off by more than half the bound splits the
    one of its slew and load intervals that bends most, and the next round runs the
    new points only. After ROUNDS sessions only a centre off by more than the whole
    bound splits, for at most MISS_ROUNDS more. Skipped when every result table exists
    with the same input hash.
    """
    netlist = subckt_text(task.cell)
    digest = inputs_hash(task, netlist)
    paths = [result_path(task.results, c, task.cell) for c in task.conditions]
    if not force and all(_hash_of(p) == digest for p in paths):
        return {"task": task.name, "skipped": True, "transients": 0, "seconds": 0.0, "sessions": 0}

    header = kitlib.read_header(task.grid_corner)
    bound = limits()
    grids = {pair: (list(s), list(l)) for pair, (s, l) in task.grids.items()}
    known: dict = {}
    transients = 0
    seconds = 0.0
    sessions = 0
    for round_number in range(ROUNDS + MISS_ROUNDS):
        wanted = []
        for index, edge in enumerate(task.edges):
            slews, loads = grids[edge.pair]
            for slew in sorted(set(slews) | set(centres(slews))):
                for load in sorted(set(loads) | set(centres(loads))):
                    on_grid = slew in slews and load in loads
                    centre = slew not in slews and load not in loads
                    if (on_grid or centre) and (task.conditions[0], index, _key(slew), _key(load)) not in known:
                        wanted.append((index, slew, load))
        if wanted:
            values, count, spent = session(task, wanted, task.folder / f"round{round_number + 1}")
            known.update(values)
            transients += count
            seconds += spent
            sessions += 1
        split = _splits(task, grids, known, header, bound, 0.5 if round_number < ROUNDS - 1 else 1.0)
        if not split or round_number == ROUNDS + MISS_ROUNDS - 1:
            break
        for pair, (slew_cuts, load_cuts) in split.items():
            slews, loads = grids[pair]
            grids[pair] = (sorted(set(slews) | slew_cuts), sorted(set(loads) | load_cuts))

    for condition in task.conditions:
        table = _condition_table(task, condition, grids, known, header, bound)
        table.update(hash=digest, transients_task=transients, seconds_task=round(seconds, 2), sessions=sessions)
        _write_atomic(result_path(task.results, condition, task.cell), table)
    return {"task": task.name, "skipped": False, "transients": transients, "seconds": seconds, "sessions": sessions}


def _edge_tables(task, index, condition, grids, known, header):
    edge = task.edges[index]
    slews, loads = grids[edge.pair]

    def point(slew, load):
        return measure(known[(condition, index, _key(slew), _key(load))], edge, slew, condition, header)

    return edge, slews, loads, point


def centre_errors(slews, loads, measured, centre, bound):
    """Interpolation error at the centre of every grid cell, delay and transition.

    measured[i][j] is a grid point's measure() result or None for a miss, and
    centre(slew, load) gives the simulated centre the same way. A cell with a
    missing corner or centre is passed over. Yields (i, j, slew, load, name, table
    value, simulated value, error as a share of the bound).
    """
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew = (slews[i] + slews[i + 1]) / 2
            load = (loads[j] + loads[j + 1]) / 2
            corners = [measured[a][b] for a in (i, i + 1) for b in (j, j + 1)]
            middle = centre(slew, load)
            if middle is None or any(c is None for c in corners):
                continue
            for name in ("delay", "transition"):
                table = [[corners[0][name], corners[1][name]], [corners[2][name], corners[3][name]]]
                guess = bilinear(table, slews[i:i + 2], loads[j:j + 2], slew, load)
                yield i, j, slew, load, name, guess, middle[name], error_ratio(guess, middle[name], bound)


def _splits(task: Task, grids, known, header, bound, share: float = 0.5) -> dict:
    """Slew and load intervals to split, by pin pair, where a cell centre misses a share of the bound."""
    split: dict = {}
    for condition in task.conditions:
        for index in range(len(task.edges)):
            edge, slews, loads, point = _edge_tables(task, index, condition, grids, known, header)
            measured = [[point(a, b)[0] for b in loads] for a in slews]
            for i, j, slew, load, name, _, _, ratio in centre_errors(slews, loads, measured,
                                                                    lambda s, l: point(s, l)[0], bound):
                if ratio > share:
                    table = [[None if m is None else m[name] for m in row] for row in measured]
                    cuts = split.setdefault(edge.pair, (set(), set()))
                    if bend(table, slews, i, j, axis=0) >= bend(table, slews, j, i, axis=1, other=loads):
                        cuts[0].add(slew)
                    else:
                        cuts[1].add(load)
    return split


def bend(table, values, i: int, j: int, axis: int, other=None) -> float:
    """How far the cell's interval i along one axis departs from a straight line.

    The second divided difference over three neighbouring grid points, times the
    interval's width squared, is what linear interpolation misses at its middle (over 8).
    It is averaged over the cell's two lines (j and j + 1) of the other axis, and a
    line with a missed point adds nothing.
    """
    grid = values if axis == 0 else other
    n = len(grid)
    if n < 3:
        return 0.0
    first = min(max(i - 1, 0), n - 3)
    width = grid[i + 1] - grid[i]
    total = 0.0
    for line in (j, j + 1):
        if axis == 0:
            y = [table[first + k][line] for k in range(3)]
        else:
            y = [table[line][first + k] for k in range(3)]
        if None in y:
            continue
        x = grid[first:first + 3]
        slope_left = (y[1] - y[0]) / (x[1] - x[0])
        slope_right = (y[2] - y[1]) / (x[2] - x[1])
        total += abs(2 * (slope_right - slope_left) / (x[2] - x[0])) * width * width / 8
    return total / 2


def _condition_table(task: Task, condition: Condition, grids, known, header, bound) -> dict:
    states: dict[str, dict] = {}
    misses = []
    charges: dict[str, dict[str, list[float]]] = {}
    worst_centre = {}
    for index in range(len(task.edges)):
        edge, slews, loads, point = _edge_tables(task, index, condition, grids, known, header)
        state = edge.state
        key = f"{state.related_pin}->{state.pin} {state.timing_sense} {state.when or '1'}"
        if edge.kind != COMBINATIONAL:
            key = f"{state.related_pin}->{state.pin} {edge.kind} {state.when or '1'}"
        record = states.setdefault(key, {
            "related_pin": state.related_pin, "pin": state.pin,
            "timing_type": state.timing_type, "timing_sense": state.timing_sense,
            "when": state.when, "sdf_cond": state.sdf_cond,
            "side": {pin: value for pin, value in state.side}, "edges": {},
        })
        delay = [[None] * len(loads) for _ in slews]
        transition = [[None] * len(loads) for _ in slews]
        tries = [[0] * len(loads) for _ in slews]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                values = known[(condition, index, _key(slew), _key(load))]
                tries[i][j] = int(values["tries"])
                measured, miss = point(slew, load)
                if miss is not None:
                    misses.append({"arc": key, "edge": edge.output_edge, "slew": slew, "load": load, **miss})
                    continue
                delay[i][j] = measured["delay"]
                transition[i][j] = measured["transition"]
                if i == 0 and j == 0:
                    charge = measured["charge"] / condition.voltage * 1e12
                    charges.setdefault(state.related_pin, {}).setdefault(edge.input_edge, []).append(charge)

        # interpolation error at the cell centres of the final grid
        worst = 0.0
        measured = [[None if delay[i][j] is None else {"delay": delay[i][j], "transition": transition[i][j]}
                     for j in range(len(loads))] for i in range(len(slews))]

        def centre(slew, load):
            if (condition, index, _key(slew), _key(load)) not in known:
                return None
            return point(slew, load)[0]

        for _, _, slew, load, name, guess, simulated, ratio in centre_errors(slews, loads, measured, centre, bound):
            worst = max(worst, ratio)
            if ratio > 1:
                misses.append({"arc": key, "edge": edge.output_edge, "slew": slew, "load": load,
                               "why": f"{name} between points off by {abs(guess - simulated) * 1e3:.2f} ps",
                               "swing_v": None, "direction": None})
        worst_centre[f"{key} {edge.output_edge}"] = round(worst, 3)
        record["edges"][edge.output_edge] = {
            "slews": list(slews), "loads": list(loads),
            "delay": delay, "transition": transition, "tries": tries,
        }
    capacitance = {
        pin: {edge: sum(values) / len(values) for edge, values in by_edge.items()}
        for pin, by_edge in charges.items()
    }
    added = {pair_name(pair): {"slews": [s for s in slews if s not in task.grids[pair][0]],
                               "loads": [l for l in loads if l not in task.grids[pair][1]]}
             for pair, (slews, loads) in grids.items()}
    output_capacitance = {key[2]: farads * 1e12 for key, farads in known.items()
                          if key[0] == condition and key[1] == "capacitance" and len(key) == 3}
    by_state: dict = {}
    for key, farads in known.items():
        if key[0] == condition and key[1] == "capacitance" and len(key) == 4:
            by_state.setdefault(key[2], {})[key[3]] = farads * 1e12
    table = {
        "cell": task.cell, "condition": condition.name, "process": condition.process,
        "temperature": condition.temperature, "voltage": condition.voltage,
        "grid_corner": task.grid_corner, "states": list(states.values()),
        "capacitance": capacitance, "misses": misses, "added_points": added,
        "centre_error_ratio": worst_centre,
    }
    if output_capacitance:
        table.update(output_capacitance=output_capacitance, output_capacitance_states=by_state,
                     **dict(zip(DISABLE_SETTINGS, (HOLD_SHARE, CURRENT_SHARE, CURRENT_FLOOR * 1e6))))
    if task.index:
        table["three_state_index"] = task.index
    return table


def pair_name(pair) -> str:
    related, pin, kind, edge = pair
    return f"{related}->{pin} {edge}" if kind == COMBINATIONAL else f"{related}->{pin} {kind} {edge}"


def judge(values: dict, expected_edge: str, vdd: float, kind: str = COMBINATIONAL) -> dict | None:
    """None when the point switched the expected way and settled, else the miss it is.

    A disable is proved by its driver's current, which the bench reports in vstart (before
    the edge) and vend (at the window's end), in amperes. It must start above CURRENT_FLOOR,
    make its last fall through BAND_LOW of its start in the first half of the window after
    the ramp (t80) and end the window below that share.
    """
    for name in KEYS:
        if values.get(name) is None:
            raise CharacteriseError(f"ngspice gave no {name}, which every point must have")
    if kind == DISABLE:
        before, end = values["vstart"], values["vend"]
        currents = {"swing_v": None, "direction": None,
                    "current_ua": round(before * 1e6, 4), "end_current_ua": round(end * 1e6, 4)}
        if before < CURRENT_FLOOR:
            return {"why": MISS_FLOOR, **currents}
        if values["t50"] <= 0 or values["t80"] <= 0 or end >= BAND_LOW * before:
            return {"why": MISS_FALL, **currents}
        return None
    swing = values["vend"] - values["vstart"]
    direction = "rise" if swing > 0 else "fall"
    crossed = all(values[name] > 0 for name in ("t50", "t20", "t80"))
    at_rail = min(values["vend"], vdd - values["vend"]) < RAIL_MARGIN * vdd
    if abs(swing) < 0.5 * vdd:
        return {"why": "did not switch", "swing_v": round(abs(swing), 4), "direction": direction}
    if direction != expected_edge:
        return {"why": "switched the wrong way", "swing_v": round(abs(swing), 4), "direction": direction}
    if not (crossed and at_rail):
        return {"why": "did not settle", "swing_v": round(abs(swing), 4), "direction": direction}
    return None


def _hash_of(path: Path) -> str | None:
    try:
        return json.loads(path.read_text()).get("hash")
    except (OSError, ValueError):
        return None


def _write_atomic(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps(data, indent=1))
    os.replace(temporary, path)


def tasks_for(cells, conditions: list[Condition], build: Path) -> list[Task]:
    """One task a cell and process, each kit-named condition taking its own grid."""
    tasks = []
    for cell, condition in product(cells, conditions):
        tasks.append(plan(cell, condition.process, [condition.temperature], [condition.voltage],
                          condition.name, build))
    return tasks
