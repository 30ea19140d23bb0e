"""Judging, reading and one real session of the confirmation deck."""

import json
import shutil
from pathlib import Path

import pytest

from tundra_arcs.checks import confirm
from tundra_arcs.checks.confirm import (DENSE, ConfirmError, Edge, Run, judge_crossing, judge_point, judge_sweep,
                                 judge_switching, pick, settle_point)

CASES = Path(__file__).parent / "cases" / "ztc"
TEMPERATURES = [float(t) for t in DENSE]
RISE = Edge("A", "Y", "combinational", "fall", "rise", (("B", 0),))


def peaked(top_c=90.0, top_ns=0.2):
    """A dense sweep with its largest delay at top_c and its smallest at -40 C."""
    return [top_ns - 1e-7 * (t - top_c) ** 2 for t in TEMPERATURES]


def row(worst_c=90.0, worst_ns=0.2, best_c=-40.0, best_ns=None, status="found", direction="direct"):
    best_ns = peaked()[0] if best_ns is None else best_ns
    return {"supply_v": 1.2, "status": status, "direction": direction,
            "worst": {"temperature_c": worst_c, "delay_ns": worst_ns},
            "best": {"temperature_c": best_c, "delay_ns": best_ns}}


def test_matching_sweep_passes():
    judged = judge_sweep(row(), TEMPERATURES, peaked())

    assert judged["status"] == "passed", judged["why"]
    assert judged["worst"]["dense_c"] == 90 and judged["best"]["dense_c"] == -40
    assert judged["end_order"] == {"reported": "direct", "dense": "direct"}


@pytest.mark.parametrize("searched_ns, passed", [(0.2021, False), (0.2019, True)])
def test_worst_delay_at_one_percent(searched_ns, passed):
    # 1% of about 0.202 ns is 2.02 ps, and the sweep peaks at 0.2 ns
    judged = judge_sweep(row(worst_ns=searched_ns), TEMPERATURES, peaked())

    assert (judged["status"] == "passed") is passed


@pytest.mark.parametrize("offset_ns, passed", [(0.0011, False), (0.0009, True)])
def test_best_delay_at_one_picosecond(offset_ns, passed):
    delays = [d - 0.15 for d in peaked()]
    judged = judge_sweep(row(worst_ns=0.05, best_ns=delays[0] + offset_ns), TEMPERATURES, delays)

    assert judged["best"]["allowed_ns"] == 0.001
    assert (judged["status"] == "passed") is passed


@pytest.mark.parametrize("searched_c, passed", [(84.9, False), (85.1, True), (95.1, False), (94.9, True)])
def test_worst_temperature_at_five_degrees(searched_c, passed):
    judged = judge_sweep(row(worst_c=searched_c), TEMPERATURES, peaked())

    assert (judged["status"] == "passed") is passed


@pytest.mark.parametrize("delays", [[0.1, 0.3, 0.2], [0.2, 0.3, 0.1], [0.3, 0.1, 0.2], [0.2, 0.1, 0.3]])
def test_pick_by_value_in_either_order(delays):
    temperatures = [-40, 50, 150]

    assert pick(temperatures, delays, True, 0)[1] == 0.3
    assert pick(temperatures, delays, False, 0)[1] == 0.1
    assert pick(temperatures, delays, True, 0)[0] == temperatures[delays.index(0.3)]
    assert pick(temperatures, [0.2, None, 0.2], True, 140) == (150, 0.2)


def test_end_order_both_signs():
    falling = peaked(top_c=-40.0)
    inverted = row(worst_c=-40.0, best_c=150.0, best_ns=min(falling), direction="inverted")
    rising = judge_sweep(row(worst_c=150.0, best_ns=min(falling), direction="inverted"), TEMPERATURES,
                         list(reversed(falling)))

    assert judge_sweep(inverted, TEMPERATURES, falling)["status"] == "passed"
    assert rising["end_order"] == {"reported": "inverted", "dense": "direct"}
    assert rising["status"] == "failed"


def test_flat_row_compares_delays_and_spread_only():
    delays = [0.2 + 1e-6 * t for t in TEMPERATURES]
    flat = row(worst_c=-40.0, worst_ns=0.2002, best_c=150.0, best_ns=0.19996, status="flat", direction="inverted")

    judged = judge_sweep(flat, TEMPERATURES, delays)
    assert judged["status"] == "passed" and judged["flat"], judged["why"]

    steep = [0.2 + 2e-5 * t for t in TEMPERATURES]
    judged = judge_sweep(dict(flat, worst={"temperature_c": 150.0, "delay_ns": 0.203},
                              best={"temperature_c": -40.0, "delay_ns": 0.1992}), TEMPERATURES, steep)
    assert judged["status"] == "failed"
    assert judged["why"] == ["flat row spreads 3.80 ps over the sweep, 2.03 ps allowed"]


def test_miss_fails_the_sweep():
    delays = peaked()
    delays[5] = None
    judged = judge_sweep(row(), TEMPERATURES, delays, ["no delay at -15 C: did not switch (swing 0.410 V rise)"])

    assert judged["status"] == "failed"
    assert "swing 0.410 V" in judged["why"][0]


@pytest.mark.parametrize("spreads, passed", [([0.004, 0.002, 0.003], True), ([0.004, 0.002, 0.002], False),
                                              ([0.002, 0.002, 0.003], False), ([0.004, None, 0.003], False)])
def test_crossing_must_be_strictly_smallest(spreads, passed):
    assert (judge_crossing(spreads)["status"] == "passed") is passed


def test_point_that_does_not_switch():
    values = dict(runs=4, win=1e-8, tin=1.2e-10, t50=-1, vstart=0.0, vend=0.41, c=None)

    assert judge_point(values, RISE, 1.2) == (None, "did not switch (swing 0.410 V rise)")
    assert judge_point(dict(values, vend=-1.2, vstart=0.0), RISE, 1.2)[1] == "switched the wrong way (swing 1.200 V fall)"
    assert judge_point(dict(values, t50=5e-10, vend=1.1), RISE, 1.2)[1].startswith("did not settle in 10 ns")
    assert judge_point(dict(values, t50=5e-10, vend=1.19), RISE, 1.2)[0] == pytest.approx(0.38)


def ending(vend, vstart=0.0, t50=3e-9, t20=2e-9, t80=5e-9):
    return dict(win=9.4e-8, tin=1.2e-10, t50=t50, t20=t20, t80=t80, vstart=vstart, vend=vend, c=None)


SETTLED = ending(0.92)
DROOPED = ending(0.925 * 0.97)
SLOW = ending(0.21, t50=-1, t80=-1)
WRONG_WAY = ending(0.0, vstart=0.9, t50=-1, t20=-1, t80=-1)


@pytest.mark.parametrize("values, miss", [(SETTLED, None), (DROOPED, "did not settle"), (SLOW, "did not switch"),
                                          (WRONG_WAY, "switched the wrong way")])
def test_settled_point(values, miss):
    end = settle_point(values, RISE, 0.925)

    assert end["miss"] == miss and end["settled"] is (miss is None)
    assert end["window_ns"] == 94.0 and end["end_v"] == round(values["vend"], 5)


def test_switching_needs_the_lowest_settled_and_the_highest_missed():
    settled, drooped, slow = (settle_point(v, RISE, 0.925) for v in (SETTLED, DROOPED, SLOW))

    assert judge_switching(settled, drooped, 0.925, 0.92) == {"status": "passed", "why": []}
    assert judge_switching(settled, slow, 0.925, 0.92)["status"] == "passed"
    backwards = judge_switching(drooped, settled, 0.925, 0.92)
    assert backwards["status"] == "failed" and len(backwards["why"]) == 2
    assert backwards["why"][0].startswith("did not settle at 0.925 V in 94 ns, ending at 0.897 V")
    assert judge_switching(settled, settled, 0.925, 0.92)["why"][0].startswith("settled at 0.92 V")


RESULTS = """T run=0 temp=-40
P run=0 temp=-40 runs=1 win=1e-09 tin=1.2e-10 t50=3.4e-10 vstart=0 vend=1.8
T run=0 temp=150
T run=0 temp=150
P run=0 temp=150 runs=2 win=4e-09 tin=1.2e-10 t50=2.9e-10 vstart=0 vend=1.8
E
"""
RUNS = [Run(("sweep", 0, 0), RISE, 0.12, 0.006, 1.8, (-40.0, 150.0), 0.2)]


def test_results_in_order():
    values, transients = confirm.read_results(RESULTS, RUNS, set())

    assert values[(0, 150.0)]["t50"] == 2.9e-10
    assert transients == [-40, 150, 150]


@pytest.mark.parametrize("old, new", [("t50=3.4e-10", "t50=3.4e-1x"), ("t50=3.4e-10", "t50="),
                                      ("P run=0 temp=-40 runs=1", "P run=0 temp=-20 runs=1"),
                                      ("runs=2", "runs=1"), ("E\n", ""), ("vend=1.8\nE", "vend=1.8 q=0\nE")])
def test_garbled_results_fail(old, new):
    with pytest.raises(ConfirmError):
        confirm.read_results(RESULTS.replace(old, new, 1), RUNS, set())


def test_missing_result_line_fails():
    lines = RESULTS.splitlines(keepends=True)
    with pytest.raises(ConfirmError, match="expected a P line"):
        confirm.read_results("".join(lines[:4] + lines[5:]), RUNS, set())


def test_transient_at_another_temperature_fails():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    confirm.check_temperatures([-40.0], log)

    with pytest.raises(ConfirmError, match="ran at 27 C"):
        confirm.check_temperatures([-40.0], log.replace("-40.000000", "27.000000"))
    with pytest.raises(ConfirmError, match="1 analyses logged, 2"):
        confirm.check_temperatures([-40.0, 150.0], log)


def test_window_results_in_order():
    run = Run(("switching", 0, 0), RISE, 0.12, 0.006, 0.925, (-40.0,), 94.3, 94.3)
    text = "T run=0 temp=-40\nS run=0 temp=-40 win=9.43e-08 tin=1.2e-10 t50=3e-9 t20=-1 t80=5e-9 vstart=0 vend=0.9\nE\n"

    values, transients = confirm.read_results(text, [run], set())
    assert values[(0, -40.0)]["t20"] == -1 and transients == [-40]
    with pytest.raises(ConfirmError, match="expected keys"):
        confirm.read_results(text.replace(" t20=-1", ""), [run], set())


def test_plan_skips_failed_rows_and_searches(tmp_path):
    data = confirm.read_search(CASES / "confirm_stops_xnor2_1.json")
    plan = confirm.plan_cell(data, "xnor2_1", tmp_path)

    assert [(s["name"], s["row"]["supply_v"]) for s in plan.sweeps] == [
        ("A->Y fall when !B at centre", 1.2), ("A->Y fall when !B at centre", 1.8), ("A->Y rise when !B at centre", 1.8)]
    assert plan.crossings[0]["supplies_v"] == [0.9995, 1.0995, 1.1995]
    assert [s["supply_v"] for s in plan.skipped] == [1.3, None]
    assert [s.name for s in plan.sessions] == ["xnor2_1.sweeps", "xnor2_1.crossings", "xnor2_1.switching"]
    assert [(r.supply_v, r.temperatures, r.window_ns) for r in plan.sessions[2].runs] == [
        (1.0, (-40.0,), 94.3439), (0.95, (-40.0,), 377.375)]


@pytest.mark.parametrize("key", ["highest_missed_v", "missed_at_c", "why", "window_ns", "lowest_switching_v",
                                 "lowest_window_ns"])
def test_stopping_search_without_a_switching_field_fails(tmp_path, capsys, key):
    data = json.loads((CASES / "confirm_stops_xnor2_1.json").read_text())
    del data["searches"][1]["switching"][key]
    folder = tmp_path / "ztc" / "ci" / "searches"
    folder.mkdir(parents=True)
    (folder / "xnor2_1.json").write_text(json.dumps(data))

    assert confirm.main(["ci", "--build", str(tmp_path)]) == 2
    assert f"searches[1].switching lacks {key}" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["confirm_garbled.json", "confirm_wrong_shape.json", None])
def test_bad_search_files_stop_the_run(tmp_path, capsys, case):
    folder = tmp_path / "ztc" / "ci" / "searches"
    folder.mkdir(parents=True)
    if case:
        shutil.copy(CASES / case, folder / "xnor2_1.json")

    assert confirm.main(["ci", "--build", str(tmp_path)]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert confirm.main(["other", "--build", str(tmp_path)]) == 2


def test_deck_agrees_with_the_bench(tmp_path):
    # characterise.session on the same point gave 0.218270, 0.196288 and 0.163909 ns, and this
    # deck 0.218257, 0.196280 and 0.163903 ns when the test was written
    reference = [0.218270, 0.196288, 0.163909]
    run = Run(("sweep", 0, 0), RISE, 0.122474, 0.00589873, 1.8, (-40.0, 25.0, 150.0), 0.2)
    session = confirm.Session("xnor2_1.sweeps", "sky130_fd_sc_hd__xnor2_1", "tt", "tt_025C_1v80", tmp_path, [run])

    result = confirm.run_session(session)

    assert result["transients"] == 3
    for point, expected in zip(result["points"][0], reference):
        assert point["why"] is None
        assert abs(point["delay_ns"] - expected) <= max(0.01 * expected, 0.001)


# disables, proved by the driver's current in vstart and vend (amperes)
DISABLE_RISE = Edge("TE_B", "Z", "three_state_disable", "rise", "rise", (("A", 0),))
DISABLE_FALL = Edge("TE_B", "Z", "three_state_disable", "rise", "fall", (("A", 1),))
LET_GO = dict(runs=1, win=1e-9, tin=1.2e-10, t50=1.5e-10, t20=1.4e-10, t80=1.4e-10, vstart=40e-6, vend=1e-8, c=None)


@pytest.mark.parametrize("before, why", [(1.01e-6, None), (0.99e-6, "driver current below the floor")])
def test_disable_current_floor(before, why):
    delay, miss = judge_point(dict(LET_GO, vstart=before, vend=0.01 * before), DISABLE_RISE, 1.2)

    assert (miss or "").startswith(why or "")
    assert (delay is None) is (why is not None)


@pytest.mark.parametrize("end, why", [(0.0499, None), (0.0501, "driver current did not settle below 5%")])
def test_disable_current_must_settle_below_a_twentieth(end, why):
    delay, miss = judge_point(dict(LET_GO, vend=end * 40e-6), DISABLE_FALL, 1.8)

    assert (miss or "").startswith(why or "")
    if why is None:
        assert delay == pytest.approx(0.03)
    assert judge_point(dict(LET_GO, t50=-1), DISABLE_FALL, 1.8)[1].startswith("driver current did not settle")


def test_disable_settles_by_its_current():
    settled = settle_point(LET_GO, DISABLE_RISE, 0.9)
    weak = settle_point(dict(LET_GO, vstart=0.08e-6, vend=0.001e-6), DISABLE_FALL, 0.9)

    assert settled["settled"] and settled["end_v"] is None
    assert weak["miss"] == "driver current below the floor" and weak["miss"] in confirm.MISSES
    judged = judge_switching(settled, weak, 0.95, 0.9)
    assert judged["status"] == "passed"
    assert judge_switching(weak, settled, 0.95, 0.9)["why"][0].startswith(
        "driver current below the floor at 0.95 V in 1 ns, driver 0.08 uA before the edge")


def test_disable_deck_agrees_with_the_bench(tmp_path):
    # characterise.session at tt_025C_1v80 gave 31.92 ps (0 to Z) and 25.69 ps (1 to Z) at the
    # first slew and load of the grid
    runs = [Run(("sweep", 0, 0), DISABLE_RISE, 0.01, 0.0032537, 1.8, (25.0,), 0.03),
            Run(("sweep", 1, 0), DISABLE_FALL, 0.01, 0.0032537, 1.8, (25.0,), 0.02)]
    session = confirm.Session("ebufn_2.sweeps", "sky130_fd_sc_hd__ebufn_2", "tt", "tt_025C_1v80", tmp_path, runs)

    result = confirm.run_session(session)

    for points, expected in zip(result["points"], (0.03192, 0.02569)):
        assert points[0]["why"] is None
        assert abs(points[0]["delay_ns"] - expected) <= max(0.01 * expected, 0.001), points


def test_disable_deck_steps_finely_at_a_slow_ramp(tmp_path):
    # At 1.5 ns and 128 fF, 1.95 V and 150 C, disable_check.simulate (a true voltage source and
    # 1 ps steps) gave 54.94 ps and the bench 54.65 ps.
    runs = [Run(("sweep", 0, 0), DISABLE_RISE, 1.5, 0.128191, 1.95, (150.0,), 0.053)]
    session = confirm.Session("ebufn_2.sweeps", "sky130_fd_sc_hd__ebufn_2", "tt", "tt_025C_1v80", tmp_path, runs)

    point = confirm.run_session(session)["points"][0][0]

    assert point["why"] is None
    assert abs(point["delay_ns"] - 0.05494) <= 0.001, point
    assert f"    let tmax = win/{confirm.DISABLE_POINTS}" in (tmp_path / "sweep.sp").read_text().splitlines()
