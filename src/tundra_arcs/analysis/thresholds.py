"""Constant-current thresholds of the device types that a set of cells draws.

A device type is a model at one drawn width and length. Its threshold is the |Vgs| at
which |Id| reaches 100 nA times W/L with |Vds| at 0.1 V, source and body on their rail.
One ngspice session sweeps a shared gate voltage across every device at each asked
temperature and measures where each drain current crosses its own target.
"""

from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

from .. import netlist, ngspice
from ..characterise import DECKS, DeckTemplate

TEMPERATURES = (-40.0, 25.0, 150.0)
CURRENT_PER_SQUARE = 100e-9
DRAIN_VOLTAGE = 0.1
STOP = 1.8
# The current changes by a few percent at most over one step, so the linear
# interpolation of meas puts the crossing within a few microvolts.
STEP = 1e-3
RESULTS = "results.txt"

_POLARITY = re.compile(r"^sky130_fd_pr__(?:\w+_)?([np])fet_\w+$", re.IGNORECASE)


class ThresholdError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w_um: float
    l_um: float

    @property
    def polarity(self) -> str:
        match = _POLARITY.match(self.model)
        if not match:
            raise ThresholdError(f"cannot tell NMOS from PMOS by the model name {self.model}")
        return match.group(1).lower()

    @property
    def target(self) -> float:
        """|Id| in amperes at the threshold."""
        return CURRENT_PER_SQUARE * self.w_um / self.l_um

    def label(self) -> str:
        return f"{self.model} w={_size(self.w_um)} l={_size(self.l_um)}"


def _size(value: float) -> str:
    return repr(value)


def _microns(metres: float) -> float:
    return round(metres / netlist.KIT_SCALE, 6)


def distinct_devices(cells: Iterable[netlist.Cell]) -> list[Device]:
    """Every model and drawn size that the cells use, once, NMOS first."""
    found = set()
    for cell in cells:
        for device in cell.devices:
            found.add(Device(device.model, _microns(device.width), _microns(device.length)))
    return sorted(found, key=_order)


def _order(device: Device) -> tuple:
    return device.polarity, device.model, device.w_um, device.l_um


def render(devices: list[Device], temperatures: tuple[float, ...], process: str = "tt") -> str:
    instances = []
    measures = []
    for index, device in enumerate(devices):
        # the drain source of an NMOS gives out its current, that of a PMOS takes it in
        if device.polarity == "n":
            gate, drain, crossing = "gate", DRAIN_VOLTAGE, -device.target
        else:
            gate, drain, crossing = "gate_p", -DRAIN_VOLTAGE, device.target
        instances += [
            f"x{index} d{index} {gate} 0 0 {device.model} w={_size(device.w_um)} l={_size(device.l_um)}",
            f"vd{index} d{index} 0 {drain:g}",
        ]
        measures += [
            f"  meas dc vth{index} when i(vd{index})={crossing:.9g}",
            f'  echo "D {device.label()} vth=$&vth{index}" >> {RESULTS}',
        ]
    fields = dict(
        count=len(devices), process=process, models=ngspice.model_section(process).rstrip(),
        devices="\n".join(instances), temperatures=" ".join(f"{t:g}" for t in temperatures),
        stop=f"{STOP:g}", step=f"{STEP:g}", results=RESULTS, measures="\n".join(measures),
    )
    return DeckTemplate((DECKS / "threshold.sp").read_text()).substitute(fields)


def parse(text: str, devices: list[Device], temperatures: tuple[float, ...],
          source: str = RESULTS) -> dict[Device, dict[float, float]]:
    """Reads T (temperature), D (device) and E (end) lines into volts by device and temperature.

    Every asked device must appear exactly once at every asked temperature, the
    temperatures in the order asked, and nothing else may.
    """
    labels = {device.label(): device for device in devices}
    values: dict[Device, dict[float, float]] = {device: {} for device in devices}
    temperature = None
    seen_temperatures = []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if ended:
            raise ThresholdError(f"{where}: line after the end mark: {line!r}")
        fields = line.split()
        if fields == ["E"]:
            ended = True
        elif len(fields) == 2 and fields[0] == "T" and fields[1].startswith("temp="):
            if temperature is not None:
                _check_complete(values, temperature, where)
            temperature = _number(fields[1][len("temp="):], where)
            if temperature in seen_temperatures:
                raise ThresholdError(f"{where}: temperature {temperature:g} C given twice")
            seen_temperatures.append(temperature)
        elif len(fields) == 5 and fields[0] == "D" and fields[4].startswith("vth="):
            if temperature is None:
                raise ThresholdError(f"{where}: device before any temperature line")
            device = labels.get(" ".join(fields[1:4]))
            if device is None:
                raise ThresholdError(f"{where}: device not asked for: {' '.join(fields[1:4])}")
            if temperature in values[device]:
                raise ThresholdError(f"{where}: {device.label()} at {temperature:g} C given twice")
            text_value = fields[4][len("vth="):]
            try:
                volts = ngspice.parse_number(text_value, where)
            except ngspice.NgspiceError:
                raise ThresholdError(f"{where}: {device.label()} at {temperature:g} C:"
                                     f" not a number: {text_value!r}") from None
            if not 0 < volts < STOP:
                raise ThresholdError(f"{where}: {device.label()} at {temperature:g} C:"
                                     f" {volts:g} V is outside the sweep")
            values[device][temperature] = volts
        else:
            raise ThresholdError(f"{where}: unrecognised line {line!r}")
    if not ended:
        raise ThresholdError(f"{source}: no end mark, the session stopped early")
    if temperature is not None:
        _check_complete(values, temperature, source)
    if tuple(seen_temperatures) != tuple(temperatures):
        raise ThresholdError(f"{source}: temperatures {[f'{t:g}' for t in seen_temperatures]},"
                             f" expected {[f'{t:g}' for t in temperatures]}")
    return values


def _check_complete(values, temperature: float, where: str) -> None:
    for device, volts in values.items():
        if temperature not in volts:
            raise ThresholdError(f"{where}: no threshold of {device.label()} at {temperature:g} C")


def _number(text: str, where: str) -> float:
    try:
        return ngspice.parse_number(text, where)
    except ngspice.NgspiceError as error:
        raise ThresholdError(str(error)) from None


def measure(devices: Iterable[Device], temperatures: Iterable[float] = TEMPERATURES, *,
            folder: Path, process: str = "tt") -> dict[Device, dict[float, float]]:
    """Thresholds in volts (|Vgs|) by device and temperature, from one ngspice session."""
    devices = sorted(set(devices), key=_order)
    temperatures = tuple(sorted({float(t) for t in temperatures}))
    if not devices:
        raise ThresholdError("no devices to measure")
    if not temperatures:
        raise ThresholdError("no temperatures to measure at")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / RESULTS
    results.unlink(missing_ok=True)
    deck = folder / "threshold.sp"
    deck.write_text(render(devices, temperatures, process))
    ngspice.run(deck, folder)
    if not results.is_file():
        raise ThresholdError(f"{results}: ngspice wrote no results")
    return parse(results.read_text(), devices, temperatures, str(results))


def rows(thresholds: dict[Device, dict[float, float]]) -> list[dict]:
    return [
        {
            "model": device.model,
            "w_um": device.w_um,
            "l_um": device.l_um,
            "polarity": device.polarity,
            "vth_v": {f"{t:g}": volts for t, volts in sorted(by_temperature.items())},
            "target_a": device.target,
        }
        for device, by_temperature in thresholds.items()
    ]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tundra_arcs.analysis.thresholds",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, nargs="+", default=[], metavar="FILE")
    parser.add_argument("--kit", default=None)
    parser.add_argument("--cells", nargs="+", default=[])
    parser.add_argument("--temperatures", type=float, nargs="+", default=list(TEMPERATURES))
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    if bool(args.kit) != bool(args.cells):
        parser.error("--kit and --cells go together")
    if not args.netlist and not args.kit:
        parser.error("give --netlist files or --kit with --cells")
    try:
        cells = []
        for path in args.netlist:
            cells += netlist.read_subckts(path).values()
        cells += [netlist.read_cell(name, kit=args.kit) for name in args.cells]
        devices = distinct_devices(cells)
        thresholds = measure(devices, args.temperatures, folder=args.out.parent / "session")
    except (ThresholdError, ngspice.NgspiceError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(rows(thresholds), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
