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


@pytest.mark.parametrize("name, condition", [
    ("tt_n37p5C_1v225", Condition("tt", -37.5, 1.225)),
    ("tt_012p25C_1v20", Condition("tt", 12.25, 1.2)),
    ("tt_n00p5C_1v875", Condition("tt", -0.5, 1.875)),
    ("tt_037C_1v33", Condition("tt", 37.0, 1.33)),
])
def test_refined_names_round_trip(name, condition):
    assert parse(name) == condition
    assert condition.name == name


@pytest.mark.parametrize("name", [
    "tt_025p50C_1v80",
    "tt_025p0C_1v80",
    "tt_025C_1v800",
    "tt_025C_1v8000",
    "tt_n00C_1v80",
    "tt_025pC_1v80",
])
def test_garbled_refined_names_fail(name):
    with pytest.raises(ConditionError):
        parse(name)


@pytest.mark.parametrize("temperature, voltage", [(-37.125, 1.2), (25.0, 1.2125)])
def test_values_finer_than_a_name_fail(temperature, voltage):
    with pytest.raises(ConditionError, match="has no name"):
        Condition("tt", temperature, voltage).name
