"""The ITD grid: cells over temperature and supply at one process, refined where linear
interpolation between conditions misses, and Liberty written on it and off it.

The base grid runs as tasks of one cell and one temperature, each supply in the same
session. Each interval of temperature and of supply is then checked at its midpoint,
and each grid cell at its centre, by a direct run at the reference table points. A
midpoint whose interpolated delay or transition is off by more than half the arc
bound splits its interval, which adds a temperature or a supply to the whole grid,
up to a fixed count of added conditions. Off-grid Liberty comes from the surface.
"""

from __future__ import annotations

import argparse
import dataclasses
import functools
import hashlib
import json
import os
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, as_completed, wait
from dataclasses import dataclass
from pathlib import Path

from .. import characterise, flow, kitlib, liberty, verilog
from . import pointkey, surface
from ..conditions import Condition, ConditionError, parse
from ..netlist import read_cell
from ..recognise import recognise

ROOT = Path(__file__).resolve().parents[3]
SPLIT_AT = 0.5          # share of the arc bound above which a midpoint splits its interval


class GridError(Exception):
    pass


@dataclass(frozen=True)
class GridSet:
    name: str
    process: str
    temperatures: tuple[float, ...]
    supplies: tuple[float, ...]
    cells: tuple[str, ...]
    added_limit: int            # most conditions that refinement may add
    corners: str                # signoff's corner file, which holds the off-grid list
    grid_corner: str = "tt_025C_1v80"
    # supplies a task by cell; the dear cells take fewer, so that an interrupted run loses little
    slices: tuple[tuple[str, int], ...] = ()
    # one task a cell for each block of new conditions, and one check session a cell, because
    # each session pays its start and model loading; for a small grid that must end soon
    whole: bool = False


SETS = {
    # The release grid's first four temperatures and supplies, so the spline is cubic along both.
    # xnor2_1 took 52% of the piece's 1,638 CPU s on one index (5fe4f42), so the piece keeps
    # the three cheaper cells.
    "ci": GridSet("ci", "tt", (-40.0, -20.0, 0.0, 25.0), (1.20, 1.30, 1.40, 1.50),
                  ("sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"),
                  added_limit=12, corners="signoff/grid-ci.toml", whole=True),
    # cells dearest first, so that each temperature's long tasks start early
    "release": GridSet("release", "tt", (-40.0, -20.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0, 150.0),
                       (1.20, 1.30, 1.40, 1.50, 1.60, 1.80, 1.95),
                       ("sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__o2bb2ai_1", "sky130_fd_sc_hd__mux2i_1",
                        "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__nand2_1",
                        "sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__inv_1"),
                       added_limit=40, corners="signoff/grid-release.toml",
                       slices=(("fa_1", 1), ("o2bb2ai_1", 2), ("mux2i_1", 2), ("xnor2_1", 4))),
}


def folder(grid: GridSet, build: Path = Path("build")) -> Path:
    return build / "grid" / grid.name


def library_path(grid: GridSet, condition: Condition, build: Path = Path("build")) -> Path:
    return folder(grid, build) / "lib" / condition.name / f"tundra_{condition.name}.lib"


def off_grid(grid: GridSet, root: Path = ROOT) -> list[Condition]:
    """The fixed off-grid conditions: the corners of the grid's signoff configuration.

    Each corner's name, temperature and supply must agree, its Liberty must be the one
    this module writes, and it must lie inside the base grid and on no grid value.
    """
    path = root / grid.corners
    if not path.is_file():
        raise GridError(f"missing {path}, which lists the off-grid conditions")
    try:
        corners = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"{path}: {error}") from None
    if not corners:
        raise GridError(f"{path} lists no corner")
    conditions = []
    for corner in corners:
        if not isinstance(corner, dict):
            raise GridError(f"{path}: a corner is not a table ({corner!r})")
        try:
            condition = parse(corner["name"])
            claimed = Condition(corner["process"], float(corner["temp"]), float(corner["vdd"]))
        except (KeyError, TypeError, ValueError, ConditionError) as error:
            raise GridError(f"{path}: corner {corner.get('name')!r} does not read ({error})") from None
        if claimed != condition:
            raise GridError(f"{path}: corner {corner['name']} says {claimed.name}")
        expected = str(library_path(grid, condition))
        if corner.get("lib") != [expected]:
            raise GridError(f"{path}: corner {corner['name']} must name lib = [\"{expected}\"]")
        check_off_grid(grid.temperatures, grid.supplies, [condition])
        conditions.append(condition)
    return conditions


def check_off_grid(temperatures, supplies, conditions) -> None:
    """Every off-grid condition lies strictly inside the grid and on none of its values."""
    for condition in conditions:
        if not temperatures[0] < condition.temperature < temperatures[-1] or \
                not supplies[0] < condition.voltage < supplies[-1]:
            raise GridError(f"off-grid condition {condition.name} is not inside the grid")
        if any(abs(condition.temperature - t) < 1e-9 for t in temperatures) or \
                any(abs(condition.voltage - v) < 1e-9 for v in supplies):
            raise GridError(f"refinement put a grid value on the off-grid condition {condition.name}")


# refinement

def midpoint(a: float, b: float, digits: int) -> float | None:
    """The middle of an interval, or None when it has no name at the naming precision."""
    middle = (a + b) / 2
    rounded = round(middle, digits)
    return rounded if abs(rounded - middle) < 1e-9 else None


@dataclass(frozen=True)
class Midpoint:
    """A point between grid conditions: an interval's middle or a grid cell's centre."""
    kind: str                   # "temperature", "supply" or "centre"
    interval: tuple[int, int]   # (temperature interval, supply interval); -1 where on a grid value
    condition: Condition


def midpoints(process: str, temperatures, supplies) -> list[Midpoint]:
    points = []
    for i, (a, b) in enumerate(zip(temperatures, temperatures[1:])):
        middle = midpoint(a, b, 2)
        for j, voltage in enumerate(supplies):
            if middle is not None:
                points.append(Midpoint("temperature", (i, -1), Condition(process, middle, voltage)))
    for j, (a, b) in enumerate(zip(supplies, supplies[1:])):
        middle = midpoint(a, b, 3)
        for temperature in temperatures:
            if middle is not None:
                points.append(Midpoint("supply", (-1, j), Condition(process, temperature, middle)))
    for i, (ta, tb) in enumerate(zip(temperatures, temperatures[1:])):
        for j, (va, vb) in enumerate(zip(supplies, supplies[1:])):
            t, v = midpoint(ta, tb, 2), midpoint(va, vb, 3)
            if t is not None and v is not None:
                points.append(Midpoint("centre", (i, j), Condition(process, t, v)))
    return points


def choose_splits(temperatures, supplies, ratios: dict[Midpoint, float], added: int, limit: int,
                  threshold: float = SPLIT_AT) -> tuple[list[float], list[float]]:
    """The temperatures and supplies to add, worst interval first, within the count limit.

    ratios holds each midpoint's worst error as a share of the bound. A cell centre
    splits the axis whose intervals around it miss more at their midpoints. A split of
    temperature adds a condition at every supply, and one of supply at every temperature.
    """
    worst_t: dict[int, float] = {}
    worst_v: dict[int, float] = {}
    for point, ratio in ratios.items():
        i, j = point.interval
        if point.kind == "temperature":
            worst_t[i] = max(worst_t.get(i, 0.0), ratio)
        elif point.kind == "supply":
            worst_v[j] = max(worst_v.get(j, 0.0), ratio)
    wanted: dict[tuple[str, int], float] = {}
    for point, ratio in ratios.items():
        if ratio <= threshold:
            continue
        i, j = point.interval
        if point.kind == "temperature":
            axis, index = "temperature", i
        elif point.kind == "supply":
            axis, index = "supply", j
        else:
            axis, index = ("temperature", i) if worst_t.get(i, 0.0) >= worst_v.get(j, 0.0) else ("supply", j)
        wanted[(axis, index)] = max(wanted.get((axis, index), 0.0), ratio)

    new_t: list[float] = []
    new_v: list[float] = []
    for (axis, index), _ in sorted(wanted.items(), key=lambda item: (-item[1], item[0])):
        rows = len(temperatures) + len(new_t)
        columns = len(supplies) + len(new_v)
        if axis == "temperature":
            value = midpoint(temperatures[index], temperatures[index + 1], 2)
            cost = columns
        else:
            value = midpoint(supplies[index], supplies[index + 1], 3)
            cost = rows
        if value is None or added + cost > limit:
            continue
        (new_t if axis == "temperature" else new_v).append(value)
        added += cost
    return sorted(new_t), sorted(new_v)


def reference_points(task: characterise.Task) -> list[tuple[int, float, float]]:
    """The centre of each edge's kit grid and its four corners."""
    points = []
    for index, edge in enumerate(task.edges):
        slews, loads = task.grids[edge.pair]
        picks = [(slews[len(slews) // 2], loads[len(loads) // 2]), (slews[0], loads[0]),
                 (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]
        for slew, load in dict.fromkeys(picks):
            points.append((index, slew, load))
    return points


def midpoint_errors(task: characterise.Task, point: Midpoint, direct: dict, tables: dict,
                    temperatures, supplies, header, bound) -> list[dict]:
    """Each reference point's interpolated delay and transition against its direct run.

    direct maps (edge index, slew, load) to the direct run's measure() result or miss,
    tables maps (temperature, supply) to the grid's result tables of the cell.
    """
    rows = []
    for index, slew, load in reference_points(task):
        edge = task.edges[index]
        measured, miss = direct[(index, slew, load)]
        key = _state_name(edge)
        if miss is not None:
            rows.append({"edge": key, "slew": slew, "load": load, "quantity": None, "ratio": None,
                         "why": miss["why"]})
            continue
        for quantity in ("delay", "transition"):
            guess = surface.value_at(tables, temperatures, supplies, point.condition, edge.state,
                                     edge.output_edge, quantity, slew, load)
            rows.append({"edge": key, "slew": slew, "load": load, "quantity": quantity,
                         "table": guess, "simulated": measured[quantity],
                         "ratio": characterise.error_ratio(guess, measured[quantity], bound)})
    return rows


def _state_name(edge: characterise.Edge) -> str:
    state = edge.state
    return f"{characterise.pair_name(edge.pair)} when {state.when or '1'}"


# running

def grid_tasks(grid: GridSet, conditions: list[Condition], build: Path) -> list[characterise.Task]:
    """Tasks of one cell and temperature over the given conditions at that temperature, coldest first.

    A cell with a slice size takes its supplies that many at a time.
    """
    by_temperature: dict[float, list[float]] = {}
    for condition in conditions:
        by_temperature.setdefault(condition.temperature, []).append(condition.voltage)
    if grid.whole:
        tasks = []
        for temperatures, voltages in blocks(by_temperature):
            label = (f"{Condition(grid.process, temperatures[0], voltages[0]).name}_to_"
                     f"{Condition(grid.process, temperatures[-1], voltages[-1]).name}")
            tasks += [characterise.plan(cell, grid.process, temperatures, voltages, grid.grid_corner,
                                        folder(grid, build), label=label) for cell in grid.cells]
        return tasks
    slices = dict(grid.slices)
    tasks = []
    for temperature, voltages in sorted(by_temperature.items()):
        for cell in grid.cells:
            voltages = sorted(voltages)
            size = slices.get(characterise.short(cell), len(voltages))
            for first in range(0, len(voltages), size):
                part = voltages[first:first + size]
                label = "_".join(Condition(grid.process, temperature, v).name for v in part)
                tasks.append(characterise.plan(cell, grid.process, [temperature], part,
                                               grid.grid_corner, folder(grid, build), label=label))
    return tasks


# one index a cell and edge over the whole grid

def store_path(grid: GridSet, build: Path, condition: Condition, cell: str) -> Path:
    return folder(grid, build) / "points" / condition.name / f"{characterise.short(cell)}.json"


def read_store(path: Path, key: str) -> dict:
    """The raw values run at one condition of a cell, keyed (edge index, slew, load), and its
    three-state output capacitances keyed ("capacitance", pin). Values of other inputs are
    not used, so a changed deck or netlist starts the condition afresh."""
    empty = {"values": {}, "transients": 0.0, "seconds": 0.0, "sessions": 0.0}
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        return empty
    except (OSError, ValueError) as error:
        raise GridError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise GridError(f"{path}: garbled point store (not a JSON object)")
    if data.get("key") != key:
        return empty
    try:
        values = {}
        for index, slew, load, raw in data["points"]:
            if not isinstance(raw, dict) or set(raw) != set(characterise.KEYS) or \
                    any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in raw.values()):
                raise ValueError(f"point {index}, {slew}, {load} holds {raw!r}")
            values[(int(index), characterise._key(slew), characterise._key(load))] = dict(raw)
        if not isinstance(data["capacitance"], dict):
            raise TypeError(f"capacitance is {data['capacitance']!r}")
        values.update({("capacitance", pin): float(farads) for pin, farads in data["capacitance"].items()})
        return {"values": values, **{name: float(data[name]) for name in ("transients", "seconds", "sessions")}}
    except (KeyError, TypeError, ValueError) as error:
        raise GridError(f"{path}: garbled point store ({error!r})") from None


def _write_store(path: Path, key: str, cell: str, condition: Condition, store: dict) -> None:
    points, capacitance = [], {}
    for point, raw in store["values"].items():
        if point[0] == "capacitance":
            capacitance[point[1]] = raw
        else:
            points.append([point[0], float(point[1]), float(point[2]), raw])
    characterise._write_atomic(path, {"key": key, "cell": cell, "condition": condition.name, "points": points,
                                      "capacitance": capacitance,
                                      **{name: store[name] for name in ("transients", "seconds", "sessions")}})


@dataclass
class PointJob:
    """A session of one grid task over the points that its conditions still lack."""
    task: characterise.Task
    points: list
    key: str
    round: int
    stores: Path

    @property
    def folder(self) -> Path:
        return self.task.folder


def run_points(job: PointJob) -> dict:
    """Runs the points at every condition of the task and adds them to each condition's store.

    A point already in a store keeps its first values. The session's transients and
    seconds are shared out evenly over the task's conditions.
    """
    task = job.task
    values, transients, seconds = characterise.session(task, job.points, task.folder / f"round{job.round + 1}")
    share = 1 / len(task.conditions)
    for condition in task.conditions:
        path = job.stores / condition.name / f"{characterise.short(task.cell)}.json"
        store = read_store(path, job.key)
        for index, slew, load in job.points:
            point = (index, characterise._key(slew), characterise._key(load))
            store["values"].setdefault(point, values[(condition, index, point[1], point[2])])
        for key, farads in values.items():
            # the average over releasing states; the states' own figures are not stored
            if key[0] == condition and key[1] == "capacitance" and len(key) == 3:
                store["values"].setdefault(("capacitance", key[2]), farads)
        store["transients"] += transients * share
        store["seconds"] += seconds * share
        store["sessions"] += share
        _write_store(path, job.key, task.cell, condition, store)
    return {"task": f"{task.name}.round{job.round + 1}", "skipped": False, "transients": transients,
            "seconds": seconds, "sessions": 1}


def index_points(task: characterise.Task, grids: dict) -> list[tuple[int, float, float]]:
    """Every point of the index and the centre of every index cell, as run_task runs them."""
    points = []
    for index, edge in enumerate(task.edges):
        slews, loads = grids[edge.pair]
        for slew in sorted(set(slews) | set(characterise.centres(slews))):
            for load in sorted(set(loads) | set(characterise.centres(loads))):
                if (slew in slews) == (load in loads):
                    points.append((index, slew, load))
    return points


def _known(grid: GridSet, build: Path, cell: str, conditions, key: str, cache: dict | None = None) -> tuple[dict, dict]:
    """The raw values of every condition's store in one mapping keyed as run_task's, and the stores.

    cache holds stores already read, by (cell, condition), and takes the ones read here.
    """
    cache = {} if cache is None else cache
    known, stores = {}, {}
    for condition in conditions:
        if (cell, condition) not in cache:
            cache[(cell, condition)] = read_store(store_path(grid, build, condition, cell), key)
        store = cache[(cell, condition)]
        stores[condition] = store
        for point, raw in store["values"].items():
            known[(condition, *point)] = raw
    return known, stores


def _executor(jobs: int | None, count: int):
    return ProcessPoolExecutor(max_workers=max(1, min(jobs or flow.workers(), count)))


def characterise_grid(grid: GridSet, temperatures, supplies, build: Path, jobs: int | None) -> tuple[list, dict]:
    """Every cell over the grid on one index a cell and edge, and its result table at every condition.

    The rounds are run_task's, each over the whole grid: the index and its cell centres at
    every condition, then the slew or load intervals that miss half the bound at any
    condition split everywhere, up to characterise.ROUNDS sessions. A point already in a
    condition's store is not run again, so a stopped run resumes and an added condition
    runs only what it lacks. Returns the session reports and each cell's index.
    """
    conditions = [Condition(grid.process, t, v) for t in temperatures for v in supplies]
    header = kitlib.read_header(grid.grid_corner)
    bound = characterise.limits(ROOT)
    whole = {cell: characterise.plan(cell, grid.process, temperatures, supplies, grid.grid_corner,
                                     folder(grid, build), label="index") for cell in grid.cells}
    keys = {cell: pointkey.point_key(task, characterise.subckt_text(cell)) for cell, task in whole.items()}
    grids = {cell: {pair: (list(s), list(l)) for pair, (s, l) in task.grids.items()} for cell, task in whole.items()}
    rounds = {cell: 0 for cell in grid.cells}
    stores = folder(grid, build) / "points"
    reports: list[dict] = []
    waiting = {cell: 0 for cell in grid.cells}
    cache: dict = {}
    pending = {}

    def finish(cell: str) -> None:
        known, found = _known(grid, build, cell, conditions, keys[cell], cache)
        digest = hashlib.sha256(json.dumps([keys[cell], sorted((list(k), v) for k, v in grids[cell].items()),
                                            list(bound), characterise.ROUNDS]).encode()).hexdigest()
        for condition in conditions:
            single = dataclasses.replace(whole[cell], temperatures=(condition.temperature,),
                                         supplies=(condition.voltage,))
            table = characterise._condition_table(single, condition, grids[cell], known, header, bound)
            store = found[condition]
            table.update(hash=digest, index_rounds=rounds[cell] + 1, transients=round(store["transients"]),
                         seconds=round(store["seconds"], 2), sessions=round(store["sessions"], 3))
            characterise._write_atomic(flow.table_path(folder(grid, build), condition, cell), table)
        print(f"grid {grid.name}: {characterise.short(cell)} done on one index after "
              f"{rounds[cell] + 1} rounds", flush=True)

    def start(cell: str, pool) -> None:
        while True:
            wanted = [(p, (p[0], characterise._key(p[1]), characterise._key(p[2])))
                      for p in index_points(whole[cell], grids[cell])]
            _, stores_of = _known(grid, build, cell, conditions, keys[cell], cache)
            have = {c: stores_of[c]["values"] for c in conditions}
            # tasks over the conditions that lack points only, so that a whole-grid block
            # does not run its finished conditions again
            lacking = [c for c in conditions if any(key not in have[c] for _, key in wanted)]
            submitted = 0
            for task in grid_tasks(dataclasses.replace(grid, cells=(cell,)), lacking, build):
                missing = [p for p, key in wanted if any(key not in have[c] for c in task.conditions)]
                job = PointJob(task, missing, keys[cell], rounds[cell], stores)
                pending[pool.submit(run_points, job)] = cell
                submitted += 1
            if submitted:
                waiting[cell] = submitted
                return
            known, _ = _known(grid, build, cell, conditions, keys[cell], cache)
            split = characterise._splits(whole[cell], grids[cell], known, header, bound)
            if not split or rounds[cell] == characterise.ROUNDS - 1:
                finish(cell)
                return
            for pair, (slew_cuts, load_cuts) in split.items():
                slews, loads = grids[cell][pair]
                grids[cell][pair] = (sorted(set(slews) | slew_cuts), sorted(set(loads) | load_cuts))
            rounds[cell] += 1

    count = len(grid.cells) * len(conditions)
    with _executor(jobs, count) as pool:
        for cell in grid.cells:
            start(cell, pool)
        while pending:
            done, _ = wait(list(pending), return_when=FIRST_COMPLETED)
            for future in done:
                cell = pending.pop(future)
                report = future.result()
                reports.append(report)
                print(f"task {report['task']} done: {report['transients']} transients, "
                      f"{report['seconds']:.1f} s", flush=True)
                waiting[cell] -= 1
                for key in [key for key in cache if key[0] == cell]:
                    del cache[key]
                if waiting[cell] == 0:
                    start(cell, pool)
    index = {characterise.short(cell): {characterise.pair_name(pair): {"slews": s, "loads": l}
                                        for pair, (s, l) in grids[cell].items()} for cell in grid.cells}
    return reports, index


def blocks(by_temperature: dict[float, list[float]]) -> list[tuple[list[float], list[float]]]:
    """Temperatures that share their set of supplies, each group with that set, coldest first."""
    groups: dict[tuple[float, ...], list[float]] = {}
    for temperature, voltages in sorted(by_temperature.items()):
        groups.setdefault(tuple(sorted(voltages)), []).append(temperature)
    return sorted(((temperatures, list(voltages)) for voltages, temperatures in groups.items()),
                  key=lambda block: (block[0][0], block[1][0]))


def _check_hash(task: characterise.Task, points) -> str:
    digest = hashlib.sha256(characterise.inputs_hash(task, characterise.subckt_text(task.cell)).encode())
    digest.update(json.dumps(points).encode())
    return digest.hexdigest()


def _check_path(grid: GridSet, build: Path, condition: Condition, cell: str) -> Path:
    return folder(grid, build) / "checks" / condition.name / f"{characterise.short(cell)}.json"


def run_checks(task: characterise.Task) -> dict:
    """The direct runs at the reference points, at every condition of the task, cached per condition."""
    points = reference_points(task)
    values, transients, seconds = characterise.session(task, points, task.folder)
    for condition in task.conditions:
        single = dataclasses.replace(task, temperatures=(condition.temperature,), supplies=(condition.voltage,))
        rows = []
        for index, slew, load in points:
            raw = values[(condition, index, characterise._key(slew), characterise._key(load))]
            rows.append({"index": index, "slew": slew, "load": load, "values": raw})
        path = task.results / condition.name / f"{characterise.short(task.cell)}.json"
        characterise._write_atomic(path, {"hash": _check_hash(single, points), "condition": condition.name,
                                          "cell": task.cell, "points": rows})
    return {"task": task.name, "skipped": False, "transients": transients, "seconds": seconds, "sessions": 1}


def _read_check(path: Path, digest: str, task: characterise.Task, condition: Condition, header) -> dict | None:
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if data.get("hash") != digest:
        return None
    direct = {}
    for row in data["points"]:
        direct[(row["index"], row["slew"], row["load"])] = characterise.measure(
            row["values"], task.edges[row["index"]], row["slew"], condition, header)
    return direct


LOCK_POLL = 5.0         # seconds between looks at a task that another pool holds


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def shared(function, task) -> dict:
    """Runs a task under a lock beside its run folder, so that two pools sharing a run never
    run one task in one folder at once. A pool that meets a live lock waits for it, and the
    task is then skipped by its result tables; a lock whose process has died is taken over.
    """
    lock = task.folder.with_name(task.folder.name + ".lock")
    lock.parent.mkdir(parents=True, exist_ok=True)
    mine = lock.with_name(f"{lock.name}.{os.getpid()}")
    mine.write_text(str(os.getpid()))
    try:
        while True:
            try:
                os.link(mine, lock)
                break
            except FileExistsError:
                try:
                    holder = int(lock.read_text())
                except (OSError, ValueError):
                    holder = 0
                if holder and _alive(holder):
                    time.sleep(LOCK_POLL)
                    continue
                lock.unlink(missing_ok=True)
        try:
            return function(task)
        finally:
            lock.unlink(missing_ok=True)
    finally:
        mine.unlink(missing_ok=True)


def _pool(tasks: list, function, jobs: int | None) -> list[dict]:
    if not tasks:
        return []
    reports = []
    with ProcessPoolExecutor(max_workers=min(jobs or flow.workers(), len(tasks))) as pool:
        futures = {pool.submit(function, task): task for task in tasks}
        for future in as_completed(futures):
            report = future.result()
            reports.append(report)
            state = "reused" if report["skipped"] else \
                f"{report['transients']} transients, {report['seconds']:.1f} s"
            print(f"task {report['task']} done: {state} ({len(reports)} of {len(tasks)})", flush=True)
    return reports


def _tables(grid: GridSet, build: Path, cell: str, temperatures, supplies) -> dict:
    tables = {}
    for t in temperatures:
        for v in supplies:
            path = flow.table_path(folder(grid, build), Condition(grid.process, t, v), cell)
            table = liberty.read_table(path)
            if not isinstance(table, dict) or not table.get("states"):
                raise GridError(f"{path}: result table without states")
            tables[(t, v)] = table
    return tables


def check_midpoints(grid: GridSet, temperatures, supplies, build: Path, jobs: int | None, samples: dict,
                    header, bound) -> tuple[list[Midpoint], dict, dict, list[dict]]:
    """Direct runs at every midpoint of the given axes, each error against the grid's tables.

    Returns the midpoints, the rows of each (cell, midpoint), each midpoint's worst ratio
    over the cells, and the reports of the sessions run. A check already on disk with the
    same inputs is not run again.
    """
    checked: dict[tuple[str, Condition], list[dict]] = {}
    # direct runs missing from disk
    points = midpoints(grid.process, temperatures, supplies)
    wanted = sorted({p.condition for p in points})
    check_tasks = []
    for cell in grid.cells:
        sample = samples[cell]
        missing = []
        for condition in wanted:
            single = dataclasses.replace(sample, temperatures=(condition.temperature,),
                                         supplies=(condition.voltage,))
            path = _check_path(grid, build, condition, cell)
            if _read_check(path, _check_hash(single, reference_points(sample)), sample, condition, header) is None:
                missing.append(condition)
        if not missing:
            continue
        by_temperature: dict[float, list[float]] = {}
        for condition in missing:
            by_temperature.setdefault(condition.temperature, []).append(condition.voltage)
        if grid.whole:
            # every missing temperature by every missing supply; the grid conditions among them are spare
            groups = [(sorted(by_temperature), sorted({c.voltage for c in missing}))]
        else:
            groups = [([t], sorted(v)) for t, v in sorted(by_temperature.items())]
        for temperatures_of, voltages in groups:
            label = "check_" + "_".join(Condition(grid.process, t, v).name
                                        for t in temperatures_of for v in voltages)
            if len(label) > 120:
                label = (f"check_{Condition(grid.process, temperatures_of[0], voltages[0]).name}_to_"
                         f"{Condition(grid.process, temperatures_of[-1], voltages[-1]).name}")
            task = characterise.plan(cell, grid.process, temperatures_of, voltages, grid.grid_corner,
                                     folder(grid, build), label=label)
            task.results = folder(grid, build) / "checks"
            check_tasks.append(task)
    reports = _pool(check_tasks, functools.partial(shared, run_checks), jobs)

    ratios: dict[Midpoint, float] = {}
    for cell in grid.cells:
        sample = samples[cell]
        tables = _tables(grid, build, cell, temperatures, supplies)
        missed = [table["condition"] for table in tables.values() if not liberty.complete(table)]
        for point in points:
            single = dataclasses.replace(sample, temperatures=(point.condition.temperature,),
                                         supplies=(point.condition.voltage,))
            direct = _read_check(_check_path(grid, build, point.condition, cell),
                                 _check_hash(single, reference_points(sample)), sample, point.condition, header)
            if direct is None:
                raise GridError(f"no direct run of {characterise.short(cell)} at {point.condition.name}")
            try:
                # the spline reads every grid condition, so a miss at any of them leaves the cell out
                if missed:
                    raise surface.SurfaceError(f"misses at grid conditions {', '.join(missed)}")
                rows = midpoint_errors(sample, point, direct, tables, temperatures, supplies, header, bound)
            except surface.SurfaceError as error:
                rows = [{"edge": None, "why": str(error), "ratio": None}]
            checked[(cell, point.condition)] = rows
            # a point with a miss in its cell's tables gets no ratio, because no split mends a miss;
            # it stays listed, and the cell is left out of the Liberty written off the grid
            known = [r["ratio"] for r in rows if r["ratio"] is not None]
            if known:
                ratios[point] = max(ratios.get(point, 0.0), max(known))

    return points, checked, ratios, reports


def midpoint_rows(grid: GridSet, points: list[Midpoint], checked: dict) -> list[dict]:
    """One row a cell and midpoint with its worst error, or no ratio and the reason when a row missed."""
    rows = []
    for point in points:
        for cell in grid.cells:
            found = checked[(cell, point.condition)]
            known = [r for r in found if r["ratio"] is not None]
            worst = max(known, key=lambda r: r["ratio"], default=None)
            why = next((r["why"] for r in found if r["ratio"] is None), None)
            if worst is None and why is None:
                why = "no reference point was checked"
            rows.append({"cell": cell, "kind": point.kind, "interval": list(point.interval),
                         "condition": point.condition.name,
                         "ratio": worst["ratio"] if worst is not None and why is None else None,
                         "worst": worst, "why": why})
    return rows


def build_grid(grid: GridSet, build: Path = Path("build"), jobs: int | None = None, refine: bool = True) -> dict:
    """Characterises and refines the grid, and returns its state (axes, checks, misses, counts).

    Without refine the base grid is checked and nothing is split, so a midpoint over half
    the bound stays listed in the state, which says so.
    """
    targets = off_grid(grid)
    temperatures, supplies = list(grid.temperatures), list(grid.supplies)
    base = len(temperatures) * len(supplies)
    header = kitlib.read_header(grid.grid_corner)
    bound = characterise.limits(ROOT)
    done: set[Condition] = set()
    checked: dict[tuple[str, Condition], list[dict]] = {}
    reports: list[dict] = []
    rounds = []
    started = time.monotonic()
    samples = {cell: characterise.plan(cell, grid.process, [grid.temperatures[0]], [grid.supplies[0]],
                                       grid.grid_corner, folder(grid, build), label="sample")
               for cell in grid.cells}
    while True:
        conditions = [Condition(grid.process, t, v) for t in temperatures for v in supplies]
        new = [c for c in conditions if c not in done]
        print(f"grid {grid.name}: {len(temperatures)} temperatures by {len(supplies)} supplies, "
              f"{len(new)} conditions to characterise", flush=True)
        spent, index = characterise_grid(grid, temperatures, supplies, build, jobs)
        reports += spent
        done.update(new)

        points, found, ratios, spent = check_midpoints(grid, temperatures, supplies, build, jobs, samples,
                                                       header, bound)
        checked.update(found)
        reports += spent

        worst_rows = sorted(((row["ratio"], cell, condition, row) for (cell, condition), rows in checked.items()
                             if condition in {p.condition for p in points}
                             for row in rows if row["ratio"] is not None), key=lambda item: -item[0])[:3]
        for ratio, cell, condition, row in worst_rows:
            print(f"grid {grid.name}: midpoint {condition.name} {characterise.short(cell)} {row['edge']} "
                  f"{row['quantity']} at {row['slew']:g} ns, {row['load'] * 1e3:g} fF: table "
                  f"{row['table'] * 1e3:.2f} ps, direct run {row['simulated'] * 1e3:.2f} ps, {ratio:.3f} of the bound",
                  flush=True)

        added = len(temperatures) * len(supplies) - base
        new_t, new_v = choose_splits(temperatures, supplies, ratios, added, grid.added_limit) if refine else ([], [])
        if not ratios:
            raise GridError(f"grid {grid.name}: no midpoint of {len(temperatures)} temperatures by "
                            f"{len(supplies)} supplies could be checked")
        worst = max(ratios.values())
        rounds.append({"temperatures": list(temperatures), "supplies": list(supplies),
                       "worst_ratio": worst, "added_temperatures": new_t, "added_supplies": new_v})
        print(f"grid {grid.name}: worst midpoint {worst:.3f} of the bound; adding temperatures "
              f"{', '.join(f'{t:g}' for t in new_t) or 'none'} and supplies "
              f"{', '.join(f'{v:g}' for v in new_v) or 'none'}", flush=True)
        if not new_t and not new_v:
            break
        temperatures = sorted(temperatures + new_t)
        supplies = sorted(supplies + new_v)
        check_off_grid(temperatures, supplies, targets)

    conditions = [Condition(grid.process, t, v) for t in temperatures for v in supplies]
    base_conditions = {Condition(grid.process, t, v) for t in grid.temperatures for v in grid.supplies}
    intervals = midpoint_rows(grid, midpoints(grid.process, temperatures, supplies), checked)
    state = {
        "grid": grid.name, "process": grid.process, "grid_corner": grid.grid_corner,
        "cells": list(grid.cells), "temperatures": temperatures, "supplies": supplies,
        "conditions": [c.name for c in conditions],
        "added": [c.name for c in conditions if c not in base_conditions],
        "off_grid": [c.name for c in targets], "rounds": rounds, "midpoints": intervals, "refined": refine,
        "transients": sum(r["transients"] for r in reports),
        "seconds": round(sum(r["seconds"] for r in reports), 1),
        "sessions": sum(r["sessions"] for r in reports),
        "wall": round(time.monotonic() - started, 1),
        "tasks": [{key: report[key] for key in ("task", "skipped", "transients", "seconds", "sessions")}
                  for report in reports],
        "bound": list(bound), "split_at": SPLIT_AT, "added_limit": grid.added_limit, "index": index,
        "surface": surface.METHOD,
    }
    characterise._write_atomic(folder(grid, build) / "grid.json", state)
    return state


def read_state(grid: GridSet, build: Path = Path("build")) -> dict:
    path = folder(grid, build) / "grid.json"
    if not path.is_file():
        raise GridError(f"{path} is missing; build the {grid.name} grid first")
    try:
        state = json.loads(path.read_text())
    except ValueError as error:
        raise GridError(f"{path}: {error}") from None
    for key in ("temperatures", "supplies", "cells", "midpoints", "process"):
        if key not in state:
            raise GridError(f"{path} lacks {key}")
    return state


def surface_misses(state: dict, cell: str, condition: Condition) -> list[dict]:
    """Midpoints of the grid cell around a condition whose error is over the whole bound."""
    i, _ = surface.bracket(state["temperatures"], condition.temperature, "temperature")
    j, _ = surface.bracket(state["supplies"], condition.voltage, "supply")
    found = []
    for row in state["midpoints"]:
        if row["cell"] != cell:
            continue
        a, b = row["interval"]
        point = parse(row["condition"])
        # an interval's midpoint bears on the grid cell only along the cell's own edges
        along_t = state["supplies"][j] <= point.voltage <= state["supplies"][j + 1]
        along_v = state["temperatures"][i] <= point.temperature <= state["temperatures"][i + 1]
        inside = (row["kind"] == "centre" and (a, b) == (i, j)) or \
                 (row["kind"] == "temperature" and a == i and along_t) or \
                 (row["kind"] == "supply" and b == j and along_v)
        if inside and (row["ratio"] is None or row["ratio"] > 1):
            found.append(row)
    return found


def write(grid: GridSet, conditions: list[Condition], build: Path = Path("build"),
          models: bool = False) -> dict[str, list[dict]]:
    """Liberty at grid conditions from their tables and at any other condition from the surface.

    A cell with a miss at a grid condition, or whose grid cell misses the whole bound at
    a midpoint, is left out of that library and listed. With models, the set's Verilog is
    written too from the off-grid libraries given: a path's delay lies in every one's table
    range, or is min:typ:max across them where those ranges share no value.
    """
    state = read_state(grid, build)
    temperatures, supplies = state["temperatures"], state["supplies"]
    recognised = {cell: recognise(read_cell(cell)) for cell in state["cells"]}
    areas = {cell: kitlib.read_area(cell) for cell in recognised}
    header = kitlib.read_header(state["grid_corner"])
    left: dict[str, list[dict]] = {}
    ranges: dict[tuple, list[tuple[float, float]]] = {}
    # signoff reads the Verilog with the Liberty of the off-grid conditions only, and the
    # whole grid's delays (1.20 V at -40 C against 1.95 V at 150 C) need not overlap
    signed = set(off_grid(grid)) if models else set()
    for condition in conditions:
        if condition.process != state["process"]:
            raise GridError(f"{condition.name} is not at the grid's process {state['process']}")
        surface.bracket(temperatures, condition.temperature, "temperature")
        surface.bracket(supplies, condition.voltage, "supply")
        on_grid = condition.temperature in temperatures and condition.voltage in supplies
        tables, misses = [], []
        for cell in recognised:
            if on_grid:
                table = flow.read_table(folder(grid, build), condition, cell)
                if not liberty.complete(table):
                    misses += [{"cell": cell, **miss} for miss in table["misses"]]
                    continue
            else:
                over = surface_misses(state, cell, condition)
                if over:
                    misses += [{"cell": cell, "why": f"grid midpoint {row['condition']} off by "
                                f"{row['ratio'] if row['ratio'] is None else round(row['ratio'], 3)} of the bound"
                                + (f" ({row['why']})" if row["why"] else "")} for row in over]
                    continue
                try:
                    table = surface.table_at(_tables(grid, build, cell, temperatures, supplies),
                                             temperatures, supplies, condition)
                except surface.SurfaceError as error:
                    misses.append({"cell": cell, "why": str(error)})
                    continue
            tables.append(table)
            if condition in signed:
                for key, low_high in verilog.delay_ranges(table).items():
                    ranges.setdefault((cell, *key), []).append(low_high)
        path = library_path(grid, condition, build)
        path.parent.mkdir(parents=True, exist_ok=True)
        generator = f"make {'grid' if grid.name == 'ci' else 'itd'}, python3 -m tundra_arcs.analysis.grid {grid.name}"
        path.write_text(liberty.library(condition, tables, header, recognised, areas, generator))
        (path.parent / "misses.json").write_text(json.dumps(misses, indent=1) + "\n")
        left[condition.name] = misses
        print(f"write {path}: {len(tables)} cells, {len(misses)} left out", flush=True)
        for miss in misses:
            print(f"  left out {miss['cell']}: {miss.get('why')} {miss.get('arc', '')} {miss.get('edge', '')}")
    if models:
        for cell, model in recognised.items():
            # a condition whose own tables leave a path no delay of zero or more gives the
            # model its function only
            try:
                verilog.module(model, ranges)
                chosen = ranges
            except verilog.VerilogError as error:
                print(f"verilog {characterise.short(cell)}: {error}, so it is written without specify delays")
                chosen = None
            verilog.write([model], folder(grid, build) / "verilog", chosen)
    return left


def check_part(grid: GridSet, temperatures: list[float], build: Path, jobs: int | None) -> int:
    """The first refinement round's checks on a finished band of the base grid, while the rest still runs."""
    unknown = [t for t in temperatures if t not in grid.temperatures]
    if unknown or len(temperatures) < 2:
        raise GridError(f"check temperatures {temperatures} must be two or more of the {grid.name} grid's")
    supplies = list(grid.supplies)
    samples = {cell: characterise.plan(cell, grid.process, [grid.temperatures[0]], [grid.supplies[0]],
                                       grid.grid_corner, folder(grid, build), label="sample")
               for cell in grid.cells}
    header = kitlib.read_header(grid.grid_corner)
    points, checked, _, reports = check_midpoints(grid, temperatures, supplies, build, jobs, samples, header,
                                                  characterise.limits(ROOT))
    rows = midpoint_rows(grid, points, checked)
    characterise._write_atomic(folder(grid, build) / "partial_midpoints.json", {
        "temperatures": temperatures, "supplies": supplies, "split_at": SPLIT_AT, "midpoints": rows,
        "transients": sum(r["transients"] for r in reports), "sessions": sum(r["sessions"] for r in reports),
        "seconds": round(sum(r["seconds"] for r in reports), 1)})
    for row in sorted(rows, key=lambda r: (r["ratio"] is not None, -(r["ratio"] or 0.0))):
        if row["ratio"] is None or row["ratio"] > SPLIT_AT:
            worst = row["worst"]
            where = "" if worst is None else (f" ({worst['edge']} {worst['quantity']} at {worst['slew']:g} ns, "
                                              f"{worst['load'] * 1e3:g} fF)")
            value = f"{row['why']}" if row["ratio"] is None else f"{row['ratio']:.3f} of the bound"
            print(f"grid {grid.name}: {row['kind']} midpoint {row['condition']} {characterise.short(row['cell'])}: "
                  f"{value}{where}")
    over = sum(1 for r in rows if r["ratio"] is None or r["ratio"] > SPLIT_AT)
    print(f"grid {grid.name}: {over} of {len(rows)} midpoint checks between {temperatures[0]:g} and "
          f"{temperatures[-1]:g} C over {SPLIT_AT} of the bound or without a value")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tundra_arcs.analysis.grid",
                                     description="build an ITD grid set, refine it and write its Liberty")
    parser.add_argument("set", choices=sorted(SETS))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--base", action="store_true",
                        help="only characterise the base grid on its one index and write its result tables, "
                             "with no midpoint checks, refinement or Liberty")
    parser.add_argument("--no-refine", action="store_true",
                        help="check the grid's midpoints and write Liberty without splitting any interval")
    parser.add_argument("--check-temperatures", type=float, nargs="+", default=None,
                        help="check the midpoints of the base grid between these temperatures, at every supply, "
                             "once they are characterised; prints each midpoint's error, writes "
                             "partial_midpoints.json and refines nothing")
    args = parser.parse_args(argv)
    grid = SETS[args.set]
    if args.check_temperatures:
        try:
            return check_part(grid, sorted(args.check_temperatures), args.build, args.jobs)
        except (GridError, surface.SurfaceError, characterise.CharacteriseError, liberty.LibertyError) as error:
            print(f"grid: {error}", file=sys.stderr)
            return 1
    if args.base:
        try:
            reports, _ = characterise_grid(grid, list(grid.temperatures), list(grid.supplies), args.build, args.jobs)
        except (GridError, characterise.CharacteriseError) as error:
            print(f"grid: {error}", file=sys.stderr)
            return 1
        print(f"grid {grid.name}: base grid on one index, {sum(r['transients'] for r in reports)} transients in "
              f"{len(reports)} sessions, {sum(r['seconds'] for r in reports):.1f} s in sessions")
        return 0
    try:
        state = build_grid(grid, args.build, args.jobs, refine=not args.no_refine)
        conditions = [parse(name) for name in state["conditions"]] + off_grid(grid)
        left = write(grid, conditions, args.build, models=True)
    except (GridError, surface.SurfaceError, characterise.CharacteriseError, liberty.LibertyError) as error:
        print(f"grid: {error}", file=sys.stderr)
        return 1
    print(f"grid {grid.name}: {len(state['conditions'])} conditions ({len(state['added'])} added: "
          f"{', '.join(state['added']) or 'none'}), {state['transients']} transients in {state['sessions']} "
          f"sessions, {state['seconds']:.1f} s in sessions, {state['wall']:.1f} s wall")
    over = [row for row in state["midpoints"] if row["ratio"] is None or row["ratio"] > SPLIT_AT]
    for row in over:
        error = "no value" if row["ratio"] is None else f"{row['ratio']:.3f} of the bound"
        print(f"grid miss {characterise.short(row['cell'])} {row['kind']} midpoint {row['condition']}: {error}")
    print(f"grid {grid.name}: {len(over)} midpoints still over {SPLIT_AT} of the bound, "
          f"{sum(len(v) for v in left.values())} cells left out of written libraries")
    return 0


if __name__ == "__main__":
    sys.exit(main())
