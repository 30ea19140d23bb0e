"""Second deck for the ebufn_2 disable delays and its comparison with the bench."""

import math

import numpy as np
import pytest

from tundra_arcs.conditions import Condition
from tundra_arcs.disable_check import (
    DisableCheckError,
    DisablePoint,
    Waves,
    compare,
    measure,
    parse_waves,
    read_subckt,
    run_deck,
    simulate,
)

RISE = ("rise", 0.1, 0.005)
FALL = ("fall", 0.1, 0.005)
BOUND = (5, 2)

TYPICAL = Condition("tt", 25.0, 1.8)
RESISTOR = 10e3
SMALL, LARGE = 0.005, 0.105


def single(bench, second):
    [row] = compare({RISE: bench}, {RISE: second}, BOUND)
    return row


# percent limit and picosecond floor
@pytest.mark.parametrize("bench, passed", [(0.1049, True), (0.1051, False)])
def test_percent_limit(bench, passed):
    row = single(bench, 0.100)

    assert row["allowed_ps"] == pytest.approx(5.0)
    assert row["error_ps"] == pytest.approx(abs(bench - 0.100) * 1e3)
    assert row["passed"] is passed


@pytest.mark.parametrize("bench, passed", [(0.0219, True), (0.0221, False)])
def test_picosecond_floor(bench, passed):
    row = single(bench, 0.020)

    assert row["allowed_ps"] == pytest.approx(2.0)
    assert row["passed"] is passed


def test_second_deck_twice_the_bench_fails():
    assert not single(0.050, 0.100)["passed"]


def test_rows_carry_both_values():
    row = single(0.031, 0.030)

    assert row["key"] == RISE
    assert row["bench"] == 0.031
    assert row["second"] == 0.030


# unequal edges in both orders
def test_swapped_edges_fail_both_ways():
    bench = {RISE: 0.030, FALL: 0.060}
    same = {RISE: 0.030, FALL: 0.060}
    swapped = {RISE: 0.060, FALL: 0.030}

    assert all(row["passed"] for row in compare(bench, same, BOUND))
    assert all(row["passed"] for row in compare(same, bench, BOUND))
    assert not any(row["passed"] for row in compare(bench, swapped, BOUND))
    assert not any(row["passed"] for row in compare(swapped, bench, BOUND))


@pytest.mark.parametrize("bench, second", [
    ({RISE: 0.03, FALL: 0.06}, {RISE: 0.03}),
    ({RISE: 0.03}, {RISE: 0.03, FALL: 0.06}),
    ({RISE: None}, {RISE: 0.03}),
    ({RISE: 0.03}, {RISE: None}),
    ({RISE: math.nan}, {RISE: 0.03}),
    ({RISE: 0.03}, {RISE: math.nan}),
    ({RISE: "0.03"}, {RISE: 0.03}),
    ({}, {RISE: 0.03}),
    ({RISE: 0.03}, {}),
    ({}, {}),
])
def test_unusable_input_raises(bench, second):
    with pytest.raises(DisableCheckError):
        compare(bench, second, BOUND)


# one real run at tt_025C_1v80
@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    points = [DisablePoint(edge, 0.1, load) for edge in ("rise", "fall") for load in (SMALL, LARGE)]
    values = simulate(TYPICAL, RESISTOR, points, tmp_path_factory.mktemp("disable"))
    return {(point.edge, point.external_load): value for point, value in zip(points, values)}


def test_delays_within_a_nanosecond(delays):
    rise, fall = delays["rise", SMALL], delays["fall", SMALL]

    # The fall can come out negative at 10 kohm. The TE_B gate of the pull-up pfets weakens them as
    # soon as TE_B starts to rise, and Z already sits near 1.0 V against the resistor.
    assert 0 < rise < 1
    assert -1 < fall < 1


def test_rise_waits_for_the_enable_inverter(delays):
    # The pull-down is turned off through the TE_B inverter, the pull-up directly by TE_B
    assert delays["rise", SMALL] > delays["fall", SMALL]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_load_step_follows_rc(delays, edge):
    # Once the driver is off, Z moves 10% in -ln(0.9)*R*C. The extra 0.1 pF should add about
    # 105 ps, and we allow 25% for the driver still turning off, which a factor of 2 would leave.
    expected = -math.log(0.9) * RESISTOR * (LARGE - SMALL) * 1e-12 * 1e9
    measured = delays[edge, LARGE] - delays[edge, SMALL]

    assert measured == pytest.approx(expected, rel=0.25)


# unusable ngspice results
def test_broken_netlist_raises(tmp_path):
    deck = "* broken\nvpwr vpwr 0 1.8\nx0 a b nosuch_cell\n.tran 1p 1n\n.control\nrun\nwrdata waves.txt v(a)\n.endc\n.end\n"

    with pytest.raises(DisableCheckError, match="exited"):
        run_deck(deck, tmp_path, 25.0)


RC_DECK = """* rc
.temp {temperature}
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p 2n
.control
set wr_singlescale
set wr_vecnames
run
{write}
.endc
.end
"""


def test_rc_deck_runs(tmp_path):
    waves = run_deck(RC_DECK.format(temperature=25, write="wrdata waves.txt v(a) v(b)"), tmp_path, 25.0)

    assert set(waves.columns) == {"v(a)", "v(b)"}
    assert waves.time[-1] == pytest.approx(2e-9)


def test_wrong_temperature_raises(tmp_path):
    with pytest.raises(DisableCheckError, match="TEMP"):
        run_deck(RC_DECK.format(temperature=27, write="wrdata waves.txt v(a) v(b)"), tmp_path, 25.0)


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(DisableCheckError, match="no waveform"):
        run_deck(RC_DECK.format(temperature=25, write=""), tmp_path, 25.0)


GOOD = " time v(te0) v(z0)\n 0 0 0.2\n 1e-10 0 0.2\n 2e-10 1.8 0.5\n"


@pytest.mark.parametrize("text", [
    "",
    " time v(te0) v(z0)\n",
    " v(te0) v(z0)\n 0 0 0.2\n 1e-10 0 0.2\n",
    GOOD.replace("0.5", "0.5x"),
    GOOD.replace(" 0.5\n", "\n"),
    GOOD.replace("0.5", "nan"),
    GOOD.replace("2e-10", "1e-10"),
    GOOD.replace("v(z0)", "v(te0)"),
])
def test_garbled_waveform_raises(text):
    with pytest.raises(DisableCheckError):
        parse_waves(text)


def test_good_waveform_parses():
    waves = parse_waves(GOOD)

    assert list(waves.columns) == ["v(te0)", "v(z0)"]
    assert waves.columns["v(z0)"][-1] == 0.5


def ramp_waves(output):
    time = [0.0, 1e-10, 2e-10, 3e-10, 4e-10]
    return Waves(np.array(time), {"v(te0)": np.array([0, 0, 0.9, 1.8, 1.8]), "v(z0)": np.array(output)})


def test_measure_on_a_hand_waveform():
    # Z from 0.2 V toward 1.8 V crosses 0.36 V halfway through 3e-10 to 4e-10
    delay = measure(ramp_waves([0.2, 0.2, 0.2, 0.2, 0.52]), 0, 1.8, 1.8, 2e-10)

    assert delay == pytest.approx(3.5e-10 - 2e-10)


@pytest.mark.parametrize("output", [[0.2] * 5, [1.8] * 5, [0.2, 0.2, 0.1, 0.0, 0.0]])
def test_no_move_toward_the_rail_raises(output):
    with pytest.raises(DisableCheckError):
        measure(ramp_waves(output), 0, 1.8, 1.8, 2e-10)


def test_missing_point_raises():
    with pytest.raises(DisableCheckError):
        measure(ramp_waves([0.2] * 5), 1, 1.8, 1.8, 2e-10)


# inputs rejected before ngspice
@pytest.mark.parametrize("condition, points", [
    (TYPICAL, []),
    (TYPICAL, [DisablePoint("up", 0.1, 0.005)]),
    (TYPICAL, [DisablePoint("rise", 0.0, 0.005)]),
    (TYPICAL, [DisablePoint("rise", 0.1, math.nan)]),
    (Condition("xx", 25.0, 1.8), [DisablePoint("rise", 0.1, 0.005)]),
    (object(), [DisablePoint("rise", 0.1, 0.005)]),
])
def test_bad_inputs_raise(tmp_path, condition, points):
    with pytest.raises(DisableCheckError):
        simulate(condition, RESISTOR, points, tmp_path)


def test_cell_missing_from_netlist_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A Y VGND VPWR\n.ends\n")

    with pytest.raises(DisableCheckError, match="no .subckt"):
        read_subckt(netlist)
