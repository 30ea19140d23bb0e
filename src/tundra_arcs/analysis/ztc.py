"""Crossing voltage and worst and best temperature of every arc edge, at its reference table points.

Round one scans every edge at the grid temperatures over 0.90 to 1.95 V. Later rounds
narrow, in one session a cell (or slice of a cell's edges) a round, the supply below which
the edge stops switching, each sign change of hottest minus coldest delay to the supply of
least spread over the grid temperatures (5 mV), and the slowest and fastest temperature at
each ITD supply (0.5 C). A search still open after the last round fails and is listed.
"""

from __future__ import annotations

import argparse
import dataclasses
import hashlib
import inspect
import json
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import characterise, flow, kitlib, ngspice
from . import grid
from ..characterise import DeckTemplate
from ..conditions import Condition
from ..netlist import read_cell
from ..recognise import recognise

ROOT = Path(__file__).resolve().parents[3]
DECK = characterise.DECKS / "search.sp"

TEMPERATURES = grid.SETS["release"].temperatures
SUPPLIES = grid.SETS["release"].supplies            # the ITD grid's, where worst and best are searched
SCAN = tuple(round(0.90 + 0.05 * k, 4) for k in range(22))
ROUNDS = 6
PER_BRACKET = 9
SUPPLY_STEP = 0.005
TEMPERATURE_STEP = 0.5
AGREE_PCT = 1.0         # a curve within this share or AGREE_PS of its largest delay is flat
AGREE_PS = 1.0
# Local extremes this many agreement widths from the largest (or smallest) are refined too,
# because a peak between two samples can stand above the one sampled. Only while their
# brackets are wider than COARSE steps, though: below that a flat top or bottom breaks
# into local extremes of a few hundredths of a picosecond of simulator noise, and chasing
# each of them never ends.
CANDIDATE_WIDTHS = 2.0
COARSE = 8
VERTEX_HALF_WIDTH = 10.0   # C either side of an inside extreme that its parabola is fitted over


class ZtcError(Exception):
    pass


@dataclass(frozen=True)
class Pick:
    """Edges of a cell to search: (related pin, pin, when, output edge); None for all."""
    cell: str
    edges: tuple[tuple[str, str, str, str], ...] | None = None


@dataclass(frozen=True)
class ZtcSet:
    name: str
    picks: tuple[Pick, ...]
    process: str = "tt"
    grid_corner: str = "tt_025C_1v80"
    # edges a session; the dear cells split a round over several sessions
    slices: tuple[tuple[str, int], ...] = ()
    # searches that must find the supply below which their edge stops switching
    must_stop: tuple[tuple[str, str], ...] = ()


SETS = {
    "ci": ZtcSet("ci", (
        Pick("sky130_fd_sc_hd__xnor2_1", (("A", "Y", "!B", "rise"), ("A", "Y", "!B", "fall"))),
        Pick("sky130_fd_sc_hd__clkbuf_8", (("A", "X", "", "rise"),)),
    ), must_stop=(("sky130_fd_sc_hd__xnor2_1", "A->Y rise when !B"),)),
    "release": ZtcSet("release", tuple(Pick(cell) for cell in grid.SETS["release"].cells),
                      slices=(("fa_1", 6), ("o2bb2ai_1", 8), ("mux2i_1", 8))),
}


def tolerance(delay: float) -> float:
    return max(abs(delay) * AGREE_PCT / 100, AGREE_PS * 1e-3)


def _t(value: float) -> float:
    return round(value, 3)


def _v(value: float) -> float:
    return round(value, 4)


# searches on sampled curves

def across(left: float, right: float, count: int = PER_BRACKET) -> list[float]:
    return [left + (right - left) * k / (count + 1) for k in range(1, count + 1)]


def refine_extreme(samples: dict[float, float], largest: bool, step: float, low: float, high: float,
                   round_to=_t) -> tuple[bool, float, list[float]]:
    """One round of the bracketing search for the largest (or smallest) value of a sampled curve.

    The extreme sample, and every local extreme within CANDIDATE_WIDTHS agreement widths of
    it whose bracket is wider than COARSE steps, is bracketed by its neighbours, and a
    bracket wider than step on either side gets PER_BRACKET points across it. Returns
    (converged, abscissa of the extreme sample, new abscissae). The ends of [low, high]
    bound every bracket, so an extreme at an end is found when its one neighbour lies
    within step.
    """
    if len(samples) < 2:
        raise ZtcError(f"a curve needs two samples, got {len(samples)}")
    xs = sorted(samples)
    if xs[0] < low - 1e-9 or xs[-1] > high + 1e-9:
        raise ZtcError(f"samples from {xs[0]} to {xs[-1]} lie outside {low} to {high}")
    sign = 1.0 if largest else -1.0
    ys = [sign * samples[x] for x in xs]
    top = max(ys)
    best = xs[ys.index(top)]
    margin = CANDIDATE_WIDTHS * tolerance(samples[best])
    new: set[float] = set()
    for i, y in enumerate(ys):
        if y < top - margin:
            continue
        if (i > 0 and ys[i - 1] > y) or (i < len(ys) - 1 and ys[i + 1] > y):
            continue
        left = xs[i - 1] if i > 0 else xs[i]
        right = xs[i + 1] if i < len(xs) - 1 else xs[i]
        if xs[i] != best and max(xs[i] - left, right - xs[i]) <= COARSE * step + 1e-9:
            continue
        if xs[i] - left > step + 1e-9 or right - xs[i] > step + 1e-9:
            new.update(round_to(x) for x in across(left, right))
    new -= set(xs)
    return not new, best, sorted(new)


def vertex(samples: dict[float, float], centre: float, largest: bool,
           half_width: float = VERTEX_HALF_WIDTH) -> tuple[float, float]:
    """The top (or bottom) of a parabola fitted to the samples within half_width of an inside extreme.

    Near a flat extreme the sample that happens to be largest is picked by simulator noise
    of a few hundredths of a picosecond, and can lie several degrees from the top of the
    curve. The fit averages that noise out. The sample itself is kept where the fit bends
    the wrong way or puts its top outside the samples it was fitted to.
    """
    near = sorted((x, y) for x, y in samples.items() if abs(x - centre) <= half_width + 1e-9)
    if len(near) < 3:
        return centre, samples[centre]
    xs = numpy.array([x - centre for x, _ in near])
    ys = numpy.array([y for _, y in near])
    a, b, c = numpy.polyfit(xs, ys, 2)
    if (a >= 0) if largest else (a <= 0):
        return centre, samples[centre]
    top = -b / (2 * a)
    if not xs[0] <= top <= xs[-1]:
        return centre, samples[centre]
    return _t(centre + top), float(a * top * top + b * top + c)


def is_flat(values) -> bool:
    values = list(values)
    return max(values) - min(values) <= tolerance(max(values, key=abs))


def direction(hot_minus_cold: float) -> str:
    return "direct" if hot_minus_cold > 0 else "inverted"


def sign_changes(supplies: list[float], differences: list[float]) -> list[tuple[float, float]]:
    """Intervals of consecutive supplies over which hottest minus coldest delay changes sign.

    A difference of exactly zero is a crossing at that supply, bracketed by its neighbours.
    """
    intervals = []
    for i in range(len(supplies) - 1):
        a, b = differences[i], differences[i + 1]
        if a == 0.0:
            continue
        if b == 0.0:
            if i + 2 < len(supplies) and differences[i + 2] != 0.0:
                intervals.append((supplies[i], supplies[i + 2]))
            continue
        if (a > 0) != (b > 0):
            intervals.append((supplies[i], supplies[i + 1]))
    return intervals


# one searched edge at one table point

@dataclass
class Search:
    index: int                       # edge index in the cell's task
    edge: characterise.Edge
    point: str                       # "centre" or "corner"
    slew: float
    load: float
    # (temperature, supply) to delay in ns, or the miss dict
    samples: dict = field(default_factory=dict)
    # (temperature, supply) to the bench's last window in ns, where known
    windows: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        state = self.edge.state
        return f"{characterise.pair_name(self.edge.pair)} when {state.when or '1'} at {self.point}"

    def delay(self, temperature: float, supply: float):
        return self.samples.get((_t(temperature), _v(supply)))

    def complete(self, supply: float) -> bool:
        return all((_t(t), _v(supply)) in self.samples for t in TEMPERATURES)

    def switched(self, supply: float) -> bool:
        return all(isinstance(self.delay(t, supply), float) for t in TEMPERATURES)

    def supplies(self) -> list[float]:
        return sorted({v for _, v in self.samples if self.complete(v)})

    # where it stops switching

    def switching(self) -> dict:
        supplies = self.supplies()
        missed = [v for v in supplies if not self.switched(v)]
        if not missed:
            return {"stops": False, "lowest_switching_v": supplies[0] if supplies else None,
                    "highest_missed_v": None, "missed_at_c": None, "why": None, "window_ns": None,
                    "lowest_window_ns": None, "converged": True, "wanted": []}
        top = max(missed)
        above = [v for v in supplies if v > top]
        cold = min(t for t in TEMPERATURES if not isinstance(self.delay(t, top), float))
        miss = self.delay(cold, top)
        record = {"stops": True, "highest_missed_v": top, "missed_at_c": cold,
                  "why": miss["why"], "window_ns": miss.get("window_ns"),
                  "lowest_switching_v": above[0] if above else None,
                  "lowest_window_ns": self.windows.get((cold, above[0])) if above else None}
        if not above:
            return {**record, "converged": False, "wanted": [], "failed": f"does not switch at {top} V"}
        gap_open = above[0] - top > SUPPLY_STEP + 1e-9
        wanted = [_v(v) for v in across(top, above[0])] if gap_open else []
        return {**record, "converged": not gap_open, "wanted": wanted}

    # crossing voltage

    def difference(self, supply: float) -> float:
        return self.delay(TEMPERATURES[-1], supply) - self.delay(TEMPERATURES[0], supply)

    def spread(self, supply: float) -> float:
        values = [self.delay(t, supply) for t in TEMPERATURES]
        return max(values) - min(values)

    def crossing(self) -> dict:
        switching = self.switching()
        if switching.get("failed"):
            return {"status": "failed", "converged": True, "wanted": [], "crossings": [],
                    "why": "the edge does not switch at the top of the range"}
        start = switching["lowest_switching_v"] if switching["converged"] else None
        if start is None:
            return {"status": "open", "converged": False, "wanted": [], "crossings": []}
        base = sorted({start} | {v for v in SCAN if v > start and self.complete(v)})
        if any(not self.switched(v) for v in base):
            bad = [v for v in base if not self.switched(v)]
            return {"status": "failed", "converged": True, "wanted": [], "crossings": [],
                    "range_v": [start, SCAN[-1]], "why": f"misses at {bad} V above the range start"}
        differences = [self.difference(v) for v in base]
        intervals = sign_changes(base, differences)
        record = {"range_v": [start, SCAN[-1]], "direction": None, "crossings": []}
        if not intervals:
            signs = {d > 0 for d in differences if d != 0.0}
            if len(signs) != 1:
                return {**record, "status": "failed", "converged": True, "wanted": [],
                        "why": "hottest minus coldest delay is zero throughout"}
            return {**record, "status": "none in range", "direction": direction(differences[0]),
                    "converged": True, "wanted": []}
        wanted: list[float] = []
        converged = True
        for low, high in intervals:
            # the least spread can lie a little past the sign change, where the middle
            # temperatures bow below both ends, so the search may go one scan step beyond it
            first, last = base.index(low), base.index(high)
            domain = (base[max(first - 1, 0)], base[min(last + 1, len(base) - 1)])
            inside = {v: self.spread(v) for v in self.supplies() if domain[0] - 1e-9 <= v <= domain[1] + 1e-9}
            done, best, new = refine_extreme(inside, False, SUPPLY_STEP, *domain, round_to=_v)
            converged &= done
            wanted += new
            if any(found["vztc_v"] == best for found in record["crossings"]):
                continue
            record["crossings"].append({"vztc_v": best, "spread_ns": inside[best],
                                        "below": direction(self.difference(low)),
                                        "above": direction(self.difference(high))})
        return {**record, "status": "crossings", "converged": converged, "wanted": wanted}

    # worst and best temperature at a grid supply

    def temperatures(self, supply: float) -> dict:
        curve = {t: d for (t, v), d in self.samples.items() if v == _v(supply)}
        record = {"supply_v": supply, "worst": None, "best": None, "direction": None, "spread_ns": None, "why": None}
        if not all(_t(t) in curve for t in TEMPERATURES):
            return {**record, "status": "open", "converged": False, "wanted": []}
        missed = sorted(t for t, d in curve.items() if not isinstance(d, float))
        if missed:
            miss = curve[missed[0]]
            return {**record, "status": "failed", "converged": True, "wanted": [],
                    "why": f"{miss.get('why', 'miss')} at {missed[0]:g} C"}
        record["direction"] = direction(curve[_t(TEMPERATURES[-1])] - curve[_t(TEMPERATURES[0])])
        record["spread_ns"] = max(curve.values()) - min(curve.values())
        low, high = TEMPERATURES[0], TEMPERATURES[-1]
        worst_done, worst, worst_new = refine_extreme(curve, True, TEMPERATURE_STEP, low, high)
        best_done, best, best_new = refine_extreme(curve, False, TEMPERATURE_STEP, low, high)

        def extreme(t, largest):
            if t in (low, high):
                return {"temperature_c": t, "delay_ns": curve[t], "where": "end"}
            at, value = vertex(curve, t, largest)
            return {"temperature_c": at, "delay_ns": value, "where": "inside", "sampled_c": t}

        record.update(worst=extreme(worst, True), best=extreme(best, False))
        if is_flat(curve.values()):
            return {**record, "status": "flat", "converged": True, "wanted": []}
        wanted = sorted(set(worst_new) | set(best_new))
        return {**record, "status": "found", "converged": worst_done and best_done, "wanted": wanted}

    # what the next round runs

    def wanted(self, first: bool) -> list[tuple[float, float]]:
        if first:
            return [(_t(t), v) for t in TEMPERATURES for v in SCAN]
        points = []
        switching = self.switching()
        for v in switching["wanted"]:
            points += [(_t(t), v) for t in TEMPERATURES]
        for v in self.crossing()["wanted"]:
            points += [(_t(t), v) for t in TEMPERATURES]
        for supply in SUPPLIES:
            points += [(t, _v(supply)) for t in self.temperatures(supply)["wanted"]]
        return sorted(set(points) - set(self.samples))

    def result(self) -> dict:
        switching = self.switching()
        crossing = self.crossing()
        rows = [self.temperatures(v) for v in SUPPLIES]
        failures = []
        if switching.get("failed"):
            failures.append(switching["failed"])
        elif not switching["converged"]:
            failures.append(f"stop of switching not narrowed to {SUPPLY_STEP * 1e3:g} mV after {ROUNDS} rounds")
        if crossing["status"] == "failed":
            failures.append(f"crossing: {crossing['why']}")
        elif not crossing["converged"]:
            crossing["status"] = "failed"
            failures.append(f"crossing not narrowed to {SUPPLY_STEP * 1e3:g} mV after {ROUNDS} rounds")
        for row in rows:
            if row["status"] == "failed":
                failures.append(f"{row['supply_v']:g} V: {row['why']}")
            elif not row["converged"]:
                row["status"] = "failed"
                row["why"] = f"worst or best not narrowed to {TEMPERATURE_STEP:g} C after {ROUNDS} rounds"
                failures.append(f"{row['supply_v']:g} V: {row['why']}")
        state = self.edge.state
        curve = [[(lambda d: d if isinstance(d, float) else None)(self.delay(t, v)) for v in SCAN]
                 for t in TEMPERATURES]
        clean = {k: v for k, v in crossing.items() if k not in ("converged", "wanted")}
        return {
            "name": self.name, "related_pin": state.related_pin, "pin": state.pin,
            "timing_type": state.timing_type, "timing_sense": state.timing_sense,
            "when": state.when, "side": dict(state.side),
            "input_edge": self.edge.input_edge, "output_edge": self.edge.output_edge,
            "point": self.point, "slew_ns": self.slew, "load_pf": self.load,
            "converged": not failures, "failures": failures,
            "switching": {k: v for k, v in switching.items() if k not in ("converged", "wanted", "failed")},
            "crossing": clean,
            "temperatures": [{k: v for k, v in row.items() if k not in ("converged", "wanted")} for row in rows],
            "curve": {"supplies_v": list(SCAN), "temperatures_c": list(TEMPERATURES), "delay_ns": curve},
        }


def reference_points(task: characterise.Task, index: int) -> list[tuple[str, float, float]]:
    """The centre of the edge's kit grid and its corner of largest slew and load."""
    slews, loads = task.grids[task.edges[index].pair]
    return [("centre", slews[len(slews) // 2], loads[len(loads) // 2]), ("corner", slews[-1], loads[-1])]


def searches_for(task: characterise.Task, pick: Pick) -> list[Search]:
    searches = []
    for index, edge in enumerate(task.edges):
        key = (edge.state.related_pin, edge.state.pin, edge.state.when, edge.output_edge)
        if pick.edges is not None and key not in pick.edges:
            continue
        for point, slew, load in reference_points(task, index):
            searches.append(Search(index, edge, point, slew, load))
    if pick.edges is not None:
        found = {(s.edge.state.related_pin, s.edge.state.pin, s.edge.state.when, s.edge.output_edge)
                 for s in searches}
        absent = [e for e in pick.edges if e not in found]
        if absent:
            raise ZtcError(f"{pick.cell}: no sensitised edge {absent}")
    return searches


# session deck

def render(task: characterise.Task, blocks: list[tuple[float, float, list[tuple[int, float, float]]]]) -> str:
    """A session over (temperature, supply, points) blocks, each with its own points.

    The netlist part is the bench's own, rendered at the first block's supply, and each
    point is measured by the bench's body, so a search delay is the delay a Liberty table
    would hold. Each point gets a body of its own, which starts its window from the bench's
    first guess: the bench carries a window from the point before, so a point's longest
    window, and with it the supply at which an edge counts as not switching, would
    otherwise depend on which points shared its block.
    """
    header = kitlib.read_header(task.grid_corner)
    first = dataclasses.replace(task, temperatures=(blocks[0][0],), supplies=(blocks[0][1],))
    preamble = characterise.render(first, []).split("\n.control\n")[0]
    recognised = recognise(read_cell(task.cell, kit=characterise.KIT))
    floating = characterise.three_state_outputs(recognised)
    lines = []
    for temperature, supply, points in blocks:
        lines += [
            f"* {temperature:g} C, {supply:g} V",
            f"set vdd_v = {supply:g}",
            f"option temp = {temperature:g}",
            f"alter vpwr dc = {supply:g}",
            f"alter vpb dc = {supply:g}",
            f"let th_in = {header.input_threshold_pct_rise / 100:g}*$vdd_v",
            f"let th_out = {header.output_threshold_pct_rise / 100:g}*$vdd_v",
            f"let th_lo = {header.slew_lower_threshold_pct_rise / 100:g}*$vdd_v",
            f"let th_hi = {header.slew_upper_threshold_pct_rise / 100:g}*$vdd_v",
            f"let rail_lo = {characterise.RAIL_MARGIN:g}*$vdd_v",
            f"let rail_hi = (1 - {characterise.RAIL_MARGIN:g})*$vdd_v",
        ]
        if floating:
            lines.append(f'echo "C temp={temperature:g} vdd={supply:g}" >> results.txt')
            lines += characterise._capacitance(recognised, floating)
        for point in points:
            lines.append(f'echo "C temp={temperature:g} vdd={supply:g}" >> results.txt')
            lines += characterise._body(task, [point], header, floating, recognised.outputs)
    return DeckTemplate(DECK.read_text()).substitute(
        preamble=preamble, span=f"{characterise.FIRST_SPAN:.6g}", results="results.txt", blocks="\n".join(lines))


def read_session(text: str, blocks, name: str, source: str = "results.txt") -> tuple[dict, list]:
    """The raw values of a session's points by (temperature, supply, edge index, slew, load).

    Every point must come back in the order asked for, under its own condition line, and
    nothing else may.
    """
    parsed = ngspice.parse_results(text, characterise.KEYS, source=source, capacitances={}, states={})
    expected = sum(len(points) for _, _, points in blocks)
    if len(parsed) != expected:
        raise ZtcError(f"{name}: {len(parsed)} points reported, {expected} expected")
    values = {}
    order = iter(parsed)
    for temperature, supply, points in blocks:
        for index, slew, load in points:
            point = next(order)
            if point.condition != (float(f"{temperature:g}"), float(f"{supply:g}")) or point.tag != ("0",):
                raise ZtcError(f"{name}: point {point.tag} at {point.condition} out of order, "
                               f"expected one at {temperature:g} C and {supply:g} V")
            values[(temperature, supply, index, slew, load)] = point.values
    return values, parsed


def simulated_window(raw: dict) -> float:
    """The last window the bench ran for a point, in ns.

    A point that used up its retries leaves the bench's loop with its window already
    multiplied for a run that never came, so the window it reports is four times too long.
    """
    window = raw["win"] * 1e9
    return window / 4 if int(raw["tries"]) > characterise.RETRIES else window


def _blocks(wanted: dict) -> list[tuple[float, float, list[tuple[int, float, float]]]]:
    return [(t, v, sorted(points)) for (t, v), points in sorted(wanted.items(), key=lambda kv: (kv[0][1], kv[0][0]))]


def session(task: characterise.Task, wanted: dict, folder: Path) -> tuple[dict, int, float]:
    """Runs the wanted points, {(temperature, supply): [(edge index, slew, load)]}, in one session.

    Returns their raw values by (temperature, supply, edge index, slew, load), the
    transients run and the seconds spent.
    """
    blocks = _blocks(wanted)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("results.txt", "ngspice.out", "ngspice.err"):
        (folder / old).unlink(missing_ok=True)
    (folder / "cell.spice").write_text(characterise.subckt_text(task.cell))
    (folder / "search.sp").write_text(render(task, blocks))
    started = time.monotonic()
    ngspice.run(folder / "search.sp", folder)
    seconds = time.monotonic() - started
    results = folder / "results.txt"
    text = results.read_text() if results.exists() else ""
    values, parsed = read_session(text, blocks, task.name, str(results))
    recognised = recognise(read_cell(task.cell, kit=characterise.KIT))
    transients = sum(min(int(p.values["tries"]), characterise.RETRIES) + 1 for p in parsed)
    transients += sum(len(characterise.floating_vectors(recognised, pin))
                      for pin in characterise.three_state_outputs(recognised)) * len(blocks)
    return values, transients, seconds


# a cell's searches over the rounds

@dataclass
class Part:
    """A cell's searches run by one session a round: the whole cell or a slice of its edges."""
    ztc: ZtcSet
    pick: Pick
    label: str
    edges: tuple[int, ...] | None
    build: Path


def _folder(ztc: ZtcSet, build: Path) -> Path:
    return build / "ztc" / ztc.name


def parts(ztc: ZtcSet, build: Path) -> list[Part]:
    result = []
    slices = dict(ztc.slices)
    for pick in ztc.picks:
        short = characterise.short(pick.cell)
        size = slices.get(short)
        if size is None:
            result.append(Part(ztc, pick, short, None, build))
            continue
        task = _task(ztc, pick.cell, build)
        indices = [i for i, _ in enumerate(task.edges)]
        for first in range(0, len(indices), size):
            chunk = tuple(indices[first:first + size])
            result.append(Part(ztc, pick, f"{short}.{first // size + 1}", chunk, build))
    return result


def _task(ztc: ZtcSet, cell: str, build: Path) -> characterise.Task:
    return characterise.plan(cell, ztc.process, [TEMPERATURES[0]], [SCAN[0]], ztc.grid_corner,
                             _folder(ztc, build), label="ztc")


def _hash(task: characterise.Task, wanted: dict) -> str:
    """What a round's values depend on: the bench's inputs, the deck run and its reading.

    The deck's text holds every point asked for, and the search code is left out, because a
    change there changes the points asked for.
    """
    digest = hashlib.sha256(characterise.inputs_hash(task, characterise.subckt_text(task.cell)).encode())
    digest.update(render(task, _blocks(wanted)).encode())
    digest.update(inspect.getsource(read_session).encode())
    return digest.hexdigest()


def search_rounds(searches: list[Search], run_round) -> int:
    """Advances every search together, one call of run_round a round, and returns the rounds run.

    run_round(number, wanted) takes {(temperature, supply): [(edge index, slew, load)]} and
    returns each point's delay in ns or its miss, by (temperature, supply, edge index, slew, load).
    """
    rounds = 0
    for number in range(1, ROUNDS + 1):
        wanted: dict = {}
        for search in searches:
            for temperature, supply in search.wanted(first=number == 1):
                wanted.setdefault((temperature, supply), set()).add((search.index, search.slew, search.load))
        if not wanted:
            break
        rounds = number
        samples = run_round(number, {k: sorted(v) for k, v in wanted.items()})
        for search in searches:
            for temperature, supply in search.wanted(first=number == 1):
                key = (temperature, supply, search.index, search.slew, search.load)
                if key not in samples:
                    raise ZtcError(f"{search.name}: round {number} gave no value at {temperature:g} C "
                                   f"and {supply:g} V")
                search.samples[(_t(temperature), _v(supply))] = samples[key]
    return rounds


def search_part(part: Part) -> dict:
    """Runs the rounds of one part and returns its searches, reusing a round whose inputs are unchanged."""
    ztc = part.ztc
    task = _task(ztc, part.pick.cell, part.build)
    header = kitlib.read_header(ztc.grid_corner)
    searches = [s for s in searches_for(task, part.pick) if part.edges is None or s.index in part.edges]
    if not searches:
        raise ZtcError(f"{part.label}: nothing to search")
    base = _folder(ztc, part.build) / "runs" / part.label
    # counts and times of the sessions behind the figures, a reused round's included
    spent = {"transients": 0, "seconds": 0.0, "sessions": 0, "reused_sessions": 0}
    windows: dict = {}

    def run_round(number: int, wanted: dict) -> dict:
        digest = _hash(task, wanted)
        record = base / f"round{number}.json"
        reused = _reuse(record, digest)
        if reused is None:
            values, count, seconds = session(task, wanted, base / f"round{number}")
            characterise._write_atomic(record, {"hash": digest, "transients": count, "seconds": round(seconds, 2),
                                                "values": [[list(k), v] for k, v in values.items()]})
        else:
            values, count, seconds = reused
            spent["reused_sessions"] += 1
        spent["transients"] += count
        spent["seconds"] += seconds
        spent["sessions"] += 1
        print(f"{part.label}: round {number}, {sum(len(v) for v in wanted.values())} points"
              f"{' (reused)' if reused else ''}", flush=True)
        samples = {}
        for key, raw in values.items():
            temperature, supply, index, slew, load = key
            condition = Condition(ztc.process, temperature, supply)
            measured, miss = characterise.measure(raw, task.edges[index], slew, condition, header)
            windows[key] = simulated_window(raw)
            samples[key] = measured["delay"] if miss is None else {**miss, "window_ns": windows[key]}
        return samples

    rounds = search_rounds(searches, run_round)
    for search in searches:
        search.windows = {(_t(t), _v(v)): w for (t, v, index, slew, load), w in windows.items()
                          if (index, slew, load) == (search.index, search.slew, search.load)}
    return {"label": part.label, "cell": part.pick.cell, "searches": [s.result() for s in searches],
            "rounds": rounds, **spent}


def _reuse(path: Path, digest: str) -> tuple[dict, int, float] | None:
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if data.get("hash") != digest:
        return None
    return {tuple(k): v for k, v in data["values"]}, data["transients"], data["seconds"]


def provenance(argv: list[str]) -> tuple[str, str]:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ZtcError(f"no git commit to name the run: {error}") from error
    return commit + ("+dirty" if dirty else ""), " ".join(["python -m tundra_arcs.analysis.ztc", *argv])


def run(ztc: ZtcSet, build: Path, jobs: int | None, argv: list[str]) -> int:
    commit, command = provenance(argv)
    todo = parts(ztc, build)
    reports: list[dict] = []
    broken: dict[str, str] = {}
    # a part that cannot run stops only its own cell, so the rest of a long run is kept
    with ProcessPoolExecutor(max_workers=min(jobs or flow.workers(), len(todo))) as pool:
        futures = {pool.submit(search_part, part): part for part in todo}
        for future in as_completed(futures):
            part = futures[future]
            try:
                report = future.result()
            except (ZtcError, characterise.CharacteriseError, ngspice.NgspiceError) as error:
                broken[part.pick.cell] = f"part {part.label}: {error}"
                print(f"part {part.label} could not run: {error}", flush=True)
                continue
            reports.append(report)
            print(f"part {report['label']} done: {report['rounds']} rounds, {report['sessions']} sessions "
                  f"({report['reused_sessions']} reused), "
                  f"{report['transients']} transients, {report['seconds']:.1f} s "
                  f"({len(reports) + len(broken)} of {len(todo)})", flush=True)
    failed = 0
    out = _folder(ztc, build) / "searches"
    for pick in ztc.picks:
        if pick.cell in broken:
            continue
        mine = sorted((r for r in reports if r["cell"] == pick.cell), key=lambda r: r["label"])
        searches = [s for r in mine for s in r["searches"]]
        data = {
            "generator": "tundra_arcs.analysis.ztc", "commit": commit, "command": command,
            "cell": pick.cell, "process": ztc.process, "grid_corner": ztc.grid_corner,
            "grid_temperatures": list(TEMPERATURES), "itd_supplies": list(SUPPLIES), "scan_supplies": list(SCAN),
            "rounds": max(r["rounds"] for r in mine), "sessions": sum(r["sessions"] for r in mine),
            "reused_sessions": sum(r["reused_sessions"] for r in mine),
            "transients": sum(r["transients"] for r in mine),
            "seconds": round(sum(r["seconds"] for r in mine), 1), "searches": searches,
        }
        characterise._write_atomic(out / f"{characterise.short(pick.cell)}.json", data)
        for search in searches:
            print(summary(pick.cell, search), flush=True)
            if search["failures"]:
                failed += 1
        for message in missing_stops(ztc, pick.cell, searches):
            print(message, flush=True)
            failed += 1
    print(f"searches: {failed} failed", flush=True)
    if broken:
        raise ZtcError(f"{len(broken)} cells could not run, no search file written for them: "
                       + "; ".join(broken.values()))
    return failed


def missing_stops(ztc: ZtcSet, cell: str, searches: list[dict]) -> list[str]:
    """The named searches of the cell that should report where their edge stops switching and do not."""
    messages = []
    for name in (name for named, name in ztc.must_stop if named == cell):
        found = [s for s in searches if s["name"].startswith(name)]
        if not found:
            messages.append(f"{characterise.short(cell)} {name}: not searched")
        elif not any(s["switching"]["stops"] for s in found):
            messages.append(f"{characterise.short(cell)} {name}: expected to report where it stops switching, "
                            f"and it switches from {SCAN[0]} V at every point")
    return messages


def summary(cell: str, search: dict) -> str:
    crossing = search["crossing"]
    if crossing["status"] == "crossings":
        where = ", ".join(f"VZTC {c['vztc_v']:.4f} V" for c in crossing["crossings"])
    elif crossing["status"] == "none in range":
        where = f"none in range, {crossing['direction']}"
    else:
        where = "crossing failed"
    stops = search["switching"]
    stop = ""
    if stops["stops"]:
        stop = (f"; switches from {stops['lowest_switching_v']} V ({stops['why']} at {stops['highest_missed_v']} V "
                f"and {stops['missed_at_c']:g} C, window {stops['window_ns']:.3g} ns)")
    worst = " ".join(
        f"{row['supply_v']:g}:{row['worst']['temperature_c']:g}/{row['best']['temperature_c']:g}"
        if row["worst"] else f"{row['supply_v']:g}:-" for row in search["temperatures"])
    state = "ok" if not search["failures"] else "FAILED " + "; ".join(search["failures"])
    return f"{characterise.short(cell)} {search['name']}: {where}{stop}; worst/best C {worst}; {state}"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m tundra_arcs.analysis.ztc", description=__doc__.splitlines()[0])
    parser.add_argument("set", choices=sorted(SETS))
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--keep-going", action="store_true",
                        help="exit 0 when searches failed, after writing and listing them")
    args = parser.parse_args(argv)
    try:
        failed = run(SETS[args.set], args.build, args.jobs, argv)
    except (ZtcError, characterise.CharacteriseError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if failed and not args.keep_going else 0


if __name__ == "__main__":
    sys.exit(main())
