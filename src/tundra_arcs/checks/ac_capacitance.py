"""Capacitance at Z of sky130_fd_sc_hd__ebufn_2 with the driver off, from one small-signal AC point.

TE_B is tied high, A is held at a rail, and Z is biased at half the supply by a
source with an AC magnitude of 1 V. The imaginary part of the current that source
drives into Z, divided by 2*pi*f, is the capacitance.
"""

from __future__ import annotations

import math
from pathlib import Path

from ..conditions import Condition, parse
from .paths import CELL, PathCheckError, control_head, deck_head, run_ngspice

# High enough for the capacitive current to swamp the off-state leakage, low
# enough for the cell's internal resistances to play no part.
FREQUENCY = 100e6


class CapacitanceError(Exception):
    pass


def ac_deck(condition: Condition, a_level: int, extra_capacitance: float) -> str:
    vdd = condition.voltage
    lines = [
        deck_head(f"{CELL} Z capacitance, driver off, A={a_level}, at {condition.name}", condition),
        f"Va a 0 {a_level * vdd:g}",
        f"Vte te_b 0 {vdd:g}",
        f"Vz z 0 DC {vdd / 2:g} AC 1",
        f"Xcell a te_b 0 0 vpwr vpwr z {CELL}",
    ]
    if extra_capacitance:
        lines.append(f"Cextra z 0 {extra_capacitance:.6e}")
    lines += [
        "",
        control_head(),
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "",
        "* i(vz) flows from z into the source, so the current into the cell is its negative",
        "let conductance = real(-i(vz))",
        "let susceptance = imag(-i(vz))",
        'echo "RESULT conductance $&conductance"',
        'echo "RESULT susceptance $&susceptance"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ac_capacitance(condition: Condition | str, a_level: int, folder: Path,
                   extra_capacitance: float = 0.0) -> float:
    """Capacitance (F) at Z with TE_B high and A at a_level (0 or 1), plus any extra capacitor on Z."""
    if isinstance(condition, str):
        condition = parse(condition)
    if a_level not in (0, 1):
        raise ValueError(f"a_level must be 0 or 1, not {a_level!r}")

    deck = ac_deck(condition, a_level, extra_capacitance)
    try:
        values = run_ngspice(deck, Path(folder), {"conductance", "susceptance"}, condition)
    except PathCheckError as error:
        raise CapacitanceError(str(error)) from error

    conductance, susceptance = values["conductance"], values["susceptance"]
    if not (math.isfinite(conductance) and math.isfinite(susceptance)):
        raise CapacitanceError(f"{folder}: admittance is not a number ({conductance}, {susceptance})")
    capacitance = susceptance / (2 * math.pi * FREQUENCY)
    if not capacitance > 0:
        raise CapacitanceError(f"{folder}: capacitance is {capacitance} F")
    if abs(conductance) > 0.1 * susceptance:
        raise CapacitanceError(
            f"{folder}: conductance {conductance:.3e} S is not small beside susceptance {susceptance:.3e} S "
            f"at {FREQUENCY:g} Hz, so the current is not capacitive")
    return capacitance
