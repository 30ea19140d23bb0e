"""Writing a generated report, or checking that the committed one is up to date."""

from __future__ import annotations

import sys
from pathlib import Path


def write_or_check(report: Path, text: str, command: str, argv: list[str]) -> int:
    if "--check" in argv:
        if not report.exists() or report.read_text() != text:
            print(f"{report} is out of date; run {command}", file=sys.stderr)
            return 1
        return 0
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(f"wrote {report}")
    return 0


def markdown_table(header: list[str], rows: list[list]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |")
    return lines


def listing(names) -> str:
    names = list(names)
    if len(names) > 1:
        return ", ".join(names[:-1]) + " and " + names[-1]
    return names[0] if names else "none"
