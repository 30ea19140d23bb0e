"""Checks OpenSTA paths through sky130_fd_sc_hd__ebufn_2 against ngspice on the kit netlist.

OpenSTA reads one of our Liberty files and reports the arrival at the output of a
one-cell netlist for the data arc (A to Z) and the enable arc (TE_B to Z). ngspice
then runs the kit's subcircuit at that Liberty's condition with the same input slew
and external load, and each delay must agree within TOLERANCE or FLOOR_PS, whichever
is larger.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..conditions import Condition, ConditionError, parse

CELL = "sky130_fd_sc_hd__ebufn_2"
PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")

SLEW = 0.1  # ns, 20% to 80%
LOAD = 0.0005  # pF on z outside the cell
# the light load of R14, and a point between the grid's slews and loads
POINTS = ((SLEW, LOAD), (0.35, 0.02))
TOLERANCE = 0.05
FLOOR_PS = 2.0

SCRIPT = Path(__file__).resolve().parents[3] / "sta" / "path.tcl"

# transient stimulus (s)
EDGE_START = 1e-9
HOLD_END = 0.3e-9
HOLD_RELEASED = 0.5e-9
STOP = 5e-9
HOLD_CONDUCTANCE = 1e-3


class PathCheckError(Exception):
    pass


@dataclass(frozen=True)
class TimingPath:
    name: str
    start: str
    start_edge: str
    end_edge: str
    side: str
    side_level: int

    @property
    def enable(self) -> bool:
        return self.start == "te_b"


PATHS = (
    TimingPath("a_z_rise", "a", "rise", "rise", "te_b", 0),
    TimingPath("a_z_fall", "a", "fall", "fall", "te_b", 0),
    TimingPath("te_b_z_rise", "te_b", "fall", "rise", "a", 1),
    TimingPath("te_b_z_fall", "te_b", "fall", "fall", "a", 0),
)
PATH_NAMES = tuple(path.name for path in PATHS)

VERILOG = f"""module top (a, te_b, z);
  input a;
  input te_b;
  output z;
  {CELL} driver (.A(a), .TE_B(te_b), .Z(z));
endmodule
"""


# Liberty header

def _text(value) -> str:
    return str(value).strip().strip('"')


def read_condition(liberty: Path) -> Condition:
    """The condition of one Liberty file, which must hold ebufn_2 in the units and thresholds we simulate."""
    try:
        library = parse_liberty(liberty.read_text())
    except OSError as error:
        raise PathCheckError(f"{liberty}: {error}") from error
    except Exception as error:
        raise PathCheckError(f"{liberty}: not readable as Liberty: {error}") from error

    cells = [_text(group.args[0]) for group in library.get_groups("cell")]
    if CELL not in cells:
        raise PathCheckError(f"{liberty}: no cell {CELL}")
    return header_condition(library, liberty)


def header_condition(library, liberty: Path) -> Condition:
    """The condition of a parsed library, after checking its units and thresholds are the ones we simulate."""
    expected = {
        "time_unit": "1ns",
        "input_threshold_pct_rise": "50",
        "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50",
        "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "20",
        "slew_lower_threshold_pct_fall": "20",
        "slew_upper_threshold_pct_rise": "80",
        "slew_upper_threshold_pct_fall": "80",
    }
    for attribute, value in expected.items():
        found = library[attribute]
        if found is None or _number_text(found) != value:
            raise PathCheckError(f"{liberty}: {attribute} is {found}, expected {value}")
    if library["capacitive_load_unit"] != [1, "pf"]:
        raise PathCheckError(f"{liberty}: capacitive_load_unit is {library['capacitive_load_unit']}, expected (1, pf)")
    derate = library["slew_derate_from_library"]
    if derate is not None and float(derate) != 1.0:
        raise PathCheckError(f"{liberty}: slew_derate_from_library is {derate}, expected 1")

    groups = library.get_groups("operating_conditions")
    default = library["default_operating_conditions"]
    if default is not None:
        groups = [group for group in groups if _text(group.args[0]) == _text(default)]
    if len(groups) != 1:
        raise PathCheckError(f"{liberty}: expected one operating_conditions group, found {len(groups)}")
    group = groups[0]
    name = _text(group.args[0])
    try:
        process = parse(name).process
    except ConditionError as error:
        raise PathCheckError(f"{liberty}: {error}") from error
    if group["temperature"] is None or group["voltage"] is None:
        raise PathCheckError(f"{liberty}: operating_conditions {name} lacks temperature or voltage")
    return Condition(process, float(group["temperature"]), float(group["voltage"]))


def _number_text(value) -> str:
    text = _text(value)
    try:
        number = float(text)
    except ValueError:
        return text
    return f"{number:g}"


# OpenSTA side

def run_sta(liberty: Path, folder: Path, slew: float = SLEW, load: float = LOAD) -> dict[str, float]:
    """Arrival at z (ns) of every path, as OpenSTA reports it from one Liberty file."""
    return {name: delay for name, (delay, _) in run_sta_slews(liberty, folder, slew, load).items()}


def run_sta_slews(liberty: Path, folder: Path, slew: float = SLEW, load: float = LOAD) -> dict[str, tuple]:
    """Arrival at z and z's slew (ns) of every path."""
    sta = shutil.which("sta")
    if sta is None:
        raise PathCheckError("sta (OpenSTA) is not on PATH")
    if not SCRIPT.is_file():
        raise PathCheckError(f"missing {SCRIPT}")

    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "top.v"
    verilog.write_text(VERILOG)
    environment = dict(
        os.environ,
        TUNDRA_LIBERTY=str(liberty.resolve()),
        TUNDRA_VERILOG=str(verilog.resolve()),
        TUNDRA_SLEW=repr(slew),
        TUNDRA_LOAD=repr(load),
    )
    result = run_tool([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], folder, "sta", environment, liberty)
    return parse_sta_lines(result.stdout, str(folder / "sta.out"))


def run_tool(command: list[str], folder: Path, name: str, environment: dict, what) -> subprocess.CompletedProcess:
    """Runs one tool in its folder, keeps both streams there, and fails on an exit code or any error output."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    (folder / f"{name}.out").write_text(result.stdout)
    (folder / f"{name}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise PathCheckError(f"{name} exited {result.returncode} on {what}: {(result.stdout + result.stderr)[-2000:]}")
    if result.stderr.strip():
        raise PathCheckError(f"{name} wrote to its error stream on {what}: {result.stderr[-2000:]}")
    return result


_NUMBER = r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?"
_STA_LINE = re.compile(rf"path (\S+) ({_NUMBER}) ({_NUMBER})")


def parse_sta(text: str, source: str = "sta") -> dict[str, float]:
    return {name: delay for name, (delay, _) in parse_sta_lines(text, source).items()}


def parse_sta_lines(text: str, source: str = "sta") -> dict[str, tuple[float, float]]:
    """Reads exactly one line per path and the end line. Anything else, OpenSTA's warnings included, fails."""
    delays: dict[str, tuple[float, float]] = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if ended:
            raise PathCheckError(f"{where}: line after the end line: {line!r}")
        if line == "end":
            ended = True
            continue
        match = _STA_LINE.fullmatch(line)
        if not match:
            raise PathCheckError(f"{where}: unrecognised line {line!r}")
        name, value, slew = match.groups()
        if name not in PATH_NAMES:
            raise PathCheckError(f"{where}: unknown path {name!r}")
        if name in delays:
            raise PathCheckError(f"{where}: path {name} reported twice")
        delays[name] = (float(value), float(slew))
    missing = [name for name in PATH_NAMES if name not in delays]
    if missing:
        raise PathCheckError(f"{source}: no arrival for {', '.join(missing)}")
    if not ended:
        raise PathCheckError(f"{source}: no end line, the script stopped early")
    return delays


# ngspice side

def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PathCheckError("PDK_ROOT is not set")
    return Path(root) / "sky130A"


def kit_subcircuit(cell: str = CELL) -> str:
    netlist = kit_root() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = netlist.read_text()
    except OSError as error:
        raise PathCheckError(f"cannot read {netlist}: {error}") from error
    lines = text.splitlines()
    header = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(header) != 1:
        raise PathCheckError(f"{netlist}: expected one .subckt {cell}, found {len(header)}")
    first = header[0]
    ports = tuple(lines[first].split()[2:])
    if ports != PORTS:
        raise PathCheckError(f"{netlist}: {cell} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    for last in range(first + 1, len(lines)):
        if lines[last].split()[:1] == [".ends"]:
            return "\n".join(lines[first:last + 1])
    raise PathCheckError(f"{netlist}: .subckt {cell} has no .ends")


def deck_head(title: str, condition: Condition) -> str:
    """Title, models at the condition and the cell, with the supply on node vpwr."""
    models = kit_root() / "libs.tech/combined/sky130.lib.spice"
    return "\n".join([
        f"* {title}",
        ".option scale=1e-6",
        f'.lib "{models}" {condition.process}',
        f".temp {condition.temperature:g}",
        "",
        kit_subcircuit().strip(),
        "",
        f"Vpwr vpwr 0 {condition.voltage:g}",
        "",
        "* ngspice's own temperature, echoed back and checked against the condition",
        "Btemperature probe 0 v=temper",
        "",
    ])


def control_head() -> str:
    return "\n".join([
        ".control",
        "set num_threads=1",
        "op",
        "let temperature = v(probe)",
        'echo "RESULT temperature $&temperature"',
    ])


_RESULT_LINE = re.compile(r"RESULT (\S+) ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def run_ngspice(deck: str, folder: Path, keys: set[str], condition: Condition) -> dict[str, float]:
    """Runs one batch session and returns its RESULT values, each key exactly once."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise PathCheckError("ngspice is not on PATH")
    spinit = kit_root() / "libs.tech/combined/spinit"
    if not spinit.is_file():
        raise PathCheckError(f"missing {spinit}")

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = run_tool([ngspice, "-b", "deck.sp"], folder, "ngspice", environment, folder)

    expected = keys | {"temperature"}
    values: dict[str, float] = {}
    for number, line in enumerate(result.stdout.splitlines(), 1):
        if not line.startswith("RESULT"):
            continue
        where = f"{folder / 'ngspice.out'}:{number}"
        match = _RESULT_LINE.fullmatch(line.strip())
        if not match:
            raise PathCheckError(f"{where}: unreadable result {line!r}")
        key, value = match.groups()
        if key not in expected:
            raise PathCheckError(f"{where}: unexpected result {key}")
        if key in values:
            raise PathCheckError(f"{where}: result {key} given twice")
        values[key] = float(value)
    missing = sorted(expected - set(values))
    if missing:
        raise PathCheckError(f"{folder / 'ngspice.out'}: no result for {', '.join(missing)}")
    if abs(values["temperature"] - condition.temperature) > 1e-6:
        raise PathCheckError(
            f"{folder}: ngspice ran at {values['temperature']} C, expected {condition.temperature} C")
    return values


def _ramp(start: float, end: float, duration: float) -> str:
    return f"PWL(0 {start:g} {EDGE_START:.6e} {start:g} {EDGE_START + duration:.6e} {end:g})"


def transient_deck(condition: Condition, paths: tuple[TimingPath, ...], slew: float, load: float) -> str:
    """One copy of the cell per path, each with its own inputs, load and output node."""
    vdd = condition.voltage
    half = vdd / 2
    ramp = slew * 1e-9 / 0.6
    lines = [deck_head(f"{CELL} paths at {condition.name}", condition)]

    if any(path.enable for path in paths):
        lines += [
            "* hold conductance (S) on the enable copies, released before the edge",
            f"Vhold hold 0 PWL(0 {HOLD_CONDUCTANCE:g} {HOLD_END:.6e} {HOLD_CONDUCTANCE:g} {HOLD_RELEASED:.6e} 0)",
            "",
        ]

    measures = []
    for index, path in enumerate(paths):
        rising = path.start_edge == "rise"
        sources = {
            path.side: f"{path.side_level * vdd:g}",
            path.start: _ramp(0 if rising else vdd, vdd if rising else 0, ramp),
        }
        output = f"z{index}"
        lines += [
            f"* {path.name}",
            f"Va{index} a{index} 0 {sources['a']}",
            f"Vte{index} te_b{index} 0 {sources['te_b']}",
            f"Xcell{index} a{index} te_b{index} 0 0 vpwr vpwr {output} {CELL}",
            f"Cload{index} {output} 0 {load * 1e-12:.6e}",
        ]
        start_rail = 0 if path.end_edge == "rise" else vdd
        if path.enable:
            # Z floats before the enable edge, so it is pulled to the rail it leaves
            # and then let go well before the edge, leaving nothing on it but the load.
            lines.append(f"Bhold{index} {output} 0 i=v(hold)*(v({output})-{start_rail:g})")
        lines.append("")

        measures += [
            f"meas tran delay_{path.name} trig v({path.start}{index}) val={half:g} {path.start_edge}=1"
            f" targ v({output}) val={half:g} {path.end_edge}=1",
            f"meas tran start_{path.name} find v({output}) at={EDGE_START:.6e}",
            f"meas tran end_{path.name} find v({output}) at={STOP * 0.98:.6e}",
        ]

    echoes = [
        f'echo "RESULT {kind}_{path.name} $&{kind}_{path.name}"'
        for path in paths for kind in ("delay", "start", "end")
    ]
    lines += [
        control_head(),
        f"tran 1p {STOP:.6e}",
        *measures,
        *echoes,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def spice_delays(condition: Condition, folder: Path, paths: tuple[TimingPath, ...] = PATHS,
                 slew: float = SLEW, load: float = LOAD) -> dict[str, float]:
    """Delay (ns) of every path in ngspice, 50% to 50%, after checking that Z swings rail to rail."""
    deck = transient_deck(condition, paths, slew, load)
    keys = {f"{kind}_{path.name}" for path in paths for kind in ("delay", "start", "end")}
    values = run_ngspice(deck, folder, keys, condition)

    vdd = condition.voltage
    delays = {}
    for path in paths:
        start_rail, end_rail = (0.0, vdd) if path.end_edge == "rise" else (vdd, 0.0)
        start, end = values[f"start_{path.name}"], values[f"end_{path.name}"]
        if abs(start - start_rail) > 0.05 * vdd or abs(end - end_rail) > 0.05 * vdd:
            raise PathCheckError(
                f"{folder}: {path.name} runs from {start:.3f} V to {end:.3f} V, "
                f"expected {start_rail:g} V to {end_rail:g} V")
        delay = values[f"delay_{path.name}"]
        if not delay > 0:
            raise PathCheckError(f"{folder}: {path.name} delay is {delay}")
        delays[path.name] = delay * 1e9
    return delays


# comparison

def compare_one(name: str, sta_ns: float, spice_ns: float) -> dict:
    error_ps = (sta_ns - spice_ns) * 1000
    allowed_ps = max(TOLERANCE * abs(spice_ns) * 1000, FLOOR_PS)
    passed = math.isfinite(error_ps) and abs(error_ps) <= allowed_ps
    return {"path": name, "sta_ns": sta_ns, "spice_ns": spice_ns,
            "error_ps": error_ps, "allowed_ps": allowed_ps, "passed": passed}


def compare(sta: dict[str, float], spice: dict[str, float]) -> list[dict]:
    for side, delays in (("sta", sta), ("spice", spice)):
        if set(delays) != set(PATH_NAMES):
            raise PathCheckError(f"{side} delays are for {sorted(delays)}, expected {sorted(PATH_NAMES)}")
    return [compare_one(name, sta[name], spice[name]) for name in PATH_NAMES]


def check_liberty(liberty: Path, work: Path, points=POINTS) -> list[dict]:
    """Every path at every (slew, external load) point, each row named with its point."""
    condition = read_condition(liberty)
    rows = []
    for slew, load in points:
        folder = work / liberty.stem / f"{slew:g}ns_{load * 1e3:g}fF"
        sta = run_sta(liberty, folder / "sta", slew, load)
        spice = spice_delays(condition, folder / "ngspice", slew=slew, load=load)
        for row in compare(sta, spice):
            row.update(slew=slew, load=load)
            rows.append(row)
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m tundra_arcs.checks.paths",
        description=f"Compare OpenSTA paths through {CELL} with ngspice on the kit netlist.")
    parser.add_argument("liberty", nargs="+", type=Path)
    parser.add_argument("--work", type=Path, default=Path("build/paths"),
                        help="folder for the decks and tool logs (default build/paths)")
    arguments = parser.parse_args(argv)

    passed = failed = errors = 0
    for liberty in arguments.liberty:
        try:
            rows = check_liberty(liberty, arguments.work)
        except PathCheckError as error:
            print(f"ERROR {error}")
            errors += 1
            continue
        for row in rows:
            verdict = "pass" if row["passed"] else "FAIL"
            print(f"{liberty.stem}  {row['path']:<12} slew {row['slew']:g} ns  load {row['load'] * 1e3:g} fF  "
                  f"sta {row['sta_ns']:.4f} ns  spice {row['spice_ns']:.4f} ns"
                  f"  error {row['error_ps']:+.2f} ps  allowed {row['allowed_ps']:.2f} ps  {verdict}")
            if row["passed"]:
                passed += 1
            else:
                failed += 1

    print(f"paths: {passed} passed, {failed} failed, {errors} Liberty files in error")
    return 0 if failed == 0 and errors == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
