"""Delays of a few arcs against process section and supply at one ss corner.

Each swept edge runs at the centre point of its kit grid, under every process section at
the corner's temperature and supply, and under the corner's own section over supplies
around its own. The corner's own point lies in both sweeps, and their two sessions must
agree on it.
"""

from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import characterise, flow, kitlib, netlist, ngspice
from . import ztc
from ..conditions import ConditionError, parse

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
SUPPLY_STEP = 0.05
SUPPLY_STEPS = 4            # each side of the corner's supply
AGREE_PCT = 0.5
AGREE_PS = 0.2


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Swept:
    cell: str
    related_pin: str
    pin: str
    when: str
    input_edge: str

    @property
    def name(self) -> str:
        return f"{characterise.short(self.cell)} {self.related_pin}->{self.pin} {self.input_edge} " \
               f"when {self.when or '1'}"


EDGES = (
    Swept("sky130_fd_sc_hd__inv_1", "A", "Y", "", "rise"),
    Swept("sky130_fd_sc_hd__inv_1", "A", "Y", "", "fall"),
    Swept("sky130_fd_sc_hd__nand2_1", "A", "Y", "B", "rise"),
    Swept("sky130_fd_sc_hd__nand2_1", "A", "Y", "B", "fall"),
    Swept("sky130_fd_sc_hd__clkbuf_8", "A", "X", "", "rise"),
    Swept("sky130_fd_sc_hd__clkbuf_8", "A", "X", "", "fall"),
)


@dataclass(frozen=True)
class Job:
    """One session: a cell's swept edges under one section at one or more supplies."""
    sweep: str                      # "process" or "supply"
    edges: tuple[Swept, ...]
    section: str
    temperature: float
    supplies: tuple[float, ...]
    corner: str
    build: Path
    netlists: Path | None = None

    @property
    def cell(self) -> str:
        return self.edges[0].cell

    @property
    def name(self) -> str:
        return f"{characterise.short(self.cell)} {self.sweep} sweep under {self.section}"


# pure parts

def supplies(voltage: float) -> list[float]:
    """The supply sweep around the corner's supply, the corner's own value among them unchanged."""
    if not math.isfinite(voltage) or voltage - SUPPLY_STEPS * SUPPLY_STEP <= 0:
        raise SweepError(f"no supply sweep around {voltage} V")
    return [round(voltage + SUPPLY_STEP * k, 4) for k in range(-SUPPLY_STEPS, SUPPLY_STEPS + 1)]


def centre(values) -> float:
    values = list(values)
    if len(values) < 3 or len(values) % 2 == 0:
        raise SweepError(f"an index of {len(values)} points has no centre point")
    return values[len(values) // 2]


def pick(task: characterise.Task, swept: Swept) -> int:
    found = [index for index, edge in enumerate(task.edges)
             if (edge.state.related_pin, edge.state.pin, edge.state.when or "", edge.input_edge)
             == (swept.related_pin, swept.pin, swept.when, swept.input_edge)]
    if not found:
        raise SweepError(f"{swept.name}: no such edge in {task.cell}")
    if len(found) > 1:
        raise SweepError(f"{swept.name}: {len(found)} edges of {task.cell} match")
    return found[0]


def point(task: characterise.Task, index: int) -> tuple[float, float]:
    slews, loads = task.grids[task.edges[index].pair]
    return centre(slews), centre(loads)


def supply_for(sweep, target: float) -> float | None:
    """The supply at which the delay is the target, linear between the sweep points that bracket it.

    The sweep is [[volts, delay], ...] in any order. None when the target lies outside the
    swept delays. A sweep whose delay does not move one way over the whole range fails,
    because a target could then be met at more than one supply.
    """
    try:
        rows = sorted((float(volts), float(delay)) for volts, delay in sweep)
        target = float(target)
    except (TypeError, ValueError) as error:
        raise SweepError(f"not a supply sweep of [volts, delay] pairs: {error}") from None
    if len(rows) < 2:
        raise SweepError(f"a supply sweep needs two points, got {len(rows)}")
    if not math.isfinite(target) or not all(math.isfinite(v) and math.isfinite(d) for v, d in rows):
        raise SweepError("a supply sweep and its target must be finite numbers")
    if any(b[0] == a[0] for a, b in zip(rows, rows[1:])):
        raise SweepError("a supply appears twice in the sweep")
    steps = [b[1] - a[1] for a, b in zip(rows, rows[1:])]
    if not (all(s < 0 for s in steps) or all(s > 0 for s in steps)):
        raise SweepError("the delay is not monotone over the supply sweep")
    for (v0, d0), (v1, d1) in zip(rows, rows[1:]):
        if target == d0:
            return v0
        if target == d1:
            return v1
        if min(d0, d1) < target < max(d0, d1):
            return v0 + (v1 - v0) * (target - d0) / (d1 - d0)
    return None


def check_agreement(name: str, section_ps: float, supply_ps: float) -> None:
    allowed = max(AGREE_PCT / 100 * max(abs(section_ps), abs(supply_ps)), AGREE_PS)
    if not abs(section_ps - supply_ps) <= allowed:
        raise SweepError(f"{name}: the corner's own point gives {section_ps:.3f} ps in the section sweep "
                         f"and {supply_ps:.3f} ps in the supply sweep, more than {allowed:.3f} ps apart")


def delay_ps(raw: dict, edge: characterise.Edge, slew: float, condition, header, name: str) -> float:
    measured, miss = characterise.measure(raw, edge, slew, condition, header)
    if miss is not None:
        details = ", ".join(f"{key} {value}" for key, value in miss.items() if key != "why" and value is not None)
        raise SweepError(f"{name} under {condition.process} at {condition.voltage:g} V: {miss['why']}"
                         + (f" ({details})" if details else ""))
    return measured["delay"] * 1e3


# sessions

def use_netlists(folder: Path | None) -> None:
    if folder is None:
        return
    if not folder.is_dir():
        raise SweepError(f"no netlist folder {folder}")
    netlist.use_netlists(folder)


def plan(job: Job) -> characterise.Task:
    return characterise.plan(job.cell, job.section, [job.temperature], job.supplies, job.corner,
                             job.build / "sweep")


def run_job(job: Job) -> dict:
    """Runs one session and returns each swept edge's delay in ps by supply, or fails on a miss."""
    use_netlists(job.netlists)
    task = plan(job)
    header = kitlib.read_header(job.corner)
    points = [(index, *point(task, index)) for index in (pick(task, swept) for swept in job.edges)]
    values, transients, seconds = characterise.session(task, points, task.folder / job.sweep)

    edges = {}
    for swept, (index, slew, load) in zip(job.edges, points):
        edge = task.edges[index]
        delays = []
        count = 0
        for condition in task.conditions:
            raw = values[(condition, index, characterise._key(slew), characterise._key(load))]
            delays.append([condition.voltage, delay_ps(raw, edge, slew, condition, header, swept.name)])
            count += min(int(raw["tries"]), characterise.RETRIES) + 1
        edges[swept] = {"output_edge": edge.output_edge, "slew_ns": slew, "load_pf": load,
                        "delays": delays, "transients": count}
    return {"job": job, "edges": edges, "transients": transients, "seconds": seconds}


def jobs_for(corner: str, build: Path, netlists: Path | None, edges=EDGES) -> list[Job]:
    """A supply session and one session a section for every cell, the supply sessions first
    because they run nine conditions."""
    condition = parse(corner)
    cells = list(dict.fromkeys(swept.cell for swept in edges))
    jobs = []
    for cell in cells:
        mine = tuple(swept for swept in edges if swept.cell == cell)
        jobs.append(Job("supply", mine, condition.process, condition.temperature,
                        tuple(supplies(condition.voltage)), corner, build, netlists))
    for cell in cells:
        mine = tuple(swept for swept in edges if swept.cell == cell)
        jobs += [Job("process", mine, section, condition.temperature, (condition.voltage,), corner, build, netlists)
                 for section in SECTIONS]
    return jobs


def run_jobs(jobs: list[Job], workers: int) -> list[dict]:
    results: list[dict] = []
    if workers <= 1:
        for job in jobs:
            results.append(run_job(job))
            print(f"{job.name} done, {results[-1]['seconds']:.1f} s", flush=True)
        return results
    failures: list[str] = []
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = {pool.submit(run_job, job): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            try:
                results.append(future.result())
            except Exception as error:
                failures.append(f"{job.name}: {error}")
                continue
            print(f"{job.name} done, {results[-1]['seconds']:.1f} s", flush=True)
    if failures:
        raise SweepError(f"{len(failures)} of {len(jobs)} sessions failed: " + "; ".join(failures))
    return results


def assemble(results: list[dict], corner: str, edges=EDGES) -> list[dict]:
    """Each swept edge's record from the sessions' results, after the check on the corner's own point."""
    condition = parse(corner)
    records = []
    for swept in edges:
        mine = [(result["job"], result["edges"][swept]) for result in results if swept in result["edges"]]
        if not mine:
            raise SweepError(f"{swept.name}: no session ran it")
        first = mine[0][1]
        for job, found in mine:
            if (found["output_edge"], found["slew_ns"], found["load_pf"]) != \
                    (first["output_edge"], first["slew_ns"], first["load_pf"]):
                raise SweepError(f"{swept.name}: {job.name} ran another edge or point")

        sections = {job.section: found["delays"][0][1] for job, found in mine if job.sweep == "process"}
        absent = [section for section in SECTIONS if section not in sections]
        if absent:
            raise SweepError(f"{swept.name}: no delay under {', '.join(absent)}")
        swept_supplies = [found["delays"] for job, found in mine if job.sweep == "supply"]
        if len(swept_supplies) != 1:
            raise SweepError(f"{swept.name}: {len(swept_supplies)} supply sweeps, expected one")
        by_supply = dict((volts, delay) for volts, delay in swept_supplies[0])
        if condition.voltage not in by_supply:
            raise SweepError(f"{swept.name}: the supply sweep lacks the corner's {condition.voltage:g} V")
        check_agreement(swept.name, sections[condition.process], by_supply[condition.voltage])

        records.append({
            "cell": swept.cell, "related_pin": swept.related_pin, "pin": swept.pin, "when": swept.when,
            "input_edge": swept.input_edge, "output_edge": first["output_edge"],
            "slew_ns": first["slew_ns"], "load_pf": first["load_pf"],
            "sections": {section: round(sections[section], 4) for section in SECTIONS},
            "supplies": [[volts, round(delay, 4)] for volts, delay in sorted(by_supply.items())],
            "transients": sum(found["transients"] for _, found in mine),
            # shared with the cell's other swept edges, which ran in the same sessions
            "session_seconds": round(sum(result["seconds"] for result in results
                                         if swept in result["edges"]), 2),
        })
    return records


def document(corner: str, netlists: Path | None, commit: str, command: str, records: list[dict],
             results: list[dict], wall: float) -> dict:
    return {
        "generator": "tundra_arcs.analysis.sweep", "commit": commit, "command": command,
        "corner": corner, "netlists": None if netlists is None else str(netlists.resolve()),
        "sections": list(SECTIONS), "sessions": len(results),
        "transients": sum(result["transients"] for result in results),
        "seconds": round(sum(result["seconds"] for result in results), 2),
        "wall_seconds": round(wall, 2), "edges": records,
    }


def preflight(corner: str, build: Path, edges=EDGES) -> None:
    """Fails before any session on a corner, section, edge or grid that the run could not use."""
    condition = parse(corner)
    header = kitlib.read_header(corner)
    if (header.process, header.temperature, header.voltage) != \
            (condition.process, condition.temperature, condition.voltage):
        raise SweepError(f"{corner}: the kit's library is for {header.process} at {header.temperature:g} C "
                         f"and {header.voltage:g} V")
    for section in SECTIONS:
        ngspice.model_section(section)
    for job in jobs_for(corner, build, None, edges):
        if job.sweep == "supply":
            task = plan(job)
            for swept in job.edges:
                point(task, pick(task, swept))


def run(corner: str, build: Path, out: Path, netlists: Path | None, jobs: int | None, argv: list[str],
        edges=EDGES) -> dict:
    commit, _ = ztc.provenance(argv)
    command = " ".join(["python -m tundra_arcs.analysis.sweep", *argv])
    use_netlists(netlists)
    preflight(corner, build, edges)
    started = time.monotonic()
    results = run_jobs(jobs_for(corner, build, netlists, edges), jobs or flow.workers())
    wall = time.monotonic() - started
    records = assemble(results, corner, edges)
    data = document(corner, netlists, commit, command, records, results, wall)
    characterise._write_atomic(out, data)
    for record in records:
        sections = " ".join(f"{name} {delay:.2f}" for name, delay in record["sections"].items())
        swept = " ".join(f"{volts:g}:{delay:.2f}" for volts, delay in record["supplies"])
        print(f"{characterise.short(record['cell'])} {record['related_pin']}->{record['pin']} "
              f"{record['output_edge']}: sections ps {sections}; supplies V:ps {swept}", flush=True)
    print(f"sweep: {data['sessions']} sessions, {data['transients']} transients, {data['seconds']:.1f} s "
          f"in sessions, {wall:.1f} s wall, written to {out}", flush=True)
    return data


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m tundra_arcs.analysis.sweep", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--netlists", type=Path)
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        run(args.corner, args.build, args.out, args.netlists, args.jobs, argv)
    except (SweepError, ConditionError, characterise.CharacteriseError, ngspice.NgspiceError,
            kitlib.KitLibertyError, netlist.NetlistError, ztc.ZtcError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
