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

import hashlib
import json
import os
import time
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path
from string import Template

from . import kitlib, ngspice
from .arcs import derive_arcs
from .conditions import Condition
from .netlist import read_cell
from .recognise import recognise

DECKS = Path(__file__).parent / "decks"
KIT = "sky130_fd_sc_hd"
KEYS = ("tries", "t50", "t20", "t80", "vstart", "vend", "q")

# deck settings
START = 20e-12          # input edge start
FIRST_SPAN = 300e-12    # window guess for the first point of an edge
RAIL_MARGIN = 0.02      # settled when the output is this close to a rail
RETRIES = 3
STEPS = 2000            # output points a window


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
    """One output edge of one sensitised state, over the whole grid."""
    state: object
    input_edge: str
    output_edge: str
    slews: tuple[float, ...]
    loads: tuple[float, ...]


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

    @property
    def conditions(self) -> list[Condition]:
        return [Condition(self.process, t, v) for t in self.temperatures for v in self.supplies]

    @property
    def name(self) -> str:
        return f"{short(self.cell)}.{self.process}.{self.grid_corner}"


def short(cell: str) -> str:
    return cell.split("__")[-1]


def full(cell: str) -> str:
    return cell if cell.startswith(KIT + "__") else f"{KIT}__{cell}"


def output_edge(input_edge: str, sense: str) -> str:
    if sense == "positive_unate":
        return input_edge
    if sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise CharacteriseError(f"no single output edge for sense {sense}")


def plan(cell: str, process: str, temperatures, supplies, grid_corner: str, build: Path) -> Task:
    name = full(cell)
    recognised = recognise(read_cell(name, kit=KIT))
    states, _ = derive_arcs(recognised)
    kit_cell = kitlib.read_cell(name, grid_corner)
    task = Task(
        cell=name, process=process,
        temperatures=tuple(sorted(temperatures)), supplies=tuple(supplies),
        grid_corner=grid_corner,
        folder=build / "runs" / f"{short(name)}.{process}.{grid_corner}",
        results=build / "results",
    )
    for state in states:
        if state.timing_type != "combinational":
            continue
        slews, loads = kit_cell.grid(state.related_pin, state.pin)
        for edge in ("rise", "fall"):
            task.edges.append(Edge(state, edge, output_edge(edge, state.timing_sense), slews, loads))
    if not task.edges:
        raise CharacteriseError(f"{name}: no combinational arc to characterise")
    return task


def _ramp(header: kitlib.KitHeader, slew_ns: float) -> float:
    """Seconds from 0 to 100% of a linear ramp whose threshold-to-threshold time is the slew."""
    lower = header.slew_lower_threshold_pct_rise / 100
    upper = header.slew_upper_threshold_pct_rise / 100
    return slew_ns * 1e-9 * header.slew_derate_from_library / (upper - lower)


def _pwl(level_from: int, level_to: int, ramp: float) -> str:
    return f"[ 0 {level_from} {START:.6g} {level_from} {START + ramp:.6g} {level_to} ]"


def render(task: Task) -> str:
    header = kitlib.read_header(task.grid_corner)
    if header.output_threshold_pct_rise != header.output_threshold_pct_fall or \
            header.input_threshold_pct_rise != header.input_threshold_pct_fall or \
            header.slew_lower_threshold_pct_rise != header.slew_lower_threshold_pct_fall or \
            header.slew_upper_threshold_pct_rise != header.slew_upper_threshold_pct_fall:
        raise CharacteriseError(f"{task.grid_corner}: rise and fall thresholds differ, which the deck does not handle")

    recognised = recognise(read_cell(task.cell, kit=KIT))
    roles = {recognised.power: "vpwr", recognised.nwell: "vpb", recognised.ground: "vgnd", recognised.pwell: "vnb"}
    ports = [roles.get(port, port.lower()) for port in read_cell(task.cell, kit=KIT).ports]

    inputs = []
    for pin in recognised.inputs:
        node = pin.lower()
        inputs += [
            f"v{node}_n {node}_n 0 pwl(0 0 1 0)",
            f"b{node} {node}_d 0 v = v(vpwr)*v({node}_n)",
            f"vi{node} {node}_d {node} 0",
        ]
    loads = [f"c{pin.lower()} {pin.lower()} 0 1f" for pin in recognised.outputs]

    body = []
    for index, edge in enumerate(task.edges):
        body += _edge_body(index, edge, recognised, header, task)

    return DeckTemplate((DECKS / "characterise.sp").read_text()).substitute(
        cell=task.cell, process=task.process, models=models_path(), netlist="cell.spice",
        vdd=f"{task.supplies[0]:g}", inputs="\n".join(inputs), ports=" ".join(ports),
        loads="\n".join(loads), span=f"{FIRST_SPAN:.6g}",
        temperatures=" ".join(f"{t:g}" for t in task.temperatures),
        supplies=" ".join(f"{v:g}" for v in task.supplies),
        input_threshold=f"{header.input_threshold_pct_rise / 100:g}",
        output_threshold=f"{header.output_threshold_pct_rise / 100:g}",
        slew_lower=f"{header.slew_lower_threshold_pct_rise / 100:g}",
        slew_upper=f"{header.slew_upper_threshold_pct_rise / 100:g}",
        rail_margin=f"{RAIL_MARGIN:g}", results="results.txt",
        body="\n".join("    " + line for line in body),
    )


def _edge_body(index: int, edge: Edge, recognised, header, task: Task) -> list[str]:
    state = edge.state
    pin = state.related_pin.lower()
    out = state.pin.lower()
    start, end = (0, 1) if edge.input_edge == "rise" else (1, 0)
    lines = [f"* {state.related_pin} to {state.pin} {edge.output_edge} when {state.when or '1'}"]
    for side, value in state.side:
        lines.append(f"alter @v{side.lower()}_n[pwl] = [ 0 {value} 1 {value} ]")
    lines.append(f"let span = {FIRST_SPAN:.6g}")
    lines.append(f"let rowspan = {FIRST_SPAN:.6g}")

    for i, slew in enumerate(edge.slews):
        ramp = _ramp(header, slew)
        lines.append(f"alter @v{pin}_n[pwl] = {_pwl(start, end, ramp)}")
        input_cross = START + ramp * header.input_threshold_pct_rise / 100
        for j, load in enumerate(edge.loads):
            ratio = 1.0 if j == 0 else max(1.0, load / edge.loads[j - 1])
            if j == 0:
                lines.append("let span = rowspan")
            lines += [
                f"alter c{out} = {load * 1e-12:.6g}",
                f"let win = {START + ramp:.6g} + {4 * ratio:.6g}*span + 50p",
                "let tries = 0",
                f"while tries < {RETRIES + 1}",
                f"  let tstep = win/{STEPS}",
                "  tran $&tstep $&win",
                "  let t50 = -1",
                "  let t20 = -1",
                "  let t80 = -1",
                "  let q = 0",
                f"  meas tran t50 when v({out})=$&th_out cross=1 td={START:.6g}",
                f"  meas tran t20 when v({out})=$&th_lo cross=1 td={START:.6g}",
                f"  meas tran t80 when v({out})=$&th_hi cross=1 td={START:.6g}",
                f"  meas tran q integ i(vi{pin}) from=0 to=$&win",
                f"  let vstart = v({out})[0]",
                f"  let vend = v({out})[length(v({out}))-1]",
                "  if (t50 > 0) & (t20 > 0) & (t80 > 0) & ((vend < rail_lo) | (vend > rail_hi))",
                "    break",
                "  end",
                "  let win = win*4",
                "  let tries = tries + 1",
                "end",
                f'echo "R {index} {i} {j} tries=$&tries t50=$&t50 t20=$&t20 t80=$&t80 '
                f'vstart=$&vstart vend=$&vend q=$&q" >> results.txt',
                "if (t50 > 0) & (t20 > 0) & (t80 > 0)",
                f"  let span = t50 - {input_cross:.6g} + abs(t80 - t20)",
                "end",
            ]
            if j == 0:
                lines.append("let rowspan = span")
            lines.append("destroy all")
    return lines


def inputs_hash(task: Task, deck: str, netlist: str) -> str:
    digest = hashlib.sha256()
    models = models_path()
    for part in (deck, netlist, str(models), str(models.stat().st_size), ngspice.spiceinit()):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def result_path(build_results: Path, condition: Condition, cell: str) -> Path:
    return build_results / condition.name / f"{short(cell)}.json"


def run_task(task: Task, force: bool = False) -> dict:
    """Runs the task's session unless every result table exists with the same input hash."""
    deck = render(task)
    netlist = subckt_text(task.cell)
    digest = inputs_hash(task, deck, netlist)
    paths = [result_path(task.results, c, task.cell) for c in task.conditions]
    if not force and all(_hash_of(p) == digest for p in paths):
        return {"task": task.name, "skipped": True, "transients": 0, "seconds": 0.0}

    task.folder.mkdir(parents=True, exist_ok=True)
    for old in ("results.txt", "ngspice.out", "ngspice.err"):
        (task.folder / old).unlink(missing_ok=True)
    (task.folder / "cell.spice").write_text(netlist)
    (task.folder / "characterise.sp").write_text(deck)
    started = time.monotonic()
    ngspice.run(task.folder / "characterise.sp", task.folder)
    seconds = time.monotonic() - started
    text = (task.folder / "results.txt").read_text() if (task.folder / "results.txt").exists() else ""
    points = ngspice.parse_results(text, KEYS, source=str(task.folder / "results.txt"))

    header = kitlib.read_header(task.grid_corner)
    tables = build_tables(task, points, header)
    transients = sum(int(p.values["tries"] or 0) + 1 for p in points)
    for condition, table in tables.items():
        table.update(hash=digest, transients_session=transients, seconds_session=round(seconds, 2))
        _write_atomic(result_path(task.results, condition, task.cell), table)
    return {"task": task.name, "skipped": False, "transients": transients, "seconds": seconds}


def build_tables(task: Task, points, header) -> dict[Condition, dict]:
    expected = len(task.conditions) * sum(len(e.slews) * len(e.loads) for e in task.edges)
    if len(points) != expected:
        raise CharacteriseError(f"{task.name}: {len(points)} points reported, {expected} expected")
    by_condition: dict[Condition, dict] = {}
    iterator = iter(points)
    for temperature in task.temperatures:
        for supply in task.supplies:
            condition = Condition(task.process, temperature, supply)
            by_condition[condition] = _condition_table(task, condition, iterator, header)
    return by_condition


def _condition_table(task: Task, condition: Condition, points, header) -> dict:
    states: dict[str, dict] = {}
    misses = []
    charges: dict[str, dict[str, list[float]]] = {}
    for index, edge in enumerate(task.edges):
        state = edge.state
        key = f"{state.related_pin}->{state.pin} {state.timing_sense} {state.when or '1'}"
        record = states.setdefault(key, {
            "related_pin": state.related_pin, "pin": state.pin,
            "timing_type": state.timing_type, "timing_sense": state.timing_sense,
            "when": state.when, "sdf_cond": state.sdf_cond,
            "side": {pin: value for pin, value in state.side}, "edges": {},
        })
        delay = [[None] * len(edge.loads) for _ in edge.slews]
        transition = [[None] * len(edge.loads) for _ in edge.slews]
        tries = [[0] * len(edge.loads) for _ in edge.slews]
        for i, slew in enumerate(edge.slews):
            input_cross = START + _ramp(header, slew) * header.input_threshold_pct_rise / 100
            for j, load in enumerate(edge.loads):
                point = next(points)
                if point.condition != (condition.temperature, condition.voltage) or \
                        point.tag != (str(index), str(i), str(j)):
                    raise CharacteriseError(
                        f"{task.name}: point {point.tag} at {point.condition} out of order, "
                        f"expected {(index, i, j)} at {condition.name}")
                outcome = judge(point.values, edge.output_edge, condition.voltage)
                tries[i][j] = int(point.values["tries"])
                if outcome is not None:
                    misses.append({"arc": key, "edge": edge.output_edge, "slew": slew, "load": load, **outcome})
                    continue
                values = point.values
                delay[i][j] = (values["t50"] - input_cross) * 1e9
                transition[i][j] = abs(values["t80"] - values["t20"]) * 1e9 / header.slew_derate_from_library
                if i == 0 and j == 0:
                    charge = abs(values["q"]) / condition.voltage * 1e12
                    charges.setdefault(state.related_pin, {}).setdefault(edge.input_edge, []).append(charge)
        record["edges"][edge.output_edge] = {
            "slews": list(edge.slews), "loads": list(edge.loads),
            "delay": delay, "transition": transition, "tries": tries,
        }
    capacitance = {
        pin: {edge: sum(values) / len(values) for edge, values in by_edge.items()}
        for pin, by_edge in charges.items()
    }
    return {
        "cell": task.cell, "condition": condition.name, "process": condition.process,
        "temperature": condition.temperature, "voltage": condition.voltage,
        "grid_corner": task.grid_corner, "states": list(states.values()),
        "capacitance": capacitance, "misses": misses,
    }


def judge(values: dict, expected_edge: str, vdd: float) -> dict | None:
    """None when the point switched the expected way and settled, else the miss it is."""
    for name in ("tries", "vstart", "vend"):
        if values[name] is None:
            raise CharacteriseError(f"ngspice gave no {name}, which every point must have")
    swing = values["vend"] - values["vstart"]
    direction = "rise" if swing > 0 else "fall"
    crossed = all(values[name] is not None and values[name] > 0 for name in ("t50", "t20", "t80"))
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
