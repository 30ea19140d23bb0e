"""Point judging, edge senses, interpolation, error ratio and interval splitting."""

from types import SimpleNamespace

import pytest

from tundra_arcs import characterise
from tundra_arcs.characterise import (CharacteriseError, Edge, Task, bend, bilinear, centres, error_ratio, judge,
                                      output_edge)
from tundra_arcs.conditions import Condition

VDD = 1.8
BOUND = (5, 2)
RISE = dict(tries=0, win=1e-9, t50=80e-12, t20=73e-12, t80=90e-12, vstart=0.0, vend=1.8, q=7e-15)
FALL = dict(RISE, vstart=1.8, vend=0.0)


def test_clean_points_pass():
    assert judge(RISE, "rise", VDD) is None
    assert judge(FALL, "fall", VDD) is None


def test_swing_around_half_the_supply():
    short = judge(dict(RISE, vstart=0.901), "rise", VDD)

    assert short == {"why": "did not switch", "swing_v": 0.899, "direction": "rise"}
    assert judge(dict(RISE, vstart=0.899), "rise", VDD) is None


@pytest.mark.parametrize("values, expected, direction", [(RISE, "fall", "rise"), (FALL, "rise", "fall")])
def test_wrong_way(values, expected, direction):
    assert judge(values, expected, VDD) == {"why": "switched the wrong way", "swing_v": 1.8, "direction": direction}


def test_unsettled_points():
    assert judge(dict(RISE, t80=-1), "rise", VDD)["why"] == "did not settle"
    assert judge(dict(FALL, t20=-1), "fall", VDD)["why"] == "did not settle"

    # rail margin is 2% of 1.8 V, so 36 mV
    assert judge(dict(RISE, vend=1.8 - 0.037), "rise", VDD)["why"] == "did not settle"
    assert judge(dict(RISE, vend=1.8 - 0.035), "rise", VDD) is None
    assert judge(dict(FALL, vend=0.037), "fall", VDD)["why"] == "did not settle"
    assert judge(dict(FALL, vend=0.035), "fall", VDD) is None


def test_missing_value_raises():
    partial = {k: v for k, v in RISE.items() if k != "q"}

    with pytest.raises(CharacteriseError, match="no q"):
        judge(partial, "rise", VDD)
    with pytest.raises(CharacteriseError, match="no vend"):
        judge(dict(RISE, vend=None), "rise", VDD)


def test_output_edge():
    assert output_edge("rise", "positive_unate") == "rise"
    assert output_edge("fall", "positive_unate") == "fall"
    assert output_edge("rise", "negative_unate") == "fall"
    assert output_edge("fall", "negative_unate") == "rise"

    for sense in ("non_unate", "", "positive"):
        with pytest.raises(CharacteriseError):
            output_edge("rise", sense)


def test_output_edge_garbled_edge_raises():
    with pytest.raises(CharacteriseError):
        output_edge("up", "negative_unate")


SLEWS, LOADS = [0.1, 0.2, 0.4], [1.0, 2.0, 5.0]
TABLE = [[-1.0, 0.0, 3.0], [2.0, -4.0, 0.0], [5.0, 7.0, -2.0]]


def test_bilinear():
    assert bilinear(TABLE, SLEWS, LOADS, 0.15, 1.5) == pytest.approx((-1 + 0 + 2 - 4) / 4)
    assert bilinear(TABLE, SLEWS, LOADS, 0.3, 3.5) == pytest.approx((-4 + 0 + 7 - 2) / 4)
    assert bilinear(TABLE, SLEWS, LOADS, 0.25, 4.25) == pytest.approx(
        0.75 * 0.25 * -4 + 0.25 * 0.25 * 7 + 0.75 * 0.75 * 0 + 0.25 * 0.75 * -2)

    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(TABLE, SLEWS, LOADS, slew, load) == pytest.approx(TABLE[i][j])

    for slew, load in ((0.09, 1.0), (0.41, 1.0), (0.1, 0.9), (0.1, 5.1)):
        with pytest.raises(CharacteriseError, match="outside"):
            bilinear(TABLE, SLEWS, LOADS, slew, load)


def test_error_ratio_limits():
    # 5% of 1 ns is 50 ps, above the 2 ps floor
    assert error_ratio(1.0501, 1.0, BOUND) > 1 > error_ratio(1.0499, 1.0, BOUND)
    assert error_ratio(0.9499, 1.0, BOUND) > 1 > error_ratio(0.9501, 1.0, BOUND)

    # 5% of 20 ps is 1 ps, so the 2 ps floor applies
    assert error_ratio(0.02201, 0.02, BOUND) > 1 > error_ratio(0.02199, 0.02, BOUND)
    assert error_ratio(0.01799, 0.02, BOUND) > 1 > error_ratio(0.01801, 0.02, BOUND)

    with pytest.raises(ValueError):
        error_ratio(1.0, 1.0, (5,))


GRID = [0.0, 1.0, 2.0, 3.0]


def test_bend_picks_the_curved_axis():
    curved_slew = [[s * s + l for l in GRID] for s in GRID]
    curved_load = [[s + l * l for l in GRID] for s in GRID]

    assert bend(curved_slew, GRID, 1, 1, axis=0) == pytest.approx(0.25)
    assert bend(curved_slew, GRID, 1, 1, axis=1, other=GRID) == pytest.approx(0.0)
    assert bend(curved_load, GRID, 1, 1, axis=1, other=GRID) == pytest.approx(0.25)
    assert bend(curved_load, GRID, 1, 1, axis=0) == pytest.approx(0.0)

    with pytest.raises(TypeError):
        bend(curved_load, GRID, 1, 1, axis=1)


def test_centres():
    assert centres([0.01, 0.03, 0.07]) == pytest.approx([0.02, 0.05])
    assert centres([0.01]) == []


# fake task for the splitter, one A to Y rising edge at tt 25 C 1.8 V
HEADER = SimpleNamespace(slew_lower_threshold_pct_rise=20, slew_upper_threshold_pct_rise=80,
                         input_threshold_pct_rise=50, slew_derate_from_library=1.0)
CORNER = Condition("tt", 25.0, 1.8)
SPLIT_SLEWS, SPLIT_LOADS = [0.1, 0.2, 0.3, 0.4], [0.01, 0.02, 0.03]


def curved_in_slew(s, l):
    return 0.1 + 50 * (s - 0.25) ** 2 + 2 * l


def _split(delay, tmp_path, miss=None, share=0.5):
    edge = Edge(SimpleNamespace(related_pin="A", pin="Y", timing_type="combinational"), "rise", "rise")
    task = Task("sky130_fd_sc_hd__buf_1", "tt", (25.0,), (1.8,), "tt_025C_1v80", tmp_path, tmp_path, [edge])
    known = {}
    for slew in SPLIT_SLEWS + centres(SPLIT_SLEWS):
        for load in SPLIT_LOADS + centres(SPLIT_LOADS):
            cross = characterise.START + characterise._ramp(HEADER, slew) / 2
            t50 = cross + delay(slew, load) * 1e-9
            values = dict(RISE, t50=t50, t20=t50 - 5e-12, t80=t50 + 5e-12)
            if (slew, load) == miss:
                values["vend"] = 0.5
            known[(CORNER, 0, characterise._key(slew), characterise._key(load))] = values
    grids = {edge.pair: (SPLIT_SLEWS, SPLIT_LOADS)}
    return characterise._splits(task, grids, known, HEADER, BOUND, share).get(edge.pair)


def test_splits_pick_the_curved_axis(tmp_path):
    slew_cuts, load_cuts = _split(curved_in_slew, tmp_path)
    assert sorted(slew_cuts) == pytest.approx([0.15, 0.25, 0.35]) and load_cuts == set()

    slew_cuts, load_cuts = _split(lambda s, l: 0.1 + 2 * s + 5000 * l * l, tmp_path)
    assert slew_cuts == set() and sorted(load_cuts) == pytest.approx([0.015, 0.025])

    assert _split(lambda s, l: 0.1 + 2 * s + 3 * l, tmp_path) is None


def test_splits_survive_a_miss_elsewhere_on_the_grid(tmp_path):
    slew_cuts, _ = _split(curved_in_slew, tmp_path, miss=(0.4, 0.03))

    assert any(cut == pytest.approx(0.15) for cut in slew_cuts)


def bowl(ratio):
    """A delay curved in slew alone whose worst centre (0.25 ns, at 0.1 ns of delay) misses by ratio of the bound."""
    return lambda s, l: 0.1 + 2 * ratio * (s - 0.25) ** 2


@pytest.mark.parametrize("ratio, half, whole", [(0.45, False, False), (0.55, True, False), (0.9, True, False),
                                                (1.1, True, True)])
def test_after_the_first_sessions_only_a_centre_past_the_whole_bound_splits(tmp_path, ratio, half, whole):
    at_half = _split(bowl(ratio), tmp_path)
    at_whole = _split(bowl(ratio), tmp_path, share=1.0)

    assert (at_half is not None) == half
    assert (at_whole is not None) == whole
    if whole:
        assert at_whole == ({0.25}, set())


def kinked(centre):
    """A delay that steps up by 6 ps over 10 ps of slew around centre, inside the kit's interval of 0.1 to 0.5 ns."""
    return lambda s, l: 0.03 + 0.006 / (1 + 2.718281828 ** (-(s - centre) / 0.0015)) + 0.5 * l


def run_rounds(tmp_path, monkeypatch, delay):
    """run_task on a fake session whose delay follows delay(slew, load); the sessions it took and its misses."""
    edge = Edge(SimpleNamespace(related_pin="A", pin="Y", timing_type="combinational", timing_sense="positive_unate",
                                when="", sdf_cond="", side=()), "rise", "rise")
    task = Task("sky130_fd_sc_hd__buf_1", "tt", (25.0,), (1.8,), "tt_025C_1v80", tmp_path, tmp_path, [edge],
                {edge.pair: ([0.1, 0.5, 0.9], [0.01, 0.03])})

    def session(task, points, folder):
        values = {}
        for index, slew, load in points:
            cross = characterise.START + characterise._ramp(HEADER, slew) / 2
            t50 = cross + delay(slew, load) * 1e-9
            values[(CORNER, index, characterise._key(slew), characterise._key(load))] = \
                dict(RISE, t50=t50, t20=t50 - 5e-12, t80=t50 + 5e-12)
        return values, len(points), 0.0

    monkeypatch.setattr(characterise, "session", session)
    monkeypatch.setattr(characterise, "subckt_text", lambda cell: "netlist")
    monkeypatch.setattr(characterise, "inputs_hash", lambda task, netlist: "key")
    monkeypatch.setattr(characterise.kitlib, "read_header", lambda corner: HEADER)
    monkeypatch.setattr(characterise, "limits", lambda: BOUND)
    report = characterise.run_task(task)
    table = characterise.json.loads(characterise.result_path(tmp_path, CORNER, task.cell).read_text())
    return report["sessions"], table["misses"], table["states"][0]["edges"]["rise"]["slews"]


def test_a_kink_inside_one_interval_takes_the_sessions_after_the_first_three(tmp_path, monkeypatch):
    # the halvings close in on 0.3125 ns: 0.3, then 0.4, 0.35 and 0.325, the last two past the first three sessions
    sessions, misses, slews = run_rounds(tmp_path, monkeypatch, kinked(0.3125))

    assert sessions == 5
    assert misses == []
    assert slews == pytest.approx([0.1, 0.3, 0.325, 0.35, 0.4, 0.5, 0.9])


def test_a_kink_that_five_sessions_do_not_reach_is_a_miss(tmp_path, monkeypatch):
    sessions, misses, slews = run_rounds(tmp_path, monkeypatch, kinked(0.30625))

    assert sessions == 5
    assert [(miss["slew"], miss["why"].split(" by ")[0]) for miss in misses] == \
        [(pytest.approx(0.3125), "delay between points off")]
    assert slews == pytest.approx([0.1, 0.3, 0.325, 0.35, 0.4, 0.5, 0.9])


def test_a_table_within_half_the_bound_after_three_sessions_takes_no_more(tmp_path, monkeypatch):
    sessions, misses, _ = run_rounds(tmp_path, monkeypatch, lambda s, l: 0.1 + 0.4 * s + 0.5 * l)

    assert sessions == 1 and misses == []


# a disable is proved by its driver's current, carried in vstart and vend in amperes
FLOOR = characterise.CURRENT_FLOOR
DISABLE = dict(RISE, t50=60e-12, t20=50e-12, t80=50e-12, vstart=40e-6, vend=0.01e-6)


def judge_disable(**change):
    return judge(dict(DISABLE, **change), "rise", VDD, "three_state_disable")


def test_disable_with_a_falling_current_passes():
    assert judge_disable() is None
    assert judge(DISABLE, "fall", VDD, "three_state_disable") is None


@pytest.mark.parametrize("before, why", [(1.01 * FLOOR, None), (0.99 * FLOOR, "driver current below the floor")])
def test_disable_current_floor(before, why):
    outcome = judge_disable(vstart=before, vend=0.01 * before)

    assert (outcome or {}).get("why") == why
    if why:
        assert outcome["current_ua"] == pytest.approx(before * 1e6, rel=1e-3)


@pytest.mark.parametrize("end, why", [(0.0499, None), (0.0501, "driver current did not settle below 5%")])
def test_disable_current_must_end_below_a_twentieth(end, why):
    outcome = judge_disable(vstart=20e-6, vend=end * 20e-6)

    assert (outcome or {}).get("why") == why


def test_disable_current_that_never_settles_is_a_miss():
    # t80 holds the last fall through 5% only when it comes in the first half of the window
    assert judge_disable(t80=-1)["why"] == "driver current did not settle below 5%"
    assert judge_disable(t50=-1)["why"] == "driver current did not settle below 5%"


def test_disable_ignores_the_output_swing():
    # the output is held, so a swing rule would call every disable a miss
    assert judge(dict(DISABLE, t50=60e-12), "rise", VDD) is not None
    assert judge_disable() is None


def test_disable_transition_is_zero_and_delay_from_the_current():
    header = SimpleNamespace(input_threshold_pct_rise=50, slew_lower_threshold_pct_rise=20,
                             slew_upper_threshold_pct_rise=80, slew_derate_from_library=1.0)
    state = SimpleNamespace(timing_type="three_state_disable")
    edge = Edge(state, "rise", "rise")
    measured, miss = characterise.measure(DISABLE, edge, 0.06, Condition("tt", 25, VDD), header)

    ramp = 0.06e-9 / 0.6
    assert miss is None
    assert measured["transition"] == 0.0
    assert measured["delay"] == pytest.approx((60e-12 - characterise.START - ramp / 2) * 1e9)


@pytest.mark.parametrize("output_edge, level", [("rise", 0.1), ("fall", 0.9)])
def test_disable_holds_the_output_a_tenth_from_its_driven_rail(output_edge, level):
    state = SimpleNamespace(pin="Z", timing_type="three_state_disable")
    lines = characterise._holds(Edge(state, "rise", output_edge), ["Z"])

    assert lines == [f"alter @vhold_g_z[pwl] = [ 0 {characterise.STIFF:g} 1 {characterise.STIFF:g} ]",
                     f"alter @vhold_l_z[pwl] = [ 0 {level:g} 1 {level:g} ]"]
