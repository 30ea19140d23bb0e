import math

import pytest

from tundra_arcs.checks import ac_capacitance as module
from tundra_arcs.checks.ac_capacitance import CapacitanceError, ac_capacitance
from tundra_arcs.conditions import Condition

CONDITION = "tt_025C_1v80"
EXTRA = 10e-15


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    return {level: ac_capacitance(CONDITION, level, folder / f"a{level}") for level in (0, 1)}


@pytest.mark.parametrize("level", [0, 1])
def test_capacitance_is_a_few_femtofarads(plain, level):
    assert 1e-15 < plain[level] < 10e-15


def test_known_capacitor_adds_its_value(plain, tmp_path):
    loaded = ac_capacitance(CONDITION, 0, tmp_path, extra_capacitance=EXTRA)
    assert loaded - plain[0] == pytest.approx(EXTRA, rel=0.02)


def test_ngspice_failure_raises(tmp_path):
    # no such section in the combined models
    with pytest.raises(CapacitanceError):
        ac_capacitance(Condition("zz", 25.0, 1.8), 0, tmp_path)


@pytest.mark.parametrize("values", [
    {"conductance": 1e-9, "susceptance": math.nan},
    {"conductance": 1e-9, "susceptance": -2e-6},
    {"conductance": 1e-5, "susceptance": 2e-6},
])
def test_bad_admittance_raises(monkeypatch, tmp_path, values):
    monkeypatch.setattr(module, "run_ngspice", lambda *arguments: dict(values, temperature=25.0))
    with pytest.raises(CapacitanceError):
        ac_capacitance(CONDITION, 1, tmp_path)


def test_level_must_be_a_rail(tmp_path):
    with pytest.raises(ValueError):
        ac_capacitance(CONDITION, 2, tmp_path)
