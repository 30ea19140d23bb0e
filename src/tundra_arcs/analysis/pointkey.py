"""The key of a grid point store: the deck ngspice reads and the code that reads its answer.

A store's raw values are set by the session deck, the cell's netlist, the device models,
the runner and the parser. The key renders the task's deck at one fixed condition and a
fixed set of points for every edge, so a change to the characteriser that leaves a cell's
deck alone (the disable bench, for a cell with no three-state output, or how tables are
built from the points) keeps that cell's stores, and any change to its deck voids them.
"""

import dataclasses
import hashlib
import inspect
import json
import textwrap
from pathlib import Path

from .. import characterise, ngspice

# the deck is rendered here, whatever the store's own condition
TEMPERATURE = 25.0
SUPPLY = 1.8
# slews in ns and loads in pF at which every edge's lines are rendered; two of each take
# both the first point of a row and the ones after it
SLEWS = (0.01, 1.5)
LOADS = (0.0005, 0.2)


def deck(task: characterise.Task) -> str:
    fixed = dataclasses.replace(task, temperatures=(TEMPERATURE,), supplies=(SUPPLY,))
    points = [(index, slew, load) for index in range(len(task.edges)) for slew in SLEWS for load in LOADS]
    return characterise.render(fixed, points)


def reader_key() -> str:
    """The runner and parser, and the session code that files ngspice's answers by point."""
    session = characterise.source_key(textwrap.dedent(inspect.getsource(characterise.session)))
    return "\0".join((characterise.source_key(Path(ngspice.__file__).read_text()), session,
                      json.dumps(characterise.KEYS)))


def point_key(task: characterise.Task, netlist: str) -> str:
    """What sets a point's raw values at any condition: its deck, netlist, models and reader.

    The conditions and the index are not part of it, because a store serves every round
    of the index at its own condition.
    """
    digest = hashlib.sha256()
    models = characterise.models_path()
    edges = json.dumps([task.cell, task.process, task.grid_corner,
                        [(e.pair, e.state.when, e.state.side, e.input_edge) for e in task.edges]])
    for part in (deck(task), reader_key(), netlist, str(models), str(models.stat().st_size),
                 ngspice.spiceinit(), edges):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()
