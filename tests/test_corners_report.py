"""The corners report on small made-up make corners outputs (no ngspice, no signoff)."""

import hashlib
import importlib.util
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
spec = importlib.util.spec_from_file_location(
    "write_corners_report", Path(__file__).parent.parent / "tools" / "write_corners_report.py")
corners = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corners)

FIXTURES = Path(__file__).parent / "fixtures" / "corners"
CELLS = corners.flow.CELLS
INV = "sky130_fd_sc_hd__inv_1"
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
STEPS = {"cell_fall": 100, "cell_rise": 110, "fall_transition": 40, "rise_transition": 44}
TABLES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
SS = [name for name in corners.CORNERS if name.startswith("ss_")]
# default error of each corner; the ss corners miss 25% and are left out
BASE = {name: 0.26 + 0.01 * SS.index(name) if name in SS else 0.08 for name in corners.CORNERS}
EXTRACTED = {"ss_n40C_1v28": 0.12, "tt_025C_1v80": 0.05}
LEFT_OUT_REASON = "the kit median misses 25% on plain netlists"


def own_ps(cell, table, i, j):
    """Our table's value, all different within a table: inv_1's cell_fall is 106, 206, 306 along the slews."""
    return STEPS[table] * (1 + i + 3 * j) + CELLS.index(cell)


def liberty(corner):
    lines = [f'library ("tundra_{corner}") {{', '  time_unit : "1ns";', "  capacitive_load_unit (1, pf);",
             '  lu_table_template ("tundra_delay_1") {', "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{", ".join(map(str, SLEWS))}");', f'    index_2 ("{", ".join(map(str, LOADS))}");',
             "  }"]
    for cell in CELLS:
        lines += [f'  cell ("{cell}") {{', '    pin ("A") { direction : input; }', '    pin ("Y") {',
                  "      direction : output;", "      timing () {", '        related_pin : "A";',
                  "        timing_sense : negative_unate;", "        timing_type : combinational;"]
        for table in TABLES:
            rows = ", ".join('"' + ", ".join(f"{own_ps(cell, table, i, j) / 1000:.6g}" for j in range(3)) + '"'
                             for i in range(3))
            lines += [f'        {table} ("tundra_delay_1") {{',
                      f'          index_1 ("{", ".join(map(str, SLEWS))}");',
                      f'          index_2 ("{", ".join(map(str, LOADS))}");',
                      f"          values ({rows});", "        }"]
        lines += ["      }", "    }", "  }"]
    return "\n".join(lines + ["}"]) + "\n"


def default_rows(corner, base):
    """Every entry, its error spread evenly from 0.6 to 1.4 of the base, so that the median is the base."""
    rows = []
    for cell in CELLS:
        for table in TABLES:
            for k in range(9):
                i, j = divmod(k, 3)
                error = base * (0.6 + 0.1 * k)
                rows.append((cell, table, i, j, own_ps(cell, table, i, j) / (1 + error)))
    return rows


def write_csv(path, rows):
    lines = [",".join(corners.CSV_HEADER)]
    for cell, table, i, j, kit in rows:
        lines.append(f"{cell},A-Y,combinational,{table},{i} {j},{own_ps(cell, table, i, j):.6g},{kit:.6g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def median_of(rows):
    return 100 * corners.median([abs(own_ps(c, t, i, j) - float(f"{kit:.6g}")) / float(f"{kit:.6g}")
                                 for c, t, i, j, kit in rows])


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def arcs_items(corner):
    return [{"name": f"{cell}/{corner}/{kind}/A-Y/{edge}", "status": "pass", "text": "", "gate": True,
             "table_ps": 100.0, "ngspice_ps": [100.0, 100.0]}
            for cell in CELLS for kind in ("delay", "slew") for edge in ("fall", "rise")]


def corner_toml(names, libraries):
    lines = []
    for name in names:
        condition = corners.parse(name)
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{condition.process}"',
                  f"vdd = {condition.voltage}", f"temp = {condition.temperature:g}"]
        if name in libraries:
            lines.append(f'lib = ["{libraries[name]}"]')
        lines.append("")
    return "\n".join(lines)


class Tree:
    """A project root holding what make corners leaves behind, with every input the report reads."""

    def __init__(self, root, rows=None, base=None, extracted=None, left_out=None):
        self.root = root
        self.rows = {name: (rows or {}).get(name) or default_rows(name, (base or BASE)[name])
                     for name in corners.CORNERS}
        self.medians = {name: median_of(self.rows[name]) for name in corners.CORNERS}
        self.left_out = [name for name in corners.CORNERS if self.medians[name] > 25] if left_out is None else left_out
        self.extracted = dict(EXTRACTED if extracted is None else extracted)
        self.pending = [f"tundra-release:liberty:{name}/present  {LEFT_OUT_REASON}, at {self.medians[name]:.1f}%"
                        for name in self.left_out]
        self.pending.append("plan:power  leakage and internal power are not characterised")
        self.complete_items = []
        self.write()

    def library(self, corner, build="build"):
        return f"{build}/lib/{corner}/tundra_{corner}.lib"

    def write(self):
        root = self.root
        (root / "signoff").mkdir(parents=True, exist_ok=True)
        libraries = {name: self.library(name) for name in corners.CORNERS}
        (root / "signoff" / "corners-complete.toml").write_text(corner_toml(corners.CORNERS, libraries))
        (root / "signoff" / "corners-release.toml").write_text(corner_toml(
            corners.CORNERS, {name: path for name, path in libraries.items() if name not in self.left_out}))
        for name in corners.CORNERS:
            (root / libraries[name]).parent.mkdir(parents=True, exist_ok=True)
            (root / libraries[name]).write_text(liberty(name))
            (root / libraries[name]).with_name("misses.json").write_text("[]\n")
            write_csv(root / "build/signoff/tundra-complete/models" / f"reference.{name}.csv", self.rows[name])
        self.write_runs(root / "build" / "runs.jsonl", corners.CORNERS)
        self.write_study()
        self.write_reports()

    def write_runs(self, path, names):
        tasks = corners.task_names(names)
        first = {"commit": "1111111", "command": "tundra-arcs run --conditions every corner",
                 "started": "2026-01-01T00:00:00+00:00", "wall_s": 100.0,
                 "tasks": [{"task": task, "made": True, "transients": 10, "seconds": 1.0} for task in tasks]}
        # a later invocation remakes tt_025C_1v80's tables and reuses the rest
        again = {"commit": "2222222", "command": "tundra-arcs run --conditions tt_025C_1v80 again",
                 "started": "2026-01-02T00:00:00+00:00", "wall_s": 10.0,
                 "tasks": [{"task": task, "made": task.endswith("tt_025C_1v80"), "transients": 10, "seconds": 1.0}
                           for task in tasks]}
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(first) + "\n" + json.dumps(again) + "\n")

    def write_study(self):
        root = self.root
        libraries = {name: self.library(name, "build/kit_c") for name in corners.STUDY_CORNERS}
        (root / "signoff" / "corners-kit_c-complete.toml").write_text(corner_toml(corners.STUDY_CORNERS, libraries))
        study = {name: path for name, path in libraries.items() if self.extracted[name] * 100 <= 10}
        (root / "signoff" / "corners-kit_c-study.toml").write_text(corner_toml(corners.STUDY_CORNERS, study))
        cells = ", ".join(f'"{cell}"' for cell in CELLS if not cell.endswith("ebufn_2"))
        (root / corners.KIT_C_CONFIG).write_text(f"[library]\ncells = [{cells}]\n")
        for name in corners.STUDY_CORNERS:
            (root / libraries[name]).parent.mkdir(parents=True, exist_ok=True)
            (root / libraries[name]).write_text(liberty(name))
            write_csv(root / "build/signoff/tundra-kit_c-complete/models" / f"reference.{name}.csv",
                      default_rows(name, self.extracted[name]))
        self.write_runs(root / "build" / "kit_c" / "runs.jsonl", corners.STUDY_CORNERS)

    def hashes(self, names, build="build"):
        return {self.library(name, build): hashlib.sha256((self.root / self.library(name, build)).read_bytes())
                .hexdigest() for name in names}

    def write_reports(self):
        root = self.root
        complete = {"figures": {f"kit_median_error_{name}_plain_pct": self.medians[name] for name in corners.CORNERS},
                    "reference": [{"name": f"{name}/plain", "status": "pass" if self.medians[name] <= 25 else "fail",
                                   "text": "", "gate": True} for name in corners.CORNERS],
                    "arcs": [item for name in corners.CORNERS for item in arcs_items(name)] + self.complete_items}
        write_json(root / "build/signoff/tundra-complete/report.json", report(
            "tundra-complete", complete["figures"], {"reference": complete["reference"], "arcs": complete["arcs"]},
            self.hashes(corners.CORNERS)))
        kept = [name for name in corners.CORNERS if name not in self.left_out]
        present = [{"name": f"{name}/present", "status": "fail", "text": "", "may_stand": True,
                    "pending": LEFT_OUT_REASON} for name in self.left_out]
        write_json(root / "build/signoff/tundra-release/report.json", report(
            "tundra-release", {f"kit_median_error_{name}_plain_pct": self.medians[name] for name in kept},
            {"reference": [item for item in complete["reference"] if item["name"].split("/")[0] in kept],
             "arcs": [item for name in kept for item in arcs_items(name)], "liberty": present},
            self.hashes(kept)))

        medians = {name: median_of(default_rows(name, self.extracted[name])) for name in corners.STUDY_CORNERS}
        reference = [{"name": f"{name}/extracted", "status": "pass" if medians[name] <= 10 else "fail", "text": ""}
                     for name in corners.STUDY_CORNERS]
        figures = {f"kit_median_error_{name}_extracted_pct": medians[name] for name in corners.STUDY_CORNERS}
        write_json(root / "build/signoff/tundra-kit_c-complete/report.json", report(
            "tundra-kit_c-complete", figures, {"reference": reference}, self.hashes(corners.STUDY_CORNERS, "build/kit_c")))
        kept = [name for name in corners.STUDY_CORNERS if medians[name] <= 10]
        write_json(root / "build/signoff/tundra-kit_c-study/report.json", report(
            "tundra-kit_c-study", {key: value for key, value in figures.items() if any(n in key for n in kept)},
            {"reference": [item for item in reference if item["name"].split("/")[0] in kept]},
            self.hashes(kept, "build/kit_c")))
        (root / "signoff" / "pending").write_text("\n".join(self.pending) + "\n")

    def kit_at(self, corner, cell, table, i, j, build="complete"):
        rows = self.rows[corner] if build == "complete" else default_rows(corner, self.extracted[corner])
        return next(float(f"{kit:.6g}") for c, t, a, b, kit in rows if (c, t, a, b) == (cell, table, i, j))

    def write_sweep(self, kind, supplies):
        path = self.root / corners.SWEEPS[kind]
        edge = {"cell": INV, "related_pin": "A", "pin": "Y", "when": "", "input_edge": "rise", "output_edge": "fall",
                "slew_ns": 0.1, "load_pf": 0.01,
                "sections": {"tt": 400.0, "ss": supplies[4][1], "ff": 300.0, "sf": 350.0, "fs": 450.0},
                "supplies": supplies}
        write_json(path, {"generator": "tundra_arcs.analysis.sweep", "commit": "3333333",
                          "command": "python -m tundra_arcs.analysis.sweep --corner ss_n40C_1v28",
                          "corner": "ss_n40C_1v28", "netlists": None if kind == "plain" else "/x/build/kit_c/netlists",
                          "edges": [edge]})


def report(name, figures, checks, inputs):
    failed = any(item["status"] != "pass" and "pending" not in item for items in checks.values() for item in items)
    return {"version": "1.6c", "name": name, "top": None, "verdict": "FAIL" if failed else "OPEN", "release": False,
            "not_run": [], "figures": figures,
            "checks": {check: {"status": "pass", "seconds": 1.0, "items": items, "figures": {}, "notes": []}
                       for check, items in checks.items()},
            "inputs": inputs}


SUPPLY_VOLTS = [1.08, 1.13, 1.18, 1.23, 1.28, 1.33, 1.38, 1.43, 1.48]


def sweeps(tree):
    # the plain ss section is 8 ps above the kit at 1.28 V and 32 ps below it at 1.33 V: 1.28 + 0.2 x 0.05 V
    kit = tree.kit_at("ss_n40C_1v28", INV, "cell_fall", 1, 1)
    tree.write_sweep("plain", [[volts, kit + 8 + 40 * (4 - k)] for k, volts in enumerate(SUPPLY_VOLTS)])
    extracted = tree.kit_at("ss_n40C_1v28", INV, "cell_fall", 1, 1, "kit_c")
    tree.write_sweep("extracted", [[volts, extracted + 100 + 10 * (8 - k)] for k, volts in enumerate(SUPPLY_VOLTS)])


@pytest.fixture
def tree(tmp_path):
    made = Tree(tmp_path / "project")
    sweeps(made)
    return made


def run(tree, *extra):
    output = tree.root / "reports" / "corners.md"
    code = corners.main(["--root", str(tree.root), "--commit", "abc1234", *extra])
    return code, output.read_text() if output.exists() else ""


def fails(tree, capsys, *extra):
    code, text = run(tree, *extra)
    assert code == 1 and text == ""
    return capsys.readouterr().err


# the whole report

def test_report_and_plot(tree):
    code, text = run(tree)

    assert code == 0
    assert text.startswith("<!-- Generated by `PYTHONPATH=src python3 tools/write_corners_report.py`")
    # the first invocation's tables stand at 15 corners, the second's at tt_025C_1v80
    assert "| 2026-01-01T00:00:00+00:00 | 1111111 | `tundra-arcs run --conditions every corner` | 120 | 128 | 0 |" in text
    assert "| 2026-01-02T00:00:00+00:00 | 2222222 | `tundra-arcs run --conditions tt_025C_1v80 again` | 8 | 8 | 120 |" in text
    assert "| tundra-complete | `signoff run signoff/tundra.toml -D set=complete` | FAIL | abc1234 (this report's) |" in text
    assert "| tundra-release | `signoff run signoff/tundra.toml -D set=release` | OPEN | abc1234 (this report's) |" in text
    # median 8% from errors spread 4.8% to 11.2%, the worst 11.2% at the last point
    assert "| ff_100C_1v65 | ff | 100 | 1.65 | 8.0% | met | 8.0% | +11.2% | 8.0% | +11.2% | release |" in text
    assert "| ff_100C_1v65 | delay | +11.2% |" in text
    assert "| ss_n40C_1v28 | ss | -40 | 1.28 | 28.0% | missed | 28.0% | +39.2% | 28.0% | +39.2% | left out |" in text
    assert "| tt_025C_1v80 | 32 | 0 | 0 | pass |" in text
    assert "| ss_n40C_1v28 | - | - | - | left out |" in text
    assert "the kit median misses 25% on plain netlists, at 28.0%" in text
    # eight ss corners failed their median, nothing else failed
    assert "kit median of a corner that the release set leaves out (8) or stands under a signoff/pending row (0)" in text
    plot = tree.root / "reports" / "corners" / "errors.png"
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_and_report_rewritten_alike(tree):
    assert run(tree)[0] == 0
    plot = tree.root / "reports" / "corners" / "errors.png"
    first = plot.read_bytes()
    plot.unlink()

    assert run(tree)[0] == 0
    assert plot.read_bytes() == first


def test_check_takes_the_written_commit(tree):
    assert run(tree)[0] == 0

    assert corners.main(["--root", str(tree.root), "--check"]) == 0
    assert corners.main(["--root", str(tree.root), "--check", "--commit", "def5678"]) == 1


def test_check_compares_the_markdown(tree):
    code, text = run(tree)
    assert code == 0
    assert run(tree, "--check")[0] == 0

    (tree.root / "reports" / "corners.md").write_text(text.replace("28.0%", "27.0%", 1))
    assert run(tree, "--check")[0] == 1


# figures

def test_hand_calculated_medians_and_worsts(tmp_path):
    # inv_1's own entries: cell_fall 106, 206 and 406 ps, fall_transition 46, 86 and 126 ps
    rows = [(INV, "cell_fall", 0, 0, 100.0),          # +6%
            (INV, "cell_fall", 1, 0, 250.0),          # -17.6%
            (INV, "cell_fall", 0, 1, 350.0),          # +16%
            (INV, "fall_transition", 0, 0, 40.0),     # +15%
            (INV, "fall_transition", 1, 0, 80.0),     # +7.5%
            (INV, "fall_transition", 2, 0, 150.0)]    # -16%
    tree = Tree(tmp_path / "project", rows={"tt_025C_1v80": rows})
    sweeps(tree)

    code, text = run(tree)

    # delay median 16%, slew 15%, all six (15 + 16) / 2 = 15.5%; a factor of 2 or a swap would show
    assert code == 0
    assert "| tt_025C_1v80 | tt | 25 | 1.8 | 15.5% | met | 16.0% | -17.6% | 15.0% | -16.0% | release |" in text
    assert "| tt_025C_1v80 | delay | -17.6% | inv_1 | A-Y | cell_fall | 0.1 | 0.001 | 206 | 250 |" in text
    assert "| tt_025C_1v80 | slew | -16.0% | inv_1 | A-Y | fall_transition | 1 | 0.001 | 126 | 150 |" in text


def point(error, line):
    return {"error": error, "line": line}


def test_worst_in_both_orders():
    small, large = point(0.1, 2), point(0.3, 3)

    assert corners.worst([small, large]) is large
    assert corners.worst([large, small]) is large


def test_worst_first_among_equals():
    first, second = point(0.3, 2), point(0.3, 3)

    assert corners.worst([first, second]) is first


@pytest.mark.parametrize("order", [1, -1])
def test_medians_and_worsts_in_both_orders(tmp_path, order):
    rows = [(INV, "cell_fall", 0, 0, 100.0),          # +6%
            (INV, "cell_fall", 1, 0, 103.0),          # +100%
            (INV, "cell_fall", 2, 0, 300.0),          # +2%
            (INV, "fall_transition", 0, 0, 23.0),     # +100%
            (INV, "fall_transition", 1, 0, 100.0),    # -14%
            (INV, "fall_transition", 2, 0, 140.0)]    # -10%
    tree = Tree(tmp_path / "project", rows={"tt_025C_1v80": rows[::order]})
    sweeps(tree)

    code, text = run(tree)

    assert code == 0
    # delay 2, 6 and 100%, slew 10, 14 and 100%, all six (10 + 14) / 2 = 12%
    assert "| tt_025C_1v80 | tt | 25 | 1.8 | 12.0% | met | 6.0% | +100.0% | 14.0% | +100.0% | release |" in text
    assert "| tt_025C_1v80 | delay | +100.0% | inv_1 | A-Y | cell_fall | 0.1 | 0.001 | 206 | 103 |" in text
    assert "| tt_025C_1v80 | slew | +100.0% | inv_1 | A-Y | fall_transition | 0.01 | 0.001 | 46 | 23 |" in text


LIBRARY = {"path": "tundra.lib", "cells": [INV],
           "tables": {(INV, "A-Y", "combinational", "cell_fall"): [(SLEWS, LOADS, [[0.1, 0.2, 0.3]] * 3)]}}


def csv_point(own, index=(0, 1), kit=150.0):
    return {"cell": INV, "arc": "A-Y", "timing_type": "combinational", "table": "cell_fall", "index": index,
            "occurrence": 0, "own_ps": own, "kit_ps": kit, "line": 2}


@pytest.mark.parametrize("share", [0.9e-5, -0.9e-5])
def test_csv_value_just_inside_the_liberty(share):
    assert corners.locate(csv_point(200 * (1 + share)), LIBRARY, "x.csv") == (0.01, 0.01)


@pytest.mark.parametrize("share", [1.1e-5, -1.1e-5])
def test_csv_value_just_outside_the_liberty(share):
    with pytest.raises(corners.ReportError, match="x.csv: line 2 gives"):
        corners.locate(csv_point(200 * (1 + share)), LIBRARY, "x.csv")


def test_csv_index_outside_the_table():
    with pytest.raises(corners.ReportError, match="outside the 3 by 3 table"):
        corners.locate(csv_point(200, (0, 3)), LIBRARY, "x.csv")


def swept(slew):
    return {"cell": INV, "related_pin": "A", "pin": "Y", "when": "", "output_edge": "fall", "slew_ns": slew,
            "load_pf": 0.01}


def test_sweep_point_just_inside_the_index():
    run = {"name": "tundra-complete"}

    assert corners.kit_value(swept(0.01 * (1 + 0.9e-5)), [csv_point(200)], LIBRARY, run) == 150.0


def test_sweep_point_just_outside_the_index():
    with pytest.raises(corners.ReportError, match="no kit value of inv_1 A-Y cell_fall"):
        corners.kit_value(swept(0.01 * (1 + 1.1e-5)), [csv_point(200)], LIBRARY, {"name": "tundra-complete"})


def test_two_groups_of_one_name_apart():
    points = [{"cell": "c", "arc": "A-Y", "timing_type": "combinational", "table": table}
              for table in ("cell_fall", "cell_fall", "cell_rise", "cell_fall", "cell_rise")]

    corners.mark_occurrences(points)

    assert [p["occurrence"] for p in points] == [0, 0, 0, 1, 1]


# signoff's own files

def test_real_signoff_files(tmp_path, monkeypatch):
    # report.json of a signoff run at tt_025C_1v80 (arcs items cut to xnor2_1 and ebufn_2), the xnor2_1
    # A to Y rows of its reference CSV, and the xnor2_1 cell of the Liberty it judged
    monkeypatch.setitem(corners.RUNS, "sample", ("tundra", "tundra", "signoff run signoff/tundra.toml", ""))
    folder = tmp_path / "build" / "signoff" / "tundra"
    (folder / "models").mkdir(parents=True)
    shutil.copy(FIXTURES / "report.tundra.json", folder / "report.json")
    shutil.copy(FIXTURES / "reference.tt_025C_1v80.xnor2_1.csv", folder / "models" / "reference.tt_025C_1v80.csv")

    run = corners.read_signoff(tmp_path, "sample")
    points = corners.read_reference(tmp_path, run, "tt_025C_1v80")
    library = corners.read_library(FIXTURES, "tundra_tt_025C_1v80.xnor2_1.lib")

    assert run["figures"]["kit_median_error_tt_025C_1v80_plain_pct"] == pytest.approx(10.9649, abs=1e-4)
    assert corners.arcs_at(run, "tt_025C_1v80") == {"passed": 76, "failed": 16, "held": 16, "verdict": "open",
                                                    "count": 92}
    # xnor2_1's A to Y is not unate, so two timing groups share each name
    assert {p["occurrence"] for p in points} == {0, 1}
    for found in points:
        corners.locate(found, library, "reference.tt_025C_1v80.csv")


def test_row_of_another_library_fails(tree, capsys):
    path = tree.root / "build/signoff/tundra-complete/models/reference.ff_100C_1v65.csv"
    lines = path.read_text().splitlines()
    fields = lines[1].split(",")
    fields[5] = f"{float(fields[5]) + 1:g}"
    lines[1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")

    assert "reference.ff_100C_1v65.csv: line 2 gives 101 ps where" in fails(tree, capsys)


# missing and garbled inputs

def test_corner_without_csv_fails(tree, capsys):
    (tree.root / "build/signoff/tundra-complete/models/reference.ff_n40C_1v56.csv").unlink()

    assert "reference.ff_n40C_1v56.csv: reference CSV of ff_n40C_1v56 is missing" in fails(tree, capsys)


@pytest.mark.parametrize("change", [
    lambda line: line.rsplit(",", 1)[0],
    lambda line: line.rsplit(",", 1)[0] + ",fast",
    lambda line: line.replace(",0 0,", ",0 x,"),
    lambda line: line.replace(",cell_fall,", ",cell_sideways,"),
    lambda line: line.rsplit(",", 1)[0] + ",nan",
])
def test_garbled_csv_row_fails(tree, capsys, change):
    path = tree.root / "build/signoff/tundra-complete/models/reference.ff_n40C_1v56.csv"
    lines = path.read_text().splitlines()
    lines[2] = change(lines[1])
    path.write_text("\n".join(lines) + "\n")

    assert "reference.ff_n40C_1v56.csv: line 3 is garbled" in fails(tree, capsys)


def test_csv_with_another_header_fails(tree, capsys):
    path = tree.root / "build/signoff/tundra-complete/models/reference.ff_n40C_1v56.csv"
    path.write_text(path.read_text().replace("own_ps,kit_ps", "kit_ps,own_ps", 1))

    assert "not signoff's reference columns" in fails(tree, capsys)


def edit_report(tree, name, change):
    path = tree.root / "build" / "signoff" / name / "report.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_missing_figure_fails(tree, capsys):
    edit_report(tree, "tundra-complete", lambda data: data["figures"].pop("kit_median_error_tt_100C_1v80_plain_pct"))

    assert "no figure kit_median_error_tt_100C_1v80_plain_pct" in fails(tree, capsys)


def test_figure_of_extracted_netlists_fails(tree, capsys):
    def change(data):
        data["figures"]["kit_median_error_tt_100C_1v80_extracted_pct"] = \
            data["figures"].pop("kit_median_error_tt_100C_1v80_plain_pct")

    edit_report(tree, "tundra-complete", change)

    assert "so signoff judged other netlists" in fails(tree, capsys)


def test_figure_apart_from_csv_fails(tree, capsys):
    def change(data):
        data["figures"]["kit_median_error_tt_100C_1v80_plain_pct"] *= 2

    edit_report(tree, "tundra-complete", change)

    assert "kit_median_error_tt_100C_1v80_plain_pct is 16.0000% where" in fails(tree, capsys)


def test_figure_just_inside_agreement(tree):
    def change(data):
        data["figures"]["kit_median_error_tt_100C_1v80_plain_pct"] += 0.009

    edit_report(tree, "tundra-complete", change)

    assert run(tree)[0] == 0


def test_figure_just_outside_agreement(tree, capsys):
    def change(data):
        data["figures"]["kit_median_error_tt_100C_1v80_plain_pct"] += 0.011

    edit_report(tree, "tundra-complete", change)

    assert "where build/signoff/tundra-complete/models/reference.tt_100C_1v80.csv gives" in fails(tree, capsys)


def test_report_of_another_run_fails(tree, capsys):
    edit_report(tree, "tundra-release", lambda data: data.update(name="tundra-ci"))

    assert "build/signoff/tundra-release/report.json: signoff report is garbled" in fails(tree, capsys)


def test_missing_release_run_fails(tree, capsys):
    (tree.root / "build/signoff/tundra-release/report.json").unlink()

    assert "build/signoff/tundra-release/report.json: signoff report (run `signoff run signoff/tundra.toml " \
           "-D set=release`) is missing" in fails(tree, capsys)


def test_corner_list_short_of_sixteen_fails(tree, capsys):
    path = tree.root / "signoff" / "corners-release.toml"
    path.write_text(path.read_text().split("[[corner]]\nname = \"tt_100C_1v80\"")[0])

    assert "signoff/corners-release.toml: lists 15 corners, not the 16 kit corners (lacking tt_100C_1v80" \
        in fails(tree, capsys)


def test_library_rewritten_after_signoff_fails(tree, capsys):
    path = tree.root / tree.library("ff_100C_1v95")
    path.write_text(path.read_text() + "\n")

    assert "tundra_ff_100C_1v95.lib: rewritten after tundra-complete ran" in fails(tree, capsys)


def test_table_no_invocation_made_fails(tree, capsys):
    path = tree.root / "build" / "runs.jsonl"
    lines = [json.loads(line) for line in path.read_text().splitlines()]
    for line in lines:
        for task in line["tasks"]:
            if task["task"] == "fa_1.ss.ss_100C_1v40":
                task["made"] = False
    path.write_text("".join(json.dumps(line) + "\n" for line in lines))

    assert "build/runs.jsonl: no invocation made 1 of the 128 tables, among them fa_1.ss.ss_100C_1v40" \
        in fails(tree, capsys)


def test_garbled_runs_line_fails(tree, capsys):
    path = tree.root / "build" / "runs.jsonl"
    path.write_text(path.read_text() + '{"commit": "x", "command": "tundra-arcs run"\n')

    assert "build/runs.jsonl: line 3 is garbled" in fails(tree, capsys)


def test_note_of_a_transcribed_run_is_shown(tree):
    path = tree.root / "build" / "runs.jsonl"
    lines = [json.loads(line) for line in path.read_text().splitlines()]
    lines[0]["note"] = "written after the run from its console log"
    path.write_text("".join(json.dumps(line) + "\n" for line in lines))

    code, text = run(tree)

    assert code == 0
    assert "` (written after the run from its console log) |" in text


def test_note_that_is_not_text_fails(tree, capsys):
    path = tree.root / "build" / "runs.jsonl"
    lines = [json.loads(line) for line in path.read_text().splitlines()]
    lines[0]["note"] = 3
    path.write_text("".join(json.dumps(line) + "\n" for line in lines))

    assert "build/runs.jsonl: line 1 is garbled (TypeError: note 3)" in fails(tree, capsys)


def test_missing_misses_fails(tree, capsys):
    (tree.root / "build/lib/ss_n40C_1v76/misses.json").unlink()

    assert "build/lib/ss_n40C_1v76/misses.json: misses.json is missing" in fails(tree, capsys)


def test_garbled_miss_fails(tree, capsys):
    (tree.root / "build/lib/ss_n40C_1v76/misses.json").write_text(json.dumps([
        {"cell": "sky130_fd_sc_hd__fa_1", "arc": "A->SUM", "edge": "rise", "slew": 1.5, "load": 0.2,
         "why": "did not switch"}]))

    assert "build/lib/ss_n40C_1v76/misses.json: misses.json is garbled" in fails(tree, capsys)


# left out

def test_left_out_corner_with_its_median(tree):
    code, text = run(tree)

    assert code == 0
    assert "| ss_100C_1v40 | 26.0% | missed | the kit median misses 25% on plain netlists, at 26.0% |" in text


def test_left_out_table_holds_only_left_out_corners(tree):
    text = run(tree)[1]
    section = text.split("## Left out")[1].split("Cells left out")[0]

    assert section.count("| ss_") == 8
    assert "| tt_" not in section and "| ff_" not in section


def drop_cell(tree, corner, cell, misses):
    """Takes a cell out of a corner's library and its CSV, as a written library without it would be."""
    library = tree.root / tree.library(corner)
    text = library.read_text()
    start = text.index(f'  cell ("{cell}")')
    library.write_text(text[:start] + text[text.index("  cell (", start + 1):])
    library.with_name("misses.json").write_text(json.dumps(misses))
    rows = [row for row in tree.rows[corner] if row[0] != cell]
    tree.rows[corner] = rows
    tree.medians[corner] = median_of(rows)
    write_csv(tree.root / f"build/signoff/tundra-complete/models/reference.{corner}.csv", rows)
    tree.write_reports()


def test_cell_left_out_with_its_miss(tree):
    drop_cell(tree, "tt_100C_1v80", "sky130_fd_sc_hd__fa_1", [
        {"cell": "sky130_fd_sc_hd__fa_1", "arc": "A->SUM", "edge": "rise", "slew": 1.5, "load": 0.2,
         "why": "did not switch", "swing_v": 0.02, "direction": "up"}])

    code, text = run(tree)

    assert code == 0
    assert ("| tt_100C_1v80 | fa_1 | yes | build/lib/tt_100C_1v80/misses.json | A->SUM rise at slew 1.5 ns, "
            "load 200 fF: did not switch, swing 0.02 V up |") in text


def test_cell_left_out_under_a_pending_row(tree):
    drop_cell(tree, "tt_100C_1v80", "sky130_fd_sc_hd__fa_1", [])
    tree.pending.append("tundra:liberty:sky130_fd_sc_hd__fa_1/tt_100C_1v80/present  left out by hand for a test")
    tree.write_reports()

    code, text = run(tree)

    assert code == 0
    assert ("| tt_100C_1v80 | fa_1 | yes | signoff/pending tundra:liberty:sky130_fd_sc_hd__fa_1/tt_100C_1v80/present "
            "| left out by hand for a test |") in text


def test_cell_absent_without_a_record_fails(tree, capsys):
    drop_cell(tree, "tt_100C_1v80", "sky130_fd_sc_hd__fa_1", [])

    assert "lacks fa_1, which neither build/lib/tt_100C_1v80/misses.json nor signoff/pending accounts for" \
        in fails(tree, capsys)


# the measuring run

def test_failure_outside_left_out_corners_and_pending_rows_fails(tree, capsys):
    tree.complete_items.append({"name": f"{INV}/tt_025C_1v80/delay/A-Y/fall/between", "status": "fail", "text": ""})
    tree.write_reports()

    assert ("1 failed items are neither the median of a corner that signoff/corners-release.toml leaves out nor "
            "under a signoff/pending row") in fails(tree, capsys)


def test_failure_under_a_pending_row_passes(tree):
    tree.complete_items.append({"name": f"{INV}/tt_025C_1v80/delay/A-Y/fall/between", "status": "fail", "text": ""})
    tree.pending.append(f"tundra:arcs:{INV}/*/delay/*  tool: a reason of three words or more")
    tree.write_reports()

    code, text = run(tree)

    assert code == 0
    assert "or stands under a signoff/pending row (1)" in text


def test_row_of_the_release_run_does_not_cover_the_complete_run(tree, capsys):
    tree.complete_items.append({"name": f"{INV}/tt_025C_1v80/delay/A-Y/fall/between", "status": "fail", "text": ""})
    tree.pending.append(f"tundra-release:arcs:{INV}/*/delay/*  tool: a reason of three words or more")
    tree.write_reports()

    assert "1 failed items are neither" in fails(tree, capsys)


def test_missed_median_of_a_release_corner_fails(tmp_path, capsys):
    tree = Tree(tmp_path / "project", left_out=SS[1:])
    sweeps(tree)

    assert "reference:ss_100C_1v40/plain" in fails(tree, capsys)


def test_pending_rows_by_configuration_and_run_name():
    rows = [{"name": "tundra", "check": "arcs", "item": "x/*/delay/*", "reason": "r"},
            {"name": "tundra-release", "check": "liberty", "item": "ss_n40C_1v28/present", "reason": "s"}]

    assert corners.covering_row(rows, "tundra-complete", "tundra", "arcs", "x/tt/delay/A-Y/fall") is rows[0]
    assert corners.covering_row(rows, "tundra-kit_c-complete", "tundra-kit_c", "arcs", "x/tt/delay/A-Y/fall") is None
    assert corners.covering_row(rows, "tundra-complete", "tundra", "arcs", "x/tt/slew/A-Y/fall") is None
    assert corners.covering_row(rows, "tundra-release", "tundra", "liberty", "ss_n40C_1v28/present") is rows[1]
    assert corners.covering_row(rows, "tundra-complete", "tundra", "liberty", "ss_n40C_1v28/present") is None


# the ss study

def test_study_split_and_estimate(tree):
    code, text = run(tree)

    # plain 28% against extracted 12% at ss_n40C_1v28: 16 points of parasitics, 57% of the gap
    assert code == 0
    assert "| ss_n40C_1v28 | 28.0% | 28.0% | 12.0% | missed | 16.0 | 12.0 |" in text
    assert "| tt_025C_1v80 | 8.0% | 8.0% | 5.0% | met | 3.0 | 5.0 |" in text
    assert "At ss_n40C_1v28 the parasitics take 57% of the gap." in text
    assert "is an estimate that gives each the same shares as ss_n40C_1v28. It is not measured." in text
    # ss_100C_1v40 at 26%: 26 x 16 / 28 = 14.9 and 11.1
    assert "| ss_100C_1v40 | 26.0% | 14.9 | 11.1 |" in text


def test_supply_for_the_kit_delay(tree):
    code, text = run(tree)

    plain = text.split("### Sweep on plain netlists")[1].split("### Sweep on extracted")[0]
    extracted = text.split("### Sweep on extracted netlists")[1]
    assert code == 0
    assert "build/signoff/tundra-complete/models/reference.ss_n40C_1v28.csv" in plain
    assert "| 1.290 V |" in plain
    assert "build/signoff/tundra-kit_c-complete/models/reference.ss_n40C_1v28.csv" in extracted
    assert "| outside 1.08 to 1.48 V |" in extracted


def test_supply_text():
    supplies = [[1.2, 300.0], [1.3, 200.0], [1.4, 150.0]]

    assert corners.supply_text(supplies, 250.0, "s", "e") == "1.250 V"
    assert corners.supply_text(supplies, 150.0, "s", "e") == "1.400 V"
    assert corners.supply_text(supplies, 149.9, "s", "e") == "outside 1.2 to 1.4 V"
    assert corners.supply_text(supplies, 300.1, "s", "e") == "outside 1.2 to 1.4 V"


def test_supply_sweep_not_monotone_fails():
    with pytest.raises(corners.ReportError, match="not monotone"):
        corners.supply_text([[1.2, 300.0], [1.3, 200.0], [1.4, 250.0]], 260.0, "s", "e")


def test_sweep_point_outside_the_csv_fails(tree, capsys):
    path = tree.root / corners.SWEEPS["plain"]
    data = json.loads(path.read_text())
    data["edges"][0]["load_pf"] = 0.02
    path.write_text(json.dumps(data))

    assert "no kit value of inv_1 A-Y cell_fall at 0.1 ns and 0.02 pF" in fails(tree, capsys)


def test_missing_study_fails_by_default(tree, capsys):
    shutil.rmtree(tree.root / "build" / "kit_c")

    assert "build/kit_c/runs.jsonl: input of the ss study is missing" in fails(tree, capsys)


def test_missing_study_stated_when_allowed(tree):
    shutil.rmtree(tree.root / "build" / "kit_c")
    shutil.rmtree(tree.root / "build" / "sweep")

    code, text = run(tree, "--allow-missing-study")

    assert code == 0
    assert "--allow-missing-study" in text.splitlines()[0]
    assert "Not run, because build/kit_c/runs.jsonl is absent." in text
    assert "Not run, because build/sweep/ss_n40C_1v28.json is absent." in text
    assert "Not run, because build/kit_c/sweep/ss_n40C_1v28.json is absent." in text


def test_garbled_study_input_fails_even_when_allowed(tree, capsys):
    (tree.root / corners.SWEEPS["plain"]).write_text("{")

    assert "build/sweep/ss_n40C_1v28.json: sweep does not read" in fails(tree, capsys, "--allow-missing-study")


def test_sweep_of_the_wrong_netlists_fails(tree, capsys):
    path = tree.root / corners.SWEEPS["extracted"]
    data = json.loads(path.read_text())
    data["netlists"] = None
    path.write_text(json.dumps(data))

    assert "build/kit_c/sweep/ss_n40C_1v28.json: sweep is garbled" in fails(tree, capsys)


def test_kit_placement_among_sections():
    sections = {"tt": 170.0, "ss": 188.0, "ff": 148.0, "sf": 145.0, "fs": 195.0}

    assert corners.placement(sections, 240.0) == "above every section (slowest fs)"
    assert corners.placement(sections, 140.0) == "below every section (fastest sf)"
    assert corners.placement(sections, 180.0) == "between tt and ss"
    assert corners.placement(sections, 170.0) == "between ff and tt"
    assert corners.placement(dict(reversed(list(sections.items()))), 180.0) == "between tt and ss"


def test_supply_spread_on_both_sides_of_the_corner():
    edge = {"cell": "sky130_fd_sc_hd__inv_1", "related_pin": "A", "pin": "Y", "when": "", "output_edge": "fall"}
    falling = dict(edge, supplies=[[1.08, 260.0], [1.28, 188.0], [1.48, 150.0]])
    rising = dict(edge, output_edge="rise", supplies=[[1.08, 4000.0], [1.28, 593.0], [1.48, 317.0]])
    both = {"edges": [falling, rising], "kit": [224.0, 455.0]}
    lower = {"edges": [falling, rising], "kit": [224.0, 4500.0]}

    assert corners.supply_spread(both, "ss_n40C_1v28") == (
        "Under ss the kit's delay is reached between 1.180 V (inv_1 A-Y cell_fall) and 1.380 V "
        "(inv_1 A-Y cell_rise) against the corner's 1.28 V. These lie on both sides of the corner's supply, "
        "so no one supply shift of our ss section gives the kit's table.")
    assert corners.supply_spread(lower, "ss_n40C_1v28") == (
        "Under ss the kit's delay is reached between 1.180 V (inv_1 A-Y cell_fall) and 1.180 V "
        "(inv_1 A-Y cell_fall) against the corner's 1.28 V, and 1 of the 2 edges do not reach it in the "
        "swept range.")
