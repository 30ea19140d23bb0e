"""The three-state bench of ebufn_2 in ngspice: a number at every CI condition, the disable against
the second deck, and Z's capacitance."""

import math

import pytest

from tundra_arcs import characterise, kitlib
from tundra_arcs.checks import disable_check
from tundra_arcs.checks.ac_capacitance import ac_capacitance
from tundra_arcs.arcs import DISABLE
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

    kinds = set()
    for index, slew, load in points:
        edge = task.edges[index]
        point = values[(task.conditions[0], index, characterise._key(slew), characterise._key(load))]
        measured, miss = characterise.measure(point, edge, slew, task.conditions[0], header)
        assert miss is None, (edge.kind, edge.output_edge, slew, load, miss)
        assert math.isfinite(measured["delay"]) and -2 < measured["delay"] < 5
        if edge.kind == DISABLE:
            assert measured["transition"] == 0.0
            assert point["vstart"] > 2 * characterise.CURRENT_FLOOR
        else:
            assert measured["transition"] > 0
        kinds.add((edge.kind, edge.output_edge))

    assert {("three_state_disable", "rise"), ("three_state_disable", "fall")} <= kinds


def test_disable_against_the_second_deck(bench):
    task, points, values, condition, build = bench
    header = kitlib.read_header(condition.name)
    own = values[(task.conditions[0], "capacitance", "Z")] * 1e12
    ours, wanted = {}, []
    for index, slew, load in points:
        edge = task.edges[index]
        if edge.kind != DISABLE:
            continue
        point = values[(task.conditions[0], index, characterise._key(slew), characterise._key(load))]
        measured, _ = characterise.measure(point, edge, slew, task.conditions[0], header)
        ours[(edge.output_edge, slew, load)] = measured["delay"]
        wanted.append(disable_check.DisablePoint(edge.output_edge, slew, load - own))
    settings = (characterise.HOLD_SHARE, characterise.CURRENT_SHARE, characterise.CURRENT_FLOOR * 1e6)
    second = dict(zip(ours, disable_check.simulate(condition, *settings, wanted, build / "second")))
    swapped = {("rise" if key[0] == "fall" else "fall", *key[1:]): value for key, value in second.items()}
    doubled = {key: 2 * value for key, value in second.items()}

    assert sorted(key[0] for key in ours) == ["fall", "fall", "rise", "rise"]
    assert all(row["passed"] for row in disable_check.compare(ours, second, characterise.limits())), (ours, second)
    # at ff_n40C_1v95 the two edges' delays at the first grid point lie within the bound of
    # each other, so a swap shows at the last one only
    assert not all(row["passed"] for row in disable_check.compare(ours, swapped, characterise.limits())), \
        (ours, swapped)
    assert not any(row["passed"] for row in disable_check.compare(ours, doubled, characterise.limits()))


def test_driver_off_capacitance_against_ac(bench):
    task, _, values, condition, build = bench
    charge = values[(task.conditions[0], "capacitance", "Z")]
    ac = (ac_capacitance(condition, 0, build / "ac0") + ac_capacitance(condition, 1, build / "ac1")) / 2
    low, high = BAND
    message = f"charge over swing {charge * 1e15:.3f} fF, AC {ac * 1e15:.3f} fF"

    assert low < charge / ac < high, message
    assert not low < 2 * charge / ac < high, message
    assert not low < charge / ac / 2 < high, message
