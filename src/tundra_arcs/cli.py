"""Command line of tundra-arcs, one subcommand a step."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import flow


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tundra-arcs")
    commands = parser.add_subparsers(dest="command", required=True)

    discover = commands.add_parser("discover", help="print pins, functions and arcs of cells")
    discover.add_argument("cells", nargs="+")

    for name, text in (("characterise", "run the ngspice sessions"),
                       ("write", "write Liberty from the result tables"),
                       ("run", "characterise and write")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--cells", nargs="+", default=list(flow.CELLS))
        command.add_argument("--conditions", nargs="+", default=list(flow.CI_CONDITIONS))
        command.add_argument("--build", type=Path, default=Path("build"))
        command.add_argument("--jobs", type=int, default=None)
    commands.choices["run"].add_argument("--rerun-cells", nargs="+", default=None,
                                         help="characterise only these, then write every cell")
    commands.choices["run"].add_argument("--rerun-conditions", nargs="+", default=None)

    misses = commands.add_parser("misses", help="print missed points and fail if there are any")
    misses.add_argument("--conditions", nargs="+", default=list(flow.CI_CONDITIONS))
    misses.add_argument("--build", type=Path, default=Path("build"))

    args = parser.parse_args(argv)
    if args.command == "misses":
        return 1 if flow.check_misses(args.conditions, args.build) else 0
    if args.command == "discover":
        from .discover import describe
        print(describe(args.cells))
        return 0

    from .conditions import parse
    conditions = [parse(c) for c in args.conditions]
    if args.command == "characterise":
        for report in flow.characterise_all(args.cells, conditions, args.build, args.jobs):
            print(report)
        return 0
    if args.command == "write":
        flow.write_libraries(args.cells, conditions, args.build)
        return 0
    rerun = None
    if args.rerun_cells or args.rerun_conditions:
        rerun = (args.rerun_cells or args.cells, args.rerun_conditions or args.conditions)
    return flow.run(args.cells, conditions, args.build, args.jobs, rerun)


if __name__ == "__main__":
    sys.exit(main())
