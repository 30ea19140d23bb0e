"""Second simulation of the ebufn_2 disable delays, written apart from the main three-state bench.

Every point gets its own copy of the cell, TE_B ramp, load capacitor and an ideal voltage source
holding Z at its share of the swing from the driven rail, in one netlist, and one ngspice run
covers a whole table at one condition. ngspice writes TE_B and the holding sources' currents with
wrdata, and the TE_B 50% point and the moment the driver lets go are found here in Python.
compare() judges the bench's delays against ours point by point.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import numpy as np

from tundra_arcs.conditions import PROCESSES

CELL = "sky130_fd_sc_hd__ebufn_2"
PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
MODELS = Path("sky130A/libs.tech/combined/sky130.lib.spice")
SPINIT = Path("sky130A/libs.tech/combined/spinit")

EDGES = ("rise", "fall")
HALF = 0.5
LEAD = 0.1e-9
STEP = 1e-12
SETTLE = 1e-9

# Any ngspice line with these words fails the run, even when ngspice exits with 0
SUSPECT = re.compile(r"error|fatal|abort|warning|singular|too small|not found|unknown|cannot|can't|failed|interrupted", re.I)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class DisableCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class DisablePoint:
    edge: str
    slew: float
    external_load: float


@dataclass(frozen=True)
class Waves:
    time: np.ndarray
    columns: dict[str, np.ndarray]


def simulate(condition, hold_share: float, current_share: float, floor_ua: float,
             points: list[DisablePoint], folder: Path) -> list[float]:
    """Disable delays in ns for the points, in their order.

    condition needs .process (tt, ff, ss and so on), .temperature (C) and .voltage (V). Z is
    held hold_share of the swing from the rail its driver pulls to, and a delay ends at the
    time the driver's current spends above each share of its value before the edge from
    half to three halves of current_share, averaged over those shares. A current below
    floor_ua before the edge, or one still above the lower share in the second half of the
    run after its ramp, fails the run.
    """
    _check_inputs(condition, (hold_share, current_share, floor_ua), points)
    root = _pdk_root()
    subckt = read_subckt(root / CELLS)
    deck, stop = write_deck(condition, hold_share, points, subckt, root / MODELS)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    workdir = Path(tempfile.mkdtemp(prefix="disable_", dir=folder))
    # kit spinit, one thread
    shutil.copyfile(root / SPINIT, workdir / ".spiceinit")
    with open(workdir / ".spiceinit", "a") as spiceinit:
        spiceinit.write("set num_threads=1\n")

    waves = run_deck(deck, workdir, condition.temperature)
    if waves.time[-1] < stop * (1 - 1e-6):
        raise DisableCheckError(f"{workdir}: transient ended at {waves.time[-1]:.4g} s, before {stop:.4g} s")

    delays = []
    for index, point in enumerate(points):
        delay = measure(waves, index, point.edge, condition.voltage, point.slew * 1e-9 / 0.6,
                        current_share, floor_ua * 1e-6)
        delays.append(delay * 1e9)
    return delays


def compare(bench: dict, second: dict, bound: tuple[float, float]) -> list[dict]:
    """One row per (edge, slew, external_load) key of the bench's delays against ours, both in ns.

    A point passes when the two differ by at most percent of our delay or by picoseconds,
    whichever is larger, with bound = (percent, picoseconds).
    """
    if not bench or not second:
        raise DisableCheckError("nothing to compare: one side has no delays")
    only_bench = [key for key in bench if key not in second]
    only_second = [key for key in second if key not in bench]
    if only_bench or only_second:
        raise DisableCheckError(f"keys differ: only in bench {only_bench}, only in second deck {only_second}")

    percent, picoseconds = (_number(value, "bound") for value in bound)
    if percent < 0 or picoseconds < 0:
        raise DisableCheckError(f"negative bound {bound}")

    rows = []
    for key in bench:
        value = _number(bench[key], f"bench {key}")
        reference = _number(second[key], f"second deck {key}")
        error = abs(value - reference) * 1e3
        allowed = max(percent / 100 * abs(reference) * 1e3, picoseconds)
        rows.append({
            "key": key,
            "bench": value,
            "second": reference,
            "error_ps": error,
            "allowed_ps": allowed,
            "passed": error <= allowed,
        })
    return rows


def read_subckt(path: Path) -> str:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DisableCheckError(f"cannot read the cell netlist: {error}") from error

    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == CELL:
            start = number
            break
    if start is None:
        raise DisableCheckError(f"{path}: no .subckt {CELL}")

    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] == [".ends"]:
            break
    else:
        raise DisableCheckError(f"{path}: .subckt {CELL} has no .ends")

    ports = tuple(lines[start].split()[2:])
    if sorted(ports) != sorted(PORTS):
        raise DisableCheckError(f"{path}: {CELL} has ports {ports}, expected {PORTS}")
    return "\n".join(lines[start:end + 1]) + "\n"


def write_deck(condition, hold_share: float, points: list[DisablePoint], subckt: str,
               models: Path) -> tuple[str, float]:
    ports = subckt.splitlines()[0].split()[2:]
    vdd = condition.voltage
    lines = [
        f"* {CELL} disable delays, second deck",
        f'.lib "{models}" {condition.process}',
        ".option scale=1e-6",
        f".temp {_spice(condition.temperature)}",
        "",
        subckt,
        f"vpwr vpwr 0 {_spice(vdd)}",
        "",
    ]

    stop = 0.0
    for index, point in enumerate(points):
        ramp = point.slew * 1e-9 / 0.6
        stop = max(stop, LEAD + ramp + SETTLE)

        # rise is 0 to Z (A low, pulled to VGND), fall is 1 to Z (A high, pulled to VPWR)
        data, held = ("0", hold_share * vdd) if point.edge == "rise" else ("vpwr", (1 - hold_share) * vdd)
        nodes = {"A": data, "TE_B": f"te{index}", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Z": f"z{index}"}
        lines += [
            f"* point {index}: {point.edge}, slew {point.slew:g} ns, load {point.external_load:g} pF",
            f"vte{index} te{index} 0 pwl(0 0 {_spice(LEAD)} 0 {_spice(LEAD + ramp)} {_spice(vdd)})",
            f"x{index} " + " ".join(nodes[port] for port in ports) + f" {CELL}",
            f"vhold{index} z{index} 0 {_spice(held)}",
            f"cload{index} z{index} 0 {_spice(point.external_load * 1e-12)}",
            "",
        ]

    vectors = " ".join(f"v(te{index}) i(vhold{index})" for index in range(len(points)))
    lines += [
        f".tran {_spice(STEP)} {_spice(stop)} 0 {_spice(STEP)}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata waves.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def run_deck(deck: str, workdir: Path, temperature: float) -> Waves:
    workdir = Path(workdir)
    (workdir / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=workdir, env=environment,
            capture_output=True, text=True,
        )
    except OSError as error:
        raise DisableCheckError(f"{workdir}: ngspice did not run: {error}") from error

    log = result.stdout + result.stderr
    (workdir / "deck.log").write_text(log)
    if result.returncode != 0:
        raise DisableCheckError(f"{workdir}: ngspice exited with {result.returncode}: {_first_suspect(log)}")
    suspect = _first_suspect(log)
    if suspect:
        raise DisableCheckError(f"{workdir}: ngspice printed: {suspect}")

    # Check the TEMP that ngspice reports, because a reset in ngspice 45 returns the circuit to 27 C
    used = [float(value) for value in TEMPERATURE.findall(log)]
    if not used or any(abs(value - temperature) > 1e-6 for value in used):
        raise DisableCheckError(f"{workdir}: ngspice ran at TEMP {used}, expected {temperature}")

    try:
        text = (workdir / "waves.txt").read_text()
    except OSError as error:
        raise DisableCheckError(f"{workdir}: no waveform written: {error}") from error
    return parse_waves(text)


def parse_waves(text: str) -> Waves:
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise DisableCheckError("waveform file is empty or too short")

    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise DisableCheckError(f"waveform header not understood: {lines[0][:80]!r}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise DisableCheckError(f"waveform value not understood: {error}") from error
    if any(len(row) != len(names) for row in rows):
        raise DisableCheckError("waveform rows do not match the header")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DisableCheckError("waveform holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DisableCheckError("waveform time does not increase")
    return Waves(time, {name: table[:, column] for column, name in enumerate(names) if column})


def measure(waves: Waves, index: int, edge: str, vdd: float, ramp: float,
            current_share: float, floor: float) -> float:
    """Delay in seconds from TE_B's 50% point to the moment Z's driver lets go.

    A current into vhold is positive, so the driver pulling Z up (fall, 1 to Z) gives a
    positive current and the one pulling it down (rise, 0 to Z) a negative one.
    """
    try:
        enable = waves.columns[f"v(te{index})"]
        current = waves.columns[f"i(vhold{index})"]
    except KeyError as error:
        raise DisableCheckError(f"point {index}: no waveform {error}") from error
    time = waves.time
    driver = current if edge == "fall" else -current

    before = float(np.interp(LEAD, time, driver))
    if before < floor:
        raise DisableCheckError(f"point {index}: driver current below the floor, {before * 1e6:.4g} uA "
                                f"before the edge against {floor * 1e6:g} uA")

    middle = _crossing(time, enable - vdd / 2, LEAD)
    if middle is None:
        raise DisableCheckError(f"point {index}: TE_B never reaches {vdd / 2:.3f} V")

    # TE_B is an exact linear ramp, and its 50% point must land where the source put it
    if abs(middle - (LEAD + ramp / 2)) > 1e-14:
        raise DisableCheckError(f"point {index}: TE_B 50% at {middle:.6e} s, expected {LEAD + ramp / 2:.6e} s")

    # time above each share of the band, averaged over the band
    low, high = current_share / 2, current_share * 3 / 2
    above = np.clip((driver / before - low) / (high - low), 0.0, 1.0)
    moment = float(np.sum((above[1:] + above[:-1]) / 2 * np.diff(time)))

    # below the band for the second half of the run after the ramp
    quiet = (LEAD + ramp + time[-1]) / 2
    ends = _falls(time, driver - low * before, LEAD)
    if not ends or ends[-1] > quiet or driver[-1] >= low * before:
        raise DisableCheckError(f"point {index}: driver current not below {low:.0%} of its start from "
                                f"{quiet:.4g} s to the run's end at {time[-1]:.4g} s")
    return moment - middle


def _falls(time: np.ndarray, values: np.ndarray, after: float) -> list[float]:
    """Every time after `after` at which values falls through zero, linearly interpolated."""
    hits = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    times = [float(time[k] + (time[k + 1] - time[k]) * values[k] / (values[k] - values[k + 1])) for k in hits]
    return [t for t in times if t >= after]


def _crossing(time: np.ndarray, values: np.ndarray, after: float) -> float | None:
    """First time after `after` at which values rises through zero, linearly interpolated."""
    hits = np.flatnonzero((time[:-1] >= after) & (values[:-1] < 0) & (values[1:] >= 0))
    if not len(hits):
        return None
    k = hits[0]
    return float(time[k] + (time[k + 1] - time[k]) * -values[k] / (values[k + 1] - values[k]))


# input checks
def _check_inputs(condition, settings, points) -> None:
    try:
        process, temperature, voltage = condition.process, condition.temperature, condition.voltage
    except AttributeError as error:
        raise DisableCheckError(f"not a condition: {error}") from error
    if process not in PROCESSES:
        raise DisableCheckError(f"unknown process {process!r}")
    _number(temperature, "temperature")
    if _number(voltage, "voltage") <= 0:
        raise DisableCheckError(f"supply must be positive, got {voltage}")
    hold_share, current_share, floor_ua = (_number(value, "setting") for value in settings)
    if not 0 < hold_share < 0.5 or not 0 < current_share < HALF or floor_ua <= 0:
        raise DisableCheckError(f"held share, current share and floor out of range: {settings}")
    if not points:
        raise DisableCheckError("no points to simulate")
    for point in points:
        if point.edge not in EDGES:
            raise DisableCheckError(f"edge must be rise or fall, got {point.edge!r}")
        if _number(point.slew, "slew") <= 0 or _number(point.external_load, "load") < 0:
            raise DisableCheckError(f"slew must be positive and load not negative: {point}")


def _pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DisableCheckError("PDK_ROOT is not set")
    return Path(root)


def _number(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise DisableCheckError(f"{name}: {value!r} is not a finite number")
    return float(value)


def _spice(value: float) -> str:
    return f"{value:.12g}"


def _first_suspect(log: str) -> str:
    for line in log.splitlines():
        if SUSPECT.search(line):
            return line.strip()
    return ""
