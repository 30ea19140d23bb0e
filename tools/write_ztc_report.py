#!/usr/bin/env python3
"""Write reports/ztc.md and its plots from the ZTC searches and their confirmations.

Every cell of the set must have both a search file and a confirmation file, and each is
checked for shape before anything is written. A figure of the search is shown as
confirmed only when a confirmation sweep of the same search and supply passed. Failed
figures are left out of the tables and listed with their error instead.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from report_file import listing, markdown_table, write_or_check

from tundra_arcs import characterise
from tundra_arcs.analysis.ztc import SETS

TOOL = "tools/write_ztc_report.py"
MODELS_UP_TO = 125.0    # C
VOLTS = 4               # decimals a supply is matched to

# the searches plotted, by cell and a text their name holds
PLOTTED = [("xnor2_1", "A->Y rise when !B at centre"), ("xnor2_1", "A->Y fall when !B at centre"),
           ("clkbuf_8", "A->X rise when 1 at centre"), ("inv_1", "A->Y fall when 1 at centre"),
           ("fa_1", "A->COUT rise when B&!CIN at centre")]


class ReportError(Exception):
    pass


# shape checks

def number(value, what: str, nullable: bool = False) -> float | None:
    if value is None and nullable:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a number")
    return float(value)


def count(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{what} is {value!r}, not a count")
    return value


def text(value, what: str, nullable: bool = False) -> str | None:
    if value is None and nullable:
        return None
    if not isinstance(value, str):
        raise ValueError(f"{what} is {value!r}, not a string")
    return value


def choice(value, what: str, options: tuple) -> str:
    if value not in options:
        raise ValueError(f"{what} is {value!r}, not one of {', '.join(map(str, options))}")
    return value


def records(value, what: str) -> list[dict]:
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        raise ValueError(f"{what} is not a list of records")
    return value


def numbers(value, what: str, nullable: bool = False) -> list:
    if not isinstance(value, list):
        raise ValueError(f"{what} is not a list")
    return [number(entry, what, nullable) for entry in value]


def strings(value, what: str) -> list[str]:
    if not isinstance(value, list):
        raise ValueError(f"{what} is not a list")
    return [text(entry, what) for entry in value]


def volts(value: float) -> float:
    return round(value, VOLTS)


def check_run(data, generator: str, cell: str) -> None:
    if not isinstance(data, dict):
        raise ValueError("the file is not a record")
    if data.get("generator") != generator:
        raise ValueError(f"generator is {data.get('generator')!r}, not {generator}")
    if characterise.short(text(data["cell"], "cell")) != cell:
        raise ValueError(f"it holds {data['cell']}")
    text(data["commit"], "commit")
    text(data["command"], "command")
    count(data["transients"], "transients")
    count(data["sessions"], "sessions")
    number(data["seconds"], "seconds")


def check_extreme(value, what: str) -> None:
    if not isinstance(value, dict):
        raise ValueError(f"{what} is not a record")
    number(value["temperature_c"], f"{what} temperature")
    number(value["delay_ns"], f"{what} delay")
    choice(value["where"], f"{what} where", ("end", "inside"))


def check_search(search: dict) -> None:
    name = text(search["name"], "search name")
    for key in ("related_pin", "pin", "timing_type", "timing_sense", "when"):
        text(search[key], f"{key} of {name}")
    choice(search["input_edge"], f"input edge of {name}", ("rise", "fall"))
    choice(search["output_edge"], f"output edge of {name}", ("rise", "fall"))
    choice(search["point"], f"point of {name}", ("centre", "corner"))
    number(search["slew_ns"], f"slew of {name}")
    number(search["load_pf"], f"load of {name}")
    strings(search["failures"], f"failures of {name}")

    switching = search["switching"]
    if not isinstance(switching, dict) or not isinstance(switching["stops"], bool):
        raise ValueError(f"switching of {name} is garbled")
    number(switching["lowest_switching_v"], f"lowest switching supply of {name}", nullable=not switching["stops"])

    crossing = search["crossing"]
    if not isinstance(crossing, dict):
        raise ValueError(f"crossing of {name} is not a record")
    status = choice(crossing["status"], f"crossing status of {name}", ("crossings", "none in range", "failed"))
    if status == "none in range":
        choice(crossing["direction"], f"direction of {name}", ("inverted", "direct"))
    found = records(crossing["crossings"], f"crossings of {name}")
    if status == "crossings" and not found:
        raise ValueError(f"{name} reports crossings but lists none")
    for entry in found:
        number(entry["vztc_v"], f"VZTC of {name}")
        number(entry["spread_ns"], f"spread at the VZTC of {name}")
        text(entry["below"], f"direction below the VZTC of {name}")

    supplies = set()
    for row in records(search["temperatures"], f"temperatures of {name}"):
        supply = volts(number(row["supply_v"], f"supply of {name}"))
        if supply in supplies:
            raise ValueError(f"{name} has two rows at {supply:g} V")
        supplies.add(supply)
        status = choice(row["status"], f"status of {name} at {supply:g} V", ("found", "flat", "failed"))
        if status == "found":
            check_extreme(row["worst"], f"worst of {name} at {supply:g} V")
            check_extreme(row["best"], f"best of {name} at {supply:g} V")
        text(row.get("why"), f"why of {name} at {supply:g} V", nullable=True)

    curve = search["curve"]
    if not isinstance(curve, dict):
        raise ValueError(f"curve of {name} is not a record")
    scan = numbers(curve["supplies_v"], f"curve supplies of {name}")
    temperatures = numbers(curve["temperatures_c"], f"curve temperatures of {name}")
    rows = curve["delay_ns"]
    if not isinstance(rows, list) or len(rows) != len(temperatures):
        raise ValueError(f"curve of {name} has not one row a temperature")
    for row in rows:
        if len(numbers(row, f"curve delay of {name}", nullable=True)) != len(scan):
            raise ValueError(f"curve of {name} has not one delay a supply")


def check_sweep(sweep: dict) -> None:
    name = text(sweep["name"], "sweep name")
    supply = number(sweep["supply_v"], f"supply of the sweep of {name}")
    choice(sweep["status"], f"status of {name} at {supply:g} V", ("passed", "failed"))
    if not isinstance(sweep["flat"], bool):
        raise ValueError(f"flat of {name} at {supply:g} V is not true or false")
    for key in ("worst", "best"):
        extreme = sweep[key]
        if not isinstance(extreme, dict):
            raise ValueError(f"{key} of {name} at {supply:g} V is not a record")
        for field in ("searched_c", "searched_ns", "dense_c", "dense_ns", "error_ns", "allowed_ns",
                      "temperature_error_c"):
            number(extreme[field], f"{key} {field} of {name} at {supply:g} V", nullable=True)
    strings(sweep["why"], f"why of {name} at {supply:g} V")


def check_crossing(entry: dict) -> None:
    name = text(entry["name"], "crossing name")
    number(entry["vztc_v"], f"VZTC of {name}")
    supplies = numbers(entry["supplies_v"], f"supplies of the crossing of {name}")
    spreads = numbers(entry["spread_ns"], f"spreads of the crossing of {name}", nullable=True)
    if len(spreads) != len(supplies):
        raise ValueError(f"crossing of {name} has not one spread a supply")
    status = choice(entry["status"], f"crossing status of {name}", ("passed", "failed"))
    why = strings(entry["why"], f"why of the crossing of {name}")

    # a supply where the edge did not switch has no spread, and only a failed confirmation may say so
    if None in spreads and (status != "failed" or not why):
        raise ValueError(f"crossing of {name} lacks a spread without failing for it")


# reading

def read_json(path: Path, what: str):
    if not path.is_file():
        raise ReportError(f"{path}: {what} is missing")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise ReportError(f"{path}: {what} does not read ({message})") from None


def read_search(path: Path, cell: str) -> dict:
    data = read_json(path, "search file")
    try:
        check_run(data, "tundra_arcs.analysis.ztc", cell)
        numbers(data["itd_supplies"], "ITD supplies")
        numbers(data["grid_temperatures"], "grid temperatures")
        names = set()
        for search in records(data["searches"], "searches"):
            check_search(search)
            if search["name"] in names:
                raise ValueError(f"two searches are named {search['name']}")
            names.add(search["name"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: search file is garbled ({type(error).__name__}: {error})") from None
    data["searches"] = sorted(data["searches"], key=lambda search: search["name"])
    return data


def read_confirmation(path: Path, cell: str, searches: dict[str, dict]) -> dict:
    """The confirmation, each entry checked against the search it names."""
    data = read_json(path, "confirmation file")
    try:
        check_run(data, "tundra_arcs.checks.confirm", cell)
        sweeps: dict[tuple[str, float], dict] = {}
        for sweep in records(data["sweeps"], "sweeps"):
            check_sweep(sweep)
            key = (sweep["name"], volts(sweep["supply_v"]))
            row = search_row(searches, *key)
            if key in sweeps:
                raise ValueError(f"two sweeps of {key[0]} at {key[1]:g} V")
            searched = sweep["worst"]["searched_c"]
            if row.get("worst") and searched is not None and abs(searched - row["worst"]["temperature_c"]) > 1e-6:
                raise ValueError(f"the sweep of {key[0]} at {key[1]:g} V checks a worst at {searched:g} C, "
                                 f"the search found {row['worst']['temperature_c']:g} C")
            sweeps[key] = sweep
        crossings: dict[tuple[str, float], dict] = {}
        for entry in records(data["crossings"], "crossings"):
            check_crossing(entry)
            key = (entry["name"], volts(entry["vztc_v"]))
            if key[0] not in searches:
                raise ValueError(f"it confirms {key[0]}, which is not a search")
            if key[1] not in {volts(crossing["vztc_v"]) for crossing in searches[key[0]]["crossing"]["crossings"]}:
                raise ValueError(f"it confirms a crossing of {key[0]} at {key[1]:g} V that the search does not report")
            if key in crossings:
                raise ValueError(f"two confirmations of the crossing of {key[0]} at {key[1]:g} V")
            crossings[key] = entry
        skipped: dict[tuple[str, float | None], str] = {}
        for entry in records(data["skipped"], "skipped"):
            name = text(entry["name"], "skipped name")
            supply = number(entry["supply_v"], f"supply of skipped {name}", nullable=True)
            if supply is None:
                if name not in searches:
                    raise ValueError(f"it skips {name}, which is not a search")
            else:
                supply = volts(supply)
                search_row(searches, name, supply)
            skipped[(name, supply)] = text(entry["why"], f"why {name} was skipped")
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: confirmation file is garbled ({type(error).__name__}: {error})") from None
    return {**data, "sweeps": sweeps, "crossings": crossings, "skipped": skipped,
            "switching": read_switching(data, searches)}


def read_switching(data: dict, searches: dict[str, dict]) -> dict[str, dict]:
    """The switching confirmations by search name, each of a search that stops switching."""
    found: dict[str, dict] = {}
    try:
        for entry in records(data["switching"], "switching"):
            name = text(entry["name"], "switching name")
            if name not in searches or not searches[name]["switching"]["stops"]:
                raise ValueError(f"it confirms where {name} stops switching, which the search does not report")
            if name in found:
                raise ValueError(f"two switching confirmations of {name}")
            choice(entry["status"], f"switching status of {name}", ("passed", "failed"))
            strings(entry["why"], f"why of the switching of {name}")
            found[name] = entry
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"confirmation of {data.get('cell')} is garbled ({type(error).__name__}: {error})") from None
    return found


def search_row(searches: dict[str, dict], name: str, supply: float) -> dict:
    if name not in searches:
        raise ValueError(f"it confirms {name}, which is not a search")
    for row in searches[name]["temperatures"]:
        if volts(row["supply_v"]) == supply:
            return row
    raise ValueError(f"it confirms {name} at {supply:g} V, which the search did not run")


def read_cells(folder: Path, cells: list[str]) -> list[dict]:
    """Search and confirmation of every cell, sorted by name, with no file left over."""
    for kind in ("searches", "confirm"):
        if not (folder / kind).is_dir():
            raise ReportError(f"{folder / kind}: folder is missing")
        extra = sorted(path.stem for path in (folder / kind).glob("*.json") if path.stem not in cells)
        if extra:
            raise ReportError(f"{folder / kind}: holds {', '.join(extra)}, which are not among the cells")
    runs = []
    for cell in sorted(cells):
        search = read_search(folder / "searches" / f"{cell}.json", cell)
        by_name = {entry["name"]: entry for entry in search["searches"]}
        confirmation = read_confirmation(folder / "confirm" / f"{cell}.json", cell, by_name)
        runs.append({"cell": cell, "search": search, "confirmation": confirmation})
    return runs


# figures

def row_state(run: dict, search: dict, row: dict) -> tuple[str, dict | None]:
    """passed, failed, unconfirmed or skipped for the row of one supply, with its sweep."""
    confirmation = run["confirmation"]
    key = (search["name"], volts(row["supply_v"]))
    sweep = confirmation["sweeps"].get(key)
    if sweep:
        return sweep["status"], sweep
    if key in confirmation["skipped"] or (search["name"], None) in confirmation["skipped"]:
        return "skipped", None
    return "unconfirmed", None


def crossing_states(run: dict, search: dict) -> list[tuple[dict, str, dict | None]]:
    confirmation = run["confirmation"]
    states = []
    if search["crossing"]["status"] != "crossings":
        return states
    for crossing in search["crossing"]["crossings"]:
        entry = confirmation["crossings"].get((search["name"], volts(crossing["vztc_v"])))
        if entry:
            states.append((crossing, entry["status"], entry))
        elif (search["name"], None) in confirmation["skipped"]:
            states.append((crossing, "skipped", None))
        else:
            states.append((crossing, "unconfirmed", None))
    return states


def verdict(run: dict, search: dict) -> str:
    """crossing, inverted, direct or failed, as the VZTC column and the summary count it."""
    crossing = search["crossing"]
    if crossing["status"] == "failed":
        return "failed"
    if crossing["status"] == "none in range":
        return crossing["direction"]
    if any(state == "failed" for _, state, _ in crossing_states(run, search)):
        return "failed"
    return "crossing"


def shown_rows(run: dict, search: dict) -> list[dict]:
    """Rows with a worst and best that are neither failed in the search nor in the confirmation."""
    return [row for row in search["temperatures"]
            if row["status"] == "found" and row_state(run, search, row)[0] != "failed"]


def tally(run: dict) -> dict:
    counts = {key: 0 for key in ("searches", "crossing", "inverted", "direct", "failed", "inside worst",
                                 "inside best", "passed", "not passed", "unconfirmed")}
    for search in run["search"]["searches"]:
        counts["searches"] += 1
        counts[verdict(run, search)] += 1
        rows = shown_rows(run, search)
        counts["inside worst"] += any(row["worst"]["where"] == "inside" for row in rows)
        counts["inside best"] += any(row["best"]["where"] == "inside" for row in rows)
        states = [row_state(run, search, row)[0] for row in search["temperatures"] if row["status"] != "failed"]
        states += [state for _, state, _ in crossing_states(run, search)]
        states += [state for state in (switching_state(run, search),) if state]
        counts["passed"] += states.count("passed")
        counts["not passed"] += states.count("failed")
        counts["unconfirmed"] += states.count("unconfirmed") + states.count("skipped")
    return counts


# formatting

def point_text(search: dict) -> str:
    return f"{search['point']} ({search['slew_ns']:.3g} ns, {search['load_pf'] * 1000:.3g} fF)"


def edge_text(search: dict) -> str:
    if search["timing_type"] == "combinational":
        return search["output_edge"]
    return f"{search['output_edge']}, {search['timing_type'].removeprefix('three_state_')}"


def vztc_text(run: dict, search: dict) -> str:
    crossing = search["crossing"]
    kind = verdict(run, search)
    if kind == "failed":
        return "failed"
    if kind in ("inverted", "direct"):
        return f"none in range, {kind}"
    states = crossing_states(run, search)
    values = ", ".join(f"{entry['vztc_v']:.3f} V" for entry, _, _ in states)
    value = f"{values} ({states[0][0]['below']} below)"
    if any(state != "passed" for _, state, _ in states):
        value += ", unconfirmed"
    return value


def switching_state(run: dict, search: dict) -> str | None:
    """passed, failed or unconfirmed for the supply below which the edge misses, None when it never does."""
    if not search["switching"]["stops"]:
        return None
    entry = run["confirmation"]["switching"].get(search["name"])
    return entry["status"] if entry else "unconfirmed"


def stops_text(run: dict, search: dict) -> str:
    state = switching_state(run, search)
    if state is None:
        return "-"
    if state == "failed":
        return "failed"
    switching = search["switching"]
    value = (f"below {switching['lowest_switching_v']:.3f} V ({switching['why']} at {switching['missed_at_c']:g} C "
             f"in {switching['window_ns']:.3g} ns)")
    return value if state == "passed" else f"{value}, unconfirmed"


def supply_text(run: dict, search: dict, supply: float) -> str:
    row = next((row for row in search["temperatures"] if volts(row["supply_v"]) == supply), None)
    if row is None:
        return "not searched"
    if row["status"] == "failed":
        return "failed"
    state, _ = row_state(run, search, row)
    if state == "failed":
        return "failed"
    if row["status"] == "flat":
        value = "flat"
    else:
        worst, best = row["worst"], row["best"]
        value = f"{worst['temperature_c']:g} {worst['where'][0]} / {best['temperature_c']:g} {best['where'][0]}"
    return value if state == "passed" else f"{value}, unconfirmed"


def sweep_error(sweep: dict) -> str:
    """The worst or best that the dense sweep put elsewhere, with the why of the confirmation.

    Where the dense extreme lies at another temperature, the dense delay there is given
    against the dense delay nearest the searched temperature, which shows how flat the
    curve is between the two.
    """
    parts = []
    for key in ("worst", "best"):
        extreme = sweep[key]
        error, allowed, moved = extreme["error_ns"], extreme["allowed_ns"], extreme["temperature_error_c"]
        if not error and not moved:
            continue
        part = f"{key} {(error or 0.0) * 1e3:.3f} ps off"
        if allowed is not None:
            part += f" against {allowed * 1e3:.2f} ps allowed"
        searched, dense = extreme["searched_c"], extreme["dense_c"]
        if searched is not None and dense is not None:
            part += f", searched at {searched:g} C and dense at {dense:g} C"
            known = [(t, d) for t, d in zip(sweep["temperatures_c"], sweep["delay_ns"]) if d is not None]
            if moved and known and extreme["dense_ns"] is not None:
                near, delay = min(known, key=lambda pair: abs(pair[0] - searched))
                part += (f", where the dense delay at {near:g} C differs from it by "
                         f"{abs(delay - extreme['dense_ns']) * 1e3:.3f} ps")
        parts.append(part)
    return "; ".join(parts + sweep["why"]) or "no reason given"


def failed_figures(run: dict) -> list[str]:
    items = []
    for search in run["search"]["searches"]:
        name = f"`{search['name']}`"
        reasons = "; ".join(search["failures"]) or "no reason given"
        if search["crossing"]["status"] == "failed":
            items.append(f"{name}, VZTC: the search failed ({reasons}).")
        if switching_state(run, search) == "failed":
            why = "; ".join(run["confirmation"]["switching"][search["name"]]["why"]) or "no reason given"
            items.append(f"{name}, stops switching below {search['switching']['lowest_switching_v']:.3f} V: "
                         f"the confirmation failed ({why}).")
        for crossing, state, entry in crossing_states(run, search):
            if state == "failed":
                spreads = ", ".join(("none" if spread is None else f"{spread:.4f} ns") + f" at {supply:g} V"
                                    for supply, spread in zip(entry["supplies_v"], entry["spread_ns"]))
                why = "; ".join(entry["why"])
                items.append(f"{name}, VZTC {crossing['vztc_v']:.3f} V: the confirmation failed, with a spread "
                             f"over temperature of {spreads}" + (f" ({why})." if why else "."))
        for row in search["temperatures"]:
            supply = f"{row['supply_v']:g} V"
            if row["status"] == "failed":
                items.append(f"{name} at {supply}: the search failed ({row.get('why') or reasons}).")
                continue
            state, sweep = row_state(run, search, row)
            if state == "failed":
                items.append(f"{name} at {supply}: the confirmation failed ({sweep_error(sweep)}).")
    return items


def skipped_figures(run: dict) -> list[str]:
    return [f"`{name}`" + (f" at {supply:g} V" if supply is not None else "") + f": {why}."
            for (name, supply), why in sorted(run["confirmation"]["skipped"].items(),
                                              key=lambda item: (item[0][0], item[0][1] or 0.0))]


# plots

def plot_name(cell: str, name: str) -> str:
    words = [word for word in name.split() if word not in ("when", "at")]
    stem = "_".join(words).replace("->", "_").replace("!", "not")
    stem = re.sub(r"[^A-Za-z0-9_]+", "_", stem)
    return re.sub(r"_+", "_", f"{cell}_{stem}").strip("_") + ".png"


def plotted(runs: list[dict]) -> list[tuple[dict, dict]]:
    chosen = []
    for run in runs:
        parts = [part for cell, part in PLOTTED if cell == run["cell"]]
        chosen += [(run, search) for search in run["search"]["searches"]
                   if any(part in search["name"] for part in parts)]
    names = [plot_name(run["cell"], search["name"]) for run, search in chosen]
    if len(set(names)) != len(names):
        raise ReportError(f"two plots would share a file name ({listing(sorted(names))})")
    return chosen


def draw(run: dict, search: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.cm import ScalarMappable
    from matplotlib.colors import Normalize

    curve = search["curve"]
    temperatures = curve["temperatures_c"]
    scale = Normalize(vmin=min(temperatures), vmax=max(temperatures))
    colours = matplotlib.colormaps["coolwarm"]
    figure, axes = pyplot.subplots(figsize=(5, 3.5))
    for temperature, row in zip(temperatures, curve["delay_ns"]):
        delays = [math.nan if delay is None else delay for delay in row]
        axes.plot(curve["supplies_v"], delays, color=colours(scale(temperature)), linewidth=1.2)
    for crossing, state, _ in crossing_states(run, search):
        if state == "passed":
            axes.axvline(crossing["vztc_v"], color="0.3", linestyle="--", linewidth=1)
            axes.annotate(f"VZTC {crossing['vztc_v']:.3f} V", (crossing["vztc_v"], 1),
                          xycoords=("data", "axes fraction"), xytext=(3, -12), textcoords="offset points",
                          fontsize=7)
    axes.set_xlabel("supply (V)", fontsize=8)
    axes.set_ylabel("delay (ns)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"{run['cell']} {search['name']}\nsearch at {run['search']['commit']}", fontsize=8)
    bar = figure.colorbar(ScalarMappable(norm=scale, cmap=colours), ax=axes)
    bar.set_label("temperature (C)", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    # no Software key, so that a rerun on the same inputs writes the same bytes
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


# report

def run_line(run: dict) -> str:
    search, confirmation = run["search"], run["confirmation"]
    line = (f"Searched at {search['commit']} by `{search['command']}` and confirmed at "
            f"{confirmation['commit']} by `{confirmation['command']}`.")
    reused = search.get("reused_sessions", 0)
    if reused:
        line += (f" {reused} of the search's {search['sessions']} sessions were taken from an earlier run of the "
                 f"same decks, whose values a search keeps under the deck's hash.")
    return line


def report(runs: list[dict], command: str, plots: list[tuple[dict, dict]], plot_link: str) -> str:
    temperatures = sorted({t for run in runs for t in run["search"]["grid_temperatures"]})
    commits = sorted({run[kind]["commit"] for run in runs for kind in ("search", "confirmation")})
    lines = [f"<!-- Generated by `{command}`; do not edit by hand. -->", "# ZTC search", "",
             "Each table below lists the edges and points of one cell that the ZTC search ran. For each it gives "
             "the crossing voltage (VZTC), where the delay at the hot end of the range crosses the delay at "
             "the cold end and the spread over the grid temperatures is least, and at each ITD supply the "
             "temperatures of the worst (slowest) and best (fastest) delay over "
             f"{temperatures[0]:g} to {temperatures[-1]:g} C. A dense sweep over temperature then confirmed "
             "each figure, and a session at the VZTC and 0.1 V either side confirmed each crossing.", "",
             "A supply column reads worst / best in C, and each temperature is followed by e when it lies at an "
             "end of the range or i when it lies inside, so `-40 e / 87.5 i` is slowest at -40 C and fastest at "
             "87.5 C. Inverted means that the hot end is faster and direct that it is slower. A VZTC is given "
             "with the direction below it. Flat marks a supply where the delay moves less than 1% or 1 ps over "
             "temperature. The edge still switches at every temperature at the supply given under stops "
             "switching and above it, but misses somewhere below it. A figure that no confirmation passed or "
             "failed is marked unconfirmed. A figure whose search or confirmation failed is left out of the "
             "table and listed under it with its error.", ""]
    if temperatures[-1] > MODELS_UP_TO:
        lines += ["Points above 125 C extrapolate the sky130 device models.", ""]
    if len(commits) == 1:
        lines += [f"Every figure comes from commit {commits[0]}, and each cell's section names the commands.", ""]
    else:
        lines += [f"The files come from commits {listing(commits)}, so each cell's section names its own.", ""]

    # summary
    counts = {run["cell"]: tally(run) for run in runs}
    total = {key: sum(entry[key] for entry in counts.values()) for key in next(iter(counts.values()))}
    lines += ["## Summary", "",
              "The searches count each edge and point once. A VZTC whose confirmation failed is counted as "
              "failed, and an inside worst or best counts only when its figure is in the table.", ""]
    keys = ["searches", "crossing", "inverted", "direct", "failed", "inside worst", "inside best"]
    lines += markdown_table(["cell", "searched", "crossing", "none in range, inverted", "none in range, direct",
                             "failed", "inside worst", "inside best"],
                            [[cell] + [entry[key] for key in keys] for cell, entry in counts.items()]
                            + [["total"] + [total[key] for key in keys]])
    lines += ["", "Confirmations count each supply, each VZTC and each supply below which an edge misses. "
              "Unconfirmed includes the ones the confirmation skipped. Seconds are CPU seconds.", ""]
    rows = []
    for run in runs:
        entry, search, confirmation = counts[run["cell"]], run["search"], run["confirmation"]
        rows.append([run["cell"], entry["passed"], entry["not passed"], entry["unconfirmed"],
                     f"{search['transients']:,}", search["sessions"], f"{search['seconds']:.0f}",
                     f"{confirmation['transients']:,}", confirmation["sessions"], f"{confirmation['seconds']:.0f}"])
    rows.append(["total", total["passed"], total["not passed"], total["unconfirmed"],
                 f"{sum(run['search']['transients'] for run in runs):,}",
                 sum(run["search"]["sessions"] for run in runs),
                 f"{sum(run['search']['seconds'] for run in runs):.0f}",
                 f"{sum(run['confirmation']['transients'] for run in runs):,}",
                 sum(run["confirmation"]["sessions"] for run in runs),
                 f"{sum(run['confirmation']['seconds'] for run in runs):.0f}"])
    lines += markdown_table(["cell", "passed", "failed", "unconfirmed", "search transients", "search sessions",
                             "search seconds", "confirmation transients", "confirmation sessions",
                             "confirmation seconds"], rows)

    # cells
    for run in runs:
        search_file = run["search"]
        supplies = sorted({volts(v) for v in search_file["itd_supplies"]}
                          | {volts(row["supply_v"]) for search in search_file["searches"]
                             for row in search["temperatures"]})
        lines += ["", f"## {run['cell']}", "", run_line(run), ""]
        rows = [[f"{search['related_pin']}->{search['pin']}", edge_text(search), search["when"] or "-",
                 point_text(search), vztc_text(run, search), stops_text(run, search)]
                + [supply_text(run, search, supply) for supply in supplies]
                for search in search_file["searches"]]
        lines += markdown_table(["arc", "edge", "when", "point", "VZTC", "stops switching"]
                                + [f"{supply:g} V" for supply in supplies], rows)
        failed = failed_figures(run)
        if failed:
            lines += ["", "Left out of the table:", ""] + [f"- {item}" for item in failed]
        skipped = skipped_figures(run)
        if skipped:
            lines += ["", "Skipped by the confirmation:", ""] + [f"- {item}" for item in skipped]

    # plots
    if plots:
        lines += ["", "## Plots", "",
                  "Each plot draws the delay of one search against supply, one line a grid temperature from cold "
                  "(blue) to hot (red), as the clock buffer of Fig. 1 of the paper on thermally induced skew does. "
                  "A gap is a supply where the edge missed, and a dashed line marks a confirmed VZTC."]
        for run, search in plots:
            name = plot_name(run["cell"], search["name"])
            lines += ["", f"![{run['cell']} {search['name']}]({plot_link}/{name})", "",
                      f"{run['cell']}, `{search['name']}`, searched at {run['search']['commit']}."]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=TOOL, description="write the Markdown report of the ZTC searches")
    parser.add_argument("--set", default="release", choices=sorted(SETS))
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=Path("reports/ztc.md"))
    parser.add_argument("--plots", type=Path, default=Path("reports/ztc"))
    parser.add_argument("--cells", nargs="+", help="short cell names (default: the cells of the set)")
    parser.add_argument("--check", action="store_true", help="exit 1 if the report is not up to date")
    args = parser.parse_args(argv)
    cells = args.cells or [characterise.short(pick.cell) for pick in SETS[args.set].picks]
    command = f"python3 {TOOL} --set {args.set}"
    try:
        runs = read_cells(args.build / "ztc" / args.set, cells)
        plots = plotted(runs)
    except ReportError as error:
        print(f"write_ztc_report: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    link = Path(os.path.relpath(args.plots.resolve(), args.out.resolve().parent)).as_posix()
    text = report(runs, command, plots, link)
    if not args.check:
        for run, search in plots:
            draw(run, search, args.plots / plot_name(run["cell"], search["name"]))
    return write_or_check(args.out, text, command, argv)


if __name__ == "__main__":
    sys.exit(main())
