#!/usr/bin/env python3
"""Output step count against a run with four times the points, every point of one cell at one condition.

Runs the first round of a task (the kit grid and every grid-cell centre) twice, once
with the deck's step count and once with the reference count, and prints the worst
difference in delay and transition as a share of the arc bound. Exits 1 when that is
above a tenth of the bound, which means the step count must be raised.
"""

from __future__ import annotations

import argparse
import shutil
import sys
import time
from pathlib import Path

from tundra_arcs import characterise, kitlib, ngspice
from tundra_arcs.conditions import ConditionError, parse

ROOT = Path(__file__).resolve().parent.parent
SHARE = 0.1


def first_round(task: characterise.Task) -> list[tuple[int, float, float]]:
    points = []
    for index, edge in enumerate(task.edges):
        slews, loads = task.grids[edge.pair]
        for slew in sorted(set(slews) | set(characterise.centres(slews))):
            for load in sorted(set(loads) | set(characterise.centres(loads))):
                if (slew in slews) == (load in loads):
                    points.append((index, slew, load))
    return points


def measured(task, points, folder: Path, steps: int) -> tuple[dict, float]:
    """Delay and transition (ns) of every point at a step count, and the session's seconds."""
    kept = characterise.STEPS
    characterise.STEPS = steps
    try:
        values, _, seconds = characterise.session(task, points, folder)
    finally:
        characterise.STEPS = kept
    header = kitlib.read_header(task.grid_corner)
    condition = task.conditions[0]
    results = {}
    for index, slew, load in points:
        point = values[(condition, index, characterise._key(slew), characterise._key(load))]
        result, miss = characterise.measure(point, task.edges[index], slew, condition, header)
        if miss is not None:
            raise characterise.CharacteriseError(f"point {index} at slew {slew}, load {load} "
                                                 f"with {steps} steps: {miss['why']}")
        results[(index, slew, load)] = result
    return results, seconds


def worst_difference(ours: dict, reference: dict, bound: tuple[float, float]) -> dict:
    """The point and quantity whose difference is the largest share of the bound."""
    if not reference or set(ours) != set(reference):
        raise characterise.CharacteriseError("the two runs do not hold the same points")
    worst = None
    for key, values in reference.items():
        for name in ("delay", "transition"):
            difference = abs(ours[key][name] - values[name])
            share = characterise.error_ratio(ours[key][name], values[name], bound)
            if worst is None or share > worst["share"]:
                worst = {"point": key, "name": name, "difference_ps": difference * 1e3, "share": share,
                         "reference": values[name], "ours": ours[key][name]}
    return worst


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default="xnor2_1")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--reference", type=int, default=4000, help="step count of the reference run")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "steps")
    args = parser.parse_args(argv)
    try:
        condition = parse(args.corner)
        task = characterise.plan(args.cell, condition.process, [condition.temperature], [condition.voltage],
                                 args.corner, args.build)
        points = first_round(task)
        shutil.rmtree(args.build, ignore_errors=True)
        started = time.monotonic()
        ours, ours_seconds = measured(task, points, args.build / "ours", characterise.STEPS)
        reference, reference_seconds = measured(task, points, args.build / "reference", args.reference)
        bound = characterise.limits(ROOT)
        worst = worst_difference(ours, reference, bound)
    except (ConditionError, characterise.CharacteriseError, kitlib.KitLibertyError, ngspice.NgspiceError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 2

    index, slew, load = worst["point"]
    edge = task.edges[index]
    print(f"{task.cell} at {args.corner}: {len(points)} points, {characterise.STEPS} steps "
          f"({ours_seconds:.1f} s) against {args.reference} ({reference_seconds:.1f} s), "
          f"options {characterise.OPTIONS!r}")
    print(f"worst: {worst['name']} of {edge.state.related_pin} to {edge.state.pin} {edge.output_edge} "
          f"when {edge.state.when or '1'} at slew {slew:g} ns, load {load:g} pF: "
          f"{worst['ours']:.5f} against {worst['reference']:.5f} ns, {worst['difference_ps']:.3f} ps, "
          f"{worst['share']:.3f} of the bound ({bound[0]:g}% or {bound[1]:g} ps)")
    print(f"steps took {time.monotonic() - started:.0f} s")
    if worst["share"] > SHARE:
        print(f"steps: above {SHARE:g} of the bound, raise the step count", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
