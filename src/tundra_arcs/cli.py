"""Command line of tundra-arcs, one subcommand a step."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from . import characterise, flow, kitlib, liberty, ngspice, recognise, verilog
from .analysis import grid, surface
from .conditions import Condition, ConditionError, parse
from .netlist import NetlistError, cell_netlist, forget_own_cells, kit_netlist, own_cell, read_subckts, use_netlists

KIT = characterise.KIT

# Only these are reported as one line. Any other exception is a bug and keeps its traceback.
ERRORS = (ConditionError, NetlistError, kitlib.KitLibertyError, ngspice.NgspiceError,
          recognise.RecognitionError, characterise.CharacteriseError, liberty.LibertyError,
          verilog.VerilogError, flow.MissesError, grid.GridError, surface.SurfaceError)

KIT_LIBERTY_USE = {
    "characterise": "grids and thresholds",
    "run": "grids and thresholds",
}


class UsageError(Exception):
    pass


def arguments() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="tundra-arcs")
    commands = parser.add_subparsers(dest="command", required=True)

    discover = commands.add_parser("discover", help="print pins, functions and arcs of cells")
    discover.add_argument("cells", nargs="*", help="kit cells, or the cells to take from --netlist files")
    netlists_option(discover)
    own_options(discover)

    for name, text in (("characterise", "run the ngspice sessions"),
                       ("write", "write Liberty from the result tables"),
                       ("run", "characterise and write")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--cells", nargs="+", default=None,
                             help="default: the CI sample, or every built cell where --conditions is given")
        command.add_argument("--conditions", nargs="+", default=None,
                             help=f"default: {' '.join(flow.CI_CONDITIONS)}")
        command.add_argument("--build", type=Path, default=Path("build"))
        command.add_argument("--jobs", type=int, default=None)
        netlists_option(command)
        own_options(command)
        variant_option(command)
    commands.choices["run"].add_argument("--rerun-cells", nargs="+", default=None,
                                         help="characterise only these, then write every cell")
    commands.choices["run"].add_argument("--rerun-conditions", nargs="+", default=None)
    commands.choices["write"].add_argument(
        "--grid", choices=sorted(grid.SETS), default="release",
        help="the ITD grid set that writes conditions with no kit Liberty, from its surface (default release)")

    misses = commands.add_parser("misses", help="print missed points and fail if there are any")
    misses.add_argument("--conditions", nargs="+", default=list(flow.CI_CONDITIONS))
    misses.add_argument("--build", type=Path, default=Path("build"))
    variant_option(misses)
    return parser


def variant_option(command: argparse.ArgumentParser) -> None:
    command.add_argument("--variant", default="",
                         help="build in BUILD/VARIANT with the variant's name in its library names: "
                              f"{', '.join(sorted(flow.VARIANTS))}, or a plain name for cells read with --netlist")


def netlists_option(command: argparse.ArgumentParser) -> None:
    command.add_argument("--netlists", type=Path, default=None, metavar="DIR",
                         help="read each cell from DIR/<full cell name>.spice, such as an extracted netlist, "
                              "in place of the kit's SPICE")


def own_options(command: argparse.ArgumentParser) -> None:
    command.add_argument("--netlist", action="append", type=Path, default=None, metavar="FILE",
                         help="read a cell from its own SPICE file; repeat for more files")
    command.add_argument("--like", action="append", default=None, metavar="CELL",
                         help="the kit cell whose header, thresholds, index grids and area the cell of the "
                              "--netlist FILE before it takes; one for each --netlist")


def read_own_cells(args) -> list[str]:
    """Reads each --netlist file's cell, the one of the named cells that it holds, or its only cell."""
    files, likes = args.netlist or [], args.like or []
    if likes and not files:
        raise UsageError("--like names the kit cell that a --netlist FILE is like, and no --netlist was given")
    if len(likes) != len(files):
        raise UsageError(f"each --netlist FILE needs its own --like CELL ({len(files)} files, {len(likes)} --like)")
    if files and getattr(args, "netlists", None) is not None:
        raise UsageError("--netlist FILE and --netlists DIR do not mix")
    wanted = list(args.cells or [])
    names = []
    for path, kit_cell in zip(files, likes):
        if not path.is_file():
            raise UsageError(f"{path}: no such netlist file")
        held = list(read_subckts(path, strict=False))
        named = [name for name in wanted if name in held]
        if len(named) > 1:
            raise UsageError(f"{path}: {', '.join(named)} chosen from one file; take one cell a file")
        names.append(own_cell(path, kit_cell, named[0] if named else None).name)
    unknown = [name for name in wanted if name not in names]
    if files and unknown:
        raise UsageError(f"{', '.join(unknown)}: in none of the --netlist files")
    return names


def check_kit(simulates: bool) -> None:
    root = kitlib.pdk_root()
    try:
        kit_netlist(KIT)
    except NetlistError:
        raise UsageError(f"no {KIT} kit under PDK_ROOT {root}") from None
    if simulates:
        models = characterise.models_path()
        if not models.is_file():
            raise UsageError(f"no ngspice models under PDK_ROOT {root} ({models})")
        ngspice.spiceinit()


def check_cells(cells: list[str]) -> None:
    # Scan the netlist for its names rather than parse it, because the parser takes a couple of seconds.
    # A cell that is present but unreadable is reported by the reader once the work starts.
    text = kit_netlist(KIT).read_text()
    names = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    for cell in cells:
        if characterise.full(cell) not in names:
            raise UsageError(f"unknown cell {cell} (not in {KIT})")
        cell_netlist(cell, KIT)


def check_liberty(conditions: list[Condition], command: str) -> None:
    for condition in conditions:
        try:
            kitlib.kit_liberty(condition.name, KIT)
        except kitlib.KitLibertyError:
            raise UsageError(f"the kit has no Liberty for {condition.name}, and {command} takes its "
                             f"{KIT_LIBERTY_USE[command]} from it") from None


def check(args) -> list[Condition]:
    """Everything the command line names, checked before any netlist is parsed or ngspice runs."""
    # set on every call, so that a folder or file chosen once does not stay for the next command
    use_netlists(getattr(args, "netlists", None))
    forget_own_cells()

    # a build on other netlists is a variant, so its libraries never take the kit's names
    variant = getattr(args, "variant", "")
    files = getattr(args, "netlist", None)
    if args.command != "discover":
        try:
            flow.check_variant(variant)
        except flow.MissesError as error:
            raise UsageError(str(error)) from None
        if getattr(args, "netlists", None) is not None and not variant:
            raise UsageError("--netlists needs --variant, so that the libraries do not take the kit's names")
        if files and not variant:
            raise UsageError("--netlist needs --variant, so that the build and libraries do not take the kit's names")
        if variant and args.command != "misses" and args.netlists is None and not files:
            raise UsageError(f"the {variant} variant reads its cells with --netlists DIR or --netlist FILE")
        if variant:
            args.build = args.build / variant

    if args.command == "discover":
        check_kit(simulates=False)
        own = read_own_cells(args)
        if not args.cells and not own:
            raise UsageError("name the cells, or give --netlist FILE")
        check_cells([cell for cell in args.cells if cell not in own])
        args.cells = own or args.cells
        return []

    own = []
    if args.command != "misses":
        check_kit(simulates=args.command != "write")
        own = read_own_cells(args)
        if own:
            args.cells = own
        # the CI sample leaves fa_1 out of ff_n40C_1v95; naming either list takes every pair
        if args.cells is None and args.conditions is None:
            args.chosen = flow.CI_SAMPLE
        else:
            args.chosen = list(args.cells or flow.CELLS)
        args.cells = list(args.cells or flow.CELLS)
    args.conditions = list(args.conditions or flow.CI_CONDITIONS)
    conditions = [parse(name) for name in args.conditions]
    if args.command == "misses":
        return conditions

    cells, reruns = list(args.cells), []
    if args.command == "run":
        cells += args.rerun_cells or []
        reruns = [parse(name) for name in args.rerun_conditions or []]

    check_cells([cell for cell in cells if cell not in own])
    if args.command == "write":
        # a condition with no kit Liberty is written from the grid's surface
        return conditions
    check_liberty(conditions + reruns, args.command)
    return conditions


def dispatch(args, conditions: list[Condition]) -> int:
    if args.command == "misses":
        return 1 if flow.check_misses(args.conditions, args.build) else 0

    if args.command == "discover":
        from .discover import describe
        print(describe(args.cells))
        return 0

    if args.command == "characterise":
        for report in flow.characterise_all(args.chosen, conditions, args.build, args.jobs):
            print(report)
        return 0

    if args.command == "write":
        kit, other = [], []
        for condition in conditions:
            try:
                kitlib.kit_liberty(condition.name, KIT)
                kit.append(condition)
            except kitlib.KitLibertyError:
                other.append(condition)
        if kit:
            flow.write_libraries(args.chosen, kit, args.build, args.variant)
        if other:
            if args.variant:
                raise flow.MissesError(f"{', '.join(c.name for c in other)}: the ITD grid has no variants, "
                                       "and the kit has no Liberty there")
            grid.write(grid.SETS[args.grid], other, args.build)
        return 0

    rerun = None
    if args.rerun_cells or args.rerun_conditions:
        rerun = (args.rerun_cells or args.cells, args.rerun_conditions or args.conditions)
    return flow.run(args.chosen, conditions, args.build, args.jobs, rerun, args.variant)


def fail(error: Exception, code: int) -> int:
    print(f"tundra-arcs: {error}", file=sys.stderr)
    return code


def main(argv: list[str] | None = None) -> int:
    args = arguments().parse_args(argv)

    # bad names and a missing kit are usage errors
    try:
        conditions = check(args)
    except (UsageError, *ERRORS) as error:
        return fail(error, 2)

    try:
        return dispatch(args, conditions)
    except ERRORS as error:
        return fail(error, 1)


if __name__ == "__main__":
    sys.exit(main())
