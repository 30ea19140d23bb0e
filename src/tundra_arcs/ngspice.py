"""Running ngspice in batch and reading the tagged lines that our decks echo."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


class NgspiceError(Exception):
    pass


@dataclass
class Point:
    condition: tuple[float, float]
    tag: tuple[str, ...]
    values: dict[str, float | None]


_NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


def parse_number(text: str, where: str) -> float:
    if not _NUMBER.match(text):
        raise NgspiceError(f"{where}: not a number: {text!r}")
    return float(text)


def parse_results(text: str, keys: tuple[str, ...], source: str = "results",
                  capacitances: dict | None = None, states: dict | None = None) -> list[Point]:
    """Reads C (condition), R (point) and E (end) lines and nothing else.

    A crossing that the deck expects may be absent is preset to -1 there, so an
    empty value is a measurement that failed unexpectedly and fails here, as do a
    line of any other form, a missing or extra key and a missing end line. O lines
    (an output's driver-off capacitance) are read into capacitances by condition and
    pin, and are an error where the caller expects none. S lines (the same capacitance under
    one input state that releases the output) go into states by condition, pin and state.
    """
    points: list[Point] = []
    condition: tuple[float, float] | None = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if ended:
            raise NgspiceError(f"{where}: line after the end mark: {line!r}")
        fields = line.split()
        if not fields:
            raise NgspiceError(f"{where}: empty line")
        kind = fields[0]
        if kind == "E" and len(fields) == 1:
            ended = True
        elif kind == "C":
            pairs = dict(_pair(f, where) for f in fields[1:])
            if set(pairs) != {"temp", "vdd"} or len(fields) != 3:
                raise NgspiceError(f"{where}: condition line needs temp and vdd: {line!r}")
            condition = (parse_number(pairs["temp"], where), parse_number(pairs["vdd"], where))
        elif kind == "R":
            if condition is None:
                raise NgspiceError(f"{where}: point before any condition line")
            tag = tuple(f for f in fields[1:] if "=" not in f)
            pairs = [_pair(f, where) for f in fields[1:] if "=" in f]
            names = [name for name, _ in pairs]
            if tuple(names) != keys:
                raise NgspiceError(f"{where}: expected keys {keys}, got {tuple(names)}")
            for name, value in pairs:
                if not value:
                    raise NgspiceError(f"{where}: no value for {name}, its measurement failed")
            values = {name: parse_number(value, where) for name, value in pairs}
            points.append(Point(condition, tag, values))
        elif kind == "O" and capacitances is not None:
            if condition is None:
                raise NgspiceError(f"{where}: capacitance before any condition line")
            if len(fields) != 3 or not fields[2].startswith("c="):
                raise NgspiceError(f"{where}: capacitance line needs a pin and c=: {line!r}")
            value = parse_number(_pair(fields[2], where)[1], where)
            if value <= 0:
                raise NgspiceError(f"{where}: capacitance of {fields[1]} is not positive: {value}")
            pins = capacitances.setdefault(condition, {})
            if fields[1] in pins:
                raise NgspiceError(f"{where}: second capacitance of {fields[1]} at one condition")
            pins[fields[1]] = value
        elif kind == "S" and states is not None:
            if condition is None:
                raise NgspiceError(f"{where}: capacitance before any condition line")
            if len(fields) != 4 or not fields[3].startswith("c=") or "=" not in fields[2]:
                raise NgspiceError(f"{where}: state capacitance line needs a pin, a state and c=: {line!r}")
            value = parse_number(_pair(fields[3], where)[1], where)
            if value <= 0:
                raise NgspiceError(f"{where}: capacitance of {fields[1]} is not positive: {value}")
            held = states.setdefault(condition, {})
            if (fields[1], fields[2]) in held:
                raise NgspiceError(f"{where}: second capacitance of {fields[1]} under {fields[2]} at one condition")
            held[(fields[1], fields[2])] = value
        else:
            raise NgspiceError(f"{where}: unrecognised line {line!r}")
    if not ended:
        raise NgspiceError(f"{source}: no end mark, the session stopped early")
    return points


# the crossings that a point which does not switch leaves unmeasured (preset to -1)
_EXPECTED_ERROR = re.compile(r"^Error: measure\s+t(50|20|80)\s+when\(WHEN\) : out of interval$")


# an operating point that converged only with gmin stepping, which is a solution all the same
_GMIN_START = "Note: Starting dynamic gmin stepping"
_GMIN_DONE = "Note: Dynamic gmin stepping completed"


def check_errors(text: str, source: str = "ngspice.err") -> None:
    """Fails on any message on ngspice's error stream but a crossing the deck allows to miss
    and a gmin stepping that completed."""
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    position = 0
    while position < len(lines):
        number, line = lines[position]
        if line == _GMIN_START and position + 1 < len(lines) and lines[position + 1][1] == _GMIN_DONE:
            position += 2
            continue
        if not _EXPECTED_ERROR.match(line):
            raise NgspiceError(f"{source}:{number}: {line}")
        position += 1


def _pair(field: str, where: str) -> tuple[str, str]:
    if "=" not in field:
        raise NgspiceError(f"{where}: expected name=value, got {field!r}")
    name, value = field.split("=", 1)
    return name, value


def combined_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"


def model_section(process: str, library: Path | None = None) -> str:
    """The lines of the kit's `.lib` section for a process, with its includes made absolute.

    Finding a section through `.lib` costs ngspice 6 to 8 s a session, where the same
    includes given directly load in under half a second and give the same numbers. The
    section may hold only comments, `.param` and `.include` lines, so that nothing the
    kit adds later is dropped unseen.
    """
    library = library or combined_models()
    try:
        lines = library.read_text().splitlines()
    except OSError as error:
        raise NgspiceError(f"cannot read the device models: {error}") from error
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".lib", process]]
    if len(starts) != 1:
        raise NgspiceError(f"{library}: expected one .lib {process} section, found {len(starts)}")
    section = []
    for number in range(starts[0] + 1, len(lines)):
        line = lines[number].strip()
        where = f"{library}:{number + 1}"
        words = line.split()
        if words[:2] == [".endl", process] or words == [".endl"]:
            if not any(entry.startswith(".include") for entry in section):
                raise NgspiceError(f"{where}: section {process} includes no model file")
            return "\n".join(section) + "\n"
        if not words or line.startswith("*"):
            continue
        if words[0] == ".param":
            section.append(line)
        elif words[0] == ".include" and len(words) == 2:
            target = library.parent / words[1].strip('"\'')
            if not target.is_file():
                raise NgspiceError(f"{where}: included file {target} is missing")
            section.append(f'.include "{target}"')
        else:
            raise NgspiceError(f"{where}: unexpected line in section {process}: {line!r}")
    raise NgspiceError(f"{library}: section {process} has no .endl")


def spiceinit() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/spinit"
    if not path.is_file():
        raise NgspiceError(f"missing {path}")
    return path.read_text()


def run(deck: Path, folder: Path, timeout: float | None = None) -> subprocess.CompletedProcess:
    """Runs one batch session in its own folder, with the kit's init file beside the deck."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(spiceinit())
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [exe, "-b", deck.name], cwd=folder, capture_output=True, text=True,
        timeout=timeout, env=env,
    )
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited {result.returncode} on {folder / deck.name}: {result.stderr[-2000:]}")
    check_errors(result.stderr, str(folder / "ngspice.err"))
    return result
