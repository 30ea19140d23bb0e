"""Three-state edges, Liberty groups and the disable comparison's points, on ebufn_2."""

import copy
import json
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tundra_arcs import characterise, flow, liberty
from tundra_arcs.checks import threestate
from tundra_arcs.arcs import DISABLE, ENABLE, derive_arcs
from tundra_arcs.conditions import parse
from tundra_arcs.netlist import read_cell
from tundra_arcs.recognise import recognise

CASES = Path(__file__).parent / "cases" / "results"
CONDITION = parse("tt_025C_1v80")
EBUFN = "sky130_fd_sc_hd__ebufn_2"
A21OI = "sky130_fd_sc_hd__a21oi_1"


def table() -> dict:
    return liberty.read_table(CASES / "ebufn_2.json")


def test_three_state_edges_follow_liberty():
    recognised = recognise(read_cell(EBUFN))
    states, _ = derive_arcs(recognised)
    edges = {(s.timing_type, s.when): characterise.three_state_edge(recognised, s)
             for s in states if s.timing_type in (ENABLE, DISABLE)}

    # TE_B is active low: it enables on its fall and disables on its rise
    assert {key: (e.input_edge, e.output_edge) for key, e in edges.items()} == {
        (ENABLE, "A"): ("fall", "rise"),
        (ENABLE, "!A"): ("fall", "fall"),
        (DISABLE, "!A"): ("rise", "rise"),
        (DISABLE, "A"): ("rise", "fall"),
    }


def test_three_state_edge_refuses_a_combinational_state():
    recognised = recognise(read_cell(EBUFN))
    states, _ = derive_arcs(recognised)
    combinational = next(s for s in states if s.timing_type == "combinational")

    with pytest.raises(characterise.CharacteriseError, match="not a three-state group"):
        characterise.three_state_edge(recognised, combinational)


def test_plan_has_one_edge_per_three_state_state(tmp_path):
    task = characterise.plan("ebufn_2", "tt", [25.0], [1.8], "tt_025C_1v80", tmp_path)

    assert [(e.kind, e.output_edge) for e in task.edges] == [
        ("combinational", "rise"), ("combinational", "fall"),
        (ENABLE, "fall"), (ENABLE, "rise"), (DISABLE, "rise"), (DISABLE, "fall")]
    assert len({e.pair for e in task.edges}) == 6


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    for cell in (EBUFN, A21OI):
        path = flow.table_path(build, CONDITION, cell)
        path.parent.mkdir(parents=True)
        shutil.copy(CASES / f"{characterise.short(cell)}.json", path)
    flow.write_libraries([EBUFN, A21OI], [CONDITION], build)
    text = (build / "lib" / CONDITION.name / f"tundra_{CONDITION.name}.lib").read_text()
    return text, parse_liberty(text)


def groups(library, timing_type: str) -> list:
    cell = next(c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == EBUFN)
    pin = next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "Z")
    return [t for t in pin.get_groups("timing") if str(t["timing_type"]) == timing_type]


def values(timing, name: str) -> list:
    return timing.get_groups(name)[0].get_array("values").ravel().tolist()


def test_enable_takes_each_edge_from_its_own_state(written):
    _, library = written
    (enable,) = groups(library, ENABLE)
    source = {s["when"]: s["edges"] for s in table()["states"] if s["timing_type"] == ENABLE}

    assert enable.get("when") is None
    assert values(enable, "cell_rise") == pytest.approx([0.035, 1.014, 0.224, 1.594])
    assert values(enable, "cell_fall") == pytest.approx([0.052, 0.397, 0.359, 0.746])
    assert values(enable, "cell_rise") == pytest.approx(sum(source["A"]["rise"]["delay"], []))


def test_disable_edges_and_scalar_transitions(written):
    text, library = written
    (disable,) = groups(library, DISABLE)

    # cell_rise is 0 to Z (data low), cell_fall is 1 to Z (data high), both the table's; the
    # case's disable transitions are not zero, so a writer passing them on would show here
    assert values(disable, "cell_rise") == pytest.approx([0.0317, 0.0318, 0.0616, 0.0614])
    assert values(disable, "cell_fall") == pytest.approx([0.0200, 0.0201, -0.0343, -0.0345])
    for name in ("rise_transition", "fall_transition"):
        (group,) = disable.get_groups(name)
        assert str(group.args[0]) == "scalar"
        assert values(disable, name) == [0.0]
    assert "10% of the swing from its driven rail" in text
    assert "exceed 1 uA before the edge" in text
    assert "from\n   5% to 15%, averaged over those shares" in text
    assert "driven edge, so the disable transitions are 0." in text


def test_disable_settings_must_agree_in_one_library(tmp_path):
    other = table()
    other.update(cell=EBUFN, disable_floor_ua=2.0)
    header = characterise.kitlib.read_header(CONDITION.name)
    recognised = {EBUFN: recognise(read_cell(EBUFN))}

    with pytest.raises(liberty.LibertyError, match="different disable settings"):
        liberty.library(CONDITION, [table(), other], header, recognised, {EBUFN: 1.0})


def test_output_capacitance_and_conditional_buffer_group(written):
    _, library = written
    cell = next(c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == EBUFN)
    pin = next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "Z")

    assert float(pin["capacitance"]) == pytest.approx(0.00283)
    assert str(pin["three_state"]).strip('"') == "TE_B"
    combinational = [t for t in groups(library, "combinational")]
    assert [t.get("when") and str(t["when"]).strip('"') for t in combinational] == ["!TE_B", None]


def test_missing_output_capacitance_fails(tmp_path):
    broken = table()
    del broken["output_capacitance"]
    path = flow.table_path(tmp_path, CONDITION, EBUFN)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(broken))

    with pytest.raises(liberty.LibertyError, match="driver-off capacitance"):
        flow.write_libraries([EBUFN], [CONDITION], tmp_path)


def test_missing_disable_edge_fails(tmp_path):
    broken = table()
    broken["states"] = [s for s in broken["states"] if not (s["timing_type"] == DISABLE and s["when"] == "A")]
    path = flow.table_path(tmp_path, CONDITION, EBUFN)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(broken))

    with pytest.raises(liberty.LibertyError, match="lacks its fall edge"):
        flow.write_libraries([EBUFN], [CONDITION], tmp_path)


def test_bench_points_take_the_external_load():
    points = threestate.bench_points(table())

    assert {(k[0], k[1]): v for k, v in points.items()} == {
        ("rise", 0.01): 0.0317, ("rise", 1.5): 0.0614, ("fall", 0.01): 0.0200, ("fall", 1.5): -0.0345}
    loads = sorted({k[2] for k in points})
    assert loads == pytest.approx([0.0035 - 0.00283, 0.13 - 0.00283])


def test_bench_points_fail_on_bad_tables():
    no_capacitance = table()
    del no_capacitance["output_capacitance"]
    with pytest.raises(threestate.ThreeStateError, match="no three-state"):
        threestate.bench_points(no_capacitance)

    for name in characterise.DISABLE_SETTINGS:
        no_setting = table()
        del no_setting[name]
        with pytest.raises(threestate.ThreeStateError, match="no three-state"):
            threestate.bench_points(no_setting)

    one_edge = table()
    one_edge["states"] = [s for s in one_edge["states"] if s.get("when") != "A" or s["timing_type"] != DISABLE]
    with pytest.raises(threestate.ThreeStateError, match="lack an edge"):
        threestate.bench_points(one_edge)

    small = table()
    small["output_capacitance"]["Z"] = 0.004
    with pytest.raises(threestate.ThreeStateError, match="below"):
        threestate.bench_points(small)

    empty = copy.deepcopy(table())
    next(s for s in empty["states"] if s["timing_type"] == DISABLE)["edges"]["rise"]["delay"][0][0] = None
    with pytest.raises(threestate.ThreeStateError, match="no disable rise delay"):
        threestate.bench_points(empty)


def test_load_spread_gives_the_first_slew_end_loads():
    rows = threestate.load_spread(table())

    assert sorted(rows) == [("fall", 0.01, 0.0035, 0.0200, 0.13, 0.0201),
                            ("rise", 0.01, 0.0035, 0.0317, 0.13, 0.0318)]


def test_main_takes_the_ci_sample(monkeypatch, tmp_path):
    """fa_1 has no table at ff_n40C_1v95 in CI, so the default run must not ask for one;
    naming the conditions asks for every cell there, and the missing table fails."""
    for name, cells in flow.CI_SAMPLE.items():
        for cell in cells:
            path = flow.table_path(tmp_path, parse(name), cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            data = dict(table(), condition=name) if cell == EBUFN else \
                {"cell": cell, "condition": name, "states": [], "misses": [], "capacitance": {}}
            path.write_text(json.dumps(data))
    asked = []

    def fake_check(data, folder, bound):
        asked.append(data["condition"])
        return [{"key": ("rise", 0.01, 0.0004), "passed": True, "bench": 0.03, "second": 0.03,
                 "error_ps": 0.0, "allowed_ps": 2.0}]

    monkeypatch.setattr(threestate, "check", fake_check)
    monkeypatch.chdir(Path(__file__).parents[1])

    assert threestate.main(["--build", str(tmp_path)]) == 0
    assert asked == list(flow.CI_SAMPLE)
    assert threestate.main(["--build", str(tmp_path), "--conditions", "ff_n40C_1v95"]) == 2
