#!/usr/bin/env python3
"""Write reports/findings.md: our arcs against the kit's arc list for the eight characterised cells.

Usage: python3 tools/write_findings_report.py [--check]
  --check  exit 1 if reports/findings.md is not up to date instead of writing it.
"""

from __future__ import annotations

import sys
from pathlib import Path

from report_file import write_or_check

from tundra_arcs.checks.findings import REPORT_COMMAND, findings_markdown

CELLS = ["clkbuf_8", "xnor2_1", "mux2i_1", "o2bb2ai_1", "fa_1", "ebufn_2", "inv_1", "nand2_1"]
CORNER = "tt_025C_1v80"
REPORT = Path(__file__).resolve().parent.parent / "reports" / "findings.md"


def main(argv: list[str]) -> int:
    return write_or_check(REPORT, findings_markdown(CELLS, CORNER, command=REPORT_COMMAND), REPORT_COMMAND, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
