"""Differences between the arcs we derive for a cell and the arc list of the kit's Liberty.

Both sides are reduced to KitArc records keyed on related pin, pin, timing type,
sense and `when`. Our default groups carry no `when` and our conditional states
carry their own. A `when` is compared by its function, not its text, so the kit
may order literals differently or add blanks. Arcs left over on both sides that
differ in sense only are paired up and reported as a sense difference.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from typing import Iterable, Sequence

from .. import kitlib, logic
from ..arcs import ArcGroup, ArcState, derive_arcs
from ..kitlib import KitArc
from ..netlist import read_cell
from ..recognise import recognise

__all__ = [
    "FindingsError",
    "Finding",
    "Comparison",
    "CellFindings",
    "OURS_ONLY",
    "KIT_ONLY",
    "SENSE",
    "normalise_when",
    "our_arcs",
    "compare",
    "compare_cell",
    "finding_line",
    "findings_text",
    "findings_markdown",
    "REPORT_COMMAND",
]

REPORT_COMMAND = "python3 tools/write_findings_report.py"
CORNER = "tt_025C_1v80"

OURS_ONLY = "ours only"
KIT_ONLY = "kit only"
SENSE = "sense"


class FindingsError(ValueError):
    pass


@dataclass(frozen=True)
class Finding:
    kind: str
    related_pin: str
    pin: str
    timing_type: str
    when: str | None
    ours_sense: str | None
    kit_sense: str | None


@dataclass
class Comparison:
    matches: list[KitArc]
    findings: list[Finding]

    def count(self, kind: str) -> int:
        return sum(f.kind == kind for f in self.findings)


@dataclass
class CellFindings(Comparison):
    cell: str = ""
    corner: str = ""
    kit_conditional: int = 0
    ours_conditional: int = 0


def normalise_when(text: str | None) -> str | None:
    """Canonical form of a `when` string: the minimised function over the pins it depends on."""
    if text is None:
        return None
    try:
        tree = logic.parse(text)
        names = sorted(logic.support(tree))
        table = logic.truth_table(tree, names)
    except logic.LogicError as error:
        raise FindingsError(f"cannot read when {text!r}: {error}") from error

    # drop pins the function does not depend on
    width = len(names)
    needed = [name for i, name in enumerate(names)
              if any(table[k] != table[k ^ (1 << (width - 1 - i))] for k in range(len(table)))]
    if needed != names:
        values = logic.vectors(needed)
        table = tuple(logic.evaluate(tree, {**dict.fromkeys(names, 0), **v}) for v in values)
    return logic.sop(needed, [k for k, value in enumerate(table) if value])


def our_arcs(states: Iterable[ArcState], groups: Iterable[ArcGroup]) -> list[KitArc]:
    """Our arc set as KitArc records, as the library writes them: default groups first, then every
    conditional combinational state."""
    arcs = [KitArc(g.related_pin, g.pin, g.timing_type, g.timing_sense, None) for g in groups]
    # A state without side inputs is the default group itself and is not written as a conditional
    # group, and an enable or disable is written once, each of its edges taken from the state that makes it.
    arcs += [KitArc(s.related_pin, s.pin, s.timing_type, s.timing_sense, s.when) for s in states
             if s.when and s.timing_type == "combinational"]
    return arcs


def _key(arc: KitArc) -> tuple:
    return (arc.related_pin, arc.pin, arc.timing_type or "combinational", arc.timing_sense,
            normalise_when(arc.when))


def _index(arcs: Iterable[KitArc]) -> dict[tuple, KitArc]:
    index: dict[tuple, KitArc] = {}
    for arc in arcs:
        index.setdefault(_key(arc), arc)
    return index


def _without_sense(key: tuple) -> tuple:
    return key[:3] + key[4:]


def compare(ours: Iterable[KitArc], kit: Iterable[KitArc]) -> Comparison:
    """Matches and findings between our arcs and the kit's, in our order then the kit's."""
    our_index = _index(ours)
    kit_index = _index(kit)
    matches = [arc for key, arc in our_index.items() if key in kit_index]
    kit_left = [key for key in kit_index if key not in our_index]

    findings = []
    for key, arc in our_index.items():
        if key in kit_index:
            continue
        timing_type = key[2]
        pair = next((k for k in kit_left if _without_sense(k) == _without_sense(key)), None)
        if pair is None:
            findings.append(Finding(OURS_ONLY, arc.related_pin, arc.pin, timing_type, arc.when,
                                    arc.timing_sense, None))
        else:
            kit_left.remove(pair)
            findings.append(Finding(SENSE, arc.related_pin, arc.pin, timing_type, arc.when,
                                    arc.timing_sense, kit_index[pair].timing_sense))
    for key in kit_left:
        arc = kit_index[key]
        findings.append(Finding(KIT_ONLY, arc.related_pin, arc.pin, key[2], arc.when, None, arc.timing_sense))
    return Comparison(matches, findings)


def compare_cell(cell: str, corner: str = CORNER, kit: str = "sky130_fd_sc_hd") -> CellFindings:
    kit_cell = kitlib.read_cell(cell, corner, kit)
    states, groups = derive_arcs(recognise(read_cell(cell, kit)))
    ours = our_arcs(states, groups)
    result = compare(ours, kit_cell.arcs)
    return CellFindings(
        matches=result.matches,
        findings=result.findings,
        cell=kit_cell.name,
        corner=corner,
        kit_conditional=sum(arc.when is not None for arc in kit_cell.arcs),
        ours_conditional=sum(arc.when is not None for arc in ours),
    )


def finding_line(finding: Finding) -> str:
    arc = f"{finding.related_pin} -> {finding.pin} {finding.timing_type}"
    when = f" when {finding.when}" if finding.when is not None else ""
    if finding.kind == SENSE:
        return f"{SENSE}: {arc}{when}, ours {finding.ours_sense}, kit {finding.kit_sense}"
    return f"{finding.kind}: {arc} {finding.ours_sense or finding.kit_sense or '(no sense)'}{when}"


def reason(finding: Finding) -> str:
    """Why a finding stands, as far as the comparison can tell."""
    if finding.kind == OURS_ONLY and finding.when is not None:
        return "our conditional group of a sensitising state, next to the default group"
    if finding.kind == OURS_ONLY:
        return "a default group the kit does not ship; to look into"
    if finding.kind == KIT_ONLY:
        return "not derived from the netlist; to look into"
    return "the senses differ; to look into"


def _matches(count: int) -> str:
    return "1 arc matches" if count == 1 else f"{count} arcs match"


def _conditional_text(result: CellFindings) -> str:
    if result.kit_conditional:
        return f"kit ships {result.kit_conditional} conditional groups"
    return "kit ships default groups only"


def findings_text(results: Sequence[CellFindings]) -> str:
    lines = []
    for result in results:
        lines.append(f"{result.cell} at {result.corner}: {_matches(len(result.matches))}, "
                     f"{len(result.findings)} findings, {_conditional_text(result)}")
        lines += ["  " + finding_line(f) for f in result.findings]
    return "\n".join(lines) + "\n"


def findings_markdown(cells: Sequence[str], corner: str = CORNER, kit: str = "sky130_fd_sc_hd",
                      command: str = REPORT_COMMAND) -> str:
    """Markdown report of the comparison for *cells* (the content of reports/findings.md)."""
    results = [compare_cell(cell, corner, kit) for cell in cells]
    default_only = [r.cell.split("__")[-1] for r in results if not r.kit_conditional]
    if len(default_only) == len(results):
        shipped = "The kit ships default groups only for every cell here"
    elif default_only:
        shipped = "The kit ships default groups only for " + ", ".join(f"`{c}`" for c in default_only)
    else:
        shipped = "The kit ships conditional groups for every cell here"

    lines = [
        f"<!-- Generated by `{command}`; rerun it after any change to the arcs or the kit reader. -->",
        "# Our arcs against the kit's arc list",
        "",
        f"We compare the arcs derived from each cell's netlist with the arc list of the kit's "
        f"Liberty (`{kit}__{corner}.lib`). Only the identity of each timing group is read, never a "
        "table value. Two arcs match when related pin, pin, timing type, sense and `when` agree. "
        "A `when` is compared as a function, so `!B&A` matches `A&!B`, and a group without "
        "`timing_type` counts as combinational.",
        "",
        "There are three kinds of finding. An arc we derive that the kit does not ship is listed as "
        "*ours only*, and an arc the kit ships that we do not derive as *kit only*. An arc present on "
        "both sides with a different `timing_sense` is listed once as *sense*.",
        "",
        f"{shipped}, so every conditional state we derive for such a cell is an *ours only* "
        "finding. These are expected, because our library adds a conditional group per sensitising "
        "state next to the default groups. An enable or disable group of a three-state output is "
        "written once, without `when`, as the kit ships it, because each of its states makes one "
        "output edge and the group takes each edge from the state that makes it. The *kit only* and "
        "*sense* findings are the ones to look into.",
        "",
        "| Cell | Matches | Ours only | Kit only | Sense | Our conditional groups | Kit conditional groups |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for r in results:
        lines.append(f"| {r.cell} | {len(r.matches)} | {r.count(OURS_ONLY)} | {r.count(KIT_ONLY)} | "
                     f"{r.count(SENSE)} | {r.ours_conditional} | {r.kit_conditional} |")
    lines.append("")

    for r in results:
        lines += [f"## {r.cell}", ""]
        lines.append(f"{_matches(len(r.matches))}, and the {_conditional_text(r)}.")
        lines.append("")
        if not r.findings:
            lines += ["No findings.", ""]
            continue
        lines.append("| Finding | related_pin | pin | timing_type | when | Our sense | Kit sense | Reason |")
        lines.append("| --- | --- | --- | --- | --- | --- | --- | --- |")
        for f in r.findings:
            when = f"`{f.when}`" if f.when is not None else "-"
            lines.append(f"| {f.kind} | {f.related_pin} | {f.pin} | {f.timing_type} | {when} | "
                         f"{f.ours_sense or '-'} | {f.kit_sense or '-'} | {reason(f)} |")
        lines.append("")

    total = sum(len(r.findings) for r in results)
    lines.append(f"Total: {sum(len(r.matches) for r in results)} matches, {total} findings.")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tundra_arcs.checks.findings")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--kit", default="sky130_fd_sc_hd")
    args = parser.parse_args(argv)
    try:
        results = [compare_cell(cell, args.corner, args.kit) for cell in args.cells]
    except (FindingsError, kitlib.KitLibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(findings_text(results), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
