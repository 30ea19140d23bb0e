"""The step-count comparison's pick of the worst point."""

import importlib.util
from pathlib import Path

import pytest

from tundra_arcs.characterise import CharacteriseError

spec = importlib.util.spec_from_file_location("steps", Path(__file__).parent.parent / "tools" / "steps.py")
steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(steps)

BOUND = (5, 2)


def runs(delay_a, delay_b):
    return {(0, 0.01, 0.001): {"delay": delay_a, "transition": 0.05},
            (1, 0.01, 0.001): {"delay": delay_b, "transition": 0.05}}


def test_worst_point_in_both_orders():
    reference = runs(0.100, 0.200)

    worst = steps.worst_difference(runs(0.1003, 0.2001), reference, BOUND)
    assert worst["point"] == (0, 0.01, 0.001) and worst["name"] == "delay"
    worst = steps.worst_difference(runs(0.1001, 0.2003), reference, BOUND)
    assert worst["point"] == (1, 0.01, 0.001)


def test_tenth_of_the_bound():
    # 2 ps is the bound below 40 ps, so a tenth is 0.2 ps
    reference = runs(0.020, 0.030)

    assert steps.worst_difference(runs(0.02019, 0.030), reference, BOUND)["share"] < steps.SHARE
    assert steps.worst_difference(runs(0.02021, 0.030), reference, BOUND)["share"] > steps.SHARE


def test_unequal_point_sets_fail():
    with pytest.raises(CharacteriseError):
        steps.worst_difference(runs(0.1, 0.2), {}, BOUND)
    with pytest.raises(CharacteriseError):
        steps.worst_difference({(0, 0.01, 0.001): {"delay": 0.1, "transition": 0.05}}, runs(0.1, 0.2), BOUND)
