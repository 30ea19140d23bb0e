"""Times fixed chains of library cells in OpenSTA on our Liberty and in ngspice on the kit netlists.

Each chain is written as a Verilog netlist and timed by sta/timed_paths.tcl with its side inputs
under case analysis at zero transition. One ngspice session per condition then runs every chain
and start edge as its own copy, built from the kit's subcircuits, with the same input ramp and end
capacitor. The path delay (input 50% to output 50%) of OpenSTA must lie within TOLERANCE of ngspice.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..conditions import Condition, parse
from .confirm import commit
from .paths import PathCheckError, control_head, header_condition, kit_root, run_ngspice, run_tool

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "timed_paths.tcl"
RESULTS = Path("build/timed_paths/results.json")
COMMAND = "PYTHONPATH=src python3 -m tundra_arcs.checks.timed_paths"

TOLERANCE = 0.10
EDGES = ("rise", "fall")
PREFIX = "sky130_fd_sc_hd__"

# transient stimulus (s)
EDGE_START = 0.5e-9
STOP = 12e-9
MAX_STEP = 5e-12
RAIL_MARGIN = 0.05  # of the supply, at the start and end of every stage output

LIBERTY = {
    "tt_025C_1v80": "build/lib/tt_025C_1v80/tundra_tt_025C_1v80.lib",
    "ff_n40C_1v95": "build/lib/ff_n40C_1v95/tundra_ff_n40C_1v95.lib",
    "tt_n13C_1v37": "build/grid/ci/lib/tt_n13C_1v37/tundra_tt_n13C_1v37.lib",
}


class TimedPathError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    cell: str
    input: str
    output: str
    sense: str
    sides: tuple[tuple[str, int], ...] = ()

    @property
    def full_name(self) -> str:
        return PREFIX + self.cell


@dataclass(frozen=True)
class Chain:
    name: str
    condition: str
    slew: float  # ns, 20% to 80% at the first input
    load: float  # pF at the last output
    reason: str
    stages: tuple[Stage, ...]
    whole_library: bool = False  # the chain must pass through every cell of its library

    def end_edge(self, start_edge: str) -> str:
        return stage_edges(self, start_edge)[-1]


# chain list

CLKBUF = Stage("clkbuf_8", "A", "X", "positive_unate")
XNOR_B_HIGH = Stage("xnor2_1", "A", "Y", "positive_unate", (("B", 1),))
MUX_A0 = Stage("mux2i_1", "A0", "Y", "negative_unate", (("A1", 0), ("S", 0)))
O2BB2AI_A1_N = Stage("o2bb2ai_1", "A1_N", "Y", "positive_unate", (("A2_N", 1), ("B1", 1), ("B2", 0)))
FA_A_COUT = Stage("fa_1", "A", "COUT", "positive_unate", (("B", 1), ("CIN", 0)))
FA_CIN_SUM = Stage("fa_1", "CIN", "SUM", "positive_unate", (("A", 0), ("B", 0)))
EBUFN_A = Stage("ebufn_2", "A", "Z", "positive_unate", (("TE_B", 0),))
INV = Stage("inv_1", "A", "Y", "negative_unate")
NAND_A = Stage("nand2_1", "A", "Y", "negative_unate", (("B", 1),))

MID_GRID = "off every index point in the middle of the grids, so every table interpolates on both axes"
SLOW_INTO_EBUFN = "a slow ramp into ebufn_2 and a light end load, so the inverter's delay leans on the slew it gets from Z"

CHAINS = (
    Chain("every_cell", "tt_025C_1v80", 0.07, 0.008, MID_GRID,
          (CLKBUF, XNOR_B_HIGH, MUX_A0, O2BB2AI_A1_N, FA_A_COUT, EBUFN_A, INV, NAND_A), True),
    Chain("carry", "tt_025C_1v80", 0.15, 0.012,
          "a slower ramp than the long chain, so the first fa_1 reads another row of its tables",
          (FA_A_COUT, FA_CIN_SUM)),
    Chain("ebufn_inv", "tt_025C_1v80", 0.25, 0.005, SLOW_INTO_EBUFN, (EBUFN_A, INV)),
    Chain("every_cell", "ff_n40C_1v95", 0.07, 0.008, MID_GRID,
          (CLKBUF, XNOR_B_HIGH, MUX_A0, O2BB2AI_A1_N, EBUFN_A, INV, NAND_A), True),
    Chain("ebufn_inv", "ff_n40C_1v95", 0.25, 0.005, SLOW_INTO_EBUFN, (EBUFN_A, INV)),
    Chain("grid_cells", "tt_n13C_1v37", 0.1, 0.01, MID_GRID,
          (CLKBUF, INV, NAND_A)),
)


# Liberty

@dataclass
class Library:
    path: Path
    condition: Condition
    cells: dict  # full cell name -> liberty group


def _text(value) -> str:
    return str(value).strip().strip('"')


def read_library(path: Path, expected: str) -> Library:
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise TimedPathError(f"{path}: {error}") from error
    except Exception as error:
        raise TimedPathError(f"{path}: not readable as Liberty: {error}") from error
    try:
        condition = header_condition(library, path)
    except PathCheckError as error:
        raise TimedPathError(str(error)) from error
    if condition.name != expected:
        raise TimedPathError(f"{path}: operating conditions are {condition.name}, expected {expected}")
    cells = {_text(group.args[0]): group for group in library.get_groups("cell")}
    return Library(path, condition, cells)


def _timing_groups(cell, output: str, related: str) -> list:
    pins = [pin for pin in cell.get_groups("pin") if _text(pin.args[0]) == output]
    if len(pins) != 1:
        return []
    return [group for group in pins[0].get_groups("timing") if _text(group["related_pin"]) == related]


def _indices(groups, name: str) -> list[float]:
    values = []
    for group in groups:
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for found in group.get_groups(table):
                if found[name] is not None:
                    values += [float(value) for value in found.get_array(name).ravel()]
    return values


def _check_inside(value: float, points: list[float], what: str):
    if not points:
        raise TimedPathError(f"{what}: no table index")
    if not min(points) < value < max(points):
        raise TimedPathError(f"{what}: {value:g} lies outside {min(points):g} to {max(points):g}")
    near = [point for point in points if abs(point - value) <= 1e-9 * max(abs(value), 1.0)]
    if near:
        raise TimedPathError(f"{what}: {value:g} lies on an index point")


def check_chain(chain: Chain, library: Library):
    """Every cell of the chain must be in the library, with the timing groups the chain runs through."""
    missing = [stage.full_name for stage in chain.stages if stage.full_name not in library.cells]
    if missing:
        raise TimedPathError(f"{library.path}: no cell {', '.join(dict.fromkeys(missing))}")
    if chain.whole_library:
        passed_over = sorted(set(library.cells) - {stage.full_name for stage in chain.stages})
        if passed_over:
            raise TimedPathError(f"{library.path}: chain {chain.name} passes over {', '.join(passed_over)}")
    for stage in chain.stages:
        if not _timing_groups(library.cells[stage.full_name], stage.output, stage.input):
            raise TimedPathError(f"{library.path}: {stage.cell} has no {stage.input} to {stage.output} group")

    first, last = chain.stages[0], chain.stages[-1]
    _check_inside(chain.slew, _indices(_timing_groups(library.cells[first.full_name], first.output, first.input),
                                       "index_1"), f"{chain.name} input slew on {first.cell}")
    _check_inside(chain.load, _indices(_timing_groups(library.cells[last.full_name], last.output, last.input),
                                       "index_2"), f"{chain.name} end load on {last.cell}")


# netlist and OpenSTA

def side_port(index: int, pin: str) -> str:
    return f"u{index}_{pin.lower()}"


def verilog(chain: Chain) -> str:
    sides = [side_port(i, pin) for i, stage in enumerate(chain.stages, 1) for pin, _ in stage.sides]
    nets = [f"n{i}" for i in range(1, len(chain.stages))]
    lines = [f"module top ({', '.join(['in', *sides, 'out'])});", "  input in;"]
    lines += [f"  input {port};" for port in sides]
    lines.append("  output out;")
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    for i, stage in enumerate(chain.stages, 1):
        connections = [(stage.input, "in" if i == 1 else f"n{i - 1}")]
        connections += [(pin, side_port(i, pin)) for pin, _ in stage.sides]
        connections.append((stage.output, "out" if i == len(chain.stages) else f"n{i}"))
        pins = ", ".join(f".{pin}({net})" for pin, net in connections)
        lines.append(f"  {stage.full_name} u{i} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def run_sta(chain: Chain, liberty: Path, folder: Path) -> dict:
    sta = shutil.which("sta")
    if sta is None:
        raise TimedPathError("sta (OpenSTA) is not on PATH")
    if not SCRIPT.is_file():
        raise TimedPathError(f"missing {SCRIPT}")

    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "top.v"
    netlist.write_text(verilog(chain))
    sides = [f"{side_port(i, pin)} {level}" for i, stage in enumerate(chain.stages, 1) for pin, level in stage.sides]
    stages = [f"u{i} {stage.input} {stage.output}" for i, stage in enumerate(chain.stages, 1)]
    edges = [f"{edge} {chain.end_edge(edge)}" for edge in EDGES]
    environment = dict(
        os.environ,
        OMP_NUM_THREADS="1",
        TUNDRA_LIBERTY=str(liberty.resolve()),
        TUNDRA_VERILOG=str(netlist.resolve()),
        TUNDRA_SLEW=repr(chain.slew),
        TUNDRA_LOAD=repr(chain.load),
        TUNDRA_SIDES=" ".join(sides),
        TUNDRA_STAGES=" ".join(stages),
        TUNDRA_EDGES=" ".join(edges),
    )
    try:
        result = run_tool([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], folder, "sta", environment,
                          f"{chain.name} at {chain.condition}")
    except PathCheckError as error:
        raise TimedPathError(str(error)) from error
    return parse_sta(result.stdout, chain, str(folder / "sta.out"))


_NUMBER = r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?"
_STAGE = re.compile(
    rf"stage (rise|fall) (\d+) (u\d+) (\S+) (\S+) (rise|fall) (rise|fall) "
    rf"(positive_unate|negative_unate|non_unate) (\S+) (\S+) ({_NUMBER}) ({_NUMBER})")
_PATH = re.compile(rf"path (rise|fall) (rise|fall) ({_NUMBER}) ({_NUMBER})")


def parse_sta(text: str, chain: Chain, source: str = "sta") -> dict:
    """Every stage line of each edge in order, its path line, then the end line. Anything else fails."""
    lines = text.splitlines()
    position = 0

    def next_line(what: str) -> tuple[str, str]:
        nonlocal position
        if position >= len(lines):
            raise TimedPathError(f"{source}: ended before {what}")
        position += 1
        return lines[position - 1], f"{source}:{position}"

    timed = {}
    for start_edge in EDGES:
        edge = start_edge
        stages = []
        for index, stage in enumerate(chain.stages, 1):
            line, where = next_line(f"stage {index} of the {start_edge} path")
            match = _STAGE.fullmatch(line)
            if not match:
                raise TimedPathError(f"{where}: expected stage {index} of the {start_edge} path, read {line!r}")
            (found_edge, number, instance, related, pin, from_edge, to_edge, sense, kind, when,
             delay, slew) = match.groups()
            expected = (start_edge, str(index), f"u{index}", stage.input, stage.output, edge)
            if (found_edge, number, instance, related, pin, from_edge) != expected:
                raise TimedPathError(f"{where}: expected {' '.join(expected)}, read {line!r}")
            if sense != stage.sense:
                raise TimedPathError(f"{where}: OpenSTA used a {sense} arc on {stage.cell}, expected {stage.sense}")
            stages.append({
                "instance": instance, "cell": stage.cell, "related_pin": related, "pin": pin,
                "from_edge": from_edge, "to_edge": to_edge, "sense": sense, "timing_type": kind,
                "when": None if when == "-" else when, "sta_delay_ns": float(delay), "sta_slew_ns": float(slew),
            })
            edge = to_edge

        line, where = next_line(f"the {start_edge} path line")
        match = _PATH.fullmatch(line)
        if not match:
            raise TimedPathError(f"{where}: expected the {start_edge} path line, read {line!r}")
        found_edge, end_edge, arrival, slew = match.groups()
        if found_edge != start_edge or end_edge != chain.end_edge(start_edge) or end_edge != edge:
            raise TimedPathError(f"{where}: path {found_edge} to {end_edge}, expected {start_edge} to {edge}")
        total = sum(stage["sta_delay_ns"] for stage in stages)
        if abs(total - float(arrival)) > 1e-5:
            raise TimedPathError(f"{where}: stage delays add to {total:.6f} ns, arrival is {arrival}")
        timed[start_edge] = {"end_edge": end_edge, "sta_ns": float(arrival), "sta_end_slew_ns": float(slew),
                             "stages": stages}

    line, where = next_line("the end line")
    if line != "end":
        raise TimedPathError(f"{where}: expected the end line, read {line!r}")
    if position != len(lines):
        raise TimedPathError(f"{source}:{position + 1}: line after the end line: {lines[position]!r}")
    return timed


# ngspice

def kit_subcircuits(cells: set[str]) -> dict[str, tuple[str, list[str]]]:
    """The .subckt text and port list of each cell, from the kit's cell netlists."""
    netlist = kit_root() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        lines = netlist.read_text().splitlines()
    except OSError as error:
        raise TimedPathError(f"cannot read {netlist}: {error}") from error
    found = {}
    for cell in sorted(cells):
        headers = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
        if len(headers) != 1:
            raise TimedPathError(f"{netlist}: expected one .subckt {cell}, found {len(headers)}")
        first = headers[0]
        for last in range(first + 1, len(lines)):
            if lines[last].split()[:1] == [".ends"]:
                break
        else:
            raise TimedPathError(f"{netlist}: .subckt {cell} has no .ends")
        found[cell] = ("\n".join(lines[first:last + 1]), lines[first].split()[2:])
    return found


def copy_name(chain_index: int, edge: str) -> str:
    return f"c{chain_index}{edge[0]}"


def stage_edges(chain: Chain, start_edge: str) -> list[str]:
    """The edge at the input of the chain and at each stage output."""
    edges = [start_edge]
    for stage in chain.stages:
        edge = edges[-1]
        if stage.sense == "negative_unate":
            edge = "fall" if edge == "rise" else "rise"
        edges.append(edge)
    return edges


def _ramp(start: float, end: float, duration: float) -> str:
    return f"PWL(0 {start:g} {EDGE_START:.6e} {start:g} {EDGE_START + duration:.6e} {end:g})"


def transient_deck(condition: Condition, chains: list[tuple[int, Chain]], subcircuits: dict) -> tuple[str, set[str]]:
    """One copy of every chain for each start edge, with its own ramp, side sources and end capacitor."""
    vdd = condition.voltage
    models = kit_root() / "libs.tech/combined/sky130.lib.spice"
    lines = [
        f"* timed paths at {condition.name}",
        ".option scale=1e-6 method=gear",
        f'.lib "{models}" {condition.process}',
        f".temp {condition.temperature:g}",
        "",
        *[subcircuits[cell][0].strip() + "\n" for cell in sorted(subcircuits)],
        f"Vpwr vpwr 0 {vdd:g}",
        "",
        "* ngspice's own temperature, echoed back and checked against the condition",
        "Btemperature probe 0 v=temper",
        "",
    ]

    measures, keys = [], set()
    for chain_index, chain in chains:
        for start_edge in EDGES:
            name = copy_name(chain_index, start_edge)
            edges = stage_edges(chain, start_edge)
            nodes = [f"{name}_in"] + [f"{name}_n{i}" for i in range(1, len(chain.stages))] + [f"{name}_out"]
            rising = start_edge == "rise"
            lines += [
                f"* {chain.name} {start_edge}",
                f"Vin_{name} {nodes[0]} 0 {_ramp(0 if rising else vdd, vdd if rising else 0, chain.slew * 1e-9 / 0.6)}",
            ]
            for i, stage in enumerate(chain.stages, 1):
                text, ports = subcircuits[stage.full_name]
                sides = dict(stage.sides)
                connections = []
                for port in ports:
                    if port == stage.input:
                        connections.append(nodes[i - 1])
                    elif port == stage.output:
                        connections.append(nodes[i])
                    elif port in sides:
                        connections.append(f"{name}_u{i}_{port.lower()}")
                    elif port in ("VGND", "VNB"):
                        connections.append("0")
                    elif port in ("VPWR", "VPB"):
                        connections.append("vpwr")
                    else:
                        connections.append(f"{name}_u{i}_{port.lower()}_open")
                for pin, level in stage.sides:
                    lines.append(f"V{name}_u{i}_{pin.lower()} {name}_u{i}_{pin.lower()} 0 {level * vdd:g}")
                lines.append(f"X{name}_u{i} {' '.join(connections)} {stage.full_name}")
            lines += [f"Cload_{name} {nodes[-1]} 0 {chain.load * 1e-12:.6e}", ""]

            half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
            for i, (node, edge) in enumerate(zip(nodes, edges)):
                measures.append(f"meas tran at{i}_{name} when v({node})={half:g} {edge}=1")
                keys.add(f"at{i}_{name}")
                if i == 0:
                    continue
                first, second = (low, high) if edge == "rise" else (high, low)
                measures += [
                    f"meas tran slew{i}_{name} trig v({node}) val={first:g} {edge}=1 targ v({node}) val={second:g} {edge}=1",
                    f"meas tran start{i}_{name} find v({node}) at={EDGE_START:.6e}",
                    f"meas tran end{i}_{name} find v({node}) at={STOP * 0.98:.6e}",
                ]
                keys |= {f"slew{i}_{name}", f"start{i}_{name}", f"end{i}_{name}"}

    echoes = [f'echo "RESULT {key} $&{key}"' for key in sorted(keys)]
    lines += [
        control_head(),
        f"tran 1p {STOP:.6e} 0 {MAX_STEP:.6e}",
        *measures,
        *echoes,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), keys


def spice_paths(condition: Condition, chains: list[tuple[int, Chain]], folder: Path) -> dict:
    """Delay and slews (ns) of every chain and edge in one session, after checking every stage swings rail to rail."""
    cells = {stage.full_name for _, chain in chains for stage in chain.stages}
    deck, keys = transient_deck(condition, chains, kit_subcircuits(cells))
    try:
        values = run_ngspice(deck, folder, keys, condition)
    except PathCheckError as error:
        raise TimedPathError(str(error)) from error
    return read_spice(values, condition, chains, str(folder))


def read_spice(values: dict, condition: Condition, chains: list[tuple[int, Chain]], source: str) -> dict:
    vdd = condition.voltage
    expected = set()
    for chain_index, chain in chains:
        for start_edge in EDGES:
            name = copy_name(chain_index, start_edge)
            expected |= {f"at{i}_{name}" for i in range(len(chain.stages) + 1)}
            expected |= {f"{kind}{i}_{name}" for i in range(1, len(chain.stages) + 1)
                         for kind in ("slew", "start", "end")}
    missing = sorted(expected - set(values))
    if missing:
        raise TimedPathError(f"{source}: no ngspice result for {', '.join(missing)}")
    timed = {}
    for chain_index, chain in chains:
        for start_edge in EDGES:
            name = copy_name(chain_index, start_edge)
            edges = stage_edges(chain, start_edge)
            stages = []
            for i in range(1, len(chain.stages) + 1):
                start_rail, end_rail = (0.0, vdd) if edges[i] == "rise" else (vdd, 0.0)
                start, end = values[f"start{i}_{name}"], values[f"end{i}_{name}"]
                if abs(start - start_rail) > RAIL_MARGIN * vdd or abs(end - end_rail) > RAIL_MARGIN * vdd:
                    raise TimedPathError(
                        f"{source}: {chain.name} {start_edge} stage {i} runs from {start:.3f} V to {end:.3f} V, "
                        f"expected {start_rail:g} V to {end_rail:g} V")
                delay = (values[f"at{i}_{name}"] - values[f"at{i - 1}_{name}"]) * 1e9
                slew = values[f"slew{i}_{name}"] * 1e9
                if not (math.isfinite(delay) and math.isfinite(slew) and slew > 0):
                    raise TimedPathError(f"{source}: {chain.name} {start_edge} stage {i} delay {delay} slew {slew}")
                stages.append({"spice_delay_ns": delay, "spice_slew_ns": slew})
            total = (values[f"at{len(chain.stages)}_{name}"] - values[f"at0_{name}"]) * 1e9
            if not total > 0:
                raise TimedPathError(f"{source}: {chain.name} {start_edge} path delay is {total} ns")
            timed[(chain_index, start_edge)] = {"spice_ns": total, "spice_end_slew_ns": stages[-1]["spice_slew_ns"],
                                                "stages": stages}
    return timed


# comparison

def compare_one(sta_ns: float, spice_ns: float) -> dict:
    error = (sta_ns - spice_ns) / spice_ns if spice_ns > 0 else math.nan
    passed = math.isfinite(error) and abs(sta_ns - spice_ns) <= TOLERANCE * spice_ns
    return {"sta_ns": sta_ns, "spice_ns": spice_ns, "error_pct": error * 100, "passed": passed}


def compare(sta: dict, spice: dict) -> dict:
    """Both edges of one chain, each OpenSTA delay against the ngspice delay of the same start edge."""
    for side, delays in (("sta", sta), ("spice", spice)):
        if set(delays) != set(EDGES):
            raise TimedPathError(f"{side} delays are for {sorted(delays)}, expected {sorted(EDGES)}")
    return {edge: compare_one(sta[edge], spice[edge]) for edge in EDGES}


# whole run

def run(chains=CHAINS, liberty: dict[str, str] | None = None, work: Path = Path("build/timed_paths"),
        echo=print) -> dict:
    liberty = dict(LIBERTY, **(liberty or {}))
    results = {"command": COMMAND, "commit": commit(), "tolerance_pct": TOLERANCE * 100, "conditions": {},
               "chains": [], "paths": [], "errors": []}

    def error(chain: Chain, message: str):
        for edge in EDGES:
            results["errors"].append({"chain": chain.name, "condition": chain.condition, "edge": edge,
                                      "message": message})
            echo(f"ERROR {chain.condition}  {chain.name:<11} {edge}  {message}")

    for index, chain in enumerate(chains):
        results["chains"].append({
            "index": index, "name": chain.name, "condition": chain.condition, "slew_ns": chain.slew,
            "load_pf": chain.load, "reason": chain.reason,
            "stages": [{"cell": stage.cell, "input": stage.input, "output": stage.output, "sense": stage.sense,
                        "sides": dict(stage.sides)} for stage in chain.stages],
        })

    for condition_name in dict.fromkeys(chain.condition for chain in chains):
        members = [(index, chain) for index, chain in enumerate(chains) if chain.condition == condition_name]
        path = Path(liberty.get(condition_name, ""))
        entry = {"liberty": str(path), "error": None}
        results["conditions"][condition_name] = entry
        try:
            if condition_name not in liberty:
                raise TimedPathError(f"no Liberty named for {condition_name}")
            if not path.is_file():
                raise TimedPathError(f"missing Liberty {path}")
            library = read_library(path, condition_name)
        except TimedPathError as failure:
            entry["error"] = str(failure)
            for _, chain in members:
                error(chain, str(failure))
            continue

        timed = []
        for index, chain in members:
            try:
                check_chain(chain, library)
                sta = run_sta(chain, path, work / condition_name / f"{chain.name}_sta")
            except TimedPathError as failure:
                error(chain, str(failure))
                continue
            timed.append((index, chain, sta))
        if not timed:
            continue

        try:
            spice = spice_paths(library.condition, [(index, chain) for index, chain, _ in timed],
                                work / condition_name / "ngspice")
        except TimedPathError as failure:
            for _, chain, _ in timed:
                error(chain, str(failure))
            continue

        for index, chain, sta in timed:
            rows = compare({edge: sta[edge]["sta_ns"] for edge in EDGES},
                           {edge: spice[(index, edge)]["spice_ns"] for edge in EDGES})
            for edge in EDGES:
                stages = [dict(first, **second) for first, second in
                          zip(sta[edge]["stages"], spice[(index, edge)]["stages"])]
                row = dict(rows[edge], chain=chain.name, condition=condition_name, edge=edge,
                           end_edge=sta[edge]["end_edge"], slew_ns=chain.slew, load_pf=chain.load,
                           sta_end_slew_ns=sta[edge]["sta_end_slew_ns"],
                           spice_end_slew_ns=spice[(index, edge)]["spice_end_slew_ns"], stages=stages)
                results["paths"].append(row)
                echo(f"{condition_name}  {chain.name:<11} {edge} to {row['end_edge']:<4}  "
                     f"slew {chain.slew:g} ns  load {chain.load * 1e3:g} fF  sta {row['sta_ns']:.4f} ns  "
                     f"spice {row['spice_ns']:.4f} ns  error {row['error_pct']:+.2f}%  "
                     f"{'pass' if row['passed'] else 'FAIL'}")

    passed = sum(row["passed"] for row in results["paths"])
    results["summary"] = {"passed": passed, "failed": len(results["paths"]) - passed + len(results["errors"])}
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m tundra_arcs.checks.timed_paths",
        description="Time the fixed chains of cells in OpenSTA on our Liberty and in ngspice on the kit netlists.")
    parser.add_argument("--liberty", action="append", default=[], metavar="CONDITION=PATH",
                        help="Liberty of one condition in place of the built one")
    parser.add_argument("--chains", nargs="+", metavar="CONDITION:NAME",
                        help="run only these chains of the fixed list (default every one)")
    parser.add_argument("--work", type=Path, default=Path("build/timed_paths"),
                        help="folder for the decks, tool logs and results.json (default build/timed_paths)")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    liberty = {}
    for item in arguments.liberty:
        condition, separator, path = item.partition("=")
        if not separator or not path:
            parser.error(f"--liberty takes CONDITION=PATH, not {item!r}")
        liberty[condition] = path
    chains = CHAINS
    if arguments.chains:
        known = {f"{chain.condition}:{chain.name}": chain for chain in CHAINS}
        unknown = [name for name in arguments.chains if name not in known]
        if unknown:
            parser.error(f"no chain {', '.join(unknown)} (known: {', '.join(known)})")
        chains = tuple(known[name] for name in arguments.chains)

    results = run(chains, liberty, arguments.work)
    results["command"] = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    results["wall_seconds"] = time.monotonic() - started
    results["cpu_seconds"] = sum(os.times()[:4])
    arguments.work.mkdir(parents=True, exist_ok=True)
    (arguments.work / "results.json").write_text(json.dumps(results, indent=1) + "\n")

    summary = results["summary"]
    print(f"wall time {results['wall_seconds']:.1f} s, CPU {results['cpu_seconds']:.1f} s, "
          f"results in {arguments.work / 'results.json'}")
    print(f"timed paths: {summary['passed']} passed, {summary['failed']} failed")
    return 0 if summary["failed"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
