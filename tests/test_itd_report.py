"""The ITD run report on small made-up run folders (ci set, no ngspice)."""

import dataclasses
import hashlib
import importlib.util
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
spec = importlib.util.spec_from_file_location(
    "write_itd_report", Path(__file__).parent.parent / "tools" / "write_itd_report.py")
itd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(itd)

BOUND = (5.0, 2.0)
KIT = "sky130_fd_sc_hd__"
OFF_GRID = "tt_n37C_1v21"
LIBRARY = f"build/grid/ci/lib/{OFF_GRID}/tundra_{OFF_GRID}.lib"

# final index of each edge and the points the rounds added to the kit grid
RISE = {"slews": [0.01, 0.5, 1.5], "loads": [0.0005, 0.07]}
FALL = {"slews": [0.01, 0.2, 0.5, 1.5], "loads": [0.0005, 0.03, 0.07]}
ADDED = {"A->Y rise": {"slews": [0.5], "loads": []}, "A->Y fall": {"slews": [0.2, 0.5], "loads": [0.03]}}
NONE_ADDED = {"A->Y rise": {"slews": [], "loads": []}, "A->Y fall": {"slews": [], "loads": []}}


def edge(axes):
    rows = [[0.1] * len(axes["loads"]) for _ in axes["slews"]]
    return {**axes, "delay": rows, "transition": rows, "tries": rows}


def table_path(build, condition, cell):
    return build / "grid" / "ci" / "results" / f"{KIT}{cell}.0123456789ab" / condition / f"{cell}.json"


def write_table(build, condition, cell, transients, seconds, sessions, rounds=2, added=ADDED, misses=()):
    path = table_path(build, condition, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    state = {"related_pin": "A", "pin": "Y", "timing_type": "combinational", "timing_sense": "negative_unate",
             "when": None, "sdf_cond": None, "side": {}, "edges": {"rise": edge(RISE), "fall": edge(FALL)}}
    table = {"cell": KIT + cell, "condition": condition, "temperature": 0.0, "voltage": 0.0,
             "states": [state], "misses": list(misses), "added_points": added, "hash": "a" * 64,
             "index_rounds": rounds, "transients": transients, "seconds": seconds, "sessions": sessions}
    path.write_text(json.dumps(table))
    return path


def item(name, table_ps, ngspice_ps, status="pass"):
    return {"name": name, "status": status, "text": "", "table_ps": table_ps, "ngspice_ps": ngspice_ps}


def write_signoff(build, items, library_text="library () {}\n"):
    library = build / "grid" / "ci" / "lib" / OFF_GRID / f"tundra_{OFF_GRID}.lib"
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(library_text)
    (library.parent / "misses.json").write_text("[]\n")
    report = {"verdict": "PASS", "checks": {"arcs": {"status": "pass", "items": items}},
              "inputs": {LIBRARY: hashlib.sha256(library_text.encode()).hexdigest()}}
    path = build / "signoff" / "tundra-grid" / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report))
    return path


def midpoint(cell, kind, condition, ratio, why=None):
    worst = None if ratio is None else {"edge": "A->Y rise when 1", "quantity": "delay", "slew": 0.01,
                                        "load": 0.07, "table": 1.0, "simulated": 1.0, "ratio": ratio}
    return {"cell": KIT + cell, "kind": kind, "interval": [0, 0], "condition": condition, "ratio": ratio,
            "worst": worst, "why": why}


def write_state(build, midpoints=(), **changes):
    index = {"A->Y rise": RISE, "A->Y fall": FALL}
    state = {"temperatures": [-40.0, -20.0, 0.0, 25.0], "supplies": [1.2, 1.3, 1.4, 1.5],
             "conditions": [f"tt_{t}C_1v{v}" for t in ("n40", "n20", "000", "025") for v in (20, 30, 40, 50)],
             "added": [], "midpoints": list(midpoints), "transients": 2000, "seconds": 90.0, "sessions": 4,
             "wall": 5400.0, "split_at": 0.5, "added_limit": 5,
             "index": {"xnor2_1": index, "inv_1": index}}
    state.update(changes)
    path = build / "grid" / "ci" / "grid.json"
    path.write_text(json.dumps(state))
    return path


@pytest.fixture(autouse=True)
def pinned_set(monkeypatch):
    # the ci set's own cells and axes change with the project, so the tests pin their own
    pinned = dataclasses.replace(itd.grid.SETS["ci"], temperatures=(-40.0, -20.0, 0.0, 25.0),
                                 supplies=(1.2, 1.3, 1.4, 1.5),
                                 cells=tuple(KIT + cell for cell in ("xnor2_1", "clkbuf_8", "inv_1", "nand2_1")))
    monkeypatch.setitem(itd.grid.SETS, "ci", pinned)


@pytest.fixture
def build(tmp_path):
    # xnor2_1 at three conditions, inv_1 at one with a miss and no added points
    build = tmp_path / "build"
    write_table(build, "tt_n40C_1v20", "xnor2_1", 500, 25.0, 0.5)
    write_table(build, "tt_n40C_1v30", "xnor2_1", 500, 25.0, 0.5)
    write_table(build, "tt_n20C_1v20", "xnor2_1", 600, 30.0, 1.0)
    write_table(build, "tt_n40C_1v20", "inv_1", 400, 10.0, 0.25, rounds=1, added=NONE_ADDED,
                misses=[{"arc": "A->Y negative_unate 1", "edge": "rise", "slew": 1.5, "load": 0.07,
                         "why": "did not settle"}])
    return build


def run(build, tmp_path, *extra):
    output = tmp_path / "itd.md"
    code = itd.main(["--set", "ci", "--build", str(build), "--output", str(output), "--commit", "abc1234",
                     "--jobs", "4", *extra])
    return code, output.read_text() if output.exists() else ""


def errors_of(capsys):
    return [line for line in capsys.readouterr().err.splitlines() if line]


# costs

def test_costs_summed_over_conditions(build):
    costs = itd.cell_costs(itd.read_tables(build / "grid" / "ci" / "results"))

    # 500 + 500 + 600 transients, 25 + 25 + 30 s, 0.5 + 0.5 + 1 sessions
    assert costs[KIT + "xnor2_1"] == {"conditions": 3, "sessions": 2.0, "transients": 1600, "seconds": 80.0}
    assert costs[KIT + "inv_1"] == {"conditions": 1, "sessions": 0.25, "transients": 400, "seconds": 10.0}


def test_report_totals_and_rate(build, tmp_path):
    code, text = run(build, tmp_path)

    assert code == 0
    # 80 s over 3 conditions is 27 s a condition, and 13 of the 16 conditions are left
    assert "| xnor2_1 | 3 | 2.00 | 1,600 | 80 | 0.050 | 27 | 13 |" in text
    assert "| clkbuf_8 | 0 | 0.00 | 0 | 0 | - | - | 16 |" in text
    assert "| total | 4 | 2.25 | 2,000 | 90 | 0.045 |  | 60 |" in text
    # 2000 transients in 90 CPU s on 4 cores
    assert "22.2 transients a CPU second, or 320,000 an hour on 4 cores" in text
    # 13 x 80 / 3 + 15 x 10 = 496.7 CPU s, 124 s on 4 cores
    assert "gives 0.14 CPU hours left, about 2.1 min on 4 cores" in text
    assert "Cells with no table yet are not in it (clkbuf_8 and nand2_1)." in text


# index

def test_index_from_the_tables(build, tmp_path):
    code, text = run(build, tmp_path)

    assert code == 0
    assert "grid.json is absent, so the index is the one the result tables hold" in text
    # rise 3 x 2 less one slew, fall 4 x 3 less two slews and a load: 4 + 4 kit points, 6 + 12 final
    assert "| xnor2_1 | 2 | 2 x 2 | A->Y fall, 2 x 2 to 4 x 3 | 8 to 18 | 2 |" in text
    assert "| inv_1 | 2 | 3 x 2 and 4 x 3 | A->Y fall, 4 x 3 to 4 x 3 | 18 to 18 | 1 |" in text
    assert "| nand2_1 | - | no result table yet |" in text


def test_index_from_grid_json(build, tmp_path):
    write_state(build)

    code, text = run(build, tmp_path)

    assert code == 0
    assert "The final index is grid.json's, and every result table holds the same one." in text
    assert "| xnor2_1 | 2 | 2 x 2 | A->Y fall, 2 x 2 to 4 x 3 | 8 to 18 | 2 |" in text


def test_tables_outside_grid_json(build, tmp_path):
    write_state(build, cells=[KIT + "inv_1"], index={"inv_1": index_with()},
                conditions=["tt_n40C_1v20", "tt_n40C_1v30"])
    write_table(build, "tt_n20C_1v20", "inv_1", 400, 10.0, 0.25, rounds=1, added=NONE_ADDED)

    code, text = run(build, tmp_path)

    assert code == 0
    assert ("| other result tables | 4 outside grid.json's cells and conditions, left out of every figure "
            "(inv_1 at 1 condition and xnor2_1 at 3 conditions) |") in text
    assert "| inv_1 | 1 | 0.25 | 400 | 10 | 0.025 | 10 | 1 |" in text
    assert "| xnor2_1 |" not in text


def test_largest_edge_in_both_orders():
    small = {"kit": (7, 7), "final": (8, 7)}
    large = {"kit": (7, 7), "final": (7, 9)}

    assert itd.largest_edge({"A->Y rise": small, "A->Y fall": large}) == "A->Y fall"
    assert itd.largest_edge({"A->Y fall": large, "A->Y rise": small}) == "A->Y fall"


def index_with(**changes):
    index = {"A->Y rise": dict(RISE), "A->Y fall": dict(FALL)}
    for pair, axes in changes.items():
        index[pair.replace("_", "->").replace("Y->", "Y ")] = axes
    return index


@pytest.mark.parametrize("index", [
    [],
    {"xnor2_1": {"A->Y rise": {"slews": RISE["slews"]}, "A->Y fall": FALL}, "inv_1": index_with()},
    {"xnor2_1": index_with(A_Y_rise={"slews": [0.5, 0.01, 1.5], "loads": RISE["loads"]}), "inv_1": index_with()},
    {"xnor2_1": index_with(A_Y_rise={"slews": ["0.01", 0.5, 1.5], "loads": RISE["loads"]}), "inv_1": index_with()},
    # well formed, but not the index the tables hold
    {"xnor2_1": index_with(A_Y_rise={"slews": RISE["slews"], "loads": [0.0005]}), "inv_1": index_with()},
    {"xnor2_1": index_with()},
    {"xnor2_1": index_with(), "inv_1": index_with(), "nand2_1": index_with()},
], ids=["not a table", "no loads", "not rising", "a string", "other index", "a cell left out", "a cell without tables"])
def test_garbled_index(build, tmp_path, capsys, index):
    write_state(build, index=index)

    code, text = run(build, tmp_path)

    assert code != 0 and text == ""
    errors = errors_of(capsys)
    assert len(errors) == 1 and "grid.json" in errors[0]


def test_tables_of_a_cell_disagree(build, tmp_path, capsys):
    write_table(build, "tt_n20C_1v30", "xnor2_1", 500, 25.0, 0.5, added=NONE_ADDED)

    code, _ = run(build, tmp_path)

    assert code != 0
    errors = errors_of(capsys)
    assert len(errors) == 1 and "xnor2_1" in errors[0] and "differ in added" in errors[0]


# distribution of the midpoint checks

@pytest.mark.parametrize("ratio, expected", [
    (0.0, 0), (0.1, 0), (0.1000001, 1), (0.25, 1), (0.2500001, 2), (0.5, 2), (0.5000001, 3),
    (0.75, 3), (0.7500001, 4), (1.0, 4), (1.0000001, 5), (7.0, 5)])
def test_bin_edges(ratio, expected):
    assert itd.bin_of(ratio) == expected


@pytest.mark.parametrize("values, median, ninetieth", [
    # ranked 0.1, 0.3, 0.4, 0.9, 2.0: the 90th lies 0.6 of the way from 0.9 to 2.0
    ([0.9, 0.1, 2.0, 0.4, 0.3], 0.4, 0.9 + 0.6 * 1.1),
    # ranked 0.2, 0.4, 0.6, 0.8: the median halves 0.4 and 0.6, the 90th lies 0.7 from 0.6 to 0.8
    ([0.8, 0.2, 0.6, 0.4], 0.5, 0.6 + 0.7 * 0.2),
])
def test_median_and_percentile_in_both_orders(values, median, ninetieth):
    for order in (values, values[::-1]):
        assert itd.percentile(order, 0.5) == pytest.approx(median)
        assert itd.percentile(order, 0.9) == pytest.approx(ninetieth)
        assert itd.percentile(order, 1.0) == max(values)


def test_percentile_of_nothing_fails():
    with pytest.raises(ValueError):
        itd.percentile([], 0.5)


def test_finished_grid(build, tmp_path):
    write_state(build, [midpoint("inv_1", "temperature", "tt_n30C_1v20", 0.1),
                        midpoint("xnor2_1", "temperature", "tt_n30C_1v20", 0.1000001),
                        midpoint("inv_1", "temperature", "tt_n30C_1v30", 0.3),
                        midpoint("inv_1", "supply", "tt_n40C_1v25", 0.75),
                        midpoint("xnor2_1", "supply", "tt_n40C_1v25", 1.25),
                        midpoint("inv_1", "centre", "tt_n30C_1v25", 0.05),
                        midpoint("xnor2_1", "centre", "tt_n30C_1v25", None, "did not settle")])

    code, text = run(build, tmp_path)

    assert code == 0
    assert "| wall time | 1.50 h (grid.json) |" in text
    assert "| share of the bound | temperature | supply | centre | total |" in text
    for row in ("| at most 0.1 | 1 | 0 | 1 | 2 |", "| 0.1 to 0.25 | 1 | 0 | 0 | 1 |",
                "| 0.25 to 0.5 | 1 | 0 | 0 | 1 |", "| 0.5 to 0.75 | 0 | 1 | 0 | 1 |",
                "| 0.75 to 1 | 0 | 0 | 0 | 0 |", "| over 1 | 0 | 1 | 0 | 1 |", "| no value | 0 | 0 | 1 | 1 |",
                # total median halves 0.1000001 and 0.3; supply's 90th is 0.75 + 0.9 x 0.5
                "| median | 0.100 | 1.000 | 0.050 | 0.200 |", "| 90th percentile | 0.260 | 1.200 | 0.050 | 1.000 |",
                "| largest | 0.300 | 1.250 | 0.050 | 1.250 |"):
        assert row in text
    assert "3 of 7 midpoint checks are still over 0.5 of the bound or have no value." in text
    worst = [line for line in text.splitlines() if line.startswith("| ") and "tt_n" in line]
    assert worst[0] == "| xnor2_1 | centre | tt_n30C_1v25 | no value | did not settle |"
    assert worst[1] == "| xnor2_1 | supply | tt_n40C_1v25 | 1.250 | A->Y rise when 1 delay at 0.01 ns, 70 fF |"
    assert worst[2].startswith("| inv_1 | supply | tt_n40C_1v25 | 0.750 |")
    assert "not-a-knot cubic spline" in text


def test_worst_checks_in_both_orders():
    rows = [midpoint("inv_1", "supply", "tt_n40C_1v25", 0.6), midpoint("xnor2_1", "centre", "tt_n30C_1v25", 0.9),
            midpoint("nand2_1", "temperature", "tt_n30C_1v20", 0.5)]

    for order in (rows, rows[::-1]):
        lines = itd.worst_checks(order, 0.5, Path("grid.json"))
        shown = [line.split("|")[1].strip() for line in lines if "tt_n" in line]
        assert shown == ["xnor2_1", "inv_1"]


def test_surface_method_from_grid_json(build, tmp_path):
    write_state(build, surface="made-up method")

    _, text = run(build, tmp_path)

    assert "judged against the surface, a made-up method through every grid value (grid.json)." in text


def test_garbled_surface_method(build, tmp_path, capsys):
    write_state(build, surface=["spline"])

    code, _ = run(build, tmp_path)

    assert code != 0
    assert "grid.json surface" in errors_of(capsys)[0]


@pytest.mark.parametrize("row", [
    {**midpoint("inv_1", "centre", "tt_n30C_1v25", None)},
    {**midpoint("inv_1", "centre", "tt_n30C_1v25", 0.2), "kind": "corner"},
    {**midpoint("inv_1", "centre", "tt_n30C_1v25", 0.2), "ratio": "0.2"},
    {**midpoint("inv_1", "centre", "tt_n30C_1v25", 0.2), "ratio": -0.2},
    {**midpoint("inv_1", "centre", "tt_n30C_1v25", 0.9), "worst": {"edge": "A->Y rise when 1"}},
], ids=["no ratio no reason", "unknown kind", "string ratio", "negative ratio", "garbled worst point"])
def test_garbled_midpoint(build, tmp_path, capsys, row):
    write_state(build, [row])

    code, _ = run(build, tmp_path)

    assert code != 0
    errors = errors_of(capsys)
    assert len(errors) == 1 and "grid.json" in errors[0]


# run

def test_commands_as_a_list(build, tmp_path):
    _, text = run(build, tmp_path, "--command", "python3 -m tundra_arcs.analysis.grid ci --base",
                  "--command", "python3 -m tundra_arcs.analysis.grid ci")

    assert "The run was made by these commands:\n\n- `python3 -m tundra_arcs.analysis.grid ci --base`\n" \
           "- `python3 -m tundra_arcs.analysis.grid ci`\n" in text


def test_wall_time_from_the_start(build, tmp_path):
    _, text = run(build, tmp_path, "--started", "2000-01-01T00:00:00+00:00")

    assert "from the start to the newest result table, since grid.json is absent" in text


def test_empty_run(tmp_path):
    code, text = run(tmp_path / "build", tmp_path)

    assert code == 0
    assert "No result table is on disk, so there is no index to show." in text
    assert "No result table is on disk, so there is no cost to show." in text
    assert "No result table is on disk, so there is no miss to show." in text


# worst arcs item

def test_worst_item_in_both_orders():
    small = item(f"{KIT}inv_1/{OFF_GRID}/delay/A-Y/rise", 101.0, [100.0])
    large = item(f"{KIT}inv_1/{OFF_GRID}/slew/A-Y/fall", 21.0, [20.0])
    records = [{**entry, "kind": entry["name"].split("/")[2]} for entry in (small, large)]

    for order in (records, records[::-1]):
        worst, share = itd.worst_item(order, BOUND)
        assert worst["name"] == large["name"]
        assert share == pytest.approx(0.5)


def test_share_of_the_bound_by_hand():
    # the larger ngspice run is 100 ps, so the bound is 5% of it (5 ps) and 3 ps off is 0.6
    record = {"kind": "delay", "table_ps": 103.0, "ngspice_ps": [99.0, 100.0]}

    assert itd.share_of_bound(record, BOUND) == pytest.approx(0.6)


def test_off_grid_row(build, tmp_path):
    write_signoff(build, [
        item(f"{KIT}inv_1/{OFF_GRID}/delay/A-Y/rise", 103.0, [99.0, 100.0]),
        item(f"{KIT}inv_1/{OFF_GRID}/slew/A-Y/rise", 20.5, [20.0]),
        item(f"{KIT}inv_1/{OFF_GRID}/slew/A-Y/fall", 30.0, [20.0], status="fail"),
        {"name": f"{KIT}inv_1/{OFF_GRID}/capacitance/A", "status": "pass", "text": ""},
    ])

    code, text = run(build, tmp_path)

    assert code == 0
    assert (f"| {OFF_GRID} | written | fail (3/1, 0 on signoff/pending) | {KIT}inv_1/{OFF_GRID}/slew/A-Y/fall | "
            f"30.00 | 20.00 | 5.000 | {KIT}inv_1/{OFF_GRID}/slew/A-Y/fall | 5.000 |" in text)
    assert "| tt_n13C_1v37 | not written | Liberty not among signoff's inputs |" in text


@pytest.mark.parametrize("reverse", [False, True], ids=["listed first", "listed last"])
def test_failed_items_on_the_list_open_the_condition(build, tmp_path, reverse):
    listed = {**item(f"{KIT}inv_1/{OFF_GRID}/slew/A-Y/fall", 30.0, [20.0], status="fail"), "pending": "tool: why"}
    unlisted = item(f"{KIT}inv_1/{OFF_GRID}/delay/A-Y/rise", 103.0, [99.0, 100.0])
    write_signoff(build, [unlisted, listed][::-1] if reverse else [unlisted, listed])

    _, text = run(build, tmp_path)

    assert (f"| {OFF_GRID} | written | open (1/1, 1 on signoff/pending) | {KIT}inv_1/{OFF_GRID}/slew/A-Y/fall | "
            f"30.00 | 20.00 | 5.000 | {KIT}inv_1/{OFF_GRID}/delay/A-Y/rise | 0.600 |" in text)


def test_failed_item_off_the_list_fails_the_condition(build, tmp_path):
    listed = {**item(f"{KIT}inv_1/{OFF_GRID}/slew/A-Y/fall", 30.0, [20.0], status="fail"), "pending": "tool: why"}
    unlisted = item(f"{KIT}inv_1/{OFF_GRID}/delay/A-Y/rise", 110.0, [100.0], status="fail")
    write_signoff(build, [listed, unlisted])

    _, text = run(build, tmp_path)

    assert f"| {OFF_GRID} | written | fail (0/2, 1 on signoff/pending) |" in text
    assert f"| {KIT}inv_1/{OFF_GRID}/delay/A-Y/rise | 2.000 |" in text


def test_rewritten_liberty_is_not_judged(build, tmp_path):
    write_signoff(build, [item(f"{KIT}inv_1/{OFF_GRID}/delay/A-Y/rise", 103.0, [100.0])])
    (build / LIBRARY.removeprefix("build/")).write_text("library (other) {}\n")

    _, text = run(build, tmp_path)

    assert f"| {OFF_GRID} | written | Liberty rewritten after signoff ran |" in text


# missing files

def test_missing_grid_json_and_signoff_report(build, tmp_path):
    code, text = run(build, tmp_path)

    assert code == 0
    assert "grid.json is absent, so the build did not finish and refinement did not run." in text
    assert "signoff was not run on this grid" in text
    assert f"| {OFF_GRID} | not written | not run |" in text
    assert "| inv_1 | tt_n40C_1v20 | A->Y negative_unate 1 | rise | did not settle |" in text


# garbled files

def test_garbled_result_table(build, tmp_path, capsys):
    table_path(build, "tt_n20C_1v20", "xnor2_1").write_text('{"cell": ')

    code, text = run(build, tmp_path)

    assert code != 0 and text == ""
    errors = errors_of(capsys)
    assert len(errors) == 1 and "xnor2_1.json" in errors[0]


def test_table_under_another_cells_key(build, tmp_path, capsys):
    path = table_path(build, "tt_n20C_1v20", "xnor2_1")
    moved = build / "grid" / "ci" / "results" / f"{KIT}inv_1.0123456789ab" / "tt_n20C_1v20" / "xnor2_1.json"
    moved.parent.mkdir(parents=True)
    path.rename(moved)

    code, text = run(build, tmp_path)

    assert code != 0 and text == ""
    assert "holds sky130_fd_sc_hd__xnor2_1 at tt_n20C_1v20" in errors_of(capsys)[0]


@pytest.mark.parametrize("field, value", [
    ("transients", None), ("transients", "600"), ("transients", 600.5), ("transients", -1), ("transients", True),
    ("seconds", None), ("seconds", "30"), ("seconds", -0.1), ("sessions", None), ("sessions", float("nan")),
    ("index_rounds", None), ("index_rounds", 0), ("added_points", None),
    ("added_points", {"A->Y rise": {"slews": [0.7], "loads": []}, "A->Y fall": ADDED["A->Y fall"]}),
    ("added_points", {"A->Y rise": ADDED["A->Y rise"]}),
    ("transients_task", 600),
])
def test_garbled_table_field(build, tmp_path, capsys, field, value):
    path = table_path(build, "tt_n20C_1v20", "xnor2_1")
    table = json.loads(path.read_text())
    if value is None:
        del table[field]
    elif field == "transients_task":
        # the former field in place of the new one
        del table["transients"]
        table[field] = value
    else:
        table[field] = value
    path.write_text(json.dumps(table))

    code, _ = run(build, tmp_path)

    assert code != 0
    errors = errors_of(capsys)
    assert len(errors) == 1 and "xnor2_1.json" in errors[0]


@pytest.mark.parametrize("text", ["not json", '{"verdict": "PASS", "checks": {"arcs": {"items": '
                                  '[{"name": "x/tt_n37C_1v21/delay/A-Y/rise", "status": "pass"}]}}}',
                                  '{"verdict": "OPEN", "checks": {"arcs": {"items": [{"name": '
                                  '"x/tt_n37C_1v21/capacitance/A", "status": "fail", "pending": 1}]}}}'])
def test_garbled_signoff_report(build, tmp_path, capsys, text):
    path = write_signoff(build, [])
    path.write_text(text)

    code, _ = run(build, tmp_path)

    assert code != 0
    errors = errors_of(capsys)
    assert len(errors) == 1 and "report.json" in errors[0]


# checks of a finished band

def band(rows):
    return {"temperatures": [-40.0, -20.0], "supplies": [1.2, 1.3, 1.4, 1.5], "split_at": 0.5, "midpoints": rows,
            "transients": 120, "sessions": 3, "seconds": 40.0}


def band_row(cell, kind, interval, condition, ratio, why=None):
    return {**midpoint(cell, kind, condition, ratio, why), "interval": interval}


def test_band_checks(build, tmp_path):
    rows = [band_row("inv_1", "temperature", [0, -1], "tt_n30C_1v20", 0.4),
            band_row("xnor2_1", "temperature", [0, -1], "tt_n30C_1v20", 0.9),
            band_row("xnor2_1", "supply", [-1, 0], "tt_n40C_1v25", 2.5),
            band_row("inv_1", "centre", [0, 0], "tt_n30C_1v25", None, "did not settle")]
    (build / "grid" / "ci" / "partial_midpoints.json").write_text(json.dumps(band(rows)))

    code, text = run(build, tmp_path)

    assert code == 0
    assert "3 of 4 checks (a cell at a midpoint) are over 0.5 of the bound or have no value" in text
    assert "grid ci --check-temperatures -40 -20` ran" in text
    assert "The intervals whose midpoints miss are 1.2 to 1.3 V and -40 to -20 C." in text
    assert "| 0.25 to 0.5 | 1 | 0 | 0 | 1 |" in text and "| over 1 | 0 | 1 | 0 | 1 |" in text
    # the check without a value at the top, then worst first
    lines = [line for line in text.splitlines() if line.startswith("| ") and "tt_n" in line]
    order = [line.split("|")[3].strip() for line in lines]
    assert order[:3] == ["tt_n30C_1v25", "tt_n40C_1v25", "tt_n30C_1v20"]


def test_garbled_band_checks(build, tmp_path, capsys):
    (build / "grid" / "ci" / "partial_midpoints.json").write_text(json.dumps({"temperatures": [-40.0]}))

    code, _ = run(build, tmp_path)

    assert code != 0
    errors = errors_of(capsys)
    assert len(errors) == 1 and "partial_midpoints.json" in errors[0]
