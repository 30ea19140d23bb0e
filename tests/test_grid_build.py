"""Whole grid builds with a stand-in for ngspice whose delays come from a formula."""

import dataclasses
import json
import re
import shutil
from bisect import bisect_right
from concurrent.futures import Future

import numpy
import pytest

from tundra_arcs import characterise, flow, kitlib, ngspice
from tundra_arcs.analysis import grid, pointkey
from tundra_arcs.characterise import CharacteriseError
from tundra_arcs.conditions import Condition
from tundra_arcs.analysis.grid import GridError
from tundra_arcs.liberty import LibertyError

CELL = "sky130_fd_sc_hd__inv_1"
HEADER = kitlib.read_header("tt_025C_1v80")
LIMITS = grid.ROOT / "signoff" / "tundra.limits.toml"
KIT_LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]
INDEX_POINTS = 2 * (7 * 7 + 6 * 6)


# stand-in simulator

def load_shape(slew, load):
    return 0.1 + 0.2 * slew + 4 * load


def transition_of(slew, load):
    return 0.05 + 0.1 * slew + 2 * load


def raw_values(condition, edge, slew, delay):
    crossing = characterise.START + characterise._ramp(HEADER, slew) * HEADER.input_threshold_pct_rise / 100
    t50 = crossing + delay * 1e-9
    swing = (0.0, condition.voltage) if edge.output_edge == "rise" else (condition.voltage, 0.0)
    return {"tries": 0.0, "win": t50 + 1e-9, "t50": t50, "t20": t50, "t80": t50, "vstart": swing[0],
            "vend": swing[1], "q": 2e-15}


def fake_session(shape, bend=None, calls=None):
    """A session whose delay is shape(T, V) times a plane in slew and load, plus bend(T, edge index, load).

    The plane keeps every delay and transition exact under the slew and load
    interpolation, so without a bend no index point is added and the only misses are in
    temperature and supply. Every delay stays over 40 ps, where 5% beats the
    2 ps floor, so a midpoint's ratio is its miss in shape over 5% of shape.
    """
    def session(task, points, folder):
        if calls is not None:
            calls.append({"task": task.name, "conditions": [c.name for c in task.conditions],
                          "points": list(points)})
        values = {}
        for condition in task.conditions:
            for index, slew, load in points:
                delay = shape(condition.temperature, condition.voltage) * load_shape(slew, load)
                if bend is not None:
                    delay += bend(condition.temperature, index, load)
                raw = raw_values(condition, task.edges[index], slew, delay)
                raw["t80"] = raw["t50"] + transition_of(slew, load) * HEADER.slew_derate_from_library * 1e-9
                values[(condition, index, characterise._key(slew), characterise._key(load))] = raw
        return values, len(points) * len(task.conditions), 0.0
    return session


def broken_line(knots):
    """Straight between (x, y) knots."""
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

class InProcess:
    """A pool that runs each job as it is submitted, so that monkeypatched sessions are seen."""

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def submit(self, function, *arguments):
        future = Future()
        try:
            future.set_result(function(*arguments))
        except Exception as error:
            future.set_exception(error)
        return future


@pytest.fixture
def build(tmp_path, monkeypatch):
    """tmp_path as both the root and the build folder, with every pool run in this process."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff")
    # inputs_hash reads the limits from the working folder
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(grid, "ROOT", tmp_path)
    monkeypatch.setattr(grid, "_pool", lambda tasks, function, jobs: [function(task) for task in tasks])
    monkeypatch.setattr(grid, "_executor", lambda jobs, count: InProcess())

    def never(*arguments, **options):
        raise AssertionError("ngspice must not run in these tests")
    monkeypatch.setattr(ngspice, "run", never)
    # the tests swap the session for fakes, whose code would otherwise void the stores
    monkeypatch.setattr(pointkey, "reader_key", lambda: "fake reader")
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
    path = flow.table_path(root / "grid" / "small", Condition("tt", temperature, voltage), CELL)
    return json.loads(path.read_text())


def tables_of(root):
    """The grid's result tables by condition and cell, all under the one cell's key."""
    results = root / "grid" / "small" / "results"
    assert [folder.name for folder in results.iterdir()] == [flow.cell_key(CELL)]
    results = results / flow.cell_key(CELL)
    return {path.relative_to(results).as_posix(): json.loads(path.read_text())
            for path in sorted(results.rglob("*.json"))}


def index_sessions(calls):
    return [call for call in calls if ".check_" not in call["task"]]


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


def test_second_build_runs_nothing_and_writes_the_same_tables(build, monkeypatch):
    grid_set, first = run(monkeypatch, build, bent_in_temperature)
    tables = tables_of(build)
    assert len(tables) == 6

    def never(*arguments):
        raise AssertionError("a second build must not simulate")
    monkeypatch.setattr(characterise, "session", never)
    # the tables come back from the point stores alone
    shutil.rmtree(build / "grid" / "small" / "results")
    second = grid.build_grid(grid_set, build)

    assert second["temperatures"] == first["temperatures"]
    assert second["added"] == first["added"]
    assert second["sessions"] == 0 and second["transients"] == 0
    assert second["tasks"] == []
    assert second["index"] == first["index"]
    assert ratios(second) == ratios(first)
    assert tables_of(build) == tables


# splits

@pytest.mark.parametrize("whole", [True, False])
def test_temperature_curvature_adds_the_middle_temperature(build, monkeypatch, whole):
    jobs = []
    real = grid.run_points

    def recorded(job):
        jobs.append([c.name for c in job.task.conditions])
        return real(job)
    monkeypatch.setattr(grid, "run_points", recorded)
    grid_set, state = run(monkeypatch, build, bent_in_temperature, whole=whole)

    # whole runs one job a round and otherwise one a temperature, and no condition runs twice
    assert len(jobs) == (2 if whole else 3)
    assert jobs[-1] == ["tt_n30C_1v20", "tt_n30C_1v30"]
    assert sorted(sum(jobs, [])) == sorted(state["conditions"])
    assert state["temperatures"] == [-40.0, -30.0, -20.0]
    assert state["supplies"] == [1.2, 1.3]
    assert state["added"] == ["tt_n30C_1v20", "tt_n30C_1v30"]

    # at -30 C the line between -40 and -20 C holds 1.05 of the plane and the direct run 1.00,
    # so the miss is 0.05 against 5% of 1.00, one whole bound
    first, second = state["rounds"]
    assert first["worst_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert first["added_temperatures"] == [-30.0] and first["added_supplies"] == []
    # three temperatures give the parabola through them, which is the shape itself
    assert second["worst_ratio"] == pytest.approx(0.0, abs=1e-9)
    assert second["added_temperatures"] == [] and second["added_supplies"] == []

    assert sorted(ratios(state, "temperature")) == ["tt_n25C_1v20", "tt_n25C_1v30", "tt_n35C_1v20", "tt_n35C_1v30"]
    assert sorted(ratios(state, "centre")) == ["tt_n25C_1v25", "tt_n35C_1v25"]
    assert all(ratio < 1e-9 for ratio in ratios(state).values())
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
    assert second["worst_ratio"] == pytest.approx(0.0, abs=1e-9)
    assert sorted(ratios(state, "supply")) == ["tt_n20C_1v225", "tt_n20C_1v275", "tt_n40C_1v225", "tt_n40C_1v275"]
    assert all(ratio < 1e-9 for ratio in ratios(state).values())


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


def spline_ratio(knots, line, T):
    """A midpoint's ratio from the polynomial through the grid temperatures, which is what a
    not-a-knot spline is on four values or fewer."""
    xs, ys = zip(*knots)
    guess = numpy.polyval(numpy.polyfit(xs, ys, len(xs) - 1), T)
    return abs(guess - line(T)) / (0.05 * line(T))


@pytest.mark.parametrize("cold, warm, split, left", [
    (1.16, 1.24, -10.0, "tt_n30C_1v20"),
    (1.24, 1.16, -30.0, "tt_n10C_1v20"),
])
def test_worse_interval_takes_the_only_split(build, monkeypatch, cold, warm, split, left):
    # The parabola through -40, -20 and 0 C weighs the ends 3/8 and -1/8 at -30 C, so
    # 1.16 and 1.24 read 1 + 0.06 - 0.03 = 1.03 there against 1.00, 0.6 of the bound, and
    # 1.07 at -10 C, 1.4. A limit of three allows one temperature split, which costs two.
    line = broken_line([(-40.0, cold), (-30.0, 1.0), (-20.0, 1.0), (-10.0, 1.0), (0.0, warm)])
    grid_set, state = run(monkeypatch, build, lambda T, V: line(T), temperatures=(-40.0, -20.0, 0.0), limit=3)

    assert state["temperatures"] == sorted([-40.0, -20.0, 0.0, split])
    assert state["supplies"] == [1.2, 1.3]
    assert state["added"] == [Condition("tt", split, v).name for v in (1.2, 1.3)]
    first, second = state["rounds"]
    assert first["worst_ratio"] == pytest.approx(1.4, rel=1e-9)
    assert first["added_temperatures"] == [split]
    assert ratios(state)[left] == pytest.approx(spline_ratio([(T, line(T)) for T in state["temperatures"]],
                                                             line, grid.parse(left).temperature), rel=1e-9)
    worst = max(spline_ratio([(T, line(T)) for T in state["temperatures"]], line, (a + b) / 2)
                for a, b in zip(state["temperatures"], state["temperatures"][1:]))
    assert second["worst_ratio"] == pytest.approx(worst, rel=1e-9)
    assert second["added_temperatures"] == [] and second["added_supplies"] == []


# one index a cell and edge

def load_bend_at(bent, flat):
    """10 ns/pF^2 of load curvature on the fall edge at one temperature, falling linearly to
    nothing at the other."""
    def bend(T, index, load):
        return 10 * load ** 2 * (T - flat) / (bent - flat) if index == 0 else 0.0
    return bend


@pytest.mark.parametrize("bent, flat", [(-40.0, -20.0), (-20.0, -40.0)], ids=["cold", "warm"])
def test_split_at_one_condition_runs_at_every_condition(build, monkeypatch, bent, flat):
    calls = []
    monkeypatch.setattr(characterise, "session", fake_session(linear, load_bend_at(bent, flat), calls))
    grid_set = small_set(build)
    state = grid.build_grid(grid_set, build)

    # Where it bends, the last load interval misses 10 * 0.1134^2 / 4 = 32 ps at its centre,
    # about 0.7 of the bound on a delay of 0.8 to 0.9 ns. The line in temperature leaves
    # every midpoint exact.
    added = 0.12458615
    assert state["added"] == [] and len(state["rounds"]) == 1
    assert state["index"]["inv_1"]["A->Y fall"]["loads"] == sorted(KIT_LOADS + [added])
    assert state["index"]["inv_1"]["A->Y rise"]["loads"] == KIT_LOADS

    # the second session runs the new grid points and centres of the fall edge only
    first, second = index_sessions(calls)
    assert len(first["points"]) == INDEX_POINTS
    assert second["conditions"] == state["conditions"]
    assert {index for index, _, _ in second["points"]} == {0}
    assert len(second["points"]) == 7 + 6 * 2

    for T in (-40.0, -20.0):
        for V in (1.2, 1.3):
            table = result_table(build, T, V)
            edges = table["states"][0]["edges"]
            assert edges["fall"]["loads"] == sorted(KIT_LOADS + [added])
            assert edges["rise"]["loads"] == KIT_LOADS
            assert edges["fall"]["slews"] == edges["rise"]["slews"]
            assert table["added_points"] == {"A->Y fall": {"slews": [], "loads": [added]},
                                             "A->Y rise": {"slews": [], "loads": []}}
            assert table["index_rounds"] == 2
            column = edges["fall"]["loads"].index(added)
            assert all(row[column] is not None for row in edges["fall"]["delay"])
            assert all(row[column] is not None for row in edges["fall"]["transition"])
            assert table["misses"] == []

    # at the first slew 0.01 ns and 1.2 V: 1.248 (-20 C) or 1.096 (-40 C) times
    # 0.1 + 0.002 + 4 * 0.12458615 ns, plus 10 * 0.12458615^2 ns where it bends
    plane = {-20.0: 0.7492300608, -40.0: 0.6579776816}
    column = sorted(KIT_LOADS + [added]).index(added)
    for T in (-40.0, -20.0):
        delay = result_table(build, T, 1.2)["states"][0]["edges"]["fall"]["delay"][0][column]
        assert delay == pytest.approx(plane[T] + (0.1552170877 if T == bent else 0.0), rel=1e-9)


def test_stopped_run_resumes_with_what_the_stores_lack(build, monkeypatch):
    grid_set = small_set(build, whole=False)
    calls = []
    session = fake_session(bent_in_temperature, calls=calls)

    def stops(task, points, folder):
        if calls:
            raise CharacteriseError("ngspice stopped")
        return session(task, points, folder)
    monkeypatch.setattr(characterise, "session", stops)
    with pytest.raises(CharacteriseError, match="ngspice stopped"):
        grid.build_grid(grid_set, build / "stopped")
    assert [call["conditions"] for call in calls] == [["tt_n40C_1v20", "tt_n40C_1v30"]]

    calls.clear()
    monkeypatch.setattr(characterise, "session", session)
    resumed = grid.build_grid(grid_set, build / "stopped")

    # -20 C and the added -30 C run the whole index, and -40 C runs nothing
    assert [(call["conditions"], len(call["points"])) for call in index_sessions(calls)] == [
        (["tt_n20C_1v20", "tt_n20C_1v30"], INDEX_POINTS),
        (["tt_n30C_1v20", "tt_n30C_1v30"], INDEX_POINTS),
    ]

    unbroken = grid.build_grid(grid_set, build / "unbroken")
    assert resumed["added"] == unbroken["added"] == ["tt_n30C_1v20", "tt_n30C_1v30"]
    assert tables_of(build / "stopped") == tables_of(build / "unbroken")
    assert len(tables_of(build / "unbroken")) == 6


def store_of(grid_set, root, temperature, voltage):
    return grid.store_path(grid_set, root, Condition("tt", temperature, voltage), CELL)


def rewritten(change):
    def spoil(path):
        data = json.loads(path.read_text())
        change(data)
        path.write_text(json.dumps(data))
    return spoil


@pytest.mark.parametrize("spoil", [
    lambda path: path.write_text(path.read_text()[:len(path.read_text()) // 2]),
    lambda path: path.write_text("[]"),
    rewritten(lambda data: data.update(points="none")),
    rewritten(lambda data: data.update(points=[point[:3] for point in data["points"]])),
    rewritten(lambda data: data["points"][0].__setitem__(2, "large")),
    rewritten(lambda data: data["points"][0].__setitem__(3, [1.0, 2.0])),
    rewritten(lambda data: data["points"][0][3].update(t50="late")),
    rewritten(lambda data: data.update(capacitance=[])),
    rewritten(lambda data: data.update(transients="many")),
    rewritten(lambda data: data.pop("sessions")),
], ids=["truncated", "not an object", "points a string", "point without values", "load a word",
        "values a list", "time a word", "capacitance a list", "transients a word", "without sessions"])
def test_garbled_store_fails_the_build(build, monkeypatch, spoil):
    grid_set, _ = run(monkeypatch, build, linear)
    path = store_of(grid_set, build, -20.0, 1.3)
    spoil(path)

    with pytest.raises(GridError, match=re.escape(str(path))):
        grid.build_grid(grid_set, build)


def test_store_of_another_key_is_run_again(build, monkeypatch):
    grid_set, _ = run(monkeypatch, build, linear, whole=False)
    before = tables_of(build)
    path = store_of(grid_set, build, -20.0, 1.3)
    data = json.loads(path.read_text())
    key = data["key"]
    path.write_text(json.dumps(dict(data, key="0" * 64)))

    calls = []
    monkeypatch.setattr(characterise, "session", fake_session(linear, calls=calls))
    grid.build_grid(grid_set, build)

    # 1.2 V may run again in the same task, but it keeps its first values
    (call,) = calls
    assert "tt_n20C_1v30" in call["conditions"] and len(call["points"]) == INDEX_POINTS
    assert all(name.startswith("tt_n20C_") for name in call["conditions"])
    assert json.loads(path.read_text())["key"] == key
    after = tables_of(build)
    assert without_cost(after) == without_cost(before)
    # the fresh store holds the cost of its own run only: 170 points of one transient each
    assert after["tt_n20C_1v30/inv_1.json"]["transients"] == before["tt_n20C_1v30/inv_1.json"]["transients"] \
        == INDEX_POINTS


def without_cost(tables):
    return {name: {k: v for k, v in table.items() if k not in ("transients", "seconds", "sessions")}
            for name, table in tables.items()}


def test_run_points_keeps_first_values_and_shares_cost(tmp_path):
    task = characterise.plan(CELL, "tt", [-40.0], [1.2, 1.3], "tt_025C_1v80", tmp_path, label="unit")
    low, high = task.conditions
    stores = tmp_path / "points"
    kept = (0, characterise._key(0.01), characterise._key(0.0005))
    first = raw_values(low, task.edges[0], 0.01, 0.3)
    grid._write_store(stores / low.name / "inv_1.json", "k", CELL, low,
                      {"values": {kept: first, ("capacitance", "Z"): 1e-15},
                       "transients": 4.0, "seconds": 1.0, "sessions": 1.0})
    folders = []

    def session(task, points, folder):
        folders.append(folder)
        values = {}
        for number, condition in enumerate(task.conditions):
            for index, slew, load in points:
                values[(condition, index, characterise._key(slew), characterise._key(load))] = \
                    raw_values(condition, task.edges[index], slew, 0.5 + number)
            values[(condition, "capacitance", "Z")] = (3 + number) * 1e-15
        return values, 10, 3.0

    points = [(0, 0.01, 0.0005), (1, 1.5, 0.181284)]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "session", session)
        report = grid.run_points(grid.PointJob(task, points, "k", 1, stores))

    assert folders == [task.folder / "round2"]
    assert report == {"task": "inv_1.tt.unit.round2", "skipped": False, "transients": 10, "seconds": 3.0,
                      "sessions": 1}
    at_low = grid.read_store(stores / low.name / "inv_1.json", "k")
    at_high = grid.read_store(stores / high.name / "inv_1.json", "k")
    other = (1, "1.5", "0.181284")
    assert at_low["values"][kept] == first
    assert at_low["values"][other] == raw_values(low, task.edges[1], 1.5, 0.5)
    assert at_low["values"][("capacitance", "Z")] == 1e-15
    assert at_high["values"][kept] == raw_values(high, task.edges[0], 0.01, 1.5)
    assert at_high["values"][other] == raw_values(high, task.edges[1], 1.5, 1.5)
    assert at_high["values"][("capacitance", "Z")] == 4e-15
    # 10 transients, 3 s and one session over two conditions, added to what 1.2 V held
    assert [at_low[name] for name in ("transients", "seconds", "sessions")] == [9.0, 2.5, 1.5]
    assert [at_high[name] for name in ("transients", "seconds", "sessions")] == [5.0, 1.5, 0.5]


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
    (without_states, GridError, "tt_n20C_1v30"),
], ids=["missing", "truncated", "without states"])
def test_spoilt_result_table_fails_the_build(build, monkeypatch, spoil, error, message):
    grid_set = small_set(build)
    monkeypatch.setattr(characterise, "session", fake_session(linear))
    real = grid.characterise_grid

    def characterise_and_spoil(*arguments):
        found = real(*arguments)
        spoil(flow.table_path(build / "grid" / "small", Condition("tt", -20.0, 1.3), CELL))
        return found
    monkeypatch.setattr(grid, "characterise_grid", characterise_and_spoil)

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
    grid.characterise_grid(grid_set, [-40.0, -20.0], list(grid_set.supplies), build, 1)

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


# a miss at one grid condition

@pytest.mark.parametrize("missed", [(-40.0, 1.2), (-20.0, 1.3)])
def test_miss_at_one_grid_condition_leaves_the_cell_out_everywhere(build, monkeypatch, missed):
    # the spline reads every grid condition, so a miss at one of them gives none of the
    # cell's midpoints a ratio; nand2_1's own bend still splits the grid
    plain = fake_session(bent_in_temperature)
    nand = "sky130_fd_sc_hd__nand2_1"

    def session(task, points, folder):
        values, count, seconds = plain(task, points, folder)
        for key, raw in values.items():
            condition, index = key[0], key[1]
            if task.cell == CELL and (condition.temperature, condition.voltage) == missed and index == 0:
                raw["vend"] = condition.voltage / 2
        return values, count, seconds
    monkeypatch.setattr(characterise, "session", session)
    grid_set = dataclasses.replace(small_set(build), cells=(CELL, nand))
    state = grid.build_grid(grid_set, build)
    name = Condition("tt", *missed).name
    rows = [row for row in state["midpoints"] if row["cell"] == CELL]

    assert state["added"] == ["tt_n30C_1v20", "tt_n30C_1v30"]
    assert rows and all(row["ratio"] is None for row in rows)
    assert all(row["why"] == f"misses at grid conditions {name}" for row in rows)
    assert all(row["ratio"] is not None for row in state["midpoints"] if row["cell"] == nand)
    left = grid.write(grid_set, [Condition("tt", -33.0, 1.23)], build)
    assert left["tt_n33C_1v23"] and {miss["cell"] for miss in left["tt_n33C_1v23"]} == {CELL}
    assert all(f"misses at grid conditions {name}" in miss["why"] for miss in left["tt_n33C_1v23"])


def test_miss_in_the_only_cell_fails_the_build(build, monkeypatch):
    plain = fake_session(linear)

    def session(task, points, folder):
        values, count, seconds = plain(task, points, folder)
        for key, raw in values.items():
            if key[1] == 0:
                raw["vend"] = key[0].voltage / 2
        return values, count, seconds
    monkeypatch.setattr(characterise, "session", session)

    with pytest.raises(GridError, match="no midpoint of 2 temperatures by 2 supplies could be checked"):
        grid.build_grid(small_set(build), build)


def test_without_refinement_nothing_is_split(build, monkeypatch):
    # the same bend adds -30 C when refinement runs
    monkeypatch.setattr(characterise, "session", fake_session(bent_in_temperature))
    grid_set = small_set(build)
    state = grid.build_grid(grid_set, build, refine=False)

    assert state["refined"] is False
    assert state["temperatures"] == [-40.0, -20.0] and state["added"] == []
    assert len(state["rounds"]) == 1 and state["rounds"][0]["added_temperatures"] == []
    assert max(ratios(state, "temperature").values()) > grid.SPLIT_AT
    assert grid.build_grid(grid_set, build)["added"] == ["tt_n30C_1v20", "tt_n30C_1v30"]
