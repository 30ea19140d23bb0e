"""The ITD run report on small made-up run folders (ci set, no ngspice)."""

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


def write_table(build, condition, cell, digest, transients, seconds, sessions=1, misses=()):
    path = build / "grid" / "ci" / "results" / condition / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    table = {"cell": KIT + cell, "condition": condition, "temperature": 0.0, "voltage": 0.0,
             "states": [], "misses": list(misses), "added_points": {}, "hash": digest,
             "transients_task": transients, "seconds_task": seconds, "sessions": sessions}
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


@pytest.fixture
def build(tmp_path):
    # xnor2_1 ran one task over two supplies and a second one at -20 C; inv_1 ran one
    build = tmp_path / "build"
    write_table(build, "tt_n40C_1v20", "xnor2_1", "a" * 64, 1000, 50.0, 2)
    write_table(build, "tt_n40C_1v30", "xnor2_1", "a" * 64, 1000, 50.0, 2)
    write_table(build, "tt_n20C_1v20", "xnor2_1", "b" * 64, 600, 30.0)
    write_table(build, "tt_n40C_1v20", "inv_1", "c" * 64, 400, 10.0,
                misses=[{"arc": "A->Y negative_unate 1", "edge": "rise", "slew": 1.5, "load": 0.07,
                         "why": "did not settle"}])
    return build


def run(build, tmp_path, *extra):
    output = tmp_path / "itd.md"
    code = itd.main(["--set", "ci", "--build", str(build), "--output", str(output), "--commit", "abc1234",
                     "--jobs", "4", *extra])
    return code, output.read_text() if output.exists() else ""


# costs

def test_task_counted_once_across_its_conditions(build):
    costs = itd.cell_costs(itd.read_tables(build / "grid" / "ci" / "results"))

    assert costs[KIT + "xnor2_1"] == {"tasks": 2, "transients": 1600, "seconds": 80.0, "sessions": 3,
                                      "conditions": 3}
    assert costs[KIT + "inv_1"]["tasks"] == 1 and costs[KIT + "inv_1"]["transients"] == 400


def test_report_totals_and_rate(build, tmp_path):
    code, text = run(build, tmp_path)

    assert code == 0
    assert "| xnor2_1 | 2 | 3 | 1,600 | 80 | 0.050 | 27 |" in text
    assert "| total | 3 | 4 | 2,000 | 90 | 0.045 |" in text
    # 2000 transients in 90 CPU s on 4 cores
    assert "22.2 transients a CPU second, or 320,000 an hour on 4 cores" in text
    assert "estimate from each cell's measured CPU seconds" in text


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
    assert (f"| {OFF_GRID} | written | fail (3/1) | {KIT}inv_1/{OFF_GRID}/slew/A-Y/fall | 30.00 | 20.00 | 5.000 |"
            in text)
    assert "| tt_n33C_1v23 | not written | Liberty not among signoff's inputs |" in text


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


def test_finished_grid(build, tmp_path):
    state = {"temperatures": [-40.0, -20.0], "supplies": [1.2, 1.3],
             "conditions": ["tt_n40C_1v20", "tt_n40C_1v30", "tt_n20C_1v20", "tt_n20C_1v30"], "added": [],
             "midpoints": [{"cell": KIT + "inv_1", "kind": "centre", "interval": [0, 0],
                            "condition": "tt_n30C_1v25", "ratio": 0.75, "worst": None, "why": None},
                           {"cell": KIT + "xnor2_1", "kind": "centre", "interval": [0, 0],
                            "condition": "tt_n30C_1v25", "ratio": 0.25, "worst": None, "why": None}],
             "transients": 2000, "seconds": 90.0, "sessions": 4, "wall": 5400.0,
             "split_at": 0.5, "added_limit": 5}
    (build / "grid" / "ci" / "grid.json").write_text(json.dumps(state))

    code, text = run(build, tmp_path)

    assert code == 0
    assert "| wall time | 1.50 h (grid.json) |" in text
    assert "1 of 2 midpoint checks are still over 0.5 of the bound." in text
    assert "| inv_1 | centre | tt_n30C_1v25 | 0.750 |" in text


def test_wall_time_from_the_start(build, tmp_path):
    _, text = run(build, tmp_path, "--started", "2000-01-01T00:00:00+00:00")

    assert "from the start to the newest result table, since grid.json is absent" in text


# garbled files

def errors_of(capsys):
    return [line for line in capsys.readouterr().err.splitlines() if line]


def test_garbled_result_table(build, tmp_path, capsys):
    (build / "grid" / "ci" / "results" / "tt_n20C_1v20" / "xnor2_1.json").write_text('{"cell": ')

    code, text = run(build, tmp_path)

    assert code != 0 and text == ""
    errors = errors_of(capsys)
    assert len(errors) == 1 and "xnor2_1.json" in errors[0]


def test_result_table_without_costs(build, tmp_path, capsys):
    path = build / "grid" / "ci" / "results" / "tt_n20C_1v20" / "xnor2_1.json"
    table = json.loads(path.read_text())
    del table["transients_task"]
    path.write_text(json.dumps(table))

    code, _ = run(build, tmp_path)

    assert code != 0
    assert len(errors_of(capsys)) == 1


@pytest.mark.parametrize("text", ["not json", '{"verdict": "PASS", "checks": {"arcs": {"items": '
                                  '[{"name": "x/tt_n37C_1v21/delay/A-Y/rise", "status": "pass"}]}}}'])
def test_garbled_signoff_report(build, tmp_path, capsys, text):
    path = write_signoff(build, [])
    path.write_text(text)

    code, _ = run(build, tmp_path)

    assert code != 0
    errors = errors_of(capsys)
    assert len(errors) == 1 and "report.json" in errors[0]


# checks of a finished band

def band(rows):
    return {"temperatures": [-40.0, -20.0], "supplies": [1.2, 1.3], "split_at": 0.5, "midpoints": rows,
            "transients": 120, "sessions": 3, "seconds": 40.0}


def band_row(cell, kind, interval, condition, ratio, why=None):
    worst = None if ratio is None else {"edge": "A->Y rise when 1", "quantity": "delay", "slew": 0.01,
                                        "load": 0.07, "table": 1.0, "simulated": 1.0, "ratio": ratio}
    return {"cell": KIT + cell, "kind": kind, "interval": interval, "condition": condition, "ratio": ratio,
            "worst": worst, "why": why}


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
    # worst first, the check without a value at the top
    lines = [line for line in text.splitlines() if line.startswith("| ") and "midpoint" not in line]
    order = [line.split("|")[3].strip() for line in lines if "tt_n" in line.split("|")[3]]
    assert order[:3] == ["tt_n30C_1v25", "tt_n40C_1v25", "tt_n30C_1v20"]


def test_garbled_band_checks(build, tmp_path, capsys):
    (build / "grid" / "ci" / "partial_midpoints.json").write_text(json.dumps({"temperatures": [-40.0]}))

    code, _ = run(build, tmp_path)

    assert code != 0
    errors = errors_of(capsys)
    assert len(errors) == 1 and "partial_midpoints.json" in errors[0]
