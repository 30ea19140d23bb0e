"""Timing arcs derived from a recognised cell's truth tables.

For output O and input I, every assignment s of the other inputs with
O(I=0,s) != O(I=1,s) (both driven) sensitises a combinational arc; its sense is
positive_unate when O follows I and negative_unate otherwise.  A three-state
output also gets, from each input whose toggling changes whether O floats,
a three_state_enable and a three_state_disable arc per state of the other
inputs.  Default (unconditional) groups collect the states per
(related pin, pin, timing type, sense).
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Iterable

from . import logic
from .recognise import Recognised, RecognitionError

__all__ = ["ArcState", "ArcGroup", "derive_arcs", "count_states", "COMBINATIONAL", "ENABLE", "DISABLE"]

COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
Z = "Z"


@dataclass(frozen=True)
class ArcState:
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    side: tuple  # ((pin, value), ...) over the other inputs, netlist order

    @property
    def when(self) -> str:
        """Liberty ``when`` string, e.g. ``'A&!B'`` ('' when there are no side inputs)."""
        return "&".join(("" if v else "!") + p for p, v in self.side)

    @property
    def sdf_cond(self) -> str:
        """SDF condition, e.g. ``"A == 1'b1 && B == 1'b0"``."""
        return " && ".join(f"{p} == 1'b{v}" for p, v in self.side)


@dataclass(frozen=True)
class ArcGroup:
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    states: tuple  # of ArcState


def derive_arcs(rec: Recognised) -> tuple[list[ArcState], list[ArcGroup]]:
    """All sensitised arc states and the default groups, ordered by output
    (netlist order), related input (netlist order), then timing type
    (combinational, enable, disable) and sense (positive first)."""
    if rec.sequential:
        raise RecognitionError(f"{rec.cell.name} is sequential: arcs of sequential cells are not derived")
    cell = rec.cell.name
    inputs = rec.inputs
    states: list[ArcState] = []
    groups: list[ArcGroup] = []
    for out in rec.outputs:
        table = rec.tables[out]
        for inp in inputs:
            others = [i for i in inputs if i != inp]
            found: dict[tuple[str, str], list[ArcState]] = {}
            for vec in logic.vectors(others):
                side = tuple((p, vec[p]) for p in others)
                v0 = table[logic.vector_index(inputs, {**vec, inp: 0})]
                v1 = table[logic.vector_index(inputs, {**vec, inp: 1})]
                if v0 != Z and v1 != Z and v0 != v1:
                    sense = POSITIVE if v1 == 1 else NEGATIVE
                    found.setdefault((COMBINATIONAL, sense), []).append(
                        ArcState(cell, inp, out, COMBINATIONAL, sense, side)
                    )
                elif (v0 == Z) != (v1 == Z):
                    # Toggling inp switches the output between driven and floating. An
                    # active-low enable (floats at 1) enables on its falling edge
                    # (negative_unate) and disables on its rising edge (positive_unate).
                    enable = NEGATIVE if v1 == Z else POSITIVE
                    disable = POSITIVE if enable == NEGATIVE else NEGATIVE
                    for tt, sense in ((ENABLE, enable), (DISABLE, disable)):
                        found.setdefault((tt, sense), []).append(ArcState(cell, inp, out, tt, sense, side))
            order = {COMBINATIONAL: 0, ENABLE: 1, DISABLE: 2}
            for tt, sense in sorted(found, key=lambda k: (order[k[0]], k[1] != POSITIVE)):
                sts = found[(tt, sense)]
                states.extend(sts)
                groups.append(ArcGroup(cell, inp, out, tt, sense, tuple(sts)))
    return states, groups


def count_states(states: Iterable[ArcState]) -> int:
    """Number of sensitised states: a three-state enable and disable state of the
    same (cell, related pin, pin, side) count once."""
    keys = set()
    for s in states:
        kind = "three_state" if s.timing_type in (ENABLE, DISABLE) else s.timing_type
        keys.add((s.cell, s.related_pin, s.pin, s.side, kind))
    return len(keys)
