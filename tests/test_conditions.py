"""Condition names in the kit's form."""

import pytest

from tundra_arcs.conditions import Condition, ConditionError, parse


@pytest.mark.parametrize("name, condition", [
    ("tt_025C_1v80", Condition("tt", 25.0, 1.8)),
    ("ff_n40C_1v95", Condition("ff", -40.0, 1.95)),
    ("ss_100C_1v40", Condition("ss", 100.0, 1.4)),
])
def test_round_trip(name, condition):
    assert parse(name) == condition
    assert condition.name == name
    assert str(parse(name)) == name


def test_ordering_by_temperature():
    cold, hot = parse("tt_n40C_1v80"), parse("tt_100C_1v80")

    assert cold < hot
    assert max(hot, cold) == hot


@pytest.mark.parametrize("name", [
    "nokit_025C_1v80",
    "",
    "tt",
    "tt_025C",
    "TT_025C_1v80",
    "tt_025_1v80",
    "tt_025C_1v8",
    "tt_025C_1.80",
    "tt_-40C_1v80",
    "tt_025C_1v80_",
    " tt_025C_1v80",
])
def test_garbled_names_fail(name):
    with pytest.raises(ConditionError):
        parse(name)
