#!/usr/bin/env python3
"""Write reports/corners.md and its plot from make corners: the 16 kit corners against the kit's tables.

The measuring run (tundra-complete) judged every corner's library, and its reference CSVs
give each point's error against the kit. The release run (tundra-release) judged only the
corners that met the kit median, and gives their arcs verdicts. The ss study adds the
extracted (kit_c) run and the process and supply sweeps at the studied corner.
"""

from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty
from report_file import listing, markdown_table, write_or_check

from tundra_arcs import characterise, flow
from tundra_arcs.analysis import sweep
from tundra_arcs.conditions import ConditionError, parse

TOOL = "tools/write_corners_report.py"
CORNERS = ("ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
           "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44",
           "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80", "tt_100C_1v80")
STUDIED = "ss_n40C_1v28"
STUDY_CORNERS = (STUDIED, "tt_025C_1v80")
PLAIN_BOUND = 25.0      # %, signoff's reference median on plain netlists
FIGURE_AGREES = 0.01    # percentage points between signoff's figure and the CSV's median, for its 6 digits
INDEX_AGREES = 1e-5     # relative, a sweep point against a Liberty index written to 6 digits
VALUE_AGREES = 1e-5     # relative, a CSV entry against the Liberty's, both written to 6 digits

RUNS = {
    "complete": ("tundra-complete", "tundra", "signoff run signoff/tundra.toml -D set=complete",
                 "signoff/corners-complete.toml"),
    "release": ("tundra-release", "tundra", "signoff run signoff/tundra.toml -D set=release",
                "signoff/corners-release.toml"),
    "kit_c-complete": ("tundra-kit_c-complete", "tundra-kit_c", "signoff run signoff/tundra-kit_c.toml -D set=complete",
                       "signoff/corners-kit_c-complete.toml"),
    "kit_c-study": ("tundra-kit_c-study", "tundra-kit_c", "signoff run signoff/tundra-kit_c.toml",
                    "signoff/corners-kit_c-study.toml"),
}
KIT_C_CONFIG = "signoff/tundra-kit_c.toml"
SWEEPS = {"plain": "build/sweep/ss_n40C_1v28.json", "extracted": "build/kit_c/sweep/ss_n40C_1v28.json"}
QUANTITIES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
              "rise_constraint": "constraint", "fall_constraint": "constraint"}
CSV_HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
STATUSES = ("pass", "fail", "error")


class ReportError(Exception):
    pass


# reading

def read_json(path: Path, shown: str, what: str):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{shown}: {what} is missing") from None
    except (OSError, ValueError) as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise ReportError(f"{shown}: {what} does not read ({message})") from None


def finite(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a number")
    return float(value)


def read_corner_list(root: Path, shown: str) -> dict[str, dict]:
    """A corners TOML by name: process, temperature, supply and its library or None."""
    try:
        data = tomllib.loads((root / shown).read_text())
    except FileNotFoundError:
        raise ReportError(f"{shown}: corner list is missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{shown}: corner list does not read ({error})") from None
    corners = {}
    try:
        for entry in data["corner"]:
            name = entry["name"]
            condition = parse(name)
            if (entry["process"], float(entry["temp"]), float(entry["vdd"])) != \
                    (condition.process, condition.temperature, condition.voltage):
                raise ValueError(f"{name} is given as {entry['process']}, {entry['temp']} C and {entry['vdd']} V")
            libraries = entry.get("lib")
            if libraries is not None and (not isinstance(libraries, list) or len(libraries) != 1
                                          or not isinstance(libraries[0], str)):
                raise ValueError(f"{name} has lib {libraries!r}, not one library")
            if name in corners:
                raise ValueError(f"{name} is listed twice")
            corners[name] = {"condition": condition, "lib": libraries[0] if libraries else None}
    except (KeyError, TypeError, ValueError, ConditionError) as error:
        raise ReportError(f"{shown}: corner list is garbled ({type(error).__name__}: {error})") from None
    return corners


def read_pending(root: Path) -> list[dict]:
    """signoff/pending's rows as signoff reads them: NAME:CHECK[:ITEM] and a reason."""
    path = root / "signoff" / "pending"
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"signoff/pending does not read ({error})") from None
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        rows.append({"key": key, "name": name, "check": check, "item": item or "*",
                     "reason": reason.strip(" \t|#")})
    return rows


def matches(pattern: str, name: str) -> bool:
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def covering_row(rows: list[dict], run: str, stem: str, check: str, item: str) -> dict | None:
    """The first pending row over an item; a row's NAME is the run's name or its configuration's."""
    for row in rows:
        if (matches(row["name"], run) or row["name"] == stem) and row["check"] == check \
                and matches(row["item"], item):
            return row
    return None


def read_signoff(root: Path, key: str) -> dict:
    name = RUNS[key][0]
    shown = f"build/signoff/{name}/report.json"
    report = read_json(root / shown, shown, f"signoff report (run `{RUNS[key][2]}`)")
    try:
        if report["name"] != name:
            raise ValueError(f"it is the report of {report['name']!r}")
        if report["verdict"] not in VERDICTS:
            raise ValueError(f"verdict {report['verdict']!r}")
        figures = {figure: finite(value, figure) for figure, value in report["figures"].items()}
        checks = report["checks"]
        if not isinstance(checks, dict):
            raise TypeError("checks is not a table")
        for check_name, check in checks.items():
            for item in check["items"]:
                if not isinstance(item["name"], str) or item["status"] not in STATUSES:
                    raise ValueError(f"{check_name} item {item!r:.80}")
                if not isinstance(item.get("pending", ""), str):
                    raise TypeError(f"{check_name} item {item['name']} has a pending reason {item['pending']!r}")
        inputs = report["inputs"]
        if not isinstance(inputs, dict) or not all(isinstance(value, str) for value in inputs.values()):
            raise TypeError("inputs is not a table of hashes")
        commit = report.get("commit")
        if commit is not None and not isinstance(commit, str):
            raise TypeError(f"commit is {commit!r}")
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"{shown}: signoff report is garbled ({type(error).__name__}: {error})") from None
    return {"key": key, "name": name, "stem": RUNS[key][1], "command": RUNS[key][2], "path": shown,
            "verdict": report["verdict"], "figures": figures, "checks": checks, "inputs": inputs, "commit": commit}


def read_reference(root: Path, run: dict, corner: str) -> list[dict]:
    """Every delay and slew row of a run's reference CSV at one corner, with its error against the kit."""
    shown = f"build/signoff/{run['name']}/models/reference.{corner}.csv"
    try:
        with open(root / shown, newline="") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header != CSV_HEADER:
                raise ReportError(f"{shown}: the header is {header!r}, not signoff's reference columns")
            points = []
            for row in reader:
                line = reader.line_num
                try:
                    if len(row) != len(CSV_HEADER):
                        raise ValueError(f"{len(row)} fields")
                    cell, arc, timing_type, table, index, own, kit = row
                    quantity = QUANTITIES[table]
                    at = tuple(int(part) for part in index.split())
                    if not at or min(at) < 0 or not cell or not arc or not timing_type:
                        raise ValueError(f"index {index!r}")
                    own_ps, kit_ps = finite(float(own), "own_ps"), finite(float(kit), "kit_ps")
                except (KeyError, ValueError) as error:
                    raise ReportError(f"{shown}: line {line} is garbled ({error}): {','.join(row)[:100]}") from None
                if quantity == "constraint":
                    continue
                # signoff's own floor on the kit's value, 1e-15 s
                share = (own_ps - kit_ps) / max(abs(kit_ps), 1e-3)
                points.append({"cell": cell, "arc": arc, "timing_type": timing_type, "table": table, "index": at,
                               "own_ps": own_ps, "kit_ps": kit_ps, "quantity": quantity, "error": abs(share),
                               "signed": share, "line": line})
    except FileNotFoundError:
        raise ReportError(f"{shown}: reference CSV of {corner} is missing") from None
    except (OSError, csv.Error) as error:
        raise ReportError(f"{shown}: reference CSV does not read ({error})") from None
    if not points:
        raise ReportError(f"{shown}: no delay or slew row")
    mark_occurrences(points)
    return points


def mark_occurrences(points: list[dict]) -> None:
    """Numbers each run of rows of one table, so that two timing groups of one name stay apart.

    A non-unate arc has two groups of the same name, and signoff writes each group's
    tables in turn, so the k-th run of rows of a table belongs to the k-th group.
    """
    seen: dict[tuple, int] = {}
    previous = None
    for point in points:
        key = (point["cell"], point["arc"], point["timing_type"], point["table"])
        if key != previous:
            seen[key] = seen.get(key, -1) + 1
            previous = key
        point["occurrence"] = seen[key]


def arc_name(related: str, pin: str, when: str | None) -> str:
    """The arc's name as signoff's CSV gives it (A-Y, or A-Y@!B&C with its when)."""
    name = f"{related}-{pin}"
    if when and when != "1":
        name += "@" + re.sub(r"\s*([^\w\s])\s*", r"\1", when).replace("*", "&")
    return name


def text_of(value) -> str:
    return str(value).strip().strip('"')


def read_library(root: Path, shown: str) -> dict:
    """The cells of one of our Liberty files and the index of each of their tables."""
    try:
        library = parse_liberty((root / shown).read_text())
    except FileNotFoundError:
        raise ReportError(f"{shown}: Liberty is missing") from None
    except Exception as error:
        raise ReportError(f"{shown}: not readable as Liberty ({type(error).__name__}: {str(error)[:120]})") from None
    try:
        if text_of(library["time_unit"]) != "1ns":
            raise ValueError(f"time_unit {library['time_unit']}")
        templates = {}
        for template in library.get_groups("lu_table_template"):
            variables = (text_of(template["variable_1"]), text_of(template["variable_2"]))
            if variables != ("input_net_transition", "total_output_net_capacitance"):
                raise ValueError(f"template {text_of(template.args[0])} is over {variables}")
            templates[text_of(template.args[0])] = template
        tables: dict[tuple, list] = {}
        cells = []
        for cell in library.get_groups("cell"):
            cell_name = text_of(cell.args[0])
            cells.append(cell_name)
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    timing_type = text_of(timing["timing_type"] or "combinational")
                    when = None if timing["when"] is None else text_of(timing["when"])
                    for related in text_of(timing["related_pin"]).split():
                        arc = arc_name(related, text_of(pin.args[0]), when)
                        for table in QUANTITIES:
                            for found in timing.get_groups(table):
                                key = (cell_name, arc, timing_type, table)
                                if text_of(found.args[0]) == "scalar":
                                    tables.setdefault(key, []).append(([], [], []))
                                    continue
                                template = templates.get(text_of(found.args[0]))
                                axes = [found if found[name] is not None else template
                                        for name in ("index_1", "index_2")]
                                if any(holder is None for holder in axes):
                                    raise ValueError(f"{cell_name} {arc} {table} has no index")
                                slews, loads = ([float(v) for v in holder.get_array(name).ravel()]
                                                for holder, name in zip(axes, ("index_1", "index_2")))
                                values = [[float(v) for v in row] for row in found.get_array("values")]
                                if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
                                    raise ValueError(f"{cell_name} {arc} {table} is not {len(slews)} by {len(loads)}")
                                tables.setdefault(key, []).append((slews, loads, values))
    except (KeyError, TypeError, ValueError, AttributeError, IndexError) as error:
        raise ReportError(f"{shown}: Liberty is garbled ({type(error).__name__}: {error})") from None
    return {"cells": cells, "tables": tables, "path": shown}


def sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def read_runs(root: Path, shown: str, tasks: list[str]) -> tuple[list[dict], dict[str, int]]:
    """build/runs.jsonl's invocations and, for each task asked for, the invocation that made its table."""
    try:
        lines = (root / shown).read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{shown}: runs log is missing") from None
    except OSError as error:
        raise ReportError(f"{shown}: runs log does not read ({error})") from None
    records = []
    for number, line in enumerate(lines, 1):
        try:
            record = json.loads(line)
            if record["commit"] is not None and not isinstance(record["commit"], str):
                raise TypeError(f"commit {record['commit']!r}")
            if not isinstance(record["command"], str) or not isinstance(record["started"], str):
                raise TypeError("command or start is not text")
            finite(record["wall_s"], "wall_s")
            if not isinstance(record.get("note", ""), str):
                raise TypeError(f"note {record['note']!r}")
            for task in record["tasks"]:
                if not isinstance(task["task"], str) or not isinstance(task["made"], bool):
                    raise TypeError(f"task {task!r:.60}")
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{shown}: line {number} is garbled ({type(error).__name__}: {error})") from None
        records.append(record)
    makers = {}
    for number, record in enumerate(records):
        for task in record["tasks"]:
            if task["made"]:
                makers[task["task"]] = number
    unmade = [task for task in tasks if task not in makers]
    if unmade:
        raise ReportError(f"{shown}: no invocation made {len(unmade)} of the {len(tasks)} tables, "
                          f"among them {listing(unmade[:4])}")
    return records, {task: makers[task] for task in tasks}


def task_names(corners, cells=flow.CELLS) -> list[str]:
    return [f"{characterise.short(cell)}.{parse(corner).process}.{corner}" for corner in corners for cell in cells]


def configured_cells(root: Path, shown: str) -> list[str]:
    """The [library] cells of a signoff configuration, which the study's variant was built for."""
    try:
        cells = tomllib.loads((root / shown).read_text())["library"]["cells"]
    except FileNotFoundError:
        raise ReportError(f"{shown}: configuration is missing") from None
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{shown}: no [library] cells ({type(error).__name__}: {error})") from None
    if not cells or not all(isinstance(cell, str) and cell in flow.CELLS for cell in cells):
        raise ReportError(f"{shown}: [library] cells {cells!r} are not among the project's cells")
    return cells


def read_misses(root: Path, shown: str) -> list[dict]:
    data = read_json(root / shown, shown, "misses.json")
    try:
        if not isinstance(data, list):
            raise TypeError("not a list")
        for miss in data:
            if not isinstance(miss["cell"], str) or \
                    any(key not in miss for key in ("arc", "edge", "slew", "load", "why", "swing_v", "direction")):
                raise ValueError(f"{miss!r:.80}")
            flow.described(miss)
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{shown}: misses.json is garbled ({type(error).__name__}: {error})") from None
    return data


def read_sweep(root: Path, kind: str) -> dict:
    shown = SWEEPS[kind]
    data = read_json(root / shown, shown, "sweep")
    try:
        if data["generator"] != "tundra_arcs.analysis.sweep" or data["corner"] != STUDIED:
            raise ValueError(f"a sweep by {data['generator']!r} at {data['corner']!r}")
        if (data["netlists"] is None) != (kind == "plain"):
            raise ValueError(f"netlists {data['netlists']!r} for a sweep of {kind} netlists")
        edges = []
        for edge in data["edges"]:
            sections = {section: finite(edge["sections"][section], f"{section} delay") for section in sweep.SECTIONS}
            supplies = [[finite(volts, "supply"), finite(delay, "delay")] for volts, delay in edge["supplies"]]
            if len(supplies) < 2 or edge["output_edge"] not in ("rise", "fall"):
                raise ValueError(f"{edge['cell']} has {len(supplies)} supplies and output edge {edge['output_edge']!r}")
            edges.append({"cell": str(edge["cell"]), "related_pin": str(edge["related_pin"]), "pin": str(edge["pin"]),
                          "when": str(edge["when"] or ""), "input_edge": str(edge["input_edge"]),
                          "output_edge": edge["output_edge"], "slew_ns": finite(edge["slew_ns"], "slew_ns"),
                          "load_pf": finite(edge["load_pf"], "load_pf"), "sections": sections, "supplies": supplies})
        if not edges:
            raise ValueError("no edge")
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{shown}: sweep is garbled ({type(error).__name__}: {error})") from None
    return {"path": shown, "commit": data.get("commit"), "command": data.get("command"), "edges": edges}


def stated_commit(report: Path) -> str | None:
    """The commit that a written report gives in its first line."""
    try:
        first = report.read_text().split("\n", 1)[0]
    except OSError:
        return None
    found = re.fullmatch(r"<!-- Generated by `.*` at (\S+); do not edit by hand\. -->", first)
    return found[1] if found else None


def tree_commit(root: Path) -> str:
    commit = flow.revision(root)
    if commit is None:
        raise ReportError(f"{root}: not a git tree, so the report has no commit (give --commit)")
    return commit


# figures

def median(values) -> float:
    return statistics.median(values)


def worst(points: list[dict]) -> dict:
    """The point with the largest error, the first in the CSV among equals."""
    found = None
    for point in points:
        if found is None or point["error"] > found["error"]:
            found = point
    return found


def locate(point: dict, library: dict, shown: str) -> tuple[float, float]:
    """The slew (ns) and load (pF) of a CSV row, from the Liberty's index of its table.

    The row's own value must be the Liberty's at that index, which also proves that the
    CSV was written from this library.
    """
    key = (point["cell"], point["arc"], point["timing_type"], point["table"])
    groups = library["tables"].get(key, [])
    if point["occurrence"] >= len(groups):
        raise ReportError(f"{shown}: line {point['line']} names {' '.join(key)}, which {library['path']} "
                          f"holds {len(groups)} times")
    slews, loads, values = groups[point["occurrence"]]
    if len(point["index"]) != 2 or point["index"][0] >= len(slews) or point["index"][1] >= len(loads):
        raise ReportError(f"{shown}: line {point['line']} has index {point['index']} outside the "
                          f"{len(slews)} by {len(loads)} table of {library['path']}")
    i, j = point["index"]
    if not math.isclose(values[i][j] * 1e3, point["own_ps"], rel_tol=VALUE_AGREES, abs_tol=1e-4):
        raise ReportError(f"{shown}: line {point['line']} gives {point['own_ps']:g} ps where {library['path']} "
                          f"holds {values[i][j] * 1e3:g} ps")
    return slews[i], loads[j]


def corner_errors(run: dict, corner: str, kind: str, points: list[dict], library: dict) -> dict:
    """A corner's kit median (signoff's figure, checked against its CSV) and each quantity's median and worst."""
    shown = f"build/signoff/{run['name']}/models/reference.{corner}.csv"
    figure = f"kit_median_error_{corner}_{kind}_pct"
    if figure not in run["figures"]:
        other = "extracted" if kind == "plain" else "plain"
        why = (f", only kit_median_error_{corner}_{other}_pct, so signoff judged other netlists"
               if f"kit_median_error_{corner}_{other}_pct" in run["figures"] else "")
        raise ReportError(f"{run['path']}: no figure {figure}{why}")
    kit_median = run["figures"][figure]
    from_csv = 100 * median([point["error"] for point in points])
    if abs(from_csv - kit_median) > FIGURE_AGREES:
        raise ReportError(f"{run['path']}: {figure} is {kit_median:.4f}% where {shown} gives {from_csv:.4f}%")
    found = {"kit_median": kit_median, "points": points}
    for point in points:
        locate(point, library, shown)
    for quantity in ("delay", "slew"):
        chosen = [point for point in points if point["quantity"] == quantity]
        if not chosen:
            raise ReportError(f"{shown}: no {quantity} row")
        top = worst(chosen)
        found[quantity] = {"median": 100 * median([point["error"] for point in chosen]), "worst": top,
                           "at": locate(top, library, shown), "count": len(chosen)}
    items = [item for item in run["checks"].get("reference", {}).get("items", []) if item["name"] == f"{corner}/{kind}"]
    if len(items) != 1:
        raise ReportError(f"{run['path']}: {len(items)} reference items {corner}/{kind}, expected one")
    found["met"] = items[0]["status"] == "pass"
    return found


def arcs_at(run: dict, corner: str) -> dict:
    """The arcs check's items at one corner: passed, failed, failed that signoff holds open, and the verdict."""
    if "arcs" not in run["checks"]:
        raise ReportError(f"{run['path']}: no arcs check")
    items = [item for item in run["checks"]["arcs"]["items"] if item["name"].split("/")[1:2] == [corner]]
    failed = [item for item in items if item["status"] != "pass"]
    held = [item for item in failed if item.get("pending")]
    verdict = "pass" if not failed else "open" if len(held) == len(failed) else "fail"
    return {"passed": len(items) - len(failed), "failed": len(failed), "held": len(held), "verdict": verdict,
            "count": len(items)}


def unexplained(run: dict, left_out: list[str], kind: str, rows: list[dict]) -> tuple[int, int, list[str]]:
    """The failed items of a measuring run: medians of left-out corners, items under pending rows, and the rest."""
    medians = {f"{corner}/{kind}" for corner in left_out}
    counted, held, rest = 0, 0, []
    for check_name, check in run["checks"].items():
        for item in check["items"]:
            if item["status"] == "pass":
                continue
            if check_name == "reference" and item["name"] in medians:
                counted += 1
            elif covering_row(rows, run["name"], run["stem"], check_name, item["name"]):
                held += 1
            else:
                rest.append(f"{check_name}:{item['name']}")
    return counted, held, rest


def check_measuring(run: dict, hiding: str, left_out: list[str], kind: str, rows: list[dict]) -> tuple[int, int]:
    """Every failure of a measuring run must be a median that the run named hiding leaves out, or pending."""
    counted, held, rest = unexplained(run, left_out, kind, rows)
    if rest:
        raise ReportError(f"{run['path']}: {len(rest)} failed items are neither the median of a corner that "
                          f"{RUNS[hiding][3]} leaves out nor under a signoff/pending row, so {RUNS[hiding][0]} "
                          f"would hide them: {listing(rest[:6])}")
    return counted, held


def check_library(root: Path, run: dict, corner: str, shown: str) -> None:
    """The library on disk must be the one the run judged."""
    if shown not in run["inputs"]:
        raise ReportError(f"{run['path']}: {shown} (corner {corner}) is not among the run's inputs")
    path = root / shown
    if not path.is_file():
        raise ReportError(f"{shown}: Liberty of {corner} is missing")
    if sha256(path) != run["inputs"][shown]:
        raise ReportError(f"{shown}: rewritten after {run['name']} ran (its hash differs from the run's input)")


def percent(value: float) -> str:
    return f"{value:.1f}%"


def signed(value: float) -> str:
    return f"{100 * value:+.1f}%"


def supply_spread(found: dict, corner: str) -> str:
    """One sentence on the supplies at which our ss section gives each edge the kit's delay."""
    nominal = parse(corner).voltage
    volts = {}
    for edge, kit in zip(found["edges"], found["kit"]):
        supply = sweep.supply_for(edge["supplies"], kit)
        if supply is not None:
            volts[edge_name(edge)] = supply
    outside = len(found["edges"]) - len(volts)
    tail = f", and {outside} of the {len(found['edges'])} edges do not reach it in the swept range" if outside else ""
    if not volts:
        return "No edge reaches the kit's delay under ss inside the swept supplies."
    low = min(volts, key=volts.get)
    high = max(volts, key=volts.get)
    text = (f"Under ss the kit's delay is reached between {volts[low]:.3f} V ({low}) and {volts[high]:.3f} V "
            f"({high}) against the corner's {nominal:g} V{tail}")
    if volts[low] < nominal < volts[high]:
        return text + (". These lie on both sides of the corner's supply, so no one supply shift of our ss "
                       "section gives the kit's table.")
    return text + "."


def placement(sections: dict[str, float], kit: float) -> str:
    """Where the kit's delay lies among our process sections' delays at the same point."""
    ordered = sorted(sections.items(), key=lambda item: item[1])
    if kit > ordered[-1][1]:
        return f"above every section (slowest {ordered[-1][0]})"
    if kit < ordered[0][1]:
        return f"below every section (fastest {ordered[0][0]})"
    for (low_name, low), (high_name, high) in zip(ordered, ordered[1:]):
        if low <= kit <= high:
            return f"between {low_name} and {high_name}"
    raise ReportError(f"kit delay {kit!r} is not a number")


def supply_text(supplies: list[list[float]], target: float, shown: str, name: str) -> str:
    try:
        volts = sweep.supply_for(supplies, target)
    except sweep.SweepError as error:
        raise ReportError(f"{shown}: {name}: {error}") from None
    if volts is None:
        low, high = min(v for v, _ in supplies), max(v for v, _ in supplies)
        return f"outside {low:g} to {high:g} V"
    return f"{volts:.3f} V"


# the report

class Inputs:
    """Everything the report reads, checked before anything is written."""

    def __init__(self, root: Path, allow_missing_study: bool):
        self.root = root
        self.pending = read_pending(root)
        self.lists = {key: read_corner_list(root, RUNS[key][3]) for key in ("complete", "release")}
        for key in ("complete", "release"):
            if sorted(self.lists[key]) != sorted(CORNERS):
                lacking = sorted(set(CORNERS) - set(self.lists[key]))
                extra = sorted(set(self.lists[key]) - set(CORNERS))
                raise ReportError(f"{RUNS[key][3]}: lists {len(self.lists[key])} corners, not the 16 kit corners "
                                  f"(lacking {listing(lacking)}; beyond them {listing(extra)})")
        bare = [corner for corner in CORNERS if self.lists["complete"][corner]["lib"] is None]
        if bare:
            raise ReportError(f"{RUNS['complete'][3]}: {listing(bare)} {'has' if len(bare) == 1 else 'have'} no lib")
        self.left_out = [corner for corner in CORNERS if self.lists["release"][corner]["lib"] is None]
        for corner in CORNERS:
            chosen = self.lists["release"][corner]["lib"]
            if chosen is not None and chosen != self.lists["complete"][corner]["lib"]:
                raise ReportError(f"{RUNS['release'][3]}: {corner} has lib {chosen}, not the measured "
                                  f"{self.lists['complete'][corner]['lib']}")

        self.runs_log, self.makers = read_runs(root, "build/runs.jsonl", task_names(CORNERS))
        self.complete = read_signoff(root, "complete")
        self.release = read_signoff(root, "release")
        self.corners = {}
        for corner in CORNERS:
            library_path = self.lists["complete"][corner]["lib"]
            check_library(root, self.complete, corner, library_path)
            if corner not in self.left_out:
                check_library(root, self.release, corner, library_path)
            library = read_library(root, library_path)
            points = read_reference(root, self.complete, corner)
            found = corner_errors(self.complete, corner, "plain", points, library)
            misses_path = str(Path(library_path).parent / "misses.json")
            found |= {"library": library, "misses": read_misses(root, misses_path), "misses_path": misses_path}
            arcs = arcs_at(self.release, corner)
            if corner in self.left_out and arcs["count"]:
                raise ReportError(f"{self.release['path']}: {arcs['count']} arcs items at {corner}, which "
                                  f"{RUNS['release'][3]} leaves out")
            if corner not in self.left_out and not arcs["count"]:
                raise ReportError(f"{self.release['path']}: no arcs item at {corner}, which is in the release set")
            found["arcs"] = arcs
            self.corners[corner] = found
        self.measuring = check_measuring(self.complete, "release", self.left_out, "plain", self.pending)
        self.study = Study(root, self, allow_missing_study)


class Study:
    """The ss study's inputs; any of them absent reads as not run only when that is allowed."""

    def __init__(self, root: Path, inputs: Inputs, allow_missing: bool):
        def present(shown: str) -> bool:
            if (root / shown).exists():
                return True
            if not allow_missing:
                raise ReportError(f"{shown}: input of the ss study is missing (--allow-missing-study "
                                  f"writes the report without it)")
            return False

        self.extracted = None
        needed = ["build/kit_c/runs.jsonl",
                  *[f"build/signoff/{RUNS[key][0]}/report.json" for key in ("kit_c-complete", "kit_c-study")]]
        self.extracted_absent = [shown for shown in needed if not present(shown)]
        if not self.extracted_absent:
            self.extracted = self.read_extracted(root, inputs)
        self.sweeps = {}
        for kind in SWEEPS:
            if present(SWEEPS[kind]):
                self.sweeps[kind] = read_sweep(root, kind)
        for kind, found in self.sweeps.items():
            if kind == "plain":
                source, points, library = inputs.complete, inputs.corners[STUDIED]["points"], \
                    inputs.corners[STUDIED]["library"]
            elif self.extracted is None:
                found["kit"] = None
                continue
            else:
                source, points, library = self.extracted["complete"], self.extracted["points"], \
                    self.extracted["library"]
            found["kit"] = [kit_value(edge, points, library, source) for edge in found["edges"]]

    def read_extracted(self, root: Path, inputs: Inputs) -> dict:
        lists = {key: read_corner_list(root, RUNS[key][3]) for key in ("kit_c-complete", "kit_c-study")}
        for key, corners in lists.items():
            if sorted(corners) != sorted(STUDY_CORNERS):
                raise ReportError(f"{RUNS[key][3]}: lists {listing(sorted(corners))}, not {listing(STUDY_CORNERS)}")
        cells = configured_cells(root, KIT_C_CONFIG)
        runs_log, makers = read_runs(root, "build/kit_c/runs.jsonl", task_names(STUDY_CORNERS, cells))
        complete, study = read_signoff(root, "kit_c-complete"), read_signoff(root, "kit_c-study")
        left_out = [corner for corner in STUDY_CORNERS if lists["kit_c-study"][corner]["lib"] is None]
        medians = {}
        points = library = None
        for corner in STUDY_CORNERS:
            library_path = lists["kit_c-complete"][corner]["lib"]
            if library_path is None:
                raise ReportError(f"{RUNS['kit_c-complete'][3]}: {corner} has no lib")
            check_library(root, complete, corner, library_path)
            corner_library = read_library(root, library_path)
            corner_points = read_reference(root, complete, corner)
            found = corner_errors(complete, corner, "extracted", corner_points, corner_library)
            medians[corner] = {"median": found["kit_median"], "met": found["met"]}
            if corner == STUDIED:
                points, library = corner_points, corner_library
        measuring = check_measuring(complete, "kit_c-study", left_out, "extracted", inputs.pending)
        same_cells = {}
        for corner in STUDY_CORNERS:
            chosen = [point["error"] for point in inputs.corners[corner]["points"] if point["cell"] in cells]
            same_cells[corner] = 100 * median(chosen)
        return {"complete": complete, "study": study, "runs": runs_log, "makers": makers, "left_out": left_out,
                "medians": medians, "points": points, "library": library, "measuring": measuring,
                "cells": cells, "plain_same_cells": same_cells}


def kit_value(edge: dict, points: list[dict], library: dict, run: dict) -> float:
    """The kit's delay at a swept edge's point, from the reference CSV of the studied corner."""
    shown = f"build/signoff/{run['name']}/models/reference.{STUDIED}.csv"
    arc = arc_name(edge["related_pin"], edge["pin"], edge["when"])
    table = f"cell_{edge['output_edge']}"
    found = set()
    for point in points:
        if (point["cell"], point["arc"], point["table"]) != (edge["cell"], arc, table):
            continue
        slew, load = locate(point, library, shown)
        if math.isclose(slew, edge["slew_ns"], rel_tol=INDEX_AGREES) and \
                math.isclose(load, edge["load_pf"], rel_tol=INDEX_AGREES):
            found.add(point["kit_ps"])
    name = edge_name(edge)
    if not found:
        raise ReportError(f"{shown}: no kit value of {name} at {edge['slew_ns']:g} ns and {edge['load_pf']:g} pF")
    if len(found) > 1:
        raise ReportError(f"{shown}: {len(found)} kit values of {name} at {edge['slew_ns']:g} ns and "
                          f"{edge['load_pf']:g} pF")
    return found.pop()


def invocation_rows(records: list[dict], makers: dict[str, int]) -> list[list]:
    rows = []
    for number in sorted(set(makers.values())):
        record = records[number]
        standing = sum(1 for maker in makers.values() if maker == number)
        made = sum(1 for task in record["tasks"] if task["made"])
        command = f"`{record['command']}`" + (f" ({record['note']})" if record.get("note") else "")
        rows.append([record["started"], record["commit"] or "none recorded", command,
                     standing, made, len(record["tasks"]) - made])
    return rows


INVOCATION_HEADER = ["started", "commit", "command", "tables standing", "tasks made", "tasks reused"]


def report(inputs: Inputs, commit: str, command: str, plot_link: str) -> str:
    corners = inputs.corners
    lines = [f"<!-- Generated by `{command}` at {commit}; do not edit by hand. -->", "# Kit corners", "",
             "We characterise the eight cells at all 16 corners for which the kit ships sky130_fd_sc_hd Liberty, "
             "and signoff compares every delay and slew entry of our tables with the kit's table of the same arc "
             "at the same point. Its median error must be at most 25% on plain netlists (10% on extracted ones). "
             "The measuring run judges every corner, and the release set leaves out each corner that missed. "
             f"This file is generated by `{command}` from the files that `make corners` leaves in build/.", ""]

    # provenance
    lines += ["## Provenance", "",
              "Each table of the 16 corners was made by the latest characterisation invocation that ran it rather "
              "than reusing it (build/runs.jsonl). The invocations that made a table still standing are:", ""]
    lines += markdown_table(INVOCATION_HEADER, invocation_rows(inputs.runs_log, inputs.makers))
    runs = [inputs.complete, inputs.release]
    lines += ["", "The signoff runs:", ""]
    lines += markdown_table(["run", "command", "verdict", "commit"],
                            [[run["name"], f"`{run['command']}`", run["verdict"],
                              run["commit"] or f"{commit} (this report's)"] for run in runs])
    if not all(run["commit"] for run in runs):
        lines += ["", "signoff's report.json records no commit, so a run without one is given this report's commit."]

    # per corner
    lines += ["", "## Errors against the kit", "",
              "The kit median is signoff's figure kit_median_error_CORNER_plain_pct from the measuring run "
              "(tundra-complete), over every delay and slew entry. We recompute it from the run's "
              "models/reference.CORNER.csv and the two agree at every corner. The delay and slew columns split "
              "the same entries. An error is our value against the kit's, as a share of the kit's, and the worst "
              "is the entry furthest from the kit, with its sign (positive where our value is the larger).", ""]
    rows = []
    for corner in CORNERS:
        found, condition = corners[corner], parse(corner)
        rows.append([corner, condition.process, f"{condition.temperature:g}", f"{condition.voltage:g}",
                     percent(found["kit_median"]), "met" if found["met"] else "missed",
                     percent(found["delay"]["median"]), signed(found["delay"]["worst"]["signed"]),
                     percent(found["slew"]["median"]), signed(found["slew"]["worst"]["signed"]),
                     "left out" if corner in inputs.left_out else "release"])
    lines += markdown_table(["corner", "process", "temperature (C)", "supply (V)", "kit median", "25% bound",
                             "delay median", "worst delay", "slew median", "worst slew", "set"], rows)
    lines += ["", f"![Errors against the kit at every corner]({plot_link})", "",
              "The plot shows each corner's delay and slew errors as boxes from the first to the third quartile, "
              "with whiskers from the 5th to the 95th percentile and the median marked. Corners left out of the "
              "release set are shaded.", "",
              "### Worst entries", ""]
    rows = []
    for corner in CORNERS:
        for quantity in ("delay", "slew"):
            found = corners[corner][quantity]
            top, (slew, load) = found["worst"], found["at"]
            rows.append([corner, quantity, signed(top["signed"]), characterise.short(top["cell"]), top["arc"],
                         top["table"], f"{slew:.4g}", f"{load:.4g}", f"{top['own_ps']:.4g}", f"{top['kit_ps']:.4g}"])
    lines += markdown_table(["corner", "quantity", "error", "cell", "arc", "table", "slew (ns)", "load (pF)",
                             "ours (ps)", "kit (ps)"], rows)
    near_zero = [corners[corner]["delay"]["worst"] for corner in CORNERS
                 if abs(corners[corner]["delay"]["worst"]["kit_ps"]) < 10]
    if near_zero:
        apart = max(abs(top["own_ps"] - top["kit_ps"]) for top in near_zero)
        lines += ["", f"At {len(near_zero)} corners the worst delay is an entry where the kit's delay lies within "
                      f"10 ps of zero (a slow input edge into a small load, where the output crosses half the supply "
                      f"about when the input does), so its share of the kit's value is large while the two differ "
                      f"by at most {apart:.0f} ps."]

    # arcs verdicts
    lines += ["", "## Arcs check of the release run", "",
              "The arcs check of tundra-release simulates each table again at a grid point and between points. "
              "Open items failed but stand under a signoff/pending row that signoff accepted for them.", ""]
    rows = []
    for corner in CORNERS:
        arcs = corners[corner]["arcs"]
        if corner in inputs.left_out:
            rows.append([corner, "-", "-", "-", "left out"])
        else:
            rows.append([corner, arcs["passed"], arcs["failed"], arcs["held"], arcs["verdict"]])
    lines += markdown_table(["corner", "passed", "failed", "failed, open", "verdict"], rows)
    elsewhere = [item["name"] for item in inputs.release["checks"]["arcs"]["items"]
                 if item["name"].split("/")[1:2] not in [[corner] for corner in CORNERS]]
    if elsewhere:
        lines += ["", f"{len(elsewhere)} arcs items belong to no corner: {listing(elsewhere[:6])}."]

    # left out
    lines += left_out_section(inputs)

    # measuring run
    counted, held = inputs.measuring
    lines += ["", "## Failures of the measuring run", "",
              f"tundra-complete has the verdict {inputs.complete['verdict']}. Every item it failed is either the "
              f"kit median of a corner that the release set leaves out ({counted}) or stands under a "
              f"signoff/pending row ({held}), so the release run hides no fault that the measuring run found."]

    lines += study_section(inputs, commit)
    return "\n".join(lines) + "\n"


def left_out_section(inputs: Inputs) -> list[str]:
    lines = ["", "## Left out", ""]
    if inputs.left_out:
        lines += ["A corner whose kit median missed the bound has no lib in signoff/corners-release.toml and stands "
                  "in signoff/pending, so the release run judges nothing there.", ""]
        rows = []
        for corner in inputs.left_out:
            found = inputs.corners[corner]
            row = covering_row(inputs.pending, inputs.release["name"], inputs.release["stem"], "liberty",
                               f"{corner}/present")
            rows.append([corner, percent(found["kit_median"]), "met" if found["met"] else "missed",
                         row["reason"] if row else "no row"])
        lines += markdown_table(["corner", "kit median (tundra-complete)", "25% bound", "signoff/pending"], rows)
    else:
        lines.append("The release set holds every corner.")

    rows = []
    for corner in CORNERS:
        found = inputs.corners[corner]
        missing = [cell for cell in flow.CELLS if cell not in found["library"]["cells"]]
        listed = {}
        for miss in found["misses"]:
            listed.setdefault(miss["cell"], []).append(miss)
        for cell in flow.CELLS:
            row = covering_row(inputs.pending, inputs.release["name"], inputs.release["stem"], "liberty",
                               f"{cell}/{corner}/present")
            if cell not in missing and row is None:
                continue
            if cell in listed:
                miss = listed[cell][0]
                figure = flow.described(miss)
                if len(listed[cell]) > 1:
                    figure += f" (and {len(listed[cell]) - 1} more points)"
                source = found["misses_path"]
            elif row is not None:
                errors = [point["error"] for point in found["points"] if point["cell"] == cell]
                figure = f"{percent(100 * median(errors))} median against the kit" if errors else row["reason"]
                source = f"signoff/pending {row['key']}"
            else:
                raise ReportError(f"{found['library']['path']}: lacks {characterise.short(cell)}, which neither "
                                  f"{found['misses_path']} nor signoff/pending accounts for")
            rows.append([corner, characterise.short(cell), "yes" if cell in missing else "no", source, figure])
    lines += ["", "Cells left out of a corner's library, from the misses.json written beside it and the "
                  "cell rows of signoff/pending:", ""]
    if rows:
        lines += markdown_table(["corner", "cell", "absent from the Liberty", "from", "measured"], rows)
    else:
        lines.append("None. Every library holds all eight cells.")
    return lines


def edge_name(edge: dict) -> str:
    return f"{characterise.short(edge['cell'])} {arc_name(edge['related_pin'], edge['pin'], edge['when'])} " \
           f"cell_{edge['output_edge']}"


def absent_text(paths: list[str]) -> str:
    return f"{listing(paths)} {'is' if len(paths) == 1 else 'are'} absent"


def study_section(inputs: Inputs, commit: str) -> list[str]:
    study = inputs.study
    lines = ["", "## The ss study", "",
             f"To see how much of an ss corner's distance from the kit comes from parasitics, we characterised "
             f"the cells again on signoff's extracted netlists (kit_c, parasitics = \"c\") at {STUDIED} and "
             f"tt_025C_1v80, and swept a few arcs over process section and supply at {STUDIED}."]
    lines += ["", "### Plain against extracted", ""]
    extracted = study.extracted
    if extracted is None:
        lines.append(f"Not run, because {absent_text(study.extracted_absent)}.")
    else:
        lines += ["The kit_c tables were made by these invocations (build/kit_c/runs.jsonl):", ""]
        lines += markdown_table(INVOCATION_HEADER, invocation_rows(extracted["runs"], extracted["makers"]))
        counted, held = extracted["measuring"]
        lines += ["", "The signoff runs:", ""]
        lines += markdown_table(["run", "command", "verdict", "commit"],
                                [[run["name"], f"`{run['command']}`", run["verdict"],
                                  run["commit"] or f"{commit} (this report's)"]
                                 for run in (extracted["complete"], extracted["study"])])
        lines += ["", f"Every failed item of tundra-kit_c-complete is the median of a corner that "
                      f"signoff/corners-kit_c-study.toml leaves out ({counted}) or stands under a signoff/pending "
                      f"row ({held}).", "",
                  "The gap of a corner is its plain median error against the kit. The parasitics' share of it is "
                  "the plain median less the extracted one, and the rest is left to the device models. kit_c "
                  f"holds {len(extracted['cells'])} of the {len(flow.CELLS)} cells "
                  f"({listing(sorted(characterise.short(c) for c in set(flow.CELLS) - set(extracted['cells'])))} "
                  "left out, see signoff/tundra-kit_c.toml), so the split uses the plain median over the same "
                  "cells, taken from the plain run's reference CSV in the way signoff takes its figure.", ""]
        rows = []
        for corner in STUDY_CORNERS:
            plain, found = extracted["plain_same_cells"][corner], extracted["medians"][corner]
            rows.append([corner, percent(inputs.corners[corner]["kit_median"]), percent(plain),
                         percent(found["median"]), "met" if found["met"] else "missed",
                         f"{plain - found['median']:.1f}", f"{found['median']:.1f}"])
        lines += markdown_table(["corner", "plain median, all cells", "plain median, kit_c cells",
                                 "extracted median", "10% bound", "parasitics (points)", "models (points)"], rows)
        plain = extracted["plain_same_cells"][STUDIED]
        share = (plain - extracted["medians"][STUDIED]["median"]) / plain if plain else 0.0
        lines += ["", f"At {STUDIED} the parasitics take {100 * share:.0f}% of the gap. The other ss corners were "
                      f"not characterised on extracted netlists, so the split below is an estimate that gives "
                      f"each the same shares as {STUDIED}. It is not measured.", ""]
        rows = [[corner, percent(inputs.corners[corner]["kit_median"]),
                 f"{share * inputs.corners[corner]['kit_median']:.1f}",
                 f"{(1 - share) * inputs.corners[corner]['kit_median']:.1f}"]
                for corner in CORNERS if corner.startswith("ss_") and corner != STUDIED]
        lines += markdown_table(["corner", "plain median (measured)", "parasitics, estimate (points)",
                                 "models, estimate (points)"], rows)

    for kind in SWEEPS:
        lines += ["", f"### Sweep on {kind} netlists", ""]
        if kind not in study.sweeps:
            lines.append(f"Not run, because {absent_text([SWEEPS[kind]])}.")
            continue
        found = study.sweeps[kind]
        run_name = "tundra-complete" if kind == "plain" else "tundra-kit_c-complete"
        lines.append(f"From {found['path']}, written at {found['commit'] or 'an unrecorded commit'} by "
                     f"`{found['command'] or 'an unrecorded command'}`. Each edge runs at the centre point of its "
                     f"kit grid at {STUDIED}, under every process section at the corner's supply and under ss over "
                     f"supplies around it. Delays are in ps.")
        if found["kit"] is None:
            lines += ["", "The kit's values come from tundra-kit_c-complete, which was not run, so they are left out.",
                      ""]
        else:
            lines += ["", f"The kit column is the kit's delay at the same point, read from build/signoff/{run_name}/"
                          f"models/reference.{STUDIED}.csv, and the last column is the supply at which our ss "
                          f"section gives that delay.", ""]
        rows = []
        for number, edge in enumerate(found["edges"]):
            name = edge_name(edge)
            row = [name, f"{edge['slew_ns']:.4g}", f"{edge['load_pf']:.4g}",
                   *[f"{edge['sections'][section]:.2f}" for section in sweep.SECTIONS]]
            if found["kit"] is not None:
                kit = found["kit"][number]
                row += [f"{kit:.2f}", placement(edge["sections"], kit),
                        supply_text(edge["supplies"], kit, found["path"], name)]
            rows.append(row)
        header = ["edge", "slew (ns)", "load (pF)", *sweep.SECTIONS]
        if found["kit"] is not None:
            header += ["kit", "kit among our sections", "supply for the kit's delay"]
        lines += markdown_table(header, rows)
        if found["kit"] is not None:
            lines += ["", supply_spread(found, STUDIED)]
        supplies = sorted({volts for edge in found["edges"] for volts, _ in edge["supplies"]})
        lines += ["", "Under ss over supply:", ""]
        rows = []
        for edge in found["edges"]:
            by_supply = dict((volts, delay) for volts, delay in edge["supplies"])
            rows.append([edge_name(edge),
                         *[f"{by_supply[volts]:.2f}" if volts in by_supply else "-" for volts in supplies]])
        lines += markdown_table(["edge", *[f"{volts:g} V" for volts in supplies]], rows)
    return lines


# the plot

def draw(inputs: Inputs, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    figure, axes = pyplot.subplots(figsize=(12, 5))
    colours = {"delay": "tab:blue", "slew": "tab:orange"}
    for number, corner in enumerate(CORNERS):
        if corner in inputs.left_out:
            axes.axvspan(number - 0.5, number + 0.5, color="0.88", zorder=0)
        for offset, quantity in ((-0.18, "delay"), (0.18, "slew")):
            errors = [100 * point["error"] for point in inputs.corners[corner]["points"]
                      if point["quantity"] == quantity]
            boxes = axes.boxplot([errors], positions=[number + offset], widths=0.3, whis=(5, 95),
                                 showfliers=False, patch_artist=True)
            for box in boxes["boxes"]:
                box.set_facecolor(colours[quantity])
                box.set_alpha(0.8)
            for median_line in boxes["medians"]:
                median_line.set_color("black")
    axes.axhline(PLAIN_BOUND, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS, rotation=45, ha="right", fontsize=8)
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.set_ylim(bottom=0)
    axes.set_ylabel("error against the kit (%)", fontsize=9)
    axes.tick_params(axis="y", labelsize=8)
    axes.grid(True, axis="y", linewidth=0.3)
    handles = [Patch(color=colours["delay"], label="delay"), Patch(color=colours["slew"], label="slew"),
               Line2D([], [], color="tab:red", linestyle="--", label="25% bound on the median"),
               Patch(color="0.88", label="left out of the release set")]
    axes.legend(handles=handles, fontsize=8, loc="upper left")
    axes.set_title("Delay and slew entries against the kit's tables (tundra-complete)", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    # no Software key, so that a rerun on the same inputs writes the same bytes
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=TOOL, description="write the Markdown report of the 16 kit corners")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root (default: here)")
    parser.add_argument("--output", type=Path, default=Path("reports/corners.md"), help="relative to the root")
    parser.add_argument("--commit", help="commit of the report (default: git rev-parse --short HEAD, +dirty, "
                                         "or with --check the one the written report gives)")
    parser.add_argument("--allow-missing-study", action="store_true",
                        help="write the ss study's absent inputs as not run instead of failing")
    parser.add_argument("--check", action="store_true", help="exit 1 if the report is not up to date")
    args = parser.parse_args(argv)
    command = f"PYTHONPATH=src python3 {TOOL}" + " --allow-missing-study" * args.allow_missing_study
    root = args.root.resolve()
    output = root / args.output
    plot = output.parent / output.stem / "errors.png"
    try:
        inputs = Inputs(root, args.allow_missing_study)
        # the written report's own commit, because a check runs after the report was committed
        commit = args.commit or (stated_commit(output) if args.check else None) or tree_commit(root)
        text = report(inputs, commit, command, f"{output.stem}/errors.png")
    except ReportError as error:
        print(f"write_corners_report: {error}", file=sys.stderr)
        return 1
    if not args.check:
        draw(inputs, plot)
    return write_or_check(output, text, command, argv)


if __name__ == "__main__":
    sys.exit(main())
