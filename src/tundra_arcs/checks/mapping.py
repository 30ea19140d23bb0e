"""Format check of a written Liberty: Yosys maps synth/small.v with it.

Each library gets its own run folder build/synth/<condition>/ holding the Yosys logs and the
mapped netlist. A mapping passes when Yosys and abc finish without an error or a warning about
the Liberty, the netlist holds library cells and nothing else, and a second Yosys run, with the
cells modelled by their Liberty functions, proves the netlist equal to the RTL.
"""

from __future__ import annotations

import argparse
import os
import re
import signal
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

SYNTH = Path(__file__).resolve().parents[3] / "synth"
SCRIPT = SYNTH / "map.tcl"
DESIGN = SYNTH / "small.v"
TOP = "tundra_small"
NETLIST = "small_mapped.v"
TIMEOUT = 600

_LIBRARY = re.compile(r"\blibrary\s*\(\s*\"?([^\s\")]+)\"?\s*\)")
_CELL = re.compile(r"\bcell\s*\(\s*\"?([^\s\")]+)\"?\s*\)")
_FUNCTION = re.compile(r"\bfunction\s*:\s*\"([^\"]*)\"")
_INVERTER = re.compile(r"\s*(!\s*\(?\s*\w+\s*\)?|\(?\s*\w+\s*\)?\s*')\s*")
_BUFFER = re.compile(r"\s*\(?\s*\w+\s*\)?\s*")
_ABC_STATUS = re.compile(r"ABC failed with status ([0-9A-Fa-f]+)")
_ERROR = re.compile(r"^(ABC: )?(ERROR|Error)\b")
_WARNING = re.compile(r"warning", re.IGNORECASE)
_LIBERTY_WORDS = re.compile(r"liberty|library|\bscl\b|\.scl|genlib|template|read_lib|function",
                            re.IGNORECASE)
_SECTION = re.compile(r"^(\d+)\. (.*)$")
_STAT_CELL = re.compile(r"^\s+(\d+)\s+[\d.]+\s+(\S+)\s*$")
_AREA = re.compile(r"Chip area for module '\\?([^']+)': ([\d.]+)")
_DECLARATION = ("module", "input", "output", "inout", "wire", "reg", "supply0", "supply1", "tri",
                "parameter", "localparam", "assign")
_INSTANCE = re.compile(r"^(\\\S+|[A-Za-z_][\w$]*)\s+(?:#\s*\(.*\)\s*)?(\\\S+|[A-Za-z_][\w$]*)\s*\(",
                       re.DOTALL)
_OPERATOR = re.compile(r"[~!&|^?+\-*/<>%]|==")


class MappingError(Exception):
    pass


@dataclass
class Mapping:
    condition: str
    folder: Path
    cells: dict[str, int]
    area: float
    seconds: float

    def line(self) -> str:
        used = ", ".join(f"{name} {count}" for name, count in sorted(self.cells.items()))
        return (f"{self.condition}: {sum(self.cells.values())} cells ({used}), area {self.area:.4f}, "
                f"proven equal to the RTL, {self.seconds:.1f} s")


def library_cells(text: str) -> tuple[str | None, set[str]]:
    match = _LIBRARY.search(text)
    return (match.group(1) if match else None), set(_CELL.findall(text))


def has_inverter(text: str) -> bool:
    return any(_INVERTER.fullmatch(function) for function in _FUNCTION.findall(text))


def has_buffer(text: str) -> bool:
    # abc does not take a three-state cell such as ebufn_2 as its buffer
    starts = [match.start() for match in _CELL.finditer(text)] + [len(text)]
    for start, end in zip(starts, starts[1:]):
        cell = text[start:end]
        if "three_state" not in cell and any(_BUFFER.fullmatch(function)
                                             for function in _FUNCTION.findall(cell)):
            return True
    return False


def netlist_cells(text: str) -> Counter:
    """Counts the cell instances of a structural Verilog netlist by type."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"\bendmodule\b", ";", text)
    counts: Counter = Counter()
    for statement in text.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        word = statement.split()[0]
        if word == "assign":
            # An expression here is logic that write_verilog did not keep as a cell.
            if _OPERATOR.search(statement.split("=", 1)[-1]):
                counts[f"assign {statement.split('=', 1)[-1].strip()}"] += 1
            continue
        if word in _DECLARATION:
            continue
        match = _INSTANCE.match(statement)
        if not match:
            raise MappingError(f"unrecognised statement in the mapped netlist: {statement[:80]!r}")
        counts[match.group(1).lstrip("\\")] += 1
    return counts


def check_cells(used: Counter, library: set[str]) -> None:
    if not used:
        raise MappingError("the mapped netlist holds no cells")
    foreign = sorted(name for name in used if name not in library)
    if foreign:
        internal = [name for name in foreign if name.startswith("$") or name.startswith("assign ")]
        kind = "Yosys internal gates" if internal == foreign else "cells not in the library"
        raise MappingError(f"{kind} left in the mapped netlist: "
                           + ", ".join(f"{name} ({used[name]})" for name in foreign))


def log_problems(text: str, liberty: Path) -> list[str]:
    """Lists the errors of a Yosys log and the warnings that concern the Liberty."""
    problems = []
    section = ""
    for line in text.splitlines():
        heading = _SECTION.match(line)
        if heading:
            section = heading.group(2)
        if _ERROR.match(line):
            problems.append(line.strip())
        elif _WARNING.search(line):
            if ("Liberty frontend" in section or liberty.name in line
                    or _LIBERTY_WORDS.search(line)):
                problems.append(line.strip())
    return list(dict.fromkeys(problems))


def abc_status(text: str) -> str | None:
    """Decodes the wait status that Yosys prints in hex when abc dies."""
    match = _ABC_STATUS.search(text)
    if not match:
        return None
    status = int(match.group(1), 16)
    number = status & 0x7F
    if number:
        try:
            name = signal.Signals(number).name
        except ValueError:
            name = f"signal {number}"
        return f"abc was killed by {name}"
    return f"abc exited with code {status >> 8}"


def read_stat(text: str) -> tuple[dict[str, int], float]:
    start = text.rfind("Printing statistics.")
    if start < 0:
        raise MappingError("no stat report in the Yosys log")
    report = text[start:]
    area = _AREA.search(report)
    if not area:
        raise MappingError("the stat report gives no chip area")
    cells = {}
    for line in report[:area.start()].splitlines():
        match = _STAT_CELL.match(line)
        if match and match.group(2) != "cells":
            cells[match.group(2)] = int(match.group(1))
    return cells, float(area.group(2))


def _yosys(arguments: list[str], log: Path, environment: dict | None = None) -> subprocess.CompletedProcess:
    command = ["yosys", "-q", "-l", str(log), *arguments]
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT,
                              env={**os.environ, **(environment or {})})
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys did not finish in {TIMEOUT} s, see {log}") from None


def _failure(result: subprocess.CompletedProcess, log: Path, liberty: Path) -> list[str]:
    text = log.read_text() if log.exists() else ""
    problems = log_problems(text, liberty)
    if result.returncode != 0:
        errors = [line for line in problems if _ERROR.match(line)]
        if not errors:
            errors = [result.stderr.strip().splitlines()[-1] if result.stderr.strip()
                      else f"yosys exited with code {result.returncode}"]
        problems = errors + [line for line in problems if line not in errors]
        status = abc_status(text)
        if status:
            problems.append(status)
    return problems


def prove_equal(netlist: Path, liberty: Path, folder: Path) -> None:
    """Proves a mapped netlist equal to synth/small.v with the cells modelled by their functions."""
    script = folder / "equal.ys"
    log = folder / "equal.log"
    script.write_text("\n".join([
        f'read_verilog "{DESIGN}"',
        f"prep -flatten -top {TOP}",
        "design -stash gold",
        # Without -lib every cell becomes a module built from its Liberty function.
        f'read_liberty "{liberty.resolve()}"',
        f'read_verilog "{netlist.resolve()}"',
        f"hierarchy -check -top {TOP}",
        "flatten",
        "design -stash gate",
        f"design -copy-from gold -as gold {TOP}",
        f"design -copy-from gate -as gate {TOP}",
        # miter rather than equiv_make, because equiv_make passes a netlist that lost a port
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts -show-ports miter",
    ]) + "\n")
    result = _yosys([str(script)], log)
    problems = _failure(result, log, liberty)
    if problems:
        raise MappingError(f"mapped netlist not proven equal to the RTL: {'; '.join(problems)} "
                           f"(see {log})")


def map_library(liberty: Path, build: Path = Path("build")) -> Mapping:
    liberty = Path(liberty)
    if not liberty.is_file():
        raise MappingError(f"{liberty}: no such Liberty file")
    text = liberty.read_text(errors="replace")
    _, library = library_cells(text)
    condition = liberty.stem.removeprefix("tundra_")
    folder = build / "synth" / condition
    parts = liberty.resolve().parts
    if "grid" in parts[:-2]:
        # a grid set's condition can also be a kit corner's, so it gets a folder of its own
        folder = build / "synth" / "grid" / parts[parts.index("grid") + 1] / condition
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / NETLIST
    netlist.unlink(missing_ok=True)
    log = folder / "yosys.log"
    started = time.monotonic()

    # mapping
    result = _yosys(["-c", str(SCRIPT)], log, {"TUNDRA_LIBERTY": str(liberty.resolve()),
                                               "TUNDRA_RUN": str(folder.resolve())})
    problems = _failure(result, log, liberty)
    if problems:
        if abc_status(log.read_text() if log.exists() else ""):
            missing = [kind for kind, found in (("inverter", has_inverter(text)),
                                                ("buffer", has_buffer(text))) if not found]
            if missing:
                problems.append(f"the library has no {' and no '.join(missing)}, "
                                "which abc's mappers need")
        raise MappingError(f"{liberty}: {'; '.join(problems)} (see {log})")
    if not netlist.is_file():
        raise MappingError(f"{liberty}: Yosys wrote no mapped netlist (see {log})")

    # cells and area
    used = netlist_cells(netlist.read_text())
    try:
        check_cells(used, library)
    except MappingError as error:
        raise MappingError(f"{liberty}: {error} (see {netlist})") from None
    cells, area = read_stat(log.read_text())
    if cells != dict(used):
        raise MappingError(f"{liberty}: stat counts {cells} but the netlist holds {dict(used)}")

    # equivalence
    try:
        prove_equal(netlist, liberty, folder)
    except MappingError as error:
        raise MappingError(f"{liberty}: {error}") from None
    return Mapping(condition, folder, cells, area, time.monotonic() - started)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tundra_arcs.checks.mapping",
                                     description="map synth/small.v with each Liberty in Yosys")
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    failed = 0
    for liberty in args.libraries:
        try:
            print(map_library(liberty, args.build).line())
        except MappingError as error:
            print(f"FAIL {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
