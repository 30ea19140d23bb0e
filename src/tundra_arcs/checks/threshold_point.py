"""Second simulation of a constant-current threshold, by bisection over operating points.

Each step is an ngspice session of its own that biases one device at a fixed |Vgs|,
with source and body on their rail and |Vds| at 0.1 V, and writes its drain current
to a file. The gate voltage is halved in on the point where |Id| reaches 100 nA
times W/L. This shares no deck, sweep or interpolation with the threshold sweep.
"""

from __future__ import annotations

import subprocess
from pathlib import Path
from typing import Callable

from .. import ngspice
from ..analysis.thresholds import Device

SQUARE_CURRENT = 1e-7
SUPPLY = 1.8
DRAIN_DROP = 0.1
RESOLUTION = 1e-4
TIMEOUT = 120.0
CURRENT_FILE = "current.txt"


class ThresholdPointError(Exception):
    pass


def target_current(device: Device) -> float:
    return SQUARE_CURRENT * device.w_um / device.l_um


def _kind(model: str) -> str:
    name = model.lower().removeprefix("sky130_fd_pr__")
    if "nfet" in name and "pfet" not in name:
        return "nmos"
    if "pfet" in name and "nfet" not in name:
        return "pmos"
    raise ThresholdPointError(f"{model}: not a transistor model of known polarity")


def deck(device: Device, temperature: float, vgs: float, process: str = "tt") -> str:
    size = f"w={device.w_um!r} l={device.l_um!r}"
    lines = [
        f"* threshold point of {device.model} {size} at {temperature:g} C, |Vgs| = {vgs:.9f} V",
        ngspice.model_section(process).rstrip(),
        f".temp {temperature:g}",
        f"vsupply supply 0 {SUPPLY:g}",
    ]

    # the drain source carries the device's current into its + terminal for a PMOS
    # and out of it for an NMOS
    if _kind(device.model) == "nmos":
        lines += [
            f"vgate gate 0 {vgs:.9f}",
            f"vdrain drain 0 {DRAIN_DROP:g}",
            f"xdut drain gate 0 0 {device.model} {size}",
            ".control",
            "set num_threads=1",
            "op",
            "let id = -i(vdrain)",
        ]
    else:
        lines += [
            f"vgate gate 0 {SUPPLY - vgs:.9f}",
            f"vdrain drain 0 {SUPPLY - DRAIN_DROP:g}",
            f"xdut drain gate supply supply {device.model} {size}",
            ".control",
            "set num_threads=1",
            "op",
            "let id = i(vdrain)",
        ]
    lines += [
        f'echo "I id=$&id" > {CURRENT_FILE}',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_current(text: str, source: str = CURRENT_FILE) -> float:
    lines = text.splitlines()
    if len(lines) != 1:
        raise ThresholdPointError(f"{source}: expected one line, got {len(lines)}")
    fields = lines[0].split()
    if len(fields) != 2 or fields[0] != "I" or not fields[1].startswith("id="):
        raise ThresholdPointError(f"{source}: unrecognised line {lines[0]!r}")
    try:
        return ngspice.parse_number(fields[1][3:], source)
    except ngspice.NgspiceError as error:
        raise ThresholdPointError(str(error)) from None


def drain_current(device: Device, temperature: float, vgs: float, folder: Path,
                  process: str = "tt") -> float:
    """The drain current in amperes at one |Vgs|, positive when the device conducts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / CURRENT_FILE
    output.unlink(missing_ok=True)
    path = folder / "point.sp"
    path.write_text(deck(device, temperature, vgs, process))
    try:
        ngspice.run(path, folder, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ThresholdPointError(f"{path}: ngspice took more than {TIMEOUT:g} s") from None
    if not output.is_file():
        raise ThresholdPointError(f"{output}: ngspice wrote no current")
    return read_current(output.read_text(), str(output))


def bisect(current: Callable[[float], float], target: float, low: float, high: float,
           resolution: float = RESOLUTION) -> float:
    """The gate voltage where current() reaches target, within resolution.

    The current must lie below target at low and at or above it at high.
    """
    if not low < high:
        raise ThresholdPointError(f"empty bracket {low:g} to {high:g} V")
    at_low = current(low)
    if at_low >= target:
        raise ThresholdPointError(f"{at_low:.6g} A at {low:g} V already reaches the target {target:.6g} A")
    at_high = current(high)
    if at_high < target:
        raise ThresholdPointError(f"{at_high:.6g} A at {high:g} V is short of the target {target:.6g} A")
    while high - low > resolution:
        middle = (low + high) / 2
        if current(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def threshold(device: Device, temperature: float, folder: Path, low: float = 0.0,
              high: float = SUPPLY, process: str = "tt") -> float:
    """|Vgs| in volts at which |Id| is 100 nA times W/L, from operating points alone."""
    def current(vgs: float) -> float:
        return drain_current(device, temperature, vgs, folder, process)

    try:
        return bisect(current, target_current(device), low, high)
    except ThresholdPointError as error:
        raise ThresholdPointError(f"{device.model} w={device.w_um!r} l={device.l_um!r}"
                                  f" at {temperature:g} C: {error}") from None
