"""The main job: characterise the built cells at the chosen conditions and write Liberty."""

from __future__ import annotations

import dataclasses
import functools
import hashlib
import json
import os
import re
import subprocess
import sys
import time
from datetime import datetime, timezone
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import characterise, kitlib, liberty, verilog
from .conditions import Condition, parse
from .netlist import like, netlist_folder, own_cells, read_cell
from .recognise import recognise

# inv_1 and nand2_1 are beyond the six cells of the plan; abc needs an inverter and a
# two-input gate in a library before it maps anything with it
CELLS = ("sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__mux2i_1",
         "sky130_fd_sc_hd__o2bb2ai_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__ebufn_2",
         "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
CI_CONDITIONS = ("tt_025C_1v80", "ff_n40C_1v95")

# fa_1 costs about half of the sample's ngspice time, so CI characterises it at the
# typical condition only and signs the cold condition off without it (signoff/tundra-ff.toml)
CI_SAMPLE = {
    "tt_025C_1v80": CELLS,
    "ff_n40C_1v95": tuple(cell for cell in CELLS if cell != "sky130_fd_sc_hd__fa_1"),
}


# Builds other than the kit's cells on the kit's netlists, each with the words its Liberty
# header uses for where the netlists came from. A variant's name is in every path under its
# build folder and in its library names, so no two builds write the same file. Any other
# plain name serves a build of cells read from files of their own.
VARIANTS = {
    "kit_c": "signoff's extracted netlists of the kit's cells (parasitics c)",
    "lvt": "the lvt flavour's cell netlists (nfet_01v8_lvt, and pfet_01v8_lvt at 0.35 um)",
    "svt": "the svt flavour's cell netlists (nfet_01v8 and pfet_01v8)",
}
OWN_NETLISTS = "cell netlists read from files of their own"
FOLDER_NETLISTS = "cell netlists read from a folder in place of the kit's SPICE"


class MissesError(ValueError):
    pass


ROOT = Path(__file__).resolve().parents[2]
RUNS = "runs.jsonl"


def revision(root: Path | None = None) -> str | None:
    """The tree's commit, with +dirty for changed tracked files, or None outside a git tree.

    A faulted copy that signoff builds may have no git history, and its build must still
    end, so a missing commit is recorded as null rather than raised.
    """
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root or ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root or ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    return commit + ("+dirty" if dirty else "")


def record_run(build: Path, started: datetime, wall: float, reports: list[dict], command: str | None = None) -> dict:
    """Appends what one invocation ran and reused to build/runs.jsonl, which says which
    commit and command made each result table across sessions."""
    record = {
        "commit": revision(),
        "command": command or " ".join(["tundra-arcs", *sys.argv[1:]]),
        "started": started.isoformat(timespec="seconds"),
        "wall_s": round(wall, 1),
        "tasks": [{"task": r["task"], "made": not r["skipped"], "transients": r["transients"],
                   "seconds": round(r["seconds"], 1)} for r in reports],
    }
    build.mkdir(parents=True, exist_ok=True)
    with open(build / RUNS, "a") as log:
        log.write(json.dumps(record) + "\n")
    return record


def check_variant(variant: str) -> None:
    if variant and not re.fullmatch(r"[a-z][a-z0-9_]*", variant):
        raise MissesError(f"variant {variant!r} is not a plain lower-case name")


def library_name(condition: str, variant: str = "") -> str:
    check_variant(variant)
    return f"tundra_{variant}_{condition}" if variant else f"tundra_{condition}"


def library_path(build: Path, condition: str, variant: str = "") -> Path:
    return build / "lib" / condition / f"{library_name(condition, variant)}.lib"


@functools.cache
def _digest(cell: str, netlists: Path | None, own: Path | None) -> str:
    return hashlib.sha256(characterise.subckt_text(cell).encode()).hexdigest()[:12]


def cell_key(cell: str) -> str:
    """The full cell name and a digest of the .subckt block it is read from."""
    name = characterise.full(cell)
    own = own_cells().get(name)
    return f"{name}.{_digest(name, netlist_folder(), own and own.path.resolve())}"


def table_path(build: Path, condition: Condition, cell: str) -> Path:
    """A result table, filed by the cell's key and then by condition, so a table made on one
    netlist is never read for a cell of the same name on another."""
    return characterise.result_path(build / "results" / cell_key(cell), condition, characterise.full(cell))


def read_table(build: Path, condition: Condition, cell: str) -> dict:
    return liberty.read_table(table_path(build, condition, cell))


def workers() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def _run(task: characterise.Task) -> dict:
    return characterise.run_task(task)


def by_condition(cells, conditions) -> dict[str, tuple[str, ...]]:
    """Cells by condition name. cells is one list for every condition, or a mapping of
    condition names to lists, as CI_SAMPLE is."""
    names = [c.name if isinstance(c, Condition) else c for c in conditions]
    if isinstance(cells, dict):
        unknown = sorted(set(names) - set(cells))
        if unknown:
            raise MissesError(f"no cells chosen for {', '.join(unknown)}")
        return {name: tuple(cells[name]) for name in names}
    return {name: tuple(cells) for name in names}


def cost(task: characterise.Task) -> int:
    """A guess of a task's ngspice time, so that the pool starts the longest first."""
    return len(task.edges) * len(read_cell(task.cell).devices) * len(task.conditions)


def plan_tasks(cells, conditions: list[Condition], build: Path) -> list[characterise.Task]:
    """One task a cell and condition, each filing its tables under its cell's key."""
    chosen = []
    for name, names in by_condition(cells, conditions).items():
        for task in characterise.tasks_for(names, [parse(name)], build):
            chosen.append(dataclasses.replace(task, results=build / "results" / cell_key(task.cell)))
    return characterise.like_index(chosen, build)


def index_lines(task: characterise.Task) -> list[str]:
    """What a three-state index read with --like was built from, a line an output."""
    lines = []
    for pin, index in task.index.items():
        states = "; ".join(f"{name} " + ", ".join(f"{state} {value * 1e3:.2f}" for state, value in by_state.items())
                           for name, by_state in index["own_states_pf"].items())
        slews, loads = next(grid for pair, grid in task.grids.items() if pair[1] == pin)
        lines.append(f"index {task.name} {pin}: own driver-off capacitance {index['own_pf'] * 1e3:.2f} fF, "
                     f"{index['like']} {index['kit_pf'] * 1e3:.2f} fF (largest of {', '.join(index['conditions'])}), "
                     f"first loads {', '.join(f'{load * 1e3:.3f}' for load in loads[:2])} fF; "
                     f"by releasing state (fF): {states}")
    return lines


def characterise_all(cells, conditions: list[Condition], build: Path, jobs: int | None = None) -> list[dict]:
    """Runs every task in a process pool, longest first, and prints a line as each one ends."""
    tasks = sorted(plan_tasks(cells, conditions, build), key=cost, reverse=True)
    for task in tasks:
        for line in index_lines(task):
            print(line, flush=True)
    jobs = min(jobs or workers(), len(tasks))
    reports: dict[int, dict] = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_run, task): number for number, task in enumerate(tasks)}
        for future in as_completed(futures):
            report = future.result()
            reports[futures[future]] = report
            state = "reused" if report["skipped"] else \
                f"{report['transients']} transients, {report['seconds']:.1f} s"
            print(f"task {report['task']} done: {state} ({len(reports)} of {len(tasks)})", flush=True)
    return [reports[number] for number in range(len(tasks))]


def write_libraries(cells, conditions: list[Condition], build: Path, variant: str = "") -> dict[str, list[dict]]:
    """Writes each condition's library from the complete tables and returns the misses by condition."""
    check_variant(variant)
    chosen = by_condition(cells, conditions)
    every = dict.fromkeys(characterise.full(c) for names in chosen.values() for c in names)
    recognised = {name: recognise(read_cell(name)) for name in every}
    areas = {name: kitlib.read_area(like(name)) for name in recognised}
    likes = {name: like(name) for name in recognised if name in own_cells()}
    misses: dict[str, list[dict]] = {}
    ranges: dict[tuple, list[tuple[float, float]]] = {}
    for name, names in chosen.items():
        condition = parse(name)
        tables = []
        left_out = []
        for cell in map(characterise.full, names):
            table = read_table(build, condition, cell)
            if liberty.complete(table):
                tables.append(table)
                for key, low_high in verilog.delay_ranges(table).items():
                    ranges.setdefault((cell, *key), []).append(low_high)
            else:
                left_out += [{"cell": cell, **miss} for miss in table["misses"]]
        misses[condition.name] = left_out
        path = library_path(build, condition.name, variant)
        path.parent.mkdir(parents=True, exist_ok=True)
        header = kitlib.read_header(condition.name)
        source = {"netlists": VARIANTS.get(variant) or (OWN_NETLISTS if likes else FOLDER_NETLISTS)} if variant else {}
        path.write_text(liberty.library(condition, tables, header, recognised, areas,
                                        name=library_name(condition.name, variant), likes=likes, **source))
        (path.parent / "misses.json").write_text(json.dumps(left_out, indent=1) + "\n")
    verilog.write(recognised.values(), build / "verilog", ranges)
    return misses


def run(cells=CI_SAMPLE, conditions=CI_CONDITIONS, build: Path = Path("build"), jobs: int | None = None,
        rerun: tuple[list, list] | None = None, variant: str = "") -> int:
    """Characterises and writes. With rerun (cells, conditions), only those are characterised
    and the other result tables are taken as they are, as a faulted copy's build does."""
    check_variant(variant)
    parsed = [parse(c) if isinstance(c, str) else c for c in conditions]
    chosen = by_condition(cells, parsed)
    begun = datetime.now(timezone.utc)
    started = time.monotonic()
    if rerun:
        reports = characterise_all(rerun[0], [parse(c) for c in rerun[1]], build, jobs)
    else:
        reports = characterise_all(chosen, parsed, build, jobs)
    wall = time.monotonic() - started
    record_run(build, begun, wall, reports)
    transients = sum(r["transients"] for r in reports)
    cpu = sum(r["seconds"] for r in reports)
    for report in reports:
        state = "reused" if report["skipped"] else \
            f"{report['transients']} transients in {report['sessions']} sessions, {report['seconds']:.1f} s, " \
            f"{report['seconds'] / report['transients']:.4f} s a transient"
        print(f"characterise {report['task']}: {state}")
    if cpu > 0:
        print(f"characterise: {transients} transients, {cpu:.1f} s in sessions, {wall:.1f} s wall, "
              f"{transients / cpu:.2f} transients per second per core")

    for condition in parsed:
        for cell in chosen[condition.name]:
            table = read_table(build, condition, cell)
            for arc, points in table.get("added_points", {}).items():
                if points["slews"] or points["loads"]:
                    slews = ", ".join(f"{s:.4g}" for s in points["slews"]) or "none"
                    loads = ", ".join(f"{l * 1e3:.4g}" for l in points["loads"]) or "none"
                    name = characterise.run_name(characterise.full(cell))
                    print(f"grid {condition.name} {name} {arc}: added slews {slews} ns, "
                          f"loads {loads} fF")

    misses = write_libraries(cells, parsed, build, variant)
    for condition, rows in misses.items():
        print(f"write {library_path(build, condition, variant)}: {len(rows)} missed points")
        for row in rows:
            print(f"  miss {row['cell']} {described(row)}")
    return 0


def measured(miss: dict) -> str:
    """What a miss measured: a disable's driver current, any other edge's swing and direction.
    A grid-cell centre that stayed off the table has its figure in its reason and nothing here."""
    if miss.get("current_ua") is not None:
        return f"driver {miss['current_ua']} uA before the edge, {miss['end_current_ua']} uA at the end"
    if miss.get("swing_v") is None:
        return ""
    return f"swing {miss['swing_v']} V {miss['direction']}"


def described(miss: dict) -> str:
    """A miss in one line: its point, its reason and what it measured."""
    text = (f"{miss['arc']} {miss['edge']} at slew {miss['slew']:.4g} ns, load {miss['load'] * 1e3:.4g} fF: "
            f"{miss['why']}")
    return ", ".join(part for part in (text, measured(miss)) if part)


def check_misses(conditions, build: Path = Path("build")) -> int:
    """The sensitisation check: prints every missed point of the written conditions.

    Returns the number of misses. A condition without its misses.json, or with one
    that does not read as a list of misses, fails, because it was never written.
    """
    count = 0
    for name in conditions:
        path = build / "lib" / name / "misses.json"
        if not path.is_file():
            raise MissesError(f"{path} is missing; write the library first")
        try:
            rows = json.loads(path.read_text())
        except ValueError as error:
            raise MissesError(f"{path}: {error}") from None
        if not isinstance(rows, list):
            raise MissesError(f"{path} does not hold a list of misses")
        for row in rows:
            print(f"{name}: {row['cell']} {described(row)}")
            count += 1
    print(f"sensitisation: {count} missed points in {len(conditions)} conditions")
    return count
