"""The CI sample, the order of the characterisation pool and the record of each run."""

import json
from datetime import datetime, timezone

import pytest

from tundra_arcs import characterise, flow
from tundra_arcs.cli import main
from tundra_arcs.conditions import parse

FA = "sky130_fd_sc_hd__fa_1"


def test_sample_leaves_fa_1_out_of_the_cold_condition_only():
    assert set(flow.CI_SAMPLE) == set(flow.CI_CONDITIONS)
    assert FA in flow.CI_SAMPLE["tt_025C_1v80"]
    assert FA not in flow.CI_SAMPLE["ff_n40C_1v95"]
    assert set(flow.CI_SAMPLE["ff_n40C_1v95"]) == set(flow.CELLS) - {FA}


def test_one_list_goes_to_every_condition():
    chosen = flow.by_condition(["xnor2_1", "fa_1"], [parse("tt_025C_1v80"), "ff_n40C_1v95"])

    assert chosen == {"tt_025C_1v80": ("xnor2_1", "fa_1"), "ff_n40C_1v95": ("xnor2_1", "fa_1")}


def test_a_mapping_gives_each_condition_its_own_cells():
    chosen = flow.by_condition(flow.CI_SAMPLE, ["ff_n40C_1v95"])

    assert chosen == {"ff_n40C_1v95": flow.CI_SAMPLE["ff_n40C_1v95"]}


def test_a_condition_the_mapping_lacks_fails():
    with pytest.raises(flow.MissesError, match="no cells chosen for tt_100C_1v80"):
        flow.by_condition(flow.CI_SAMPLE, ["tt_025C_1v80", "tt_100C_1v80"])


@pytest.mark.parametrize("order", [("xnor2_1", "fa_1"), ("fa_1", "xnor2_1")])
def test_pool_starts_the_dearest_task_first(monkeypatch, tmp_path, order):
    started = []

    class Pool:
        def __init__(self, max_workers):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def submit(self, function, task):
            started.append(characterise.short(task.cell))
            from concurrent.futures import Future
            future = Future()
            future.set_result({"task": task.name, "skipped": True, "transients": 0, "seconds": 0.0, "sessions": 0})
            return future

    monkeypatch.setattr(flow, "ProcessPoolExecutor", Pool)
    flow.characterise_all(list(order), [parse("tt_025C_1v80")], tmp_path, jobs=1)

    assert started == ["fa_1", "xnor2_1"]


def test_run_without_lists_takes_the_sample(monkeypatch, tmp_path):
    seen = {}

    def fake_run(cells, conditions, build, jobs, rerun, variant):
        seen.update(cells=cells, conditions=[c.name for c in conditions], rerun=rerun)
        assert (build, variant) == (tmp_path, "")
        return 0

    monkeypatch.setattr(flow, "run", fake_run)
    assert main(["run", "--build", str(tmp_path)]) == 0
    assert seen == {"cells": flow.CI_SAMPLE, "conditions": list(flow.CI_CONDITIONS), "rerun": None}

    assert main(["run", "--conditions", "ff_n40C_1v95", "--build", str(tmp_path)]) == 0
    assert seen["cells"] == list(flow.CELLS)
    assert seen["conditions"] == ["ff_n40C_1v95"]


def test_rerun_writes_the_sample(monkeypatch, tmp_path):
    seen = {}

    def fake_run(cells, conditions, build, jobs, rerun, variant):
        seen.update(cells=cells, rerun=rerun)
        return 0

    monkeypatch.setattr(flow, "run", fake_run)
    assert main(["run", "--rerun-cells", "xnor2_1", "--rerun-conditions", "ff_n40C_1v95",
                 "--build", str(tmp_path)]) == 0
    assert seen == {"cells": flow.CI_SAMPLE, "rerun": (["xnor2_1"], ["ff_n40C_1v95"])}


def test_record_run_appends_one_line_a_call(tmp_path):
    reports = [{"task": "inv_1.tt.tt_025C_1v80", "skipped": False, "transients": 170, "seconds": 9.04},
               {"task": "nand2_1.tt.tt_025C_1v80", "skipped": True, "transients": 0, "seconds": 0.0}]
    started = datetime(2026, 1, 2, 3, 4, 5, tzinfo=timezone.utc)
    flow.record_run(tmp_path, started, 12.34, reports, command="tundra-arcs run --conditions tt_025C_1v80")
    flow.record_run(tmp_path, started, 1.0, reports[1:], command="tundra-arcs run")
    lines = (tmp_path / flow.RUNS).read_text().splitlines()
    assert len(lines) == 2
    first = json.loads(lines[0])
    assert first["command"] == "tundra-arcs run --conditions tt_025C_1v80"
    assert first["started"] == "2026-01-02T03:04:05+00:00"
    assert first["wall_s"] == 12.3
    assert first["tasks"] == [{"task": "inv_1.tt.tt_025C_1v80", "made": True, "transients": 170, "seconds": 9.0},
                              {"task": "nand2_1.tt.tt_025C_1v80", "made": False, "transients": 0, "seconds": 0.0}]
    assert first["commit"] == flow.revision()


def test_revision_is_none_outside_a_git_tree(monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    assert flow.revision() is None


def test_a_miss_is_described_by_what_it_measured():
    point = {"arc": "A->Y negative_unate 1", "edge": "fall", "slew": 8.290569999999999, "load": 0.00078407}
    centre = dict(point, why="delay between points off by 10.01 ps", swing_v=None, direction=None)
    swing = dict(point, why="did not switch", swing_v=0.12, direction="rise")
    disable = dict(point, why="driver current below the floor", swing_v=None, direction=None,
                   current_ua=0.8, end_current_ua=0.01)

    assert flow.described(centre) == \
        "A->Y negative_unate 1 fall at slew 8.291 ns, load 0.7841 fF: delay between points off by 10.01 ps"
    assert flow.described(swing).endswith("did not switch, swing 0.12 V rise")
    assert flow.described(disable).endswith("below the floor, driver 0.8 uA before the edge, 0.01 uA at the end")
