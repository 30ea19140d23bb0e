#!/usr/bin/env python3
"""Write reports/arcs.md: functions and timing arcs of the six characterised cells.

Usage: python3 tools/write_arcs_report.py [--check]
  --check  exit 1 if reports/arcs.md is not up to date instead of writing it.
"""

from __future__ import annotations

import sys
from pathlib import Path

from tundra_arcs.discover import REPORT_COMMAND, arcs_markdown

CELLS = ["clkbuf_8", "xnor2_1", "mux2i_1", "o2bb2ai_1", "fa_1", "ebufn_2"]
REPORT = Path(__file__).resolve().parent.parent / "reports" / "arcs.md"


def main(argv: list[str]) -> int:
    text = arcs_markdown(CELLS, command=REPORT_COMMAND)
    if "--check" in argv:
        if not REPORT.exists() or REPORT.read_text() != text:
            print(f"{REPORT} is out of date; run {REPORT_COMMAND}", file=sys.stderr)
            return 1
        return 0
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
