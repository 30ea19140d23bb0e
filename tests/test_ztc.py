"""Searches for the crossing voltage and the worst and best temperature, on curves we write down."""

import math
from types import SimpleNamespace

import pytest

from tundra_arcs import characterise
from tundra_arcs.analysis import ztc


def make_search(point="centre"):
    state = SimpleNamespace(related_pin="A", pin="Y", when="!B", timing_type="combinational",
                            timing_sense="negative_unate", side=(("B", 0),))
    return ztc.Search(0, characterise.Edge(state, "fall", "rise"), point, 0.1, 0.01)


def run(delay, switches=lambda t, v: True, searches=None):
    """The rounds over a delay function of (temperature, supply), in ns."""
    searches = searches or [make_search()]
    calls = []

    def run_round(number, wanted):
        calls.append(number)
        samples = {}
        for (t, v), points in wanted.items():
            for index, slew, load in points:
                value = delay(t, v) if switches(t, v) else {"why": "did not settle", "swing_v": 0.1,
                                                            "direction": "rise"}
                samples[(t, v, index, slew, load)] = value
        return samples

    rounds = ztc.search_rounds(searches, run_round)
    return rounds, [s.result() for s in searches]


def row(result, supply):
    return next(r for r in result["temperatures"] if r["supply_v"] == supply)


def true_extreme(curve, largest):
    grid = [-40 + 0.01 * k for k in range(19001)]
    values = [curve(t) for t in grid]
    pick = max(values) if largest else min(values)
    return grid[values.index(pick)]


# worst and best temperature

def test_interior_maximum_converges_within_the_round_limit():
    def delay(t, v):
        return 0.2 - 1e-5 * (t - 37.3) ** 2 + 0.01 * (v - 1.2)

    rounds, (result,) = run(delay)
    assert rounds <= ztc.ROUNDS
    assert result["converged"], result["failures"]
    for supply in ztc.SUPPLIES:
        found = row(result, supply)
        assert found["status"] == "found"
        assert found["worst"]["where"] == "inside"
        assert abs(found["worst"]["temperature_c"] - 37.3) <= ztc.TEMPERATURE_STEP
        assert found["best"] == {"temperature_c": 150.0, "delay_ns": pytest.approx(delay(150, supply)),
                                 "where": "end"}


@pytest.mark.parametrize("slope, worst, best, sense", [(-2e-4, -40.0, 150.0, "inverted"),
                                                      (2e-4, 150.0, -40.0, "direct")])
def test_worst_and_best_in_both_orders(slope, worst, best, sense):
    rounds, (result,) = run(lambda t, v: 0.2 + slope * t)
    found = row(result, 1.5)
    assert (found["worst"]["temperature_c"], found["best"]["temperature_c"]) == (worst, best)
    assert found["worst"]["where"] == found["best"]["where"] == "end"
    assert found["direction"] == sense
    assert result["crossing"]["status"] == "none in range"
    assert result["crossing"]["direction"] == sense


def test_two_local_maxima_report_the_higher_one():
    def curve(t):
        return 0.2 + 0.0030 * math.exp(-((t - 12.5) / 30) ** 2) + 0.0028 * math.exp(-((t - 75) / 30) ** 2)

    # at the grid temperatures the peak near 75 C looks higher
    assert curve(75) > max(curve(0), curve(25))
    rounds, (result,) = run(lambda t, v: curve(t))
    found = row(result, 1.3)
    assert result["converged"], result["failures"]
    assert abs(found["worst"]["temperature_c"] - true_extreme(curve, True)) <= ztc.TEMPERATURE_STEP
    assert found["worst"]["temperature_c"] < 50


def test_flat_bottom_with_simulator_noise_converges():
    # a best temperature on a bottom flat to 0.2 ps over 20 C, with +-0.03 ps of noise
    def delay(t, v):
        noise = ((hash((round(t, 3), v)) % 7) - 3) * 0.01e-3
        return 0.928 + 2.5e-6 * (t - 129) ** 2 + 1e-4 * (t < 120) * (120 - t) + noise

    rounds, (result,) = run(delay)
    assert result["converged"], result["failures"]
    assert rounds <= ztc.ROUNDS
    assert 115 <= row(result, 1.95)["best"]["temperature_c"] <= 140


def test_flat_curve():
    # 0.95 ps over the range
    rounds, (result,) = run(lambda t, v: 0.05 + 0.95e-3 * (t + 40) / 190)
    assert rounds == 1
    assert {r["status"] for r in result["temperatures"]} == {"flat"}
    assert result["converged"]


def test_curve_just_past_flat_is_searched():
    # about 1.05 ps spread at 50 ps, where 1 ps is the flat limit
    rounds, (result,) = run(lambda t, v: 0.05 + 1.05e-3 * math.sin(math.pi * (t + 40) / 190))
    assert row(result, 1.2)["status"] == "found"
    assert row(result, 1.2)["worst"]["where"] == "inside"


def test_unconverged_search_fails_and_is_listed(monkeypatch):
    monkeypatch.setattr(ztc, "ROUNDS", 2)
    rounds, (result,) = run(lambda t, v: 0.2 - 1e-5 * (t - 37.3) ** 2)
    assert rounds == 2
    assert not result["converged"]
    assert any("not narrowed" in text for text in result["failures"])
    assert row(result, 1.2)["status"] == "failed"


# crossing voltage

def test_one_crossing_narrowed_to_five_millivolts():
    def delay(t, v):
        return 0.3 / v + (v - 1.0735) * 4e-4 * (t - 25)

    rounds, (result,) = run(delay)
    crossing = result["crossing"]
    assert crossing["status"] == "crossings"
    (found,) = crossing["crossings"]
    assert abs(found["vztc_v"] - 1.0735) <= ztc.SUPPLY_STEP
    assert (found["below"], found["above"]) == ("inverted", "direct")


def test_two_crossings_reported_as_two():
    def delay(t, v):
        return 0.2 + (v - 1.1) * (v - 1.6) * 1e-3 * (t - 55)

    rounds, (result,) = run(delay)
    crossings = result["crossing"]["crossings"]
    assert len(crossings) == 2
    assert abs(crossings[0]["vztc_v"] - 1.1) <= ztc.SUPPLY_STEP
    assert abs(crossings[1]["vztc_v"] - 1.6) <= ztc.SUPPLY_STEP
    assert [(c["below"], c["above"]) for c in crossings] == [("direct", "inverted"), ("inverted", "direct")]


def test_sign_change_on_a_zero_difference():
    assert ztc.sign_changes([1.0, 1.05, 1.1], [-1.0, 0.0, 1.0]) == [(1.0, 1.1)]
    assert ztc.sign_changes([1.0, 1.05], [1.0, 2.0]) == []


# an edge that stops switching

def test_edge_that_does_not_switch_at_the_low_end():
    rounds, (result,) = run(lambda t, v: 0.4 / v - 1e-4 * t, switches=lambda t, v: v >= 1.032 or t > -40)
    switching = result["switching"]
    assert switching["stops"]
    assert switching["missed_at_c"] == -40.0
    assert switching["highest_missed_v"] < 1.032 <= switching["lowest_switching_v"]
    assert switching["lowest_switching_v"] - switching["highest_missed_v"] <= ztc.SUPPLY_STEP + 1e-9
    assert result["crossing"]["range_v"][0] == switching["lowest_switching_v"]
    assert result["crossing"]["status"] == "none in range"
    assert result["converged"]


def test_edge_that_never_switches_fails():
    rounds, (result,) = run(lambda t, v: 0.2, switches=lambda t, v: False)
    assert not result["converged"]
    assert result["crossing"]["status"] == "failed"
    assert all(r["status"] == "failed" for r in result["temperatures"])


# one round of the bracket

@pytest.mark.parametrize("largest", [True, False])
def test_refine_picks_the_extreme_in_both_orders(largest):
    samples = {0.0: 1.0, 10.0: 2.0, 20.0: 1.5}
    done, best, new = ztc.refine_extreme(samples, largest, 0.5, 0.0, 20.0)
    assert best == (10.0 if largest else 0.0)
    assert not done and new


def test_refine_step_limit():
    inside = {0.0: 1.0, 0.3: 2.0, 0.8: 1.0}
    assert ztc.refine_extreme(inside, True, 0.5, 0.0, 0.8)[0]
    past = {0.0: 1.0, 0.3: 2.0, 0.801: 1.0}
    done, best, new = ztc.refine_extreme(past, True, 0.5, 0.0, 0.801)
    assert not done and len(new) == ztc.PER_BRACKET


def test_refine_rejects_bad_samples():
    with pytest.raises(ztc.ZtcError):
        ztc.refine_extreme({0.0: 1.0}, True, 0.5, 0.0, 1.0)
    with pytest.raises(ztc.ZtcError):
        ztc.refine_extreme({0.0: 1.0, 2.0: 1.0}, True, 0.5, 0.0, 1.0)


# result lines

BLOCKS = [(-40.0, 1.2, [(0, 0.1, 0.01)]), (150.0, 1.2, [(0, 0.1, 0.01)])]
LINE = "R 0 tries=0 win=1e-9 t50=1e-10 t20=1.2e-10 t80=0.9e-10 vstart=1.2 vend=0 q=1e-15"


def test_session_lines_are_read_in_order():
    text = f"C temp=-40 vdd=1.2\n{LINE}\nC temp=150 vdd=1.2\n{LINE}\nE\n"
    values, _ = ztc.read_session(text, BLOCKS, "xnor2_1")
    assert values[(150.0, 1.2, 0, 0.1, 0.01)]["t50"] == 1e-10


@pytest.mark.parametrize("text", [
    f"C temp=-40 vdd=1.2\n{LINE}\nC temp=150 vdd=1.2\nE\n",                      # a point missing
    f"C temp=-40 vdd=1.2\n{LINE}\nC temp=150 vdd=1.2\n{LINE.replace('t50=', 't5=')}\nE\n",
    f"C temp=-40 vdd=1.2\n{LINE}\nC temp=150 vdd=1.2\n{LINE}\n",                   # no end mark
    f"C temp=-40 vdd=1.2\n{LINE}\nC temp=125 vdd=1.2\n{LINE}\nE\n",                # wrong condition
    f"C temp=-40 vdd=1.2\n{LINE}\nC temp=150 vdd=1.2\n{LINE}\nwarning\nE\n",       # a line of no kind
])
def test_missing_or_garbled_result_lines_fail(text):
    with pytest.raises((ztc.ZtcError, ztc.ngspice.NgspiceError)):
        ztc.read_session(text, BLOCKS, "xnor2_1")


def test_round_without_a_wanted_value_fails():
    search = make_search()
    with pytest.raises(ztc.ZtcError, match="gave no value"):
        ztc.search_rounds([search], lambda number, wanted: {})


def test_named_ci_edges_exist():
    for pick in ztc.SETS["ci"].picks:
        task = ztc._task(ztc.SETS["ci"], pick.cell, ztc.Path("/tmp/unused"))
        assert len(ztc.searches_for(task, pick)) == 2 * len(pick.edges)
    with pytest.raises(ztc.ZtcError, match="no sensitised edge"):
        pick = ztc.Pick("sky130_fd_sc_hd__xnor2_1", (("A", "Y", "C", "rise"),))
        ztc.searches_for(ztc._task(ztc.SETS["ci"], pick.cell, ztc.Path("/tmp/unused")), pick)


def test_window_of_a_point_that_used_up_its_retries():
    assert ztc.simulated_window({"win": 377.375e-9, "tries": 4.0}) == pytest.approx(94.34375)
    assert ztc.simulated_window({"win": 94.34e-9, "tries": 3.0}) == pytest.approx(94.34)


def test_every_point_starts_from_the_first_window():
    pick = ztc.SETS["ci"].picks[0]
    task = ztc._task(ztc.SETS["ci"], pick.cell, ztc.Path("/tmp/unused"))
    centre, corner = ztc.searches_for(task, pick)[:2]
    points = [(centre.index, centre.slew, centre.load), (corner.index, corner.slew, corner.load)]
    deck = ztc.render(task, [(-40.0, 0.92, points), (150.0, 1.2, points[:1])])
    first = f"let span = {characterise.FIRST_SPAN:.6g}"
    # the session's own start, then one for each point
    assert deck.count(first) == 1 + 3
    assert deck.count('echo "C temp=-40 vdd=0.92"') == 2
    assert "reset" not in deck.lower().split()


@pytest.mark.parametrize("stops, expected", [((True, False), 0), ((False, True), 0), ((False, False), 1)])
def test_named_rise_must_report_where_it_stops_switching(stops, expected):
    cell, name = ztc.SETS["ci"].must_stop[0]
    searches = [{"name": f"{name} at {point}", "switching": {"stops": stop}}
                for point, stop in zip(("centre", "corner"), stops)]
    assert len(ztc.missing_stops(ztc.SETS["ci"], cell, searches)) == expected
    assert ztc.missing_stops(ztc.SETS["ci"], cell, []) == [f"xnor2_1 {name}: not searched"]


def test_vertex_of_a_noisy_flat_bottom():
    # bottom at 27.3 C, 0.15 ps at 10 C from it, with 0.02 ps of noise and one sample 0.06 ps low
    def delay(t):
        noise = 0.02e-3 * ((round(t * 10) * 7919) % 5 - 2) / 2 - 0.06e-3 * (t == 22.0)
        return 0.1068 + 1.5e-6 * (t - 27.3) ** 2 + noise

    samples = {round(17 + 0.5 * k, 3): delay(17 + 0.5 * k) for k in range(41)}
    lowest = min(samples, key=samples.get)
    assert lowest == 22.0
    at, value = ztc.vertex(samples, lowest, largest=False)
    assert abs(at - 27.3) < 1.0
    assert value == pytest.approx(0.1068, abs=0.03e-3)      # within the noise
    # a top: the parabola of the mirrored curve
    at, _ = ztc.vertex({t: -d for t, d in samples.items()}, lowest, largest=True)
    assert abs(at - 27.3) < 1.0


def test_vertex_keeps_the_sample_where_the_fit_does_not_hold():
    straight = {0.0: 1.0, 5.0: 2.0, 10.0: 3.0}
    assert ztc.vertex(straight, 5.0, largest=True) == (5.0, 2.0)       # no bend
    cup = {0.0: 3.0, 5.0: 2.0, 10.0: 3.0}
    assert ztc.vertex(cup, 5.0, largest=True) == (5.0, 2.0)            # bends the wrong way
    edge = {0.0: 1.0, 5.0: 1.9, 10.0: 2.0}
    assert ztc.vertex(edge, 10.0, largest=True, half_width=10.0)[0] <= 10.0
    assert ztc.vertex({5.0: 1.0, 6.0: 1.1}, 5.0, largest=True) == (5.0, 1.0)
