"""The disable groups against their second simulation, which signoff does not simulate.

For every three-state cell of a written condition we take each disable edge at the first
point of its grid and at its largest slew and load, place the same external load as the
bench did (the index less the output's driver-off capacitance), hold the output as the
bench did and let disable_check run its own deck. Every point must agree within the arc
bound. The first slew's smallest and largest load are printed too, to show how little the
load moves a disable.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import characterise, liberty
from . import disable_check
from ..arcs import DISABLE
from ..conditions import ConditionError, parse
from ..flow import CELLS, CI_CONDITIONS, CI_SAMPLE, by_condition, read_table

POINTS = ("first", "last")


class ThreeStateError(Exception):
    pass


def bench_points(table: dict) -> dict[tuple[str, float, float], float]:
    """Disable delays (ns) of the bench by (edge, slew, external load), at the checked grid points."""
    if "output_capacitance" not in table or any(name not in table for name in characterise.DISABLE_SETTINGS):
        raise ThreeStateError(f"{table.get('cell')}: no three-state measurements in the result table")
    delays = {}
    for state in table["states"]:
        if state["timing_type"] != DISABLE:
            continue
        own = table["output_capacitance"][state["pin"]]
        for edge, data in state["edges"].items():
            for i, j in ((0, 0), (len(data["slews"]) - 1, len(data["loads"]) - 1)):
                value = data["delay"][i][j]
                if value is None:
                    raise ThreeStateError(f"{table['cell']}: no disable {edge} delay at point {i}, {j}")
                external = data["loads"][j] - own
                if external < 0:
                    raise ThreeStateError(f"{table['cell']}: load {data['loads'][j]} pF below {state['pin']}'s "
                                          f"own {own} pF")
                delays[(edge, data["slews"][i], round(external, 12))] = value
    if {key[0] for key in delays} != {"rise", "fall"}:
        raise ThreeStateError(f"{table.get('cell')}: the disable groups lack an edge")
    return delays


def check(table: dict, folder: Path, bound: tuple[float, float]) -> list[dict]:
    bench = bench_points(table)
    condition = parse(table["condition"])
    points = [disable_check.DisablePoint(edge, slew, load) for edge, slew, load in bench]
    settings = [table[name] for name in characterise.DISABLE_SETTINGS]
    second = dict(zip(bench, disable_check.simulate(condition, *settings, points, folder)))
    return disable_check.compare(bench, second, bound)


def load_spread(table: dict) -> list[tuple[str, float, float, float, float, float]]:
    """(edge, slew, smallest load, its delay, largest load, its delay) of every disable edge at its first slew."""
    rows = []
    for state in table["states"]:
        if state["timing_type"] != DISABLE:
            continue
        for edge, data in state["edges"].items():
            first = data["delay"][0]
            if first[0] is None or first[-1] is None:
                raise ThreeStateError(f"{table['cell']}: no disable {edge} delay at the first slew's end loads")
            rows.append((edge, data["slews"][0], data["loads"][0], first[0], data["loads"][-1], first[-1]))
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tundra_arcs.checks.threestate",
                                     description="disable delays against their second simulation")
    parser.add_argument("--conditions", nargs="+", default=None,
                        help=f"default: {' '.join(CI_CONDITIONS)}")
    parser.add_argument("--cells", nargs="+", default=None,
                        help="default: the CI sample, or every built cell where --conditions is given")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    chosen = CI_SAMPLE if args.cells is None and args.conditions is None else list(args.cells or CELLS)
    failed = checked = 0
    try:
        bound = characterise.limits()
        for name, cells in by_condition(chosen, args.conditions or CI_CONDITIONS).items():
            condition = parse(name)
            for cell in cells:
                table = read_table(args.build, condition, cell)
                if not any(state["timing_type"] == DISABLE for state in table["states"]):
                    continue
                rows = check(table, args.build / "threestate" / name / characterise.short(cell), bound)
                for row in rows:
                    edge, slew, load = row["key"]
                    verdict = "pass" if row["passed"] else "FAIL"
                    print(f"{verdict} {name} {characterise.short(cell)} disable {edge} at slew {slew:g} ns, "
                          f"external load {load * 1e3:.4g} fF: bench {row['bench'] * 1e3:.2f} ps, "
                          f"second deck {row['second'] * 1e3:.2f} ps, {row['error_ps']:.2f} ps of "
                          f"{row['allowed_ps']:.2f} ps allowed")
                    failed += not row["passed"]
                    checked += 1
                for edge, slew, small, small_delay, large, large_delay in load_spread(table):
                    print(f"load {name} {characterise.short(cell)} disable {edge} at slew {slew:g} ns: "
                          f"{small_delay * 1e3:.2f} ps at {small * 1e3:.4g} fF, "
                          f"{large_delay * 1e3:.2f} ps at {large * 1e3:.4g} fF")
    except (ThreeStateError, ConditionError, characterise.CharacteriseError, liberty.LibertyError,
            disable_check.DisableCheckError) as error:
        print(f"threestate: {error}", file=sys.stderr)
        return 2
    if checked == 0:
        print("threestate: no disable group in the written conditions", file=sys.stderr)
        return 2
    print(f"disable second deck: {checked - failed} of {checked} points agree")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
