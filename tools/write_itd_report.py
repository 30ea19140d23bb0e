#!/usr/bin/env python3
"""Write reports/itd.md from the files of one run of the ITD grid build, finished or not.

The result tables say which conditions are done and what each task cost, grid.json
(written only once refinement has ended) gives the refined grid and its midpoints, and
signoff's report gives the verdict at the off-grid conditions. Everything is read from
disk, so the report can also be written while a run is going or after it was stopped.
"""

from __future__ import annotations

import argparse
import hashlib
import json
import os
import subprocess
import sys
from datetime import datetime
from pathlib import Path

from report_file import listing, markdown_table

from tundra_arcs import characterise, grid
from tundra_arcs.conditions import Condition, ConditionError, parse

ROOT = Path(__file__).resolve().parent.parent
TOOL = "tools/write_itd_report.py"
MODELS_UP_TO = 125.0    # C, highest temperature the sky130 device models are specified for
EXTRAPOLATED = ("Points above 125 C extrapolate the device models, because the sky130 models "
                "are specified up to 125 C.")
STATE_KEYS = ("temperatures", "supplies", "conditions", "added", "midpoints", "transients",
              "seconds", "sessions", "wall", "split_at", "added_limit")


class ReportError(Exception):
    pass


# reading

def read_json(path: Path, what: str):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise ReportError(f"{path}: {what} does not read ({message})") from None


def read_tables(results: Path) -> list[dict]:
    """Every result table under results/<condition>/<cell>.json, with the fields the report uses."""
    tables = []
    if not results.is_dir():
        return tables
    for path in sorted(results.glob("*/*.json")):
        data = read_json(path, "result table")
        try:
            condition = parse(path.parent.name)
            if data["condition"] != condition.name or characterise.short(data["cell"]) != path.stem:
                raise ReportError(f"{path}: holds {data['cell']} at {data['condition']}")
            misses = data["misses"]
            if not isinstance(misses, list) or not all(isinstance(miss, dict) for miss in misses):
                raise ReportError(f"{path}: misses is not a list of records")
            tables.append({
                "cell": str(data["cell"]), "condition": condition, "hash": str(data["hash"]),
                "transients": int(data["transients_task"]), "seconds": float(data["seconds_task"]),
                "sessions": int(data["sessions"]), "misses": misses, "mtime": path.stat().st_mtime,
            })
        except (KeyError, TypeError, ValueError, ConditionError) as error:
            raise ReportError(f"{path}: result table is garbled ({type(error).__name__}: {error})") from None
    return tables


def read_state(path: Path) -> dict | None:
    if not path.is_file():
        return None
    state = read_json(path, "grid.json")
    if not isinstance(state, dict) or any(key not in state for key in STATE_KEYS):
        raise ReportError(f"{path}: grid.json lacks one of {', '.join(STATE_KEYS)}")
    if not isinstance(state["midpoints"], list):
        raise ReportError(f"{path}: grid.json has no list of midpoints")
    for row in state["midpoints"]:
        if not isinstance(row, dict) or any(key not in row for key in ("cell", "kind", "condition", "ratio")):
            raise ReportError(f"{path}: grid.json has a garbled midpoint ({row!r:.80})")
    return state


def read_signoff(path: Path) -> dict | None:
    """signoff's report reduced to its verdict, its inputs and its arcs items by condition."""
    if not path.is_file():
        return None
    report = read_json(path, "signoff report")
    try:
        checks = report["checks"]
        arcs = checks.get("arcs", {"items": []})
        by_condition: dict[str, list[dict]] = {}
        for item in arcs["items"]:
            parts = item["name"].split("/")
            if len(parts) < 3 or item["status"] not in ("pass", "fail", "n/a"):
                raise ValueError(f"arcs item {item['name']!r} with status {item['status']!r}")
            kind = parts[2]
            record = {"name": item["name"], "status": item["status"], "kind": kind}
            if kind in ("delay", "slew"):
                record["table_ps"] = float(item["table_ps"])
                record["ngspice_ps"] = [float(value) for value in item["ngspice_ps"]]
            by_condition.setdefault(parts[1], []).append(record)
        inputs = report.get("inputs") or {}
        if not isinstance(inputs, dict):
            raise TypeError("inputs is not a table")
        return {"verdict": str(report["verdict"]), "items": by_condition, "inputs": inputs,
                "has_arcs": "arcs" in checks}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"{path}: signoff report is garbled ({type(error).__name__}: {error})") from None


def commit_of_tree() -> str:
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return done.stdout.strip()


# figures

def cell_costs(tables: list[dict]) -> dict[str, dict]:
    """Tasks, transients and CPU seconds by cell, each task counted once.

    A task writes one table per condition and repeats its own totals in each, so the
    tables are grouped by (cell, hash) first.
    """
    tasks = {}
    for table in tables:
        tasks.setdefault((table["cell"], table["hash"]), table)
    costs: dict[str, dict] = {}
    for (cell, _), table in tasks.items():
        cost = costs.setdefault(cell, {"tasks": 0, "transients": 0, "seconds": 0.0, "sessions": 0,
                                       "conditions": 0})
        cost["tasks"] += 1
        cost["transients"] += table["transients"]
        cost["seconds"] += table["seconds"]
        cost["sessions"] += table["sessions"]
    for table in tables:
        costs[table["cell"]]["conditions"] += 1
    return costs


def share_of_bound(item: dict, bound: tuple[float, float]) -> float:
    """Error of a delay or slew item against the largest of its ngspice runs, as a share of the bound."""
    simulated = max(item["ngspice_ps"])
    return characterise.error_ratio(item["table_ps"] / 1000, simulated / 1000, bound)


def worst_item(items: list[dict], bound: tuple[float, float]) -> tuple[dict, float] | None:
    worst = None
    for item in items:
        if item["kind"] not in ("delay", "slew") or not item["ngspice_ps"]:
            continue
        share = share_of_bound(item, bound)
        if worst is None or share > worst[1]:
            worst = (item, share)
    return worst


def sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


# formatting

def hours(seconds: float) -> str:
    if seconds >= 3600:
        return f"{seconds / 3600:.2f} h"
    return f"{seconds / 60:.1f} min"


def values(numbers, unit: str) -> str:
    return ", ".join(f"{number:g}" for number in numbers) + f" {unit}"


# report

def report(args) -> str:
    gridset = grid.SETS[args.set]
    folder = grid.folder(gridset, args.build)
    state = read_state(folder / "grid.json")
    tables = read_tables(folder / "results")
    signoff_path = args.build / "signoff" / "tundra-grid" / "report.json"
    signoff = read_signoff(signoff_path)
    targets = grid.off_grid(gridset)
    bound = characterise.limits(ROOT)
    cells = list(state["cells"]) if state and "cells" in state else list(gridset.cells)
    count = len(cells)

    # axes and planned conditions
    base = {Condition(gridset.process, t, v) for t in gridset.temperatures for v in gridset.supplies}
    if state:
        temperatures, supplies = list(state["temperatures"]), list(state["supplies"])
        try:
            planned = [parse(name) for name in state["conditions"]]
            added = [parse(name) for name in state["added"]]
        except ConditionError as error:
            raise ReportError(f"{folder / 'grid.json'}: {error}") from None
    else:
        on_disk = {table["condition"] for table in tables}
        temperatures = sorted(set(gridset.temperatures) | {c.temperature for c in on_disk})
        supplies = sorted(set(gridset.supplies) | {c.voltage for c in on_disk})
        planned = sorted(base)
        added = sorted(on_disk - base)

    present: dict[Condition, set[str]] = {}
    missed: set[Condition] = set()
    for table in tables:
        present.setdefault(table["condition"], set()).add(table["cell"])
        if table["misses"]:
            missed.add(table["condition"])
    done = [c for c in planned if all(cell in present.get(c, ()) for cell in cells)]

    lines = ["# ITD grid run", "",
             f"This file is generated by {TOOL} from the run's files and must not be edited by hand.", ""]

    # the run
    started = None
    if args.started:
        try:
            started = datetime.fromisoformat(args.started).astimezone()
        except ValueError:
            raise ReportError(f"--started {args.started!r} is not an ISO time") from None
    if state:
        wall = f"{hours(float(state['wall']))} (grid.json)"
    elif started and not tables:
        wall = "not known (no result table yet)"
    elif started:
        newest = datetime.fromtimestamp(max(table["mtime"] for table in tables)).astimezone()
        span = (newest - started).total_seconds()
        if span < 0:
            wall = "not known (every result table is older than --started)"
        else:
            wall = f"{hours(span)} from the start to the newest result table, since grid.json is absent"
    else:
        wall = "not known (grid.json is absent and no --started was given)"
    lines += ["## Run", ""]
    lines += markdown_table(["item", "value"], [
        ["command", f"`{args.command or f'python3 -m tundra_arcs.grid {args.set}'}`"],
        ["commit", args.commit or commit_of_tree()],
        ["started", args.started or "not given"],
        ["cores", os.cpu_count()],
        ["wall time", wall],
        ["grid folder", f"{folder} ({len(tables)} result tables, grid.json {'present' if state else 'absent'})"],
        ["signoff report", f"{signoff_path} ({'present' if signoff else 'absent'})"],
    ])

    # grid
    lines += ["", "## Grid", "",
              f"The base grid of the {args.set} set is {len(gridset.temperatures)} temperatures "
              f"({values(gridset.temperatures, 'C')}) by {len(gridset.supplies)} supplies "
              f"({values(gridset.supplies, 'V')}) at {gridset.process}, for {count} cells.",
              "",
              f"The run has done {len(done)} of the {len(planned)} planned conditions ({len(base)} base and "
              f"{len(planned) - len(base)} added). Each entry below counts the cells whose result table "
              f"is on disk at that condition, and an asterisk marks a condition with a miss.", ""]
    rows = []
    for t in temperatures:
        row = [f"{t:g} C"]
        for v in supplies:
            condition = Condition(gridset.process, t, v)
            have = len(present.get(condition, set()) & set(cells))
            row.append("-" if not have else f"{have}/{count}" + ("*" if condition in missed else ""))
        rows.append(row)
    lines += markdown_table(["temperature"] + [f"{v:g} V" for v in supplies], rows)
    if max(temperatures) > MODELS_UP_TO:
        lines += ["", EXTRAPOLATED]

    # refinement
    lines += ["", "## Refinement", ""]
    if state:
        split_at = float(state["split_at"])
        lines.append(f"Refinement added {len(added)} conditions (at most {state['added_limit']}): "
                     f"{listing(c.name for c in added)}.")
        over = [row for row in state["midpoints"] if row["ratio"] is None or row["ratio"] > split_at]
        lines += ["", f"{len(over)} of {len(state['midpoints'])} midpoint checks are still over {split_at:g} "
                  f"of the bound."]
        if over:
            lines.append("")
            lines += markdown_table(["cell", "kind", "condition", "share of the bound"], [
                [characterise.short(row["cell"]), row["kind"], row["condition"],
                 f"no value ({row.get('why') or 'no reason given'})" if row["ratio"] is None
                 else f"{row['ratio']:.3f}"] for row in over])
    else:
        checks = sorted((folder / "checks").glob("*/*.json")) if (folder / "checks").is_dir() else []
        if added or checks:
            text = "grid.json is absent, so the build did not finish. Refinement had started but did not finish."
            if checks:
                text += f" Direct runs at the midpoints have written {len(checks)} tables."
            if added:
                text += f" Result tables are on disk at conditions off the base grid ({listing(c.name for c in added)})."
            lines.append(text)
        else:
            lines.append("grid.json is absent, so the build did not finish and refinement did not run.")
        lines += band_checks(folder)

    # cost
    costs = cell_costs(tables)
    left = {cell: sum(1 for c in planned if cell not in present.get(c, ())) for cell in cells}
    rows = []
    estimate = 0.0
    unrated = []
    for cell in cells + sorted(set(costs) - set(cells)):
        cost = costs.get(cell)
        if cost is None:
            rows.append([characterise.short(cell), 0, 0, 0, 0, "-", "-", left.get(cell, 0)])
            if left.get(cell):
                unrated.append(characterise.short(cell))
            continue
        per_condition = cost["seconds"] / cost["conditions"]
        estimate += per_condition * left.get(cell, 0)
        per_transient = f"{cost['seconds'] / cost['transients']:.3f}" if cost["transients"] else "-"
        rows.append([characterise.short(cell), cost["tasks"], cost["conditions"], f"{cost['transients']:,}",
                     f"{cost['seconds']:.0f}", per_transient, f"{per_condition:.0f}", left.get(cell, 0)])
    transients = sum(cost["transients"] for cost in costs.values())
    seconds = sum(cost["seconds"] for cost in costs.values())
    rows.append(["total", sum(cost["tasks"] for cost in costs.values()),
                 sum(cost["conditions"] for cost in costs.values()), f"{transients:,}", f"{seconds:.0f}",
                 f"{seconds / transients:.3f}" if transients else "-", "", sum(left.values())])
    lines += ["", "## Cost", "",
              "Costs are those of the result tables on disk, each task counted once. CPU seconds are "
              "the time spent in ngspice sessions.", ""]
    lines += markdown_table(["cell", "tasks", "conditions", "transients", "CPU s", "s a transient",
                             "CPU s a condition", "conditions left"], rows)
    lines.append("")
    if seconds:
        rate = transients / seconds
        lines.append(f"The measured rate is {rate:.1f} transients a CPU second, or {rate * 3600 * args.jobs:,.0f} "
                     f"an hour on {args.jobs} cores.")
    else:
        lines.append("No task has finished, so there is no measured rate and no estimate of the time left.")
    if seconds and sum(left.values()):
        text = (f"For the {len(planned) - len(done)} conditions not done, an estimate from each cell's measured "
                f"CPU seconds a condition gives {estimate / 3600:.2g} CPU hours left, about "
                f"{hours(estimate / args.jobs)} on {args.jobs} cores.")
        if unrated:
            text += f" Cells with no table yet are not in it ({listing(unrated)})."
        if not state:
            text += " It leaves out the conditions that refinement will add."
        lines.append(text)
    if state:
        lines.append(f"grid.json counts {int(state['transients']):,} transients and {float(state['seconds']):.0f} "
                     f"CPU s in {state['sessions']} sessions, midpoint runs included, for the tasks its own "
                     f"invocation ran.")

    # misses
    lines += ["", "## Misses at grid conditions", ""]
    rows = [[characterise.short(table["cell"]), table["condition"].name, miss.get("arc", "-"),
             miss.get("edge", "-"), miss.get("why", "-")]
            for table in sorted(tables, key=lambda t: (t["condition"], t["cell"])) for miss in table["misses"]]
    lines += markdown_table(["cell", "condition", "arc", "edge", "why"], rows) if rows else ["None."]

    # off-grid conditions
    lines += ["", "## Off-grid conditions", ""]
    if signoff is not None and signoff["inputs"] and not any(
            str(grid.library_path(gridset, c)) in signoff["inputs"] for c in targets):
        lines.append(f"signoff's report ({signoff_path}) judged none of this set's Liberty, so it is "
                     f"of another run and is not used here.")
        signoff = {**signoff, "other": True}
    elif signoff is None:
        lines.append(f"signoff was not run on this grid: {signoff_path} is absent.")
    else:
        percent, picoseconds = bound
        lines.append(f"signoff's report ({signoff_path}) has the verdict {signoff['verdict']}. The share of "
                     f"the bound is the error against the largest ngspice value, over {percent:g}% of that "
                     f"value or {picoseconds:g} ps, whichever is larger.")
    lines.append("")
    rows = []
    for condition in targets:
        library = grid.library_path(gridset, condition, args.build)
        if library.is_file():
            misses_path = library.parent / "misses.json"
            if misses_path.is_file():
                misses = read_json(misses_path, "misses.json")
                if not isinstance(misses, list) or not all(isinstance(m, dict) and "cell" in m for m in misses):
                    raise ReportError(f"{misses_path}: misses.json is garbled")
                out = sorted({characterise.short(m["cell"]) for m in misses})
                written = f"written, left out: {', '.join(out)}" if out else "written"
            else:
                written = "written (no misses.json)"
        else:
            written = "not written"
        rows.append([condition.name, written, *signoff_columns(signoff, gridset, condition, library, bound)])
    lines += markdown_table(["condition", "Liberty", "signoff arcs (pass/fail)", "worst arcs item",
                             "table ps", "ngspice ps", "share of the bound"], rows)
    hot = [c.name for c in targets if c.temperature > MODELS_UP_TO]
    if hot:
        lines += ["", f"{listing(hot)} {'lies' if len(hot) == 1 else 'lie'} above 125 C, where the device models are extrapolated."]
    return "\n".join(lines) + "\n"


def band_checks(folder: Path) -> list[str]:
    """The midpoint checks of a finished band (grid --check-temperatures), when they were run."""
    path = folder / "partial_midpoints.json"
    if not path.is_file():
        return []
    data = read_json(path, "partial_midpoints.json")
    try:
        temperatures, split_at, rows = data["temperatures"], float(data["split_at"]), data["midpoints"]
        over = [row for row in rows if row["ratio"] is None or row["ratio"] > split_at]
        intervals = sorted({(row["kind"], tuple(row["interval"])) for row in over if row["kind"] != "centre"})
        lines = ["", "### Checks of a finished band", "",
                 f"`python3 -m tundra_arcs.grid {folder.name} --check-temperatures "
                 f"{' '.join(f'{t:g}' for t in temperatures)}` ran the first round's direct runs at every "
                 f"midpoint between {temperatures[0]:g} and {temperatures[-1]:g} C, at every supply, "
                 f"and split nothing. Its last invocation ran {data['transients']} transients in "
                 f"{data['sessions']} sessions ({data['seconds']:.0f} s) and reused the checks already on disk. {len(over)} of {len(rows)} checks (a cell at a midpoint) are over "
                 f"{split_at:g} of the bound or have no value."]
        if over:
            temperature_axis = list(temperatures)
            named = []
            for kind, (i, j) in intervals:
                if kind == "temperature":
                    named.append(f"{temperature_axis[i]:g} to {temperature_axis[i + 1]:g} C")
                else:
                    named.append(f"{data['supplies'][j]:g} to {data['supplies'][j + 1]:g} V")
            lines += ["", f"The intervals whose midpoints miss are {listing(named)}. The worst checks:", ""]
            worst = sorted(over, key=lambda row: (row["ratio"] is not None, -(row["ratio"] or 0.0)))[:12]
            table = []
            for row in worst:
                point = row["worst"] or {}
                where = (f"{point.get('edge')} {point.get('quantity')} at {point.get('slew'):g} ns, "
                         f"{point.get('load') * 1e3:g} fF") if point else row.get("why") or "-"
                table.append([characterise.short(row["cell"]), row["kind"], row["condition"],
                              "no value" if row["ratio"] is None else f"{row['ratio']:.3f}", where])
            lines += markdown_table(["cell", "kind", "midpoint", "share of the bound", "worst point"], table)
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise ReportError(f"{path}: partial_midpoints.json is garbled ({type(error).__name__}: {error})") from None
    return lines


def signoff_columns(signoff, gridset, condition: Condition, library: Path, bound) -> list:
    def missing(why: str) -> list:
        return [why, "-", "-", "-", "-"]

    if signoff is None:
        return missing("not run")
    if signoff.get("other"):
        return missing("report of another run")
    key = str(grid.library_path(gridset, condition))
    if signoff["inputs"] and key not in signoff["inputs"]:
        return missing("Liberty not among signoff's inputs")
    if key in signoff["inputs"] and library.is_file() and sha256(library) != signoff["inputs"][key]:
        return missing("Liberty rewritten after signoff ran")
    items = signoff["items"].get(condition.name, [])
    if not items:
        return missing("no arcs item" if signoff["has_arcs"] else "no arcs check")
    passed = sum(1 for item in items if item["status"] == "pass")
    failed = sum(1 for item in items if item["status"] == "fail")
    verdict = f"{'fail' if failed else 'pass'} ({passed}/{failed})"
    worst = worst_item(items, bound)
    if worst is None:
        return [verdict, "no delay or slew item", "-", "-", "-"]
    item, share = worst
    return [verdict, item["name"], f"{item['table_ps']:.2f}", f"{max(item['ngspice_ps']):.2f}", f"{share:.3f}"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=TOOL, description="write the Markdown report of one ITD grid run")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--set", default="release", choices=sorted(grid.SETS))
    parser.add_argument("--started", help="start of the run as an ISO time")
    parser.add_argument("--command", help="the command that ran the build")
    parser.add_argument("--commit", help="commit of the run (default: git rev-parse --short HEAD)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="cores the rate is scaled to")
    parser.add_argument("--output", type=Path, default=Path("reports/itd.md"))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        text = report(args)
    except (ReportError, grid.GridError, characterise.CharacteriseError) as error:
        print(f"write_itd_report: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
