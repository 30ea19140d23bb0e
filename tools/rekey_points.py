#!/usr/bin/env python3
"""Moves a grid's point stores from the characteriser's whole-module key to the deck key.

Run once, at the commit that brings the deck key, on stores written before it. A store
whose key is the one characterise.point_key gives for its cell now takes the deck key; any
other store is left as it is and runs again.
"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from tundra_arcs import characterise  # noqa: E402
from tundra_arcs.analysis import grid, pointkey  # noqa: E402


def rekey(grid_set: grid.GridSet, build: Path) -> dict[str, int]:
    stores = sorted((grid.folder(grid_set, build) / "points").glob("*/*.json"))
    if not stores:
        raise grid.GridError(f"no point stores under {grid.folder(grid_set, build) / 'points'}")
    keys = {}
    for cell in grid_set.cells:
        task = characterise.plan(cell, grid_set.process, [grid_set.temperatures[0]], [grid_set.supplies[0]],
                                 grid_set.grid_corner, grid.folder(grid_set, build), label="index")
        netlist = characterise.subckt_text(cell)
        keys[characterise.short(cell)] = (characterise.point_key(task, netlist), pointkey.point_key(task, netlist))
    counts = {"moved": 0, "already": 0, "left": 0}
    for path in stores:
        try:
            data = json.loads(path.read_text())
            key = data["key"]
        except (OSError, ValueError, TypeError, KeyError) as error:
            raise grid.GridError(f"{path}: garbled point store ({error!r})") from None
        if path.stem not in keys:
            raise grid.GridError(f"{path}: {path.stem} is not a cell of the {grid_set.name} set")
        old, new = keys[path.stem]
        if key == new:
            counts["already"] += 1
        elif key == old:
            characterise._write_atomic(path, {**data, "key": new})
            counts["moved"] += 1
        else:
            counts["left"] += 1
            print(f"left {path}: its key is neither the old nor the new one")
    return counts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("set", choices=sorted(grid.SETS))
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        counts = rekey(grid.SETS[args.set], args.build)
    except (grid.GridError, characterise.CharacteriseError) as error:
        print(f"rekey: {error}", file=sys.stderr)
        return 1
    print(f"rekey {args.set}: {counts['moved']} stores moved to the deck key, {counts['already']} had it, "
          f"{counts['left']} left to run again")
    return 0


if __name__ == "__main__":
    sys.exit(main())
