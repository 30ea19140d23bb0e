"""Whole grid builds with a stand-in for ngspice whose delays come from a formula."""

import dataclasses
import json
import shutil
from bisect import bisect_right

import pytest

from tundra_arcs import characterise, flow, grid, kitlib, ngspice
from tundra_arcs.conditions import Condition
from tundra_arcs.grid import GridError
from tundra_arcs.liberty import LibertyError

CELL = "sky130_fd_sc_hd__inv_1"
HEADER = kitlib.read_header("tt_025C_1v80")
LIMITS = grid.ROOT / "signoff" / "tundra.limits.toml"


# stand-in simulator

def load_shape(slew, load):
    return 0.1 + 0.2 * slew + 4 * load


def transition_of(slew, load):
    return 0.05 + 0.1 * slew + 2 * load


def fake_session(shape):
    """A session whose delay is shape(T, V) times a plane in slew and load.

    The plane keeps every delay and transition exact under the slew and load
    interpolation, so run_task adds no table point and the only misses are in
    temperature and supply. Every delay stays over 40 ps, where 5% beats the
    2 ps floor, so a midpoint's ratio is its miss in shape over 5% of shape.
    """
    def session(task, points, folder):
        values = {}
        for condition in task.conditions:
            for index, slew, load in points:
                edge = task.edges[index]
                delay = shape(condition.temperature, condition.voltage) * load_shape(slew, load)
                crossing = characterise.START + characterise._ramp(HEADER, slew) * HEADER.input_threshold_pct_rise / 100
                t50 = crossing + delay * 1e-9
                swing = (0.0, condition.voltage) if edge.output_edge == "rise" else (condition.voltage, 0.0)
                values[(condition, index, characterise._key(slew), characterise._key(load))] = {
                    "tries": 0.0, "win": t50 + 1e-9, "t50": t50, "t20": t50,
                    "t80": t50 + transition_of(slew, load) * HEADER.slew_derate_from_library * 1e-9,
                    "vstart": swing[0], "vend": swing[1], "q": 2e-15,
                }
        return values, len(points) * len(task.conditions), 0.0
    return session


def broken_line(knots):
    """Straight between (x, y) knots, so a halving that lands on a knot leaves no miss."""
    xs = [x for x, _ in knots]
    ys = [y for _, y in knots]

    def at(x):
        i = max(0, min(len(xs) - 2, bisect_right(xs, x) - 1))
        u = (x - xs[i]) / (xs[i + 1] - xs[i])
        return ys[i] + u * (ys[i + 1] - ys[i])
    return at


def linear(T, V):
    return 2.0 + 0.01 * T - 0.5 * V - 0.002 * T * V


def bent_in_temperature(T, V):
    return 1 + 0.0005 * (T + 30) ** 2


def bent_in_supply(T, V):
    return 1 + 20 * (V - 1.25) ** 2


# build setup

@pytest.fixture
def build(tmp_path, monkeypatch):
    """tmp_path as both the root and the build folder, with every pool run in this process."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff")
    # run_task and inputs_hash read the limits from the working folder
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(grid, "ROOT", tmp_path)
    monkeypatch.setattr(grid, "_pool", lambda tasks, function, jobs: [function(task) for task in tasks])

    def never(*arguments, **options):
        raise AssertionError("ngspice must not run in these tests")
    monkeypatch.setattr(ngspice, "run", never)
    return tmp_path


def small_set(root, temperatures=(-40.0, -20.0), supplies=(1.2, 1.3), limit=5, corner=(-33.0, 1.23),
              whole=True):
    """One inverter over a small grid, with one off-grid corner in its own file."""
    grid_set = dataclasses.replace(grid.SETS["ci"], name="small", temperatures=temperatures, supplies=supplies,
                                   cells=(CELL,), added_limit=limit, whole=whole)
    condition = Condition("tt", *corner)
    path = root / "corners-small.toml"
    path.write_text(f'[[corner]]\nname = "{condition.name}"\nprocess = "tt"\nvdd = {corner[1]}\n'
                    f'temp = {corner[0]}\nlib = ["{grid.library_path(grid_set, condition)}"]\n')
    # off_grid took grid.ROOT as its default when it was defined, so the patched ROOT never
    # reaches it; an absolute corner path does
    return dataclasses.replace(grid_set, corners=str(path))


def run(monkeypatch, root, shape, **options):
    monkeypatch.setattr(characterise, "session", fake_session(shape))
    grid_set = small_set(root, **options)
    return grid_set, grid.build_grid(grid_set, root)


def ratios(state, kind=None):
    return {row["condition"]: row["ratio"] for row in state["midpoints"] if kind in (None, row["kind"])}


def result_table(root, temperature, voltage):
    path = characterise.result_path(root / "grid" / "small" / "results", Condition("tt", temperature, voltage), CELL)
    return json.loads(path.read_text())


# no split

@pytest.mark.parametrize("whole", [True, False])
def test_linear_delay_needs_no_split(build, monkeypatch, whole):
    grid_set, state = run(monkeypatch, build, linear, whole=whole)

    assert state["temperatures"] == [-40.0, -20.0]
    assert state["supplies"] == [1.2, 1.3]
    assert state["conditions"] == ["tt_n40C_1v20", "tt_n40C_1v30", "tt_n20C_1v20", "tt_n20C_1v30"]
    assert state["added"] == []
    assert state["off_grid"] == ["tt_n33C_1v23"]
    assert len(state["rounds"]) == 1
    assert sorted(ratios(state)) == ["tt_n20C_1v25", "tt_n30C_1v20", "tt_n30C_1v25", "tt_n30C_1v30", "tt_n40C_1v25"]
    assert all(ratio < 1e-9 for ratio in ratios(state).values())
    assert json.loads((build / "grid" / "small" / "grid.json").read_text()) == state

    # first point of the fall table: (2 - 0.4 - 0.6 + 0.096) * (0.1 + 0.002 + 0.002) = 1.096 * 0.104 ns
    table = result_table(build, -40.0, 1.2)
    fall = table["states"][0]["edges"]["fall"]
    assert table["misses"] == []
    assert fall["slews"][0] == 0.01 and fall["loads"][0] == 0.0005
    assert fall["delay"][0][0] == pytest.approx(0.113984, rel=1e-12)
    assert fall["transition"][0][0] == pytest.approx(0.052, rel=1e-12)


def test_second_build_reuses_tables_and_checks(build, monkeypatch):
    grid_set, first = run(monkeypatch, build, bent_in_temperature)

    def never(*arguments):
        raise AssertionError("a second build must not simulate")
    monkeypatch.setattr(characterise, "session", never)
    second = grid.build_grid(grid_set, build)

    assert second["temperatures"] == first["temperatures"]
    assert second["added"] == first["added"]
    assert second["sessions"] == 0 and second["transients"] == 0
    assert len(second["tasks"]) == 2 and all(task["skipped"] for task in second["tasks"])
    assert ratios(second) == ratios(first)


# splits

@pytest.mark.parametrize("whole", [True, False])
def test_temperature_curvature_adds_the_middle_temperature(build, monkeypatch, whole):
    characterised = []

    def recorded(task):
        characterised.append([c.name for c in task.conditions])
        return characterise.run_task(task)
    monkeypatch.setattr(flow, "_run", recorded)
    grid_set, state = run(monkeypatch, build, bent_in_temperature, whole=whole)

    # whole runs one task a round and otherwise one a temperature, and no condition runs twice
    assert len(characterised) == (2 if whole else 3)
    assert characterised[-1] == ["tt_n30C_1v20", "tt_n30C_1v30"]
    assert sorted(sum(characterised, [])) == sorted(state["conditions"])
    assert state["temperatures"] == [-40.0, -30.0, -20.0]
    assert state["supplies"] == [1.2, 1.3]
    assert state["added"] == ["tt_n30C_1v20", "tt_n30C_1v30"]

    # at -30 C both neighbours hold 1.05 of the plane and the direct run 1.00, so the
    # miss is 0.05 against 5% of 1.00, one whole bound
    first, second = state["rounds"]
    assert first["worst_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert first["added_temperatures"] == [-30.0] and first["added_supplies"] == []
    # at -35 C the table gives (1.05 + 1) / 2 = 1.025 and the run 1.0125, so 0.0125 / 0.050625
    assert second["worst_ratio"] == pytest.approx(20 / 81, rel=1e-9)
    assert second["added_temperatures"] == [] and second["added_supplies"] == []

    assert ratios(state, "temperature") == pytest.approx({"tt_n35C_1v20": 20 / 81, "tt_n35C_1v30": 20 / 81,
                                                          "tt_n25C_1v20": 20 / 81, "tt_n25C_1v30": 20 / 81})
    assert ratios(state, "centre") == pytest.approx({"tt_n35C_1v25": 20 / 81, "tt_n25C_1v25": 20 / 81})
    assert all(ratio < 1e-9 for ratio in ratios(state, "supply").values())
    assert result_table(build, -30.0, 1.3)["states"][0]["edges"]["rise"]["delay"][0][0] == \
        pytest.approx(0.104, rel=1e-12)


@pytest.mark.parametrize("whole", [True, False])
def test_supply_curvature_adds_the_middle_supply(build, monkeypatch, whole):
    grid_set, state = run(monkeypatch, build, bent_in_supply, whole=whole)

    assert state["temperatures"] == [-40.0, -20.0]
    assert state["supplies"] == [1.2, 1.25, 1.3]
    assert state["added"] == ["tt_n40C_1v25", "tt_n20C_1v25"]
    first, second = state["rounds"]
    assert first["worst_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert first["added_temperatures"] == [] and first["added_supplies"] == [1.25]
    assert second["worst_ratio"] == pytest.approx(20 / 81, rel=1e-9)
    assert ratios(state, "supply") == pytest.approx({"tt_n40C_1v225": 20 / 81, "tt_n20C_1v225": 20 / 81,
                                                     "tt_n40C_1v275": 20 / 81, "tt_n20C_1v275": 20 / 81})
    assert all(ratio < 1e-9 for ratio in ratios(state, "temperature").values())


def test_curvature_in_both_axes_takes_the_whole_limit(build, monkeypatch):
    grid_set, state = run(monkeypatch, build, lambda T, V: bent_in_temperature(T, V) * bent_in_supply(T, V))

    # the centre reads 1.05 * 1.05 against 1.00, so 2.05 of the bound. The temperature split goes
    # first at two conditions, and the supply split then costs three, which meets the limit of five.
    first, second = state["rounds"]
    assert first["worst_ratio"] == pytest.approx(2.05, rel=1e-9)
    assert first["added_temperatures"] == [-30.0] and first["added_supplies"] == [1.25]
    assert state["temperatures"] == [-40.0, -30.0, -20.0]
    assert state["supplies"] == [1.2, 1.25, 1.3]
    assert state["added"] == ["tt_n40C_1v25", "tt_n30C_1v20", "tt_n30C_1v25", "tt_n30C_1v30", "tt_n20C_1v25"]
    assert len(state["midpoints"]) == 2 * 3 + 2 * 3 + 4
    assert second["worst_ratio"] < grid.SPLIT_AT


@pytest.mark.parametrize("shape, kind, condition", [
    (bent_in_temperature, "temperature", "tt_n30C_1v20"),
    (bent_in_supply, "supply", "tt_n40C_1v25"),
])
def test_split_over_the_limit_stays_a_grid_miss(build, monkeypatch, shape, kind, condition):
    # either split costs two conditions on the 2 by 2 grid
    grid_set, state = run(monkeypatch, build, shape, limit=1)

    assert state["temperatures"] == [-40.0, -20.0]
    assert state["supplies"] == [1.2, 1.3]
    assert state["added"] == []
    assert len(state["rounds"]) == 1
    assert ratios(state, kind)[condition] == pytest.approx(1.0, rel=1e-9)
    assert ratios(state)["tt_n30C_1v25"] > grid.SPLIT_AT
    assert state["added_limit"] == 1


@pytest.mark.parametrize("cold, warm, split, left", [
    (1.08, 1.12, -10.0, "tt_n30C_1v20"),
    (1.12, 1.08, -30.0, "tt_n10C_1v20"),
])
def test_worse_interval_takes_the_only_split(build, monkeypatch, cold, warm, split, left):
    # at -30 C the table gives (1.08 + 1) / 2 against 1.00, a miss of 0.04 or 0.8 of the bound,
    # and 1.12 gives 1.2 at -10 C. A limit of three allows one temperature split, which costs two.
    line = broken_line([(-40.0, cold), (-30.0, 1.0), (-20.0, 1.0), (-10.0, 1.0), (0.0, warm)])
    grid_set, state = run(monkeypatch, build, lambda T, V: line(T), temperatures=(-40.0, -20.0, 0.0), limit=3)

    assert state["temperatures"] == sorted([-40.0, -20.0, 0.0, split])
    assert state["supplies"] == [1.2, 1.3]
    assert state["added"] == [Condition("tt", split, v).name for v in (1.2, 1.3)]
    first, second = state["rounds"]
    assert first["worst_ratio"] == pytest.approx(1.2, rel=1e-9)
    assert first["added_temperatures"] == [split]
    assert second["worst_ratio"] == pytest.approx(0.8, rel=1e-9)
    assert second["added_temperatures"] == [] and second["added_supplies"] == []
    assert ratios(state)[left] == pytest.approx(0.8, rel=1e-9)


# refusals

@pytest.mark.parametrize("shape, corner, name", [
    (bent_in_temperature, (-30.0, 1.23), "tt_n30C_1v23"),
    (bent_in_supply, (-33.0, 1.25), "tt_n33C_1v25"),
])
def test_refinement_onto_an_off_grid_corner(build, monkeypatch, shape, corner, name):
    # the corner lies on no base grid value, so off_grid takes it, and the first split lands on it
    with pytest.raises(GridError, match=f"refinement put a grid value on the off-grid condition {name}"):
        run(monkeypatch, build, shape, corner=corner)

    assert not (build / "grid" / "small" / "grid.json").exists()


def truncate(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


def without_states(path):
    path.write_text(json.dumps(dict(json.loads(path.read_text()), states=[])))


@pytest.mark.parametrize("spoil, error, message", [
    (lambda path: path.unlink(), LibertyError, "missing result table"),
    (truncate, LibertyError, "tt_n20C_1v30"),
    # the 2 by 2 surface reads every corner table, even at weight zero, so no midpoint is left
    (without_states, GridError, "no midpoint of 2 temperatures by 2 supplies could be checked"),
], ids=["missing", "truncated", "without states"])
def test_spoilt_result_table_fails_the_build(build, monkeypatch, spoil, error, message):
    grid_set = small_set(build)
    monkeypatch.setattr(characterise, "session", fake_session(linear))

    def run_and_spoil(task):
        report = characterise.run_task(task)
        spoil(characterise.result_path(task.results, Condition("tt", -20.0, 1.3), task.cell))
        return report
    monkeypatch.setattr(flow, "_run", run_and_spoil)

    with pytest.raises(error, match=message):
        grid.build_grid(grid_set, build)

    assert not (build / "grid" / "small" / "grid.json").exists()


def test_lost_direct_run_fails_the_build(build, monkeypatch):
    grid_set = small_set(build)
    monkeypatch.setattr(characterise, "session", fake_session(linear))
    real = grid.run_checks

    def check_and_lose(task):
        report = real(task)
        grid._check_path(grid_set, build, Condition("tt", -30.0, 1.25), task.cell).unlink()
        return report
    monkeypatch.setattr(grid, "run_checks", check_and_lose)

    with pytest.raises(GridError, match="no direct run of inv_1 at tt_n30C_1v25"):
        grid.build_grid(grid_set, build)


# checks of a finished band

def test_band_checks_report_without_splitting(build, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "session", fake_session(bent_in_temperature))
    grid_set = small_set(build, temperatures=(-40.0, -20.0, 0.0))
    monkeypatch.setattr(grid, "SETS", {"small": grid_set})
    band = [Condition("tt", t, v) for t in (-40.0, -20.0) for v in grid_set.supplies]
    grid._pool(grid.grid_tasks(grid_set, band, build), flow._run, 1)

    assert grid.check_part(grid_set, [-40.0, -20.0], build, 1) == 0

    partial = json.loads((build / "grid" / "small" / "partial_midpoints.json").read_text())
    found = {row["condition"]: row["ratio"] for row in partial["midpoints"]}
    # shape 1.0 at -30 C against 1.05 from -40 and -20 C is off by 5% of 1.0, a whole bound
    assert found["tt_n30C_1v20"] == pytest.approx(1.0)
    assert found["tt_n40C_1v25"] == pytest.approx(0.0, abs=1e-9)
    assert not (build / "grid" / "small" / "grid.json").exists()
    assert "tt_n30C_1v20 inv_1: 1.000 of the bound" in capsys.readouterr().out

    with pytest.raises(GridError, match="two or more"):
        grid.check_part(grid_set, [-40.0, -10.0], build, 1)
    with pytest.raises(LibertyError, match="missing result table"):
        grid.check_part(grid_set, [-20.0, 0.0], build, 1)
