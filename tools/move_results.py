#!/usr/bin/env python3
"""Moves result tables from build/results/<condition>/<cell>.json to the layout keyed by cell and netlist.

A table moves only when its hash is the one the characteriser gives its cell and condition
on the chosen netlists now, so the netlist digest in its new folder name is the one it was
made on. Any other table stays where it is and is never read again; its cell runs anew.
"""

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from tundra_arcs import characterise, flow, netlist  # noqa: E402
from tundra_arcs.conditions import ConditionError, parse  # noqa: E402


class MoveError(Exception):
    pass


def move(build: Path) -> dict[str, int]:
    results = build / "results"
    if not results.is_dir():
        raise MoveError(f"no result tables under {results}")
    counts = {"moved": 0, "left": 0, "already": 0}
    for path in sorted(results.glob("*/*.json")):
        try:
            data = json.loads(path.read_text())
            cell, name = data["cell"], data["condition"]
            condition = parse(path.parent.name)
        except (OSError, ValueError, TypeError, KeyError, ConditionError) as error:
            raise MoveError(f"{path}: garbled result table ({error!r})") from None
        if name != condition.name or characterise.short(cell) != path.stem:
            raise MoveError(f"{path}: holds {cell} at {name}")

        task = characterise.tasks_for([cell], [condition], build)[0]
        if data.get("hash") != characterise.inputs_hash(task, characterise.subckt_text(cell)):
            counts["left"] += 1
            print(f"left {path}: made on other inputs than {flow.cell_key(cell)}")
            continue
        target = flow.table_path(build, condition, cell)
        if target.exists():
            counts["already"] += 1
            print(f"left {path}: {target} exists")
            continue
        target.parent.mkdir(parents=True, exist_ok=True)
        os.replace(path, target)
        counts["moved"] += 1

    for folder in sorted(results.iterdir()):
        if folder.is_dir() and not any(folder.iterdir()):
            folder.rmdir()
    return counts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--netlists", type=Path, default=None,
                        help="the folder the build's cells were read from, for a variant")
    args = parser.parse_args(argv)
    try:
        netlist.use_netlists(args.netlists)
        counts = move(args.build)
    except (MoveError, netlist.NetlistError, characterise.CharacteriseError) as error:
        print(f"move_results: {error}", file=sys.stderr)
        return 1
    finally:
        netlist.use_netlists(None)
    print(f"move_results {args.build}: {counts['moved']} tables moved, {counts['already']} had a table at their "
          f"new place, {counts['left']} left to run again")
    return 0


if __name__ == "__main__":
    sys.exit(main())
