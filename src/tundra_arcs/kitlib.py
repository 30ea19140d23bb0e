"""Reader for the kit's shipped Liberty, limited to its header, index grids and arc list.

Every `values` attribute is cut out of the text before it is parsed, so no table
value of the shipped library can reach our results. What is kept: units,
thresholds, slew derate, operating conditions, each cell's pins and the index
grids and identity of each timing group.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

KITS = {"sky130_fd_sc_hd": "sky130A/libs.ref/sky130_fd_sc_hd/lib"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class KitLibertyError(Exception):
    pass


@dataclass(frozen=True)
class KitArc:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    when: str | None


@dataclass
class KitCell:
    name: str
    pins: dict[str, str]
    arcs: list[KitArc]
    grids: dict[tuple[str, str], tuple[tuple[float, ...], tuple[float, ...]]] = field(default_factory=dict)

    def grid(self, related_pin: str, pin: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
        """Slew and load index of the related pin's delay tables (ns, pF)."""
        try:
            return self.grids[(related_pin, pin)]
        except KeyError:
            raise KitLibertyError(f"{self.name}: no delay table from {related_pin} to {pin}") from None


@dataclass(frozen=True)
class KitHeader:
    corner: str
    process: str
    temperature: float
    voltage: float
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    driver_waveform: str


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitLibertyError("PDK_ROOT is not set")
    return Path(root)


def kit_liberty(corner: str, kit: str = "sky130_fd_sc_hd") -> Path:
    if kit not in KITS:
        raise KitLibertyError(f"unknown kit {kit}")
    path = pdk_root() / KITS[kit] / f"{kit}__{corner}.lib"
    if not path.is_file():
        raise KitLibertyError(f"kit {kit} ships no Liberty for {corner} ({path})")
    return path


_VALUES = re.compile(r"\bvalues\s*\((?:[^()\"]|\"[^\"]*\")*\)\s*;?", re.S)


def _strip_values(text: str) -> str:
    return _VALUES.sub("", text)


def _unquote(value) -> str:
    return str(value).strip('"')


def _block(text: str, start: int) -> int:
    depth = 0
    i = text.index("{", start)
    while True:
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1


@lru_cache(maxsize=8)
def _text(path: Path) -> str:
    return path.read_text()


def _parse(text: str, what: str):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitLibertyError(f"cannot parse {what}: {error}") from error


def read_header(corner: str, kit: str = "sky130_fd_sc_hd") -> KitHeader:
    path = kit_liberty(corner, kit)
    text = _text(path)
    first_cell = text.find("\n    cell (")
    if first_cell < 0:
        raise KitLibertyError(f"{path}: no cell group")
    library = _parse(_strip_values(text[:first_cell]) + "\n}\n", f"{path} header")

    def number(name: str) -> float:
        if name not in library:
            raise KitLibertyError(f"{path}: header lacks {name}")
        return float(library[name])

    def string(name: str) -> str:
        if name not in library:
            raise KitLibertyError(f"{path}: header lacks {name}")
        return _unquote(library[name])

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitLibertyError(f"{path}: expected one operating_conditions group")
    condition = conditions[0]
    load_unit = library.get_attributes("capacitive_load_unit")
    if not load_unit:
        raise KitLibertyError(f"{path}: header lacks capacitive_load_unit")
    scale, unit = load_unit[0]
    return KitHeader(
        corner=corner,
        process=corner.split("_")[0],
        temperature=float(condition["temperature"]),
        voltage=float(condition["voltage"]),
        time_unit=string("time_unit"),
        capacitive_load_unit=(float(scale), _unquote(unit)),
        voltage_unit=string("voltage_unit"),
        current_unit=string("current_unit"),
        leakage_power_unit=string("leakage_power_unit"),
        input_threshold_pct_rise=number("input_threshold_pct_rise"),
        input_threshold_pct_fall=number("input_threshold_pct_fall"),
        output_threshold_pct_rise=number("output_threshold_pct_rise"),
        output_threshold_pct_fall=number("output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise=number("slew_lower_threshold_pct_rise"),
        slew_lower_threshold_pct_fall=number("slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_rise=number("slew_upper_threshold_pct_rise"),
        slew_upper_threshold_pct_fall=number("slew_upper_threshold_pct_fall"),
        slew_derate_from_library=number("slew_derate_from_library"),
        driver_waveform=string("driver_model"),
    )


def read_cell(cell: str, corner: str, kit: str = "sky130_fd_sc_hd") -> KitCell:
    path = kit_liberty(corner, kit)
    text = _text(path)
    full = cell if cell.startswith(kit + "__") else f"{kit}__{cell}"
    start = text.find(f'cell ("{full}")')
    if start < 0:
        raise KitLibertyError(f"{path}: no cell {full}")
    block = _strip_values(text[start:_block(text, start)])
    group = _parse("library (kit) {\n" + block + "\n}\n", f"{full} in {path}").get_groups("cell")[0]

    pins: dict[str, str] = {}
    arcs: list[KitArc] = []
    grids: dict = {}
    for pin in group.get_groups("pin"):
        name = _unquote(pin.args[0])
        pins[name] = _unquote(pin["direction"])
        for timing in pin.get_groups("timing"):
            related = _unquote(timing["related_pin"])
            when = timing.get("when")
            arcs.append(KitArc(
                related_pin=related,
                pin=name,
                timing_type=_unquote(timing.get("timing_type", "combinational")),
                timing_sense=_unquote(timing.get("timing_sense", "")),
                when=_unquote(when) if when is not None else None,
            ))
            for table in timing.groups:
                if table.group_name in TABLES and "index_2" in table:
                    slews = tuple(float(x) for x in table.get_array("index_1")[0])
                    loads = tuple(float(x) for x in table.get_array("index_2")[0])
                    grids.setdefault((related, name), (slews, loads))
    return KitCell(name=full, pins=pins, arcs=arcs, grids=grids)


def read_area(cell: str, kit: str = "sky130_fd_sc_hd") -> float:
    """Cell area in um2 from the kit's LEF abstract (SIZE)."""
    short = cell.split("__")[-1]
    path = pdk_root() / "sky130A/libs.ref" / kit / "lef" / f"{kit}.lef"
    if not path.is_file():
        raise KitLibertyError(f"no LEF for kit {kit} ({path})")
    text = _text(path)
    start = text.find(f"MACRO {kit}__{short}\n")
    if start < 0:
        raise KitLibertyError(f"{path}: no MACRO {kit}__{short}")
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text[start:start + 4000])
    if not match:
        raise KitLibertyError(f"{path}: MACRO {kit}__{short} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)
