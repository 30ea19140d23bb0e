#!/usr/bin/env python3
"""Write reports/itd.md from the files of one run of the ITD grid build, finished or not.

The result tables say which conditions are done, what each cost and which index each
cell ran on. grid.json (written only once refinement has ended) gives the refined grid,
the final index and the midpoint checks, and signoff's report gives the verdict at the
off-grid conditions. Everything is read from disk, so the report can also be written
while a run is going or after it was stopped.
"""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import subprocess
import sys
from datetime import datetime
from pathlib import Path

from report_file import listing, markdown_table

from tundra_arcs import characterise
from tundra_arcs.analysis import grid, surface
from tundra_arcs.conditions import Condition, ConditionError, parse

ROOT = Path(__file__).resolve().parent.parent
TOOL = "tools/write_itd_report.py"
MODELS_UP_TO = 125.0    # C, highest temperature the sky130 device models are specified for
EXTRAPOLATED = ("Points above 125 C extrapolate the device models, because the sky130 models "
                "are specified up to 125 C.")
STATE_KEYS = ("temperatures", "supplies", "conditions", "added", "midpoints", "transients",
              "seconds", "sessions", "wall", "split_at", "added_limit")
KINDS = ("temperature", "supply", "centre")
BIN_EDGES = (0.1, 0.25, 0.5, 0.75, 1.0)     # upper edges, each value on an edge in the lower bin
WORST_ROWS = 12


class ReportError(Exception):
    pass


# reading

def read_json(path: Path, what: str):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise ReportError(f"{path}: {what} does not read ({message})") from None


def number(value, name: str) -> float:
    """A finite value of zero or more; anything else is a ValueError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} is {value!r}, not a number of zero or more")
    return float(value)


def whole(value, name: str, least: int = 0) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{name} is {value!r}, not a whole number of {least} or more")
    return value


def axis(value, name: str, empty: bool = False) -> tuple[str, ...]:
    """An index axis as its values' keys, rising strictly."""
    if not isinstance(value, list) or not (value or empty):
        raise ValueError(f"{name} is {value!r:.60}, not a list of values")
    numbers = [number(x, name) for x in value]
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ValueError(f"{name} {numbers} is not rising")
    return tuple(characterise._key(x) for x in numbers)


def table_index(data: dict) -> tuple[dict, dict]:
    """Each pin pair's index in a result table and the points added to its kit grid.

    Every state of one pair must carry the same index, and added_points must name
    exactly the pairs that the states hold.
    """
    final: dict[str, tuple] = {}
    for state in data["states"]:
        for edge_name, edge in state["edges"].items():
            pair = characterise.pair_name((state["related_pin"], state["pin"], state["timing_type"], edge_name))
            axes = (axis(edge["slews"], f"{pair} slews"), axis(edge["loads"], f"{pair} loads"))
            if final.setdefault(pair, axes) != axes:
                raise ValueError(f"the states of {pair} hold different indices")
    added_points = data["added_points"]
    if not isinstance(added_points, dict):
        raise ValueError(f"added_points is {added_points!r:.60}, not a table of pairs")
    if set(added_points) != set(final):
        raise ValueError(f"added_points names {sorted(added_points)} where the states hold {sorted(final)}")
    added = {}
    for pair, points in added_points.items():
        slews = set(axis(points["slews"], f"{pair} added slews", empty=True))
        loads = set(axis(points["loads"], f"{pair} added loads", empty=True))
        if not slews <= set(final[pair][0]) or not loads <= set(final[pair][1]):
            raise ValueError(f"added_points of {pair} are not in its index")
        added[pair] = (slews, loads)
    return final, added


def read_tables(results: Path) -> list[dict]:
    """Every result table under results/<cell key>/<condition>/<cell>.json, with the fields the report uses."""
    tables = []
    if not results.is_dir():
        return tables
    for path in sorted(results.glob("*/*/*.json")):
        data = read_json(path, "result table")
        try:
            condition = parse(path.parent.name)
            if data["condition"] != condition.name or characterise.short(data["cell"]) != path.stem \
                    or not path.parent.parent.name.startswith(characterise.full(data["cell"]) + "."):
                raise ReportError(f"{path}: holds {data['cell']} at {data['condition']}")
            misses = data["misses"]
            if not isinstance(misses, list) or not all(isinstance(miss, dict) for miss in misses):
                raise ReportError(f"{path}: misses is not a list of records")
            final, added = table_index(data)
            tables.append({
                "cell": str(data["cell"]), "condition": condition,
                "transients": whole(data["transients"], "transients"),
                "seconds": number(data["seconds"], "seconds"), "sessions": number(data["sessions"], "sessions"),
                "rounds": whole(data["index_rounds"], "index_rounds", 1), "index": final, "added": added,
                "misses": misses, "mtime": path.stat().st_mtime,
            })
        except (KeyError, TypeError, ValueError, AttributeError, ConditionError) as error:
            raise ReportError(f"{path}: result table is garbled ({type(error).__name__}: {error})") from None
    return tables


def check_rows(rows, path: Path) -> None:
    """Each midpoint row names its cell, kind and condition, and has a ratio or says why not."""
    if not isinstance(rows, list):
        raise ReportError(f"{path}: no list of midpoints")
    for row in rows:
        try:
            if not isinstance(row, dict) or row["kind"] not in KINDS or not isinstance(row["cell"], str):
                raise ValueError("no cell or a kind of its own")
            parse(row["condition"])
            if row["ratio"] is None:
                if not isinstance(row.get("why"), str) or not row["why"]:
                    raise ValueError("no ratio and no reason")
            else:
                number(row["ratio"], "ratio")
        except (KeyError, TypeError, ValueError, ConditionError) as error:
            raise ReportError(f"{path}: garbled midpoint {row!r:.80} ({error})") from None


def read_state(path: Path) -> dict | None:
    if not path.is_file():
        return None
    state = read_json(path, "grid.json")
    if not isinstance(state, dict) or any(key not in state for key in STATE_KEYS):
        raise ReportError(f"{path}: grid.json lacks one of {', '.join(STATE_KEYS)}")
    check_rows(state["midpoints"], path)
    if "surface" in state and (not isinstance(state["surface"], str) or not state["surface"]):
        raise ReportError(f"{path}: grid.json surface is {state['surface']!r}, not the name of a method")
    if "index" in state:
        state["index"] = read_index(state["index"], path)
    return state


def read_index(index, path: Path) -> dict[str, dict[str, tuple]]:
    """grid.json's final index: short cell to pair name to (slew keys, load keys)."""
    try:
        if not isinstance(index, dict) or not index:
            raise ValueError("it is not a table of cells")
        found = {}
        for cell, pairs in index.items():
            if not isinstance(pairs, dict) or not pairs:
                raise ValueError(f"{cell} has no table of edges")
            found[cell] = {pair: (axis(axes["slews"], f"{cell} {pair} slews"),
                                  axis(axes["loads"], f"{cell} {pair} loads")) for pair, axes in pairs.items()}
        return found
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: grid.json index is garbled ({type(error).__name__}: {error})") from None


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
            pending = item.get("pending", "")
            if not isinstance(pending, str):
                raise TypeError(f"arcs item {item['name']!r} has a pending reason {pending!r}")
            record = {"name": item["name"], "status": item["status"], "kind": kind, "pending": pending}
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
    """Conditions, sessions, transients and CPU seconds by cell, summed over its result tables."""
    costs: dict[str, dict] = {}
    for table in tables:
        cost = costs.setdefault(table["cell"], {"conditions": 0, "sessions": 0.0, "transients": 0, "seconds": 0.0})
        cost["conditions"] += 1
        cost["sessions"] += table["sessions"]
        cost["transients"] += table["transients"]
        cost["seconds"] += table["seconds"]
    return costs


def cell_indices(tables: list[dict], index: dict | None, path: Path) -> dict[str, dict]:
    """Each cell's rounds and, by pair, its kit grid and final index sizes (slews, loads).

    Every result table of a cell must hold the same index, added points and rounds, and
    grid.json's index, when given, must name the same cells and agree with the tables.
    """
    by_cell: dict[str, list[dict]] = {}
    for table in tables:
        by_cell.setdefault(characterise.short(table["cell"]), []).append(table)
    found = {}
    for cell, group in by_cell.items():
        first = group[0]
        for other in group[1:]:
            for field in ("index", "added", "rounds"):
                if other[field] != first[field]:
                    raise ReportError(f"the result tables of {cell} at {first['condition'].name} and "
                                      f"{other['condition'].name} differ in {field}")
        if index is not None:
            if cell not in index:
                raise ReportError(f"{path}: grid.json index lacks {cell}, which has result tables")
            if index[cell] != first["index"]:
                pairs = sorted(p for p in set(index[cell]) | set(first["index"])
                               if index[cell].get(p) != first["index"].get(p))
                raise ReportError(f"{path}: grid.json index of {cell} differs from its result table at "
                                  f"{first['condition'].name} ({listing(pairs)})")
        pairs = {}
        for pair, (slews, loads) in first["index"].items():
            added_slews, added_loads = first["added"][pair]
            pairs[pair] = {"kit": (len(slews) - len(added_slews), len(loads) - len(added_loads)),
                           "final": (len(slews), len(loads))}
        found[cell] = {"rounds": first["rounds"], "pairs": pairs}
    if index is not None:
        lacking = sorted(set(index) - set(found))
        if lacking:
            raise ReportError(f"{path}: grid.json index names {listing(lacking)}, with no result table on disk")
    return found


def largest_edge(pairs: dict[str, dict]) -> str:
    """The pair whose final index holds the most points, the first by name among equals."""
    return min(pairs, key=lambda pair: (-pairs[pair]["final"][0] * pairs[pair]["final"][1], pair))


def bin_of(ratio: float) -> int:
    for i, edge in enumerate(BIN_EDGES):
        if ratio <= edge:
            return i
    return len(BIN_EDGES)


def percentile(values: list[float], share: float) -> float:
    """The share-quantile, read linearly between the ranked values (a median at share 0.5)."""
    if not values:
        raise ValueError("no values")
    ranked = sorted(values)
    position = (len(ranked) - 1) * share
    low = math.floor(position)
    high = min(low + 1, len(ranked) - 1)
    return ranked[low] + (ranked[high] - ranked[low]) * (position - low)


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


def size(slews_loads: tuple[int, int]) -> str:
    return f"{slews_loads[0]} x {slews_loads[1]}"


def distribution(rows: list[dict]) -> list[str]:
    """Counts of the midpoint checks by share of the bound and kind, with their median,
    90th percentile and largest."""
    labels = [f"at most {BIN_EDGES[0]:g}"]
    labels += [f"{a:g} to {b:g}" for a, b in zip(BIN_EDGES, BIN_EDGES[1:])]
    labels += [f"over {BIN_EDGES[-1]:g}", "no value"]
    groups = [[row for row in rows if row["kind"] == kind] for kind in KINDS] + [rows]
    counts = [[0] * len(labels) for _ in groups]
    for column, group in zip(counts, groups):
        for row in group:
            column[len(labels) - 1 if row["ratio"] is None else bin_of(row["ratio"])] += 1
    table = [[label, *(column[i] for column in counts)] for i, label in enumerate(labels)]
    for name, pick in (("median", lambda v: percentile(v, 0.5)), ("90th percentile", lambda v: percentile(v, 0.9)),
                       ("largest", max)):
        known = [[row["ratio"] for row in group if row["ratio"] is not None] for group in groups]
        table.append([name, *(f"{pick(v):.3f}" if v else "-" for v in known)])
    return markdown_table(["share of the bound", *KINDS, "total"], table)


def worst_checks(rows: list[dict], split_at: float, path: Path) -> list[str]:
    """The checks over split_at of the bound or with no value, those with no value first, then worst first."""
    over = [row for row in rows if row["ratio"] is None or row["ratio"] > split_at]
    if not over:
        return []
    shown = sorted(over, key=lambda row: (row["ratio"] is not None, -(row["ratio"] or 0.0)))[:WORST_ROWS]
    table = []
    for row in shown:
        point = row.get("worst")
        if row["ratio"] is None:
            where = row["why"]
        else:
            try:
                where = (f"{point['edge']} {point['quantity']} at {number(point['slew'], 'slew'):g} ns, "
                         f"{number(point['load'], 'load') * 1e3:g} fF")
            except (KeyError, TypeError, ValueError) as error:
                raise ReportError(f"{path}: midpoint {row['condition']} of {row['cell']} has a garbled worst "
                                  f"point ({type(error).__name__}: {error})") from None
        table.append([characterise.short(row["cell"]), row["kind"], row["condition"],
                      "no value" if row["ratio"] is None else f"{row['ratio']:.3f}", where])
    text = (f"The {len(shown)} worst of them:" if len(over) > len(shown) else "They are:")
    return ["", text, ""] + markdown_table(["cell", "kind", "midpoint", "share of the bound", "worst point"], table)


# report

def report(args) -> str:
    gridset = grid.SETS[args.set]
    folder = grid.folder(gridset, args.build)
    state_path = folder / "grid.json"
    state = read_state(state_path)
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
            raise ReportError(f"{state_path}: {error}") from None
    else:
        on_disk = {table["condition"] for table in tables}
        temperatures = sorted(set(gridset.temperatures) | {c.temperature for c in on_disk})
        supplies = sorted(set(gridset.supplies) | {c.voltage for c in on_disk})
        planned = sorted(base)
        added = sorted(on_disk - base)

    # tables that a finished build did not write, such as those of a cell since dropped from the set
    others: dict[str, int] = {}
    if state:
        inside = set(planned)
        for table in tables:
            if table["cell"] not in cells or table["condition"] not in inside:
                others[characterise.short(table["cell"])] = others.get(characterise.short(table["cell"]), 0) + 1
        tables = [t for t in tables if t["cell"] in cells and t["condition"] in inside]

    present: dict[Condition, set[str]] = {}
    missed: set[Condition] = set()
    for table in tables:
        present.setdefault(table["condition"], set()).add(table["cell"])
        if table["misses"]:
            missed.add(table["condition"])
    done = [c for c in planned if all(cell in present.get(c, ()) for cell in cells)]

    lines = ["# ITD grid run", "",
             f"This file is generated by `{TOOL} --set {args.set}` from the run's files and must not be "
             f"edited by hand.", ""]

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
    if args.command:
        lines += ["The run was made by these commands:" if len(args.command) > 1 else "The run was made by:", ""]
        lines += [f"- `{command}`" for command in args.command]
    else:
        lines += [f"No command was given to the report, so the set's build command is shown: "
                  f"`python3 -m tundra_arcs.analysis.grid {args.set}`."]
    lines.append("")
    lines += markdown_table(["item", "value"], [
        ["commit", args.commit or commit_of_tree()],
        ["started", args.started or "not given"],
        ["cores the rate is scaled to", args.jobs],
        ["wall time", wall],
        ["grid folder", f"{folder} ({len(tables)} result tables, grid.json {'present' if state else 'absent'})"],
        *([["other result tables",
            f"{sum(others.values())} outside grid.json's cells and conditions, left out of every figure "
            f"({listing(f'{cell} at {n} condition' + ('s' if n > 1 else '') for cell, n in sorted(others.items()))})"]]
          if others else []),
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

    # index
    index = state.get("index") if state else None
    indices = cell_indices(tables, index, state_path)
    lines += ["", "## Index", ""]
    if not indices:
        lines.append("No result table is on disk, so there is no index to show.")
    else:
        if index is not None:
            source = "The final index is grid.json's, and every result table holds the same one."
        else:
            why = "grid.json holds no index" if state else "grid.json is absent"
            source = f"{why}, so the index is the one the result tables hold, which may still grow."
        lines += [f"Each cell runs on one index for each edge over the whole grid. {source} The kit grid is the "
                  f"final index less the points that the rounds added (added_points), and a size is slews by "
                  f"loads.", ""]
        rows = []
        names = [characterise.short(c) for c in cells]
        for cell in names + sorted(set(indices) - set(names)):
            found = indices.get(cell)
            if found is None:
                rows.append([cell, "-", "no result table yet", "-", "-", "-"])
                continue
            pairs = found["pairs"]
            kits = sorted({pair["kit"] for pair in pairs.values()})
            largest = largest_edge(pairs)
            kit_points = sum(p["kit"][0] * p["kit"][1] for p in pairs.values())
            final_points = sum(p["final"][0] * p["final"][1] for p in pairs.values())
            rows.append([cell, len(pairs), listing(size(k) for k in kits),
                         f"{largest}, {size(pairs[largest]['kit'])} to {size(pairs[largest]['final'])}",
                         f"{kit_points} to {final_points}", found["rounds"]])
        lines += markdown_table(["cell", "edges", "kit grid", "largest final index", "points over its edges",
                                 "rounds"], rows)

    # refinement and checks
    lines += ["", "## Refinement and checks", ""]
    method = state.get("surface") if state else None
    method_line = (f"The midpoint checks are judged against the surface, a {method} through every grid value "
                   f"(grid.json)." if method else
                   f"The midpoint checks are judged against the surface, a {surface.METHOD} through every grid "
                   f"value, as surface.py names it at the report's commit (grid.json does not record it).")
    if state:
        split_at = float(state["split_at"])
        rows = state["midpoints"]
        lines.append(f"Refinement added {len(added)} conditions (at most {state['added_limit']}): "
                     f"{listing(c.name for c in added)}.")
        lines += ["", method_line]
        if rows:
            lines += ["", f"Each of the {len(rows)} checks is a cell at a midpoint with its worst error at the "
                      f"reference table points, as a share of the bound. A value on a bin's upper edge is "
                      f"counted in that bin, and percentiles are read linearly between the ranked values.", ""]
            lines += distribution(rows)
        else:
            lines += ["", "grid.json holds no midpoint check."]
        over = [row for row in rows if row["ratio"] is None or row["ratio"] > split_at]
        lines += ["", f"{len(over)} of {len(rows)} midpoint checks are still over {split_at:g} "
                  f"of the bound or have no value."]
        lines += worst_checks(rows, split_at, state_path)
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
        lines += ["", method_line]
        lines += band_checks(folder)

    # cost
    costs = cell_costs(tables)
    left = {cell: sum(1 for c in planned if cell not in present.get(c, ())) for cell in cells}
    lines += ["", "## Cost", ""]
    if not costs:
        lines.append("No result table is on disk, so there is no cost to show.")
    else:
        rows = []
        estimate = 0.0
        unrated = []
        for cell in cells + sorted(set(costs) - set(cells)):
            cost = costs.get(cell)
            if cost is None:
                rows.append([characterise.short(cell), 0, "0.00", 0, 0, "-", "-", left.get(cell, 0)])
                if left.get(cell):
                    unrated.append(characterise.short(cell))
                continue
            per_condition = cost["seconds"] / cost["conditions"]
            estimate += per_condition * left.get(cell, 0)
            per_transient = f"{cost['seconds'] / cost['transients']:.3f}" if cost["transients"] else "-"
            rows.append([characterise.short(cell), cost["conditions"], f"{cost['sessions']:.2f}",
                         f"{cost['transients']:,}", f"{cost['seconds']:.0f}", per_transient,
                         f"{per_condition:.0f}", left.get(cell, 0)])
        transients = sum(cost["transients"] for cost in costs.values())
        seconds = sum(cost["seconds"] for cost in costs.values())
        rows.append(["total", sum(cost["conditions"] for cost in costs.values()),
                     f"{sum(cost['sessions'] for cost in costs.values()):.2f}", f"{transients:,}", f"{seconds:.0f}",
                     f"{seconds / transients:.3f}" if transients else "-", "", sum(left.values())])
        lines += ["Each result table holds its own condition's share of the sessions that ran it, and the "
                  "costs below are summed over the tables on disk. The build rounds each share (transients to "
                  "a whole number), so a total can differ from the sessions' own count by that rounding. CPU "
                  "seconds are the time spent in ngspice sessions.", ""]
        lines += markdown_table(["cell", "conditions", "sessions", "transients", "CPU s", "s a transient",
                                 "CPU s a condition", "conditions left"], rows)
        lines.append("")
        if seconds:
            rate = transients / seconds
            lines.append(f"The measured rate is {rate:.1f} transients a CPU second, or {rate * 3600 * args.jobs:,.0f} "
                         f"an hour on {args.jobs} cores.")
        else:
            lines.append("The tables on disk record no CPU time, so there is no measured rate and no estimate "
                         "of the time left.")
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
                     f"CPU s in {state['sessions']} sessions, midpoint runs included, for the sessions its own "
                     f"invocation ran.")

    # misses
    lines += ["", "## Misses at grid conditions", ""]
    rows = [[characterise.short(table["cell"]), table["condition"].name, miss.get("arc", "-"),
             miss.get("edge", "-"), miss.get("why", "-")]
            for table in sorted(tables, key=lambda t: (t["condition"], t["cell"])) for miss in table["misses"]]
    if rows:
        lines += markdown_table(["cell", "condition", "arc", "edge", "why"], rows)
    elif tables:
        lines.append("None of the result tables on disk records a miss.")
    else:
        lines.append("No result table is on disk, so there is no miss to show.")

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
                     f"value or {picoseconds:g} ps, whichever is larger. A condition whose failed items all "
                     f"stand on signoff/pending is open, and the last two columns give the worst item that "
                     f"does not.")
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
                             "table ps", "ngspice ps", "share of the bound", "worst item not on signoff/pending",
                             "its share"], rows)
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
        check_rows(rows, path)
        over = [row for row in rows if row["ratio"] is None or row["ratio"] > split_at]
        intervals = sorted({(row["kind"], tuple(row["interval"])) for row in over if row["kind"] != "centre"})
        lines = ["", "### Checks of a finished band", "",
                 f"`python3 -m tundra_arcs.analysis.grid {folder.name} --check-temperatures "
                 f"{' '.join(f'{t:g}' for t in temperatures)}` ran the first round's direct runs at every "
                 f"midpoint between {temperatures[0]:g} and {temperatures[-1]:g} C, at every supply, "
                 f"and split nothing. Its last invocation ran {data['transients']} transients in "
                 f"{data['sessions']} sessions ({data['seconds']:.0f} s) and reused the checks already on disk. "
                 f"{len(over)} of {len(rows)} checks (a cell at a midpoint) are over "
                 f"{split_at:g} of the bound or have no value."]
        if rows:
            lines += [""] + distribution(rows)
        if over:
            named = []
            for kind, (i, j) in intervals:
                if kind == "temperature":
                    named.append(f"{temperatures[i]:g} to {temperatures[i + 1]:g} C")
                else:
                    named.append(f"{data['supplies'][j]:g} to {data['supplies'][j + 1]:g} V")
            lines += ["", f"The intervals whose midpoints miss are {listing(named)}."]
            lines += worst_checks(rows, split_at, path)
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise ReportError(f"{path}: partial_midpoints.json is garbled ({type(error).__name__}: {error})") from None
    return lines


def signoff_columns(signoff, gridset, condition: Condition, library: Path, bound) -> list:
    def missing(why: str) -> list:
        return [why, "-", "-", "-", "-", "-", "-"]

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
    failed = [item for item in items if item["status"] == "fail"]
    listed = sum(1 for item in failed if item["pending"])
    if not failed:
        verdict = f"pass ({passed}/0)"
    else:
        verdict = (f"{'open' if listed == len(failed) else 'fail'} ({passed}/{len(failed)}, "
                   f"{listed} on signoff/pending)")
    worst = worst_item(items, bound)
    if worst is None:
        return [verdict, "no delay or slew item", "-", "-", "-", "-", "-"]
    item, share = worst
    unlisted = worst_item([entry for entry in items if not entry["pending"]], bound)
    off_list = ["none", "-"] if unlisted is None else [unlisted[0]["name"], f"{unlisted[1]:.3f}"]
    return [verdict, item["name"], f"{item['table_ps']:.2f}", f"{max(item['ngspice_ps']):.2f}", f"{share:.3f}",
            *off_list]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=TOOL, description="write the Markdown report of one ITD grid run")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--set", default="release", choices=sorted(grid.SETS))
    parser.add_argument("--started", help="start of the run as an ISO time")
    parser.add_argument("--command", action="append",
                        help="a command that ran the build; give it once for each command")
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
