"""Second deck for the ebufn_2 disable delays and its comparison with the bench."""

import math

import numpy as np
import pytest

from tundra_arcs.conditions import Condition
from tundra_arcs.checks.disable_check import (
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
SETTINGS = (0.1, 0.1, 1.0)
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
    values = simulate(TYPICAL, *SETTINGS, points, tmp_path_factory.mktemp("disable"))
    return {(point.edge, point.external_load): value for point, value in zip(points, values)}


def test_delays_are_tens_of_picoseconds(delays):
    rise, fall = delays["rise", SMALL], delays["fall", SMALL]

    assert 0.005 < rise < 0.2
    assert 0.005 < fall < 0.2


def test_rise_waits_for_the_enable_inverter(delays):
    # The pull-down is turned off through the TE_B inverter, the pull-up directly by TE_B
    assert delays["rise", SMALL] > 1.5 * delays["fall", SMALL]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_held_output_ignores_the_load(delays, edge):
    # Z is held by a voltage source, so 0.1 pF more moves the delay by well under a picosecond,
    # where the resistor bench of the first build moved it by some 100 ps
    assert abs(delays[edge, LARGE] - delays[edge, SMALL]) < 0.5e-3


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


GOOD = " time v(te0) i(vhold0)\n 0 0 2e-5\n 1e-10 0 2e-5\n 2e-10 1.8 1e-6\n"


@pytest.mark.parametrize("text", [
    "",
    " time v(te0) i(vhold0)\n",
    " v(te0) i(vhold0)\n 0 0 2e-5\n 1e-10 0 2e-5\n",
    GOOD.replace("1e-6", "1e-6x"),
    GOOD.replace(" 1e-6\n", "\n"),
    GOOD.replace("1e-6", "nan"),
    GOOD.replace("2e-10", "1e-10"),
    GOOD.replace("i(vhold0)", "v(te0)"),
])
def test_garbled_waveform_raises(text):
    with pytest.raises(DisableCheckError):
        parse_waves(text)


def test_good_waveform_parses():
    waves = parse_waves(GOOD)

    assert list(waves.columns) == ["v(te0)", "i(vhold0)"]
    assert waves.columns["i(vhold0)"][-1] == 1e-6


# TE_B ramps from 1e-10 to 3e-10 s, so its 50% point is at 2e-10 s
TIME = [0.0, 1e-10, 2e-10, 3e-10, 4e-10, 5e-10, 6e-10, 7e-10]
FLOOR = 1e-6


def hand_waves(current):
    return Waves(np.array(TIME), {"v(te0)": np.array([0, 0, 0.9, 1.8, 1.8, 1.8, 1.8, 1.8]),
                                  "i(vhold0)": np.array(current, dtype=float)})


def hand_measure(current, edge="fall", floor=FLOOR):
    return measure(hand_waves(current), 0, edge, 1.8, 2e-10, 0.1, floor)


def test_measure_on_a_hand_waveform():
    # 4 uA falls through 2 uA halfway from 3e-10 to 4e-10 s
    delay = hand_measure([20e-6, 20e-6, 20e-6, 4e-6, 0.0, 0.0, 0.0, 0.0])

    assert delay == pytest.approx(3.5e-10 - 2e-10)


def test_rise_reads_the_current_with_the_other_sign():
    # the driver pulling Z down draws current out of the holding source
    current = [-20e-6, -20e-6, -20e-6, -4e-6, 0.0, 0.0, 0.0, 0.0]

    assert measure(hand_waves(current), 0, "rise", 1.8, 2e-10, 0.1, FLOOR) == pytest.approx(1.5e-10)
    with pytest.raises(DisableCheckError, match="below the floor"):
        hand_measure(current, "fall")


def test_spike_counts_as_on_and_a_bump_adds_its_time():
    # a spike above the start during the edge, a dip to 5% and a bump to 80% after it:
    # shares above the band count 1 and those below 0, so the trapezoids give 3.5e-10 s
    current = [20e-6, 20e-6, 30e-6, 1e-6, 16e-6, 0.0, 0.0, 0.0]

    assert hand_measure(current) == pytest.approx(3.5e-10 - 2e-10)


@pytest.mark.parametrize("before, passed", [(1.01 * FLOOR, True), (0.99 * FLOOR, False)])
def test_current_floor(before, passed):
    current = [before, before, before, 0.0, 0.0, 0.0, 0.0, 0.0]
    if passed:
        assert hand_measure(current) == pytest.approx(3e-10 - 1e-10 * 0.5 - 2e-10)
    else:
        with pytest.raises(DisableCheckError, match="below the floor"):
            hand_measure(current)


@pytest.mark.parametrize("end, passed", [(0.0499, True), (0.0501, False)])
def test_current_must_end_below_a_twentieth(end, passed):
    current = [20e-6, 20e-6, 20e-6, 0.0, 0.0, 0.0, 0.0, end * 20e-6]
    if passed:
        hand_measure(current)
    else:
        with pytest.raises(DisableCheckError, match="not below 5%"):
            hand_measure(current)


@pytest.mark.parametrize("current", [[20e-6] * 8, [20e-6] * 4 + [8e-6] * 4])
def test_current_that_never_falls_raises(current):
    with pytest.raises(DisableCheckError, match="not below"):
        hand_measure(current)


def test_missing_point_raises():
    with pytest.raises(DisableCheckError):
        measure(hand_waves([20e-6] * 8), 1, "fall", 1.8, 2e-10, 0.1, FLOOR)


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
        simulate(condition, *SETTINGS, points, tmp_path)


@pytest.mark.parametrize("settings", [(0.0, 0.1, 1.0), (0.5, 0.1, 1.0), (0.1, 0.5, 1.0), (0.1, 0.1, 0.0),
                                      (0.1, math.nan, 1.0), (0.1, 0.1, "1")])
def test_bad_settings_raise(tmp_path, settings):
    with pytest.raises(DisableCheckError):
        simulate(TYPICAL, *settings, [DisablePoint("rise", 0.1, 0.005)], tmp_path)


def test_cell_missing_from_netlist_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A Y VGND VPWR\n.ends\n")

    with pytest.raises(DisableCheckError, match="no .subckt"):
        read_subckt(netlist)
