#!/usr/bin/env python3
"""Transients per second of our characterisation of one cell against a bare ngspice deck of the same transients.

The bare deck is our own rendered decks with every point's retry loop replaced by
the trans it ran (read back from results.txt), with no measurement or echo, and with
the device models loaded through the kit's .lib section as a plain deck would.
Run it as PYTHONPATH=src python3 tools/bench.py, with --help for its options.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
from pathlib import Path

from tundra_arcs import characterise, ngspice
from tundra_arcs.characterise import RETRIES, STEPS
from tundra_arcs.conditions import Condition, ConditionError, parse
from tundra_arcs.kitlib import KitLibertyError
from tundra_arcs.netlist import NetlistError
from tundra_arcs.recognise import RecognitionError

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = {"ours", "bare", "empty_ours", "empty_bare"}
GROWTH = 4
BLOCKS = ("while", "if", "foreach", "repeat", "dowhile")
KEPT = ("set", "option", "alter", "destroy", "quit")
DROPPED = ("let", "meas", "echo")


class BenchError(Exception):
    pass


def windows(values: dict) -> list[float]:
    """Stop times of every tran that one point ran, first try first."""
    tries = int(values["tries"])
    last = values["win"]
    if tries > RETRIES:
        # the loop ran out, and grew the window once more after its last tran
        last /= GROWTH
        tries = RETRIES
    return [last / GROWTH ** k for k in range(tries, -1, -1)]


def split(text: str) -> tuple[str, list[str]]:
    netlist, rest = text.split("\n.control\n", 1)
    return netlist, rest.split("\n.endc", 1)[0].splitlines()


def first_word(line: str) -> str:
    words = line.split()
    return words[0] if words else ""


def matching_end(lines: list[str], start: int) -> int:
    depth = 0
    for i in range(start, len(lines)):
        word = first_word(lines[i])
        depth += word in BLOCKS
        depth -= word == "end"
        if depth == 0:
            return i
    raise BenchError(f"no end for {lines[start].strip()!r}")


def keep(lines: list[str], variables: dict, point=None) -> list[str]:
    """Our control lines with loops, measures and echoes out and each point's trans in."""
    kept = []
    stack = []
    for line in lines:
        word = first_word(line)
        if word in BLOCKS:
            stack.append(word)
            continue
        if word == "end":
            stack.pop()
            continue
        if any(block != "foreach" for block in stack) or not word or word.startswith("*"):
            continue
        tag = re.match(r'echo "R (\S+) ', line.strip())
        if tag:
            kept += [f"tran {stop / STEPS:.9g} {stop:.9g}" for stop in windows(point(tag.group(1)))]
            continue
        if word in DROPPED:
            continue
        if word not in KEPT:
            raise BenchError(f"unexpected line in our deck: {line.strip()!r}")
        line = re.sub(r"\$(\w+)", lambda m: variables[m.group(1)], line.strip())
        if "$" in line:
            raise BenchError(f"unresolved variable in {line!r}")
        kept.append(line)
    return kept


def unroll(control: list[str], points: list) -> tuple[list[str], list[str], list[str]]:
    """Head, body and tail of one session, the body repeated for every condition it ran."""
    start = next(i for i, line in enumerate(control) if first_word(line) == "foreach")
    end = matching_end(control, start)
    loop = control[start + 1:end]
    echo = next(line for line in loop if line.strip().startswith('echo "C '))
    names = dict(re.findall(r"(\w+)=\$(\w+)", echo))
    values = {(p.condition, p.tag[0]): p.values for p in points}
    body = []
    for temperature, supply in dict.fromkeys(p.condition for p in points):
        variables = {names["temp"]: f"{temperature:g}", names["vdd"]: f"{supply:g}"}
        body += keep(loop, variables, lambda n: values[(temperature, supply), n])
    return keep(control[:start], {}), body, keep(control[end + 1:], {})


def timed(deck: Path) -> float:
    started = time.monotonic()
    ngspice.run(deck, deck.parent)
    return time.monotonic() - started


def analyses(folder: Path) -> int:
    return (folder / "ngspice.out").read_text().count("Doing analysis at TEMP")


def clear(folder: Path) -> None:
    # Remove only what an earlier bench left, because --build can name any folder.
    if not folder.exists():
        return
    if not folder.is_dir():
        raise BenchError(f"{folder} is not a folder")
    others = sorted(path.name for path in folder.iterdir() if path.name not in FOLDERS)
    if others:
        raise BenchError(f"{folder} holds {', '.join(others[:3])}, which no bench wrote; give another --build")
    shutil.rmtree(folder)


def arguments() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default="xnor2_1", help="cell to characterise (default %(default)s)")
    parser.add_argument("--corner", default="tt_025C_1v80",
                        help="kit corner, which gives the process, temperature, supply and grid "
                             "(default %(default)s)")
    parser.add_argument("--grid-corner", default=None,
                        help="kit corner whose grids and thresholds a condition with no kit Liberty takes, "
                             "as the ITD grid does (default: the corner itself)")
    parser.add_argument("--build", type=Path, default=None,
                        help="folder for the three runs, emptied first (default build/bench in the tree)")
    return parser


def main(argv: list[str] | None = None) -> int:
    args = arguments().parse_args(argv)
    condition = parse(args.corner)
    bench = (args.build or ROOT / "build" / "bench").resolve()
    return run(args.cell, condition, bench, args.grid_corner and parse(args.grid_corner).name)


def run(cell: str, condition: Condition, bench: Path, grid_corner: str | None = None) -> int:
    began = time.monotonic()
    os.environ["OMP_NUM_THREADS"] = "1"
    os.chdir(ROOT)

    # our run
    task = characterise.plan(cell, condition.process, [condition.temperature], [condition.voltage],
                             grid_corner or condition.name, bench / "ours")
    clear(bench)
    started = time.monotonic()
    result = characterise.run_task(task, force=True)
    ours_wall = time.monotonic() - started
    rounds = sorted(task.folder.glob("round*"), key=lambda p: int(p.name.removeprefix("round")))
    if len(rounds) != result["sessions"]:
        raise BenchError(f"{len(rounds)} round folders for {result['sessions']} sessions")
    ours_ran = sum(analyses(folder) for folder in rounds)

    # bare deck from our decks and results
    netlists, head, body, tail = set(), [], [], []
    for folder in rounds:
        text = (folder / "characterise.sp").read_text()
        for expected in (f"while tries < {RETRIES + 1}", f"let tstep = win/{STEPS}", f"let win = win*{GROWTH}"):
            if expected not in text:
                raise BenchError(f"{folder}: the deck's retry loop has changed, no {expected!r}")
        netlist, control = split(text)
        netlists.add(netlist)
        points = ngspice.parse_results((folder / "results.txt").read_text(), characterise.KEYS)
        head, part, tail = unroll(control, points)
        body += part
    if len(netlists) != 1:
        raise BenchError("the rounds' netlists differ")
    ours_netlist = next(iter(netlists))
    title = f"* tundra-arcs bare transients of {task.cell} at process {condition.process}"
    netlist = "\n".join([title] + netlists.pop().splitlines()[1:])

    # a bare deck loads the models as the kit documents it, through the section's name
    section = ngspice.model_section(condition.process)
    if section not in netlist:
        raise BenchError("our deck does not hold the kit's model section as plain includes")
    netlist = netlist.replace(section, f'.lib "{ngspice.combined_models()}" {condition.process}\n')

    bare = bench / "bare"
    bare.mkdir(parents=True)
    shutil.copy(rounds[0] / "cell.spice", bare)
    lines = head + body + tail
    (bare / "bare.sp").write_text("\n".join([netlist, ".control"] + lines + [".endc", ".end", ""]))
    bare_transients = sum(line.startswith("tran ") for line in lines)
    bare_wall = timed(bare / "bare.sp")
    if analyses(bare) != bare_transients or bare_transients != ours_ran:
        raise BenchError(f"bare deck has {bare_transients} trans and ran {analyses(bare)}, ours ran {ours_ran}")

    # model loading, the best of three sessions with no transient, each way
    loading = {}
    for name, text in (("ours", ours_netlist), ("bare", netlist)):
        empty = bench / f"empty_{name}"
        empty.mkdir()
        shutil.copy(rounds[0] / "cell.spice", empty)
        (empty / "empty.sp").write_text(text + "\n.control\nset num_threads=1\nquit\n.endc\n.end\n")
        loading[name] = min(timed(empty / "empty.sp") for _ in range(3))

    # table
    rows = [("ours", result["sessions"], result["transients"], ours_wall, result["seconds"]),
            ("bare", 1, bare_transients, bare_wall, bare_wall)]
    print(f"{cell} at {condition.name}, one core each (OMP_NUM_THREADS=1, num_threads=1)\n")
    print(f"{'run':<5} {'sessions':>8} {'transients':>10} {'wall s':>8} {'ngspice s':>9} "
          f"{'tran/s/core':>11} {'loading s':>9} {'loading %':>9}")
    rates = []
    for name, sessions, transients, wall, spice in rows:
        rates.append(transients / wall)
        print(f"{name:<5} {sessions:>8} {transients:>10} {wall:>8.1f} {spice:>9.1f} "
              f"{rates[-1]:>11.2f} {sessions * loading[name]:>9.2f} {100 * sessions * loading[name] / wall:>9.1f}")
    print(f"\nours/bare transients per second per core: {rates[0] / rates[1]:.3f}")
    print(f"Wall time includes model loading in both runs, {loading['ours']:.2f} s a session ours and "
          f"{loading['bare']:.2f} s bare through .lib (an ngspice session with no transient).")
    if result["transients"] != ours_ran:
        print(f"Note that run_task reported {result['transients']} transients but ngspice ran {ours_ran}.")
    print(f"bench took {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ConditionError as error:
        print(f"bench: {error}", file=sys.stderr)
        sys.exit(2)
    except (BenchError, characterise.CharacteriseError, ngspice.NgspiceError, KitLibertyError,
            NetlistError, RecognitionError) as error:
        print(f"bench: {error}", file=sys.stderr)
        sys.exit(1)
