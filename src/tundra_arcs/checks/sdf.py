"""Format check of SDF: OpenSTA writes it for the mapped small design and reads it back.

OpenSTA writes SDF from a Liberty file and the netlist that `make map` wrote with it, at a fixed
input transition and output load, and reports the slew and load of its delay calculation at the
first instance of CELL. A fresh session reads the SDF back and must print nothing but its annotation
report, with every cell arc annotated. The first conditioned IOPATH of that instance is then read
bilinearly from the Liberty group its COND names and must agree with the SDF within TOLERANCE.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..flow import CI_CONDITIONS as CONDITIONS
from .mapping import NETLIST, TOP

CELL = "sky130_fd_sc_hd__xnor2_1"

SLEW = 0.1  # ns, on every input
LOAD = 0.005  # pF, on every output
DIGITS = 6
# One unit of the last printed digit: the SDF rounds to half of it and OpenSTA computes in
# single precision, which adds about 1e-8 ns.
TOLERANCE = 1e-6  # ns
TIMESCALE = "1ns"
TIMEOUT = 120  # s, each session

STA_FOLDER = Path(__file__).resolve().parents[3] / "sta"
WRITE_SCRIPT = STA_FOLDER / "write_sdf.tcl"
READ_SCRIPT = STA_FOLDER / "read_sdf.tcl"


class SdfError(Exception):
    pass


# SDF reader

_TOKEN = re.compile(r'(?:(\()|(\))|("(?:[^"\\]|\\.)*")|((?:\\.|[^\s()"\\])+))')
_NUMBER = rf"-?\d+\.\d{{{DIGITS}}}"
_TRIPLE = re.compile(rf"({_NUMBER})::({_NUMBER})")
_HEADER = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE",
           "PROCESS", "TEMPERATURE", "TIMESCALE")
# rise and fall, or the other counts the SDF standard allows for an IOPATH
_IOPATH_VALUES = (1, 2, 3, 6, 12)


@dataclass(frozen=True)
class IoPath:
    condition: str | None
    source: str
    sink: str
    rise: tuple[float, float] | None  # (min, max) ns
    fall: tuple[float, float] | None
    count: int = 2


@dataclass(frozen=True)
class SdfCell:
    cell_type: str
    instance: str
    paths: tuple[IoPath, ...]


@dataclass(frozen=True)
class Sdf:
    header: dict[str, str]
    cells: tuple[SdfCell, ...]


def _tokens(text: str) -> list[str]:
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return tokens
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            line = text.count("\n", 0, position) + 1
            raise SdfError(f"line {line}: unreadable text {text[position:position + 40]!r}")
        tokens.append(next(group for group in match.groups() if group is not None))
        position = match.end()


def _tree(text: str) -> list:
    stack: list[list] = [[]]
    for token in _tokens(text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise SdfError("unbalanced ')'")
            closed = stack.pop()
            stack[-1].append(closed)
        else:
            stack[-1].append(token)
    if len(stack) != 1:
        raise SdfError(f"{len(stack) - 1} unclosed '('")
    return stack[0]


def _keyword(entry) -> str | None:
    if isinstance(entry, list) and entry and isinstance(entry[0], str):
        return entry[0]
    return None


def _text(entry: list, what: str) -> str:
    if len(entry) < 2 or any(not isinstance(item, str) for item in entry[1:]):
        raise SdfError(f"malformed {what}: {_show(entry)}")
    return " ".join(entry[1:])


def _show(entry) -> str:
    if isinstance(entry, list):
        return "(" + " ".join(_show(item) for item in entry) + ")"
    return entry


def _triple(entry, where: str) -> tuple[float, float] | None:
    if not isinstance(entry, list):
        raise SdfError(f"{where}: expected a value in parentheses, found {entry!r}")
    if not entry:
        return None
    match = _TRIPLE.fullmatch(entry[0]) if len(entry) == 1 else None
    if not match:
        raise SdfError(f"{where}: malformed value {_show(entry)} (expected min::max with {DIGITS} decimals)")
    return float(match.group(1)), float(match.group(2))


def _iopath(entry: list, condition: str | None, where: str) -> IoPath:
    if len(entry) < 4 or not all(isinstance(item, str) for item in entry[1:3]):
        raise SdfError(f"{where}: malformed IOPATH {_show(entry)}")
    values = [_triple(item, f"{where} IOPATH {entry[1]} {entry[2]}") for item in entry[3:]]
    if len(values) not in _IOPATH_VALUES:
        raise SdfError(f"{where}: IOPATH {entry[1]} {entry[2]} holds {len(values)} values")
    return IoPath(condition, entry[1], entry[2], values[0], values[min(1, len(values) - 1)], len(values))


def _delays(entries: list, where: str) -> list[IoPath]:
    paths = []
    for entry in entries:
        keyword = _keyword(entry)
        if keyword == "IOPATH":
            paths.append(_iopath(entry, None, where))
        elif keyword == "COND":
            if len(entry) < 3 or _keyword(entry[-1]) != "IOPATH" \
                    or any(not isinstance(item, str) or item.startswith('"') for item in entry[1:-1]):
                raise SdfError(f"{where}: malformed COND {_show(entry)}")
            paths.append(_iopath(entry[-1], " ".join(entry[1:-1]), where))
        elif keyword == "INTERCONNECT":
            if len(entry) not in (4, 5) or not all(isinstance(item, str) for item in entry[1:3]):
                raise SdfError(f"{where}: malformed INTERCONNECT {_show(entry)}")
            for item in entry[3:]:
                _triple(item, f"{where} INTERCONNECT {entry[1]} {entry[2]}")
        else:
            raise SdfError(f"{where}: unexpected entry {_show(entry)[:80]}")
    return paths


def _cell(entry: list, number: int) -> SdfCell:
    where = f"CELL {number}"
    if len(entry) < 3 or _keyword(entry[1]) != "CELLTYPE" or _keyword(entry[2]) != "INSTANCE":
        raise SdfError(f"{where}: expected CELLTYPE and INSTANCE first")
    cell_type = _text(entry[1], "CELLTYPE")
    if not (cell_type.startswith('"') and cell_type.endswith('"') and len(cell_type) > 1):
        raise SdfError(f"{where}: CELLTYPE is not a quoted name: {cell_type}")
    cell_type = cell_type[1:-1]
    if len(entry[2]) > 2 or any(not isinstance(item, str) for item in entry[2][1:]):
        raise SdfError(f"{where}: malformed INSTANCE {_show(entry[2])}")
    instance = entry[2][1] if len(entry[2]) == 2 else ""
    where = f"CELL {cell_type} {instance or '(top)'}"

    paths = []
    for delay in entry[3:]:
        if _keyword(delay) != "DELAY":
            raise SdfError(f"{where}: unexpected entry {_show(delay)[:80]}")
        for block in delay[1:]:
            if _keyword(block) != "ABSOLUTE":
                raise SdfError(f"{where}: only ABSOLUTE delays are read, found {_show(block)[:80]}")
            paths.extend(_delays(block[1:], where))
    return SdfCell(cell_type, instance, tuple(paths))


def parse_sdf(text: str) -> Sdf:
    tree = _tree(text)
    if len(tree) != 1 or _keyword(tree[0]) != "DELAYFILE":
        raise SdfError("not one DELAYFILE")
    header: dict[str, str] = {}
    cells = []
    for entry in tree[0][1:]:
        keyword = _keyword(entry)
        if keyword in _HEADER:
            if cells:
                raise SdfError(f"{keyword} after the first CELL")
            if keyword in header:
                raise SdfError(f"{keyword} given twice")
            header[keyword] = _text(entry, keyword)
        elif keyword == "CELL":
            cells.append(_cell(entry, len(cells) + 1))
        else:
            raise SdfError(f"unexpected entry in DELAYFILE: {_show(entry)[:80]}")
    return Sdf(header, tuple(cells))


def check_header(sdf: Sdf, design: str) -> None:
    expected = {"SDFVERSION": '"3.0"', "DESIGN": f'"{design}"', "DIVIDER": "/"}
    for keyword, value in expected.items():
        if sdf.header.get(keyword) != value:
            raise SdfError(f"{keyword} is {sdf.header.get(keyword)}, expected {value}")
    timescale = sdf.header.get("TIMESCALE", "").replace(" ", "")
    if timescale != TIMESCALE:
        raise SdfError(f"TIMESCALE is {sdf.header.get('TIMESCALE')}, expected {TIMESCALE} (the Liberty time unit)")


def pick(sdf: Sdf, cell: str = CELL) -> tuple[SdfCell, IoPath]:
    """The first conditioned IOPATH of the first instance of a cell, in file order."""
    for entry in sdf.cells:
        if entry.cell_type == cell:
            for path in entry.paths:
                if path.condition is not None:
                    return entry, path
            raise SdfError(f"instance {entry.instance} of {cell} has no conditioned IOPATH")
    raise SdfError(f"no instance of {cell} in the SDF")


# Liberty tables

@dataclass(frozen=True)
class Table:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class TimingGroup:
    sense: str
    cell_rise: Table
    cell_fall: Table


def bilinear(table: Table, slew: float, load: float) -> float:
    """Reads a table between its index points. A point outside the index is an error."""
    def bracket(axis: tuple[float, ...], value: float, name: str) -> tuple[int, float]:
        if len(axis) < 2:
            raise SdfError(f"{name} index has {len(axis)} point, at least 2 are needed")
        if not axis[0] <= value <= axis[-1]:
            raise SdfError(f"{name} {value} lies outside the index {axis[0]} to {axis[-1]}")
        for i in range(len(axis) - 1):
            if axis[i] <= value <= axis[i + 1]:
                return i, (value - axis[i]) / (axis[i + 1] - axis[i])
        raise SdfError(f"{name} index is not increasing: {axis}")

    row, u = bracket(table.slews, slew, "slew")
    column, v = bracket(table.loads, load, "load")
    values = table.values
    return ((1 - u) * (1 - v) * values[row][column] + (1 - u) * v * values[row][column + 1]
            + u * (1 - v) * values[row + 1][column] + u * v * values[row + 1][column + 1])


def _unquote(value) -> str:
    return str(value).strip().strip('"')


def _table(group, templates: dict, where: str) -> Table:
    name = _unquote(group.args[0]) if group.args else ""
    template = templates.get(name)
    if template is None:
        raise SdfError(f"{where}: no lu_table_template {name!r}")
    variables = (_unquote(template["variable_1"]), _unquote(template["variable_2"]))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise SdfError(f"{where}: template {name} indexes {variables}, expected input_net_transition "
                       "and total_output_net_capacitance")
    indices = []
    for key in ("index_1", "index_2"):
        source = group if group[key] is not None else template
        indices.append(tuple(float(value) for value in source.get_array(key)[0]))
    values = tuple(tuple(float(value) for value in row) for row in group.get_array("values"))
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise SdfError(f"{where}: values are not {len(indices[0])} by {len(indices[1])}")
    return Table(indices[0], indices[1], values)


def _squeeze(text: str) -> str:
    return "".join(text.split())


def timing_group(liberty_text: str, cell: str, source: str, sink: str, condition: str | None) -> TimingGroup:
    """The group of a cell's sink pin related to source whose sdf_cond is the SDF's COND, or its
    only default group when condition is None."""
    try:
        library = parse_liberty(liberty_text)
    except Exception as error:
        raise SdfError(f"not readable as Liberty: {error}") from error
    if _unquote(library["time_unit"]) != "1ns" or library["capacitive_load_unit"] != [1, "pf"]:
        raise SdfError(f"Liberty units are {library['time_unit']} and {library['capacitive_load_unit']}, "
                       "expected 1ns and (1, pf)")
    templates = {_unquote(group.args[0]): group for group in library.get_groups("lu_table_template")}

    cells = [group for group in library.get_groups("cell") if _unquote(group.args[0]) == cell]
    if len(cells) != 1:
        raise SdfError(f"{len(cells)} cells named {cell} in the Liberty")
    pins = [group for group in cells[0].get_groups("pin") if _unquote(group.args[0]) == sink]
    if len(pins) != 1:
        raise SdfError(f"{cell} has {len(pins)} pins named {sink}")

    found = []
    for group in pins[0].get_groups("timing"):
        if _unquote(group["related_pin"]) != source:
            continue
        sdf_cond = group["sdf_cond"]
        if condition is None:
            if group["when"] is None and sdf_cond is None:
                found.append(group)
        elif sdf_cond is not None and _squeeze(_unquote(sdf_cond)) == _squeeze(condition):
            found.append(group)
    what = f"{cell} {source} to {sink} " + (f"with sdf_cond {condition!r}" if condition else "default")
    if len(found) != 1:
        raise SdfError(f"{len(found)} timing groups for {what}, expected one")
    group = found[0]

    sense = _unquote(group["timing_sense"])
    tables = {}
    for key in ("cell_rise", "cell_fall"):
        tables[key] = list(group.get_groups(key))
        if len(tables[key]) != 1:
            raise SdfError(f"{what}: {len(tables[key])} {key} tables")
    return TimingGroup(sense, _table(tables["cell_rise"][0], templates, f"{what} cell_rise"),
                       _table(tables["cell_fall"][0], templates, f"{what} cell_fall"))


# OpenSTA logs

_INSTANCE_LINE = re.compile(r"instance (\S+)")
_DCALC_LINE = re.compile(r"dcalc (max|min) (\S+) (\S+)")
_FLOAT = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_REPORT_LINES = [re.compile(pattern) for pattern in (
    r"Library: \S+", r"Cell: \S+", r"Arc sense: \S+", r"Arc type: \S+",
    rf"P = {_FLOAT} V = {_FLOAT} T = {_FLOAT}",
    rf"\|\s+(?:{_FLOAT}\s*)+", r"v\s+-+", rf"{_FLOAT} \|(?:\s+{_FLOAT})+",
    rf"(?:Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = {_FLOAT}",
    r"\.{10,}", r"",
)]
_EDGE_LINE = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
_SLEW_LINE = re.compile(rf"------- input_net_transition = ({_FLOAT})")
_LOAD_LINE = re.compile(rf"\|\s+total_output_net_capacitance = ({_FLOAT})")
EDGES = {"^": "rise", "v": "fall"}


@dataclass(frozen=True)
class Drive:
    slew: float  # ns at the input pin
    load: float  # pF on the output net


def parse_write_log(text: str, source: str = "write session") -> tuple[str, dict[tuple, Drive]]:
    """The picked instance and, for each (analysis, input, input edge, output, output edge), the
    slew and load OpenSTA's delay calculation used. Any line not of report_dcalc fails."""
    instance = None
    drives: dict[tuple, Drive] = {}
    counts: dict[tuple, int] = {}
    report = None
    edge = None
    slew = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if ended:
            raise SdfError(f"{where}: line after the end line: {line!r}")
        if line == "end":
            ended = True
            continue
        match = _INSTANCE_LINE.fullmatch(line)
        if match:
            if instance is not None:
                raise SdfError(f"{where}: second instance line")
            instance = match.group(1)
            continue
        match = _DCALC_LINE.fullmatch(line)
        if match:
            if instance is None:
                raise SdfError(f"{where}: delay report before the instance line")
            report = match.groups()
            if report in counts:
                raise SdfError(f"{where}: {line!r} given twice")
            counts[report] = 0
            edge = slew = None
            continue
        match = _EDGE_LINE.fullmatch(line)
        if match:
            if report is None:
                raise SdfError(f"{where}: arc outside a delay report: {line!r}")
            start, start_edge, end, end_edge = match.groups()
            if (start, end) != report[1:]:
                raise SdfError(f"{where}: arc {start} to {end} in the report of {report[1]} to {report[2]}")
            edge = (report[0], start, EDGES[start_edge], end, EDGES[end_edge])
            slew = None
            continue
        match = _SLEW_LINE.fullmatch(line)
        if match:
            if edge is None:
                raise SdfError(f"{where}: input transition before an arc line")
            slew = float(match.group(1))
            continue
        match = _LOAD_LINE.fullmatch(line)
        if match:
            if slew is None:
                raise SdfError(f"{where}: load without an input transition")
            drive = Drive(slew, float(match.group(1)))
            if drives.setdefault(edge, drive) != drive:
                raise SdfError(f"{where}: {edge} reported with {drive} and {drives[edge]}")
            counts[report] += 1
            slew = None
            continue
        if not any(pattern.fullmatch(line) for pattern in _REPORT_LINES):
            raise SdfError(f"{where}: unrecognised line {line!r}")
    if not ended:
        raise SdfError(f"{source}: no end line, the script stopped early")
    if instance is None:
        raise SdfError(f"{source}: no instance line")
    empty = [" ".join(report) for report, count in counts.items() if count == 0]
    if empty or not counts:
        raise SdfError(f"{source}: no arcs in the delay report {', '.join(empty) or '(none given)'}")
    return instance, drives


_ANNOTATION_ROW = re.compile(r"(cell arcs|internal net arcs|)\s+(\d+)\s+(\d+)\s+(\d+)")
_ANNOTATION_TEXT = (
    re.compile(r"\s+Not\s*"),
    re.compile(r"Delay type\s+Total\s+Annotated\s+Annotated"),
    re.compile(r"-+"),
)


def parse_read_log(text: str, source: str = "read session") -> tuple[int, int]:
    """Annotated and total cell arcs from report_annotated_delay. Every arc must be annotated,
    and any other line (a warning or an error) fails."""
    rows: dict[str, tuple[int, int, int]] = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if ended:
            raise SdfError(f"{where}: line after the end line: {line!r}")
        if line == "end":
            ended = True
            continue
        match = _ANNOTATION_ROW.fullmatch(line)
        if match:
            name = match.group(1) or "total"
            if name in rows:
                raise SdfError(f"{where}: {name} row given twice")
            rows[name] = tuple(int(value) for value in match.groups()[1:])
            continue
        if not any(pattern.fullmatch(line) for pattern in _ANNOTATION_TEXT):
            raise SdfError(f"{where}: unexpected line {line!r}")
    if not ended:
        raise SdfError(f"{source}: no end line, the script stopped early")
    for name in ("cell arcs", "internal net arcs", "total"):
        if name not in rows:
            raise SdfError(f"{source}: no {name} row in the annotation report")
        total, annotated, missing = rows[name]
        if annotated != total or missing != 0:
            raise SdfError(f"{source}: {name}: {annotated} of {total} annotated, {missing} not")
    cells = rows["cell arcs"]
    if cells[0] == 0:
        raise SdfError(f"{source}: no cell arcs to annotate")
    return cells[1], cells[0]


# comparison

@dataclass(frozen=True)
class Comparison:
    edge: str  # output edge
    analysis: str
    sdf: float
    table: float
    slew: float
    load: float

    @property
    def passed(self) -> bool:
        return agrees(self.sdf, self.table)


def agrees(sdf_value: float, table_value: float) -> bool:
    return abs(sdf_value - table_value) <= TOLERANCE


def compare(path: IoPath, group: TimingGroup, drives: dict[tuple, Drive]) -> list[Comparison]:
    """Both edges of an IOPATH, min and max, against the table at OpenSTA's slew and load."""
    if group.sense not in ("positive_unate", "negative_unate"):
        raise SdfError(f"IOPATH {path.source} {path.sink}: timing_sense {group.sense} has no single input edge")
    if path.count != 2 or path.rise is None or path.fall is None:
        raise SdfError(f"IOPATH {path.source} {path.sink}: expected a rise and a fall value")
    flip = {"rise": "fall", "fall": "rise"}
    comparisons = []
    for edge, values, table in (("rise", path.rise, group.cell_rise), ("fall", path.fall, group.cell_fall)):
        start_edge = edge if group.sense == "positive_unate" else flip[edge]
        for analysis, value in (("min", values[0]), ("max", values[1])):
            key = (analysis, path.source, start_edge, path.sink, edge)
            if key not in drives:
                raise SdfError(f"no {analysis} delay calculation of {path.source} {start_edge} to "
                               f"{path.sink} {edge} in the write session")
            drive = drives[key]
            comparisons.append(Comparison(edge, analysis, value, bilinear(table, drive.slew, drive.load),
                                          drive.slew, drive.load))
    return comparisons


# sessions

def run_sta(script: Path, folder: Path, name: str, environment: dict[str, str]) -> str:
    """Runs one OpenSTA session in its folder, keeps both streams there, and fails on an exit code,
    a time-out or any error output."""
    sta = shutil.which("sta")
    if sta is None:
        raise SdfError("sta (OpenSTA) is not on PATH")
    if not script.is_file():
        raise SdfError(f"missing {script}")
    command = [sta, "-no_init", "-no_splash", "-exit", str(script)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1", **environment})
    except subprocess.TimeoutExpired:
        raise SdfError(f"{name} session did not finish in {TIMEOUT} s") from None
    (folder / f"{name}.out").write_text(result.stdout)
    errors = folder / f"{name}.err"
    errors.unlink(missing_ok=True)
    if result.stderr:
        errors.write_text(result.stderr)
    if result.returncode != 0:
        raise SdfError(f"{name} session exited {result.returncode}: {(result.stdout + result.stderr)[-1000:]}")
    if result.stderr.strip():
        raise SdfError(f"{name} session wrote to its error stream: {result.stderr[-1000:]}")
    return result.stdout


@dataclass
class Outcome:
    sdf: Path
    iopaths: int
    cell_arcs: int
    instance: str
    path: IoPath
    comparisons: list[Comparison]
    seconds: float

    @property
    def passed(self) -> bool:
        return all(comparison.passed for comparison in self.comparisons)

    def line(self) -> str:
        parts = []
        for comparison in self.comparisons:
            if comparison.analysis == "max":
                parts.append(f"{comparison.edge} {comparison.sdf:.6f} ns in SDF, {comparison.table:.7f} ns "
                             f"from the table at {comparison.slew:.4f} ns and {comparison.load * 1e3:.4f} fF")
        worst = max(abs(comparison.sdf - comparison.table) for comparison in self.comparisons)
        verdict = "within" if self.passed else "NOT within"
        return (f"wrote {self.sdf} ({self.iopaths} IOPATH), read back with {self.cell_arcs} of "
                f"{self.cell_arcs} cell arcs annotated and no warning; {self.instance} COND "
                f"{self.path.condition} IOPATH {self.path.source} {self.path.sink}: {'; '.join(parts)}; "
                f"largest difference over min and max {worst * 1e6:.2f} fs, {verdict} "
                f"{TOLERANCE * 1e6:.0f} fs ({self.seconds:.1f} s)")


def check(liberty: Path, netlist: Path, sdf: Path, top: str = TOP, cell: str = CELL) -> Outcome:
    started = time.monotonic()
    for path, what in ((liberty, "Liberty"), (netlist, "mapped netlist")):
        if not Path(path).is_file():
            raise SdfError(f"{path}: no such {what}")
    folder = sdf.parent
    folder.mkdir(parents=True, exist_ok=True)
    sdf.unlink(missing_ok=True)
    common = {"TUNDRA_LIBERTY": str(Path(liberty).resolve()), "TUNDRA_VERILOG": str(Path(netlist).resolve()),
              "TUNDRA_TOP": top, "TUNDRA_SDF": str(sdf.resolve())}

    # writing session
    log = run_sta(WRITE_SCRIPT, folder, "write", {**common, "TUNDRA_SLEW": repr(SLEW), "TUNDRA_LOAD": repr(LOAD),
                                                  "TUNDRA_DIGITS": str(DIGITS), "TUNDRA_CELL": cell})
    instance, drives = parse_write_log(log, str(folder / "write.out"))
    if not sdf.is_file():
        raise SdfError(f"{sdf}: OpenSTA wrote no SDF")

    # read back in a fresh session
    annotated, _ = parse_read_log(run_sta(READ_SCRIPT, folder, "read", common), str(folder / "read.out"))

    # one IOPATH against its table
    return compare_sdf(sdf, Path(liberty), top, cell, instance, drives, annotated, started)


def compare_sdf(sdf: Path, liberty: Path, top: str, cell: str, instance: str, drives: dict[tuple, Drive],
                annotated: int, started: float) -> Outcome:
    if not sdf.is_file():
        raise SdfError(f"{sdf}: no such SDF")
    try:
        parsed = parse_sdf(sdf.read_text())
        check_header(parsed, top)
        entry, path = pick(parsed, cell)
    except SdfError as error:
        raise SdfError(f"{sdf}: {error}") from None
    if entry.instance != instance:
        raise SdfError(f"{sdf}: the first {cell} is {entry.instance}, but the write session reported {instance}")
    group = timing_group(liberty.read_text(), cell, path.source, path.sink, path.condition)
    comparisons = compare(path, group, drives)
    iopaths = sum(len(item.paths) for item in parsed.cells)
    return Outcome(sdf, iopaths, annotated, instance, path, comparisons, time.monotonic() - started)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tundra_arcs.checks.sdf",
                                     description="write SDF of the mapped small design in OpenSTA, read it "
                                                 "back and compare one IOPATH with its Liberty table")
    parser.add_argument("conditions", nargs="*", help=f"default {' and '.join(CONDITIONS)}")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--liberty", type=Path, help="one Liberty file instead of the conditions' own")
    parser.add_argument("--netlist", type=Path, help="its mapped netlist (with --liberty)")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--sdf", type=Path, help="the SDF to write (with --liberty)")
    args = parser.parse_args(argv)

    runs = []
    if args.liberty:
        if not (args.netlist and args.sdf) or args.conditions:
            parser.error("--liberty needs --netlist and --sdf, and no condition")
        runs.append((args.liberty.stem, args.liberty, args.netlist, args.sdf))
    else:
        for condition in args.conditions or CONDITIONS:
            runs.append((condition, args.build / "lib" / condition / f"tundra_{condition}.lib",
                         args.build / "synth" / condition / NETLIST, args.build / "sdf" / condition / f"{TOP}.sdf"))

    passed = failed = 0
    for name, liberty, netlist, sdf in runs:
        try:
            outcome = check(liberty, netlist, sdf, args.top)
        except SdfError as error:
            print(f"FAIL {name}: {error}")
            failed += 1
            continue
        if outcome.passed:
            print(f"{name}: {outcome.line()}")
            passed += 1
        else:
            print(f"FAIL {name}: {outcome.line()}")
            failed += 1

    print(f"sdf: {passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
