"""The three-state bench of ebufn_2 in ngspice: a number at every CI condition, and Z's capacitance."""

import math

import pytest

from tundra_arcs import characterise, kitlib
from tundra_arcs.ac_capacitance import ac_capacitance
from tundra_arcs.conditions import parse
from tundra_arcs.flow import CI_CONDITIONS

# Charge over a full swing averages the junction capacitance over 0 to VDD, where the AC
# point sits at VDD/2, so the two differ by some 10 to 20%. A factor of 2 leaves the band.
BAND = (0.7, 1.3)


def corners(task):
    points = []
    for index, edge in enumerate(task.edges):
        slews, loads = task.grids[edge.pair]
        points += [(index, slews[0], loads[0]), (index, slews[-1], loads[-1])]
    return points


@pytest.fixture(scope="module", params=CI_CONDITIONS)
def bench(request, tmp_path_factory):
    condition = parse(request.param)
    build = tmp_path_factory.mktemp(request.param)
    task = characterise.plan("ebufn_2", condition.process, [condition.temperature], [condition.voltage],
                             condition.name, build)
    points = corners(task)
    values, _, _ = characterise.session(task, points, build / "session")
    return task, points, values, condition, build


def test_every_edge_gives_a_number(bench):
    task, points, values, condition, _ = bench
    header = kitlib.read_header(condition.name)

    for index, slew, load in points:
        point = values[(task.conditions[0], index, characterise._key(slew), characterise._key(load))]
        measured, miss = characterise.measure(point, task.edges[index], slew, task.conditions[0], header)
        assert miss is None, (task.edges[index].kind, task.edges[index].output_edge, slew, load, miss)
        assert math.isfinite(measured["delay"]) and -2 < measured["delay"] < 5
        assert measured["transition"] > 0


def test_driver_off_capacitance_against_ac(bench):
    task, _, values, condition, build = bench
    charge = values[(task.conditions[0], "capacitance", "Z")]
    ac = (ac_capacitance(condition, 0, build / "ac0") + ac_capacitance(condition, 1, build / "ac1")) / 2
    low, high = BAND
    message = f"charge over swing {charge * 1e15:.3f} fF, AC {ac * 1e15:.3f} fF"

    assert low < charge / ac < high, message
    assert not low < 2 * charge / ac < high, message
    assert not low < charge / ac / 2 < high, message
