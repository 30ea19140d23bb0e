#!/usr/bin/env python3
"""Writes the lvt and svt flavour netlists of our cells from the kit's own SPICE.

Each kit `.subckt` block is copied character for character, and only the cell name, the
device models and, in lvt, the PMOS sizes are replaced. With --check nothing is written
and every file that differs from what would be written, is missing or is extra is named.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from tundra_arcs import characterise, netlist  # noqa: E402

KIT = "sky130_fd_sc_hd"
CELLS = ("clkbuf_8", "xnor2_1", "mux2i_1", "o2bb2ai_1", "fa_1", "ebufn_2", "inv_1", "nand2_1")
OUT = ROOT / "tests" / "cases" / "flavours"

KIT_MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}

# Sizes in microns, as drawn.
KIT_PMOS_LENGTH = Fraction(15, 100)
GRID = Fraction(5, 1000)

# narrowest and shortest size of each model's bins
LIMITS = {
    "sky130_fd_pr__nfet_01v8_lvt": (Fraction(42, 100), Fraction(15, 100)),
    "sky130_fd_pr__pfet_01v8_lvt": (Fraction(42, 100), Fraction(35, 100)),
    "sky130_fd_pr__nfet_01v8": (Fraction(42, 100), Fraction(15, 100)),
    "sky130_fd_pr__pfet_01v8": (Fraction(42, 100), Fraction(15, 100)),
}


@dataclass(frozen=True)
class Flavour:
    name: str
    models: dict
    pmos_length: Fraction | None = None

    def cell(self, short):
        return f"tundra_{self.name}__{short}"


# pfet_01v8_lvt has no bin shorter than 0.35 um, so every lvt PMOS is redrawn at
# 0.35 um with its W/L kept.
FLAVOURS = (
    Flavour("lvt", {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"},
            pmos_length=Fraction(35, 100)),
    Flavour("svt", {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}),
)

_NUMBER = re.compile(r"^(\d+\.?\d*(?:e[+-]?\d+)?)(u?)$", re.IGNORECASE)
_SUFFIX = {"": Fraction(1), "u": Fraction(1, 10**6)}


class FlavourError(Exception):
    pass


def _read_size(text, where):
    """A size as the kit writes it (before .option scale) in microns, and its suffix."""
    match = _NUMBER.match(text)
    if not match:
        raise FlavourError(f"{where}: cannot read size {text!r}")
    mantissa, suffix = match.groups()
    value = Fraction(Decimal(mantissa)) * _SUFFIX[suffix.lower()]
    if _write_size(value, suffix) != text:
        raise FlavourError(f"{where}: size {text!r} is not in the kit's %g style, so a new size could not match it")
    return value, suffix


def _write_size(microns, suffix):
    return f"{float(microns / _SUFFIX[suffix.lower()]):g}{suffix}"


def _on_grid(microns):
    return math.floor(microns / GRID + Fraction(1, 2)) * GRID


def _device_line(line, flavour, where):
    parts = re.split(r"(\s+)", line)
    words = [i for i, part in enumerate(parts) if part and not part.isspace()]
    if len(words) < 6:
        raise FlavourError(f"{where}: cannot read device line {line.strip()!r}")
    name = parts[words[0]]

    model_at = words[5]
    model = parts[model_at]
    if model not in KIT_MODELS:
        raise FlavourError(f"{where}: {name} has model {model}, which make_flavours does not re-target")
    polarity = KIT_MODELS[model]
    parts[model_at] = flavour.models[polarity]

    sizes = {}
    for i in words[6:]:
        key, _, value = parts[i].partition("=")
        if key.lower() not in ("w", "l") or key.lower() in sizes:
            raise FlavourError(f"{where}: {name} has parameter {parts[i]!r}, only one w and one l are re-targeted")
        sizes[key.lower()] = (i, key, *_read_size(value, f"{where}: {name}"))
    if set(sizes) != {"w", "l"}:
        raise FlavourError(f"{where}: {name} needs both w and l")
    (w_at, w_key, width, w_suffix), (l_at, l_key, length, l_suffix) = sizes["w"], sizes["l"]

    if polarity == "p" and flavour.pmos_length is not None:
        if length != KIT_PMOS_LENGTH:
            raise FlavourError(f"{where}: {name} is drawn at l = {float(length):g} um, the {flavour.name} flavour "
                               f"scales PMOS from {float(KIT_PMOS_LENGTH):g} um only")
        width = _on_grid(width * flavour.pmos_length / KIT_PMOS_LENGTH)
        length = flavour.pmos_length
        parts[w_at] = f"{w_key}={_write_size(width, w_suffix)}"
        parts[l_at] = f"{l_key}={_write_size(length, l_suffix)}"

    target = flavour.models[polarity]
    narrowest, shortest = LIMITS[target]
    if width < narrowest or length < shortest:
        raise FlavourError(f"{where}: {name} would be drawn at w = {float(width):g} um, l = {float(length):g} um, "
                           f"but {target} has no bin narrower than {float(narrowest):g} um "
                           f"or shorter than {float(shortest):g} um")
    return "".join(parts)


def retarget(short, flavour, text):
    """The flavour's netlist of one cell from the kit's .subckt block."""
    kit_name = f"{KIT}__{short}"
    lines = text.splitlines(keepends=True)
    out = [f"* generated by tools/make_flavours.py from {kit_name}, do not edit\n"]
    for number, line in enumerate(lines, 1):
        where = f"{kit_name} line {number}"
        words = line.split()
        if number == 1:
            if words[:2] != [".subckt", kit_name]:
                raise FlavourError(f"{where}: expected .subckt {kit_name}, got {line.strip()!r}")
            line = line.replace(kit_name, flavour.cell(short), 1)
        elif words[:1] == [".ends"]:
            if number != len(lines) or words[1:] not in ([], [kit_name]):
                raise FlavourError(f"{where}: unexpected {line.strip()!r}")
            line = line.replace(kit_name, flavour.cell(short), 1)
        elif not words or words[0].startswith("*"):
            pass
        elif words[0][0] in "xX":
            line = _device_line(line, flavour, where)
        else:
            raise FlavourError(f"{where}: cannot re-target line {line.strip()!r}")
        out.append(line)
    return "".join(out)


def expected():
    files = {}
    for short in CELLS:
        try:
            text = characterise.subckt_text(f"{KIT}__{short}")
        except (netlist.NetlistError, characterise.CharacteriseError) as error:
            raise FlavourError(str(error)) from None
        for flavour in FLAVOURS:
            files[Path(flavour.name) / f"{flavour.cell(short)}.spice"] = retarget(short, flavour, text)
    return files


def check(out, files):
    problems = []
    for relative, text in files.items():
        path = out / relative
        if not path.is_file():
            problems.append(f"missing {path}")
        elif path.read_text() != text:
            problems.append(f"differs {path}")
    if out.is_dir():
        for path in sorted(out.rglob("*")):
            if path.is_file() and path.relative_to(out) not in files:
                problems.append(f"extra {path}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="write nothing, fail on any difference")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--netlists", type=Path, default=None,
                        help="read the kit cells from DIR/<full cell name>.spice in place of the kit's SPICE")
    args = parser.parse_args(argv)

    try:
        netlist.use_netlists(args.netlists)
        files = expected()
    except (FlavourError, netlist.NetlistError) as error:
        print("make_flavours: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    finally:
        netlist.use_netlists(None)

    if args.check:
        problems = check(args.out, files)
        for problem in problems:
            print(f"make_flavours --check: {problem}", file=sys.stderr)
        if problems:
            return 1
        print(f"make_flavours --check: all {len(files)} netlists in {args.out} are up to date")
        return 0

    for relative, text in files.items():
        path = args.out / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    print(f"make_flavours: wrote {len(files)} netlists to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
