"""The ss study's sweep of a few arcs against process section and supply."""

import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from tundra_arcs import characterise, kitlib, netlist
from tundra_arcs.analysis import sweep
from tundra_arcs.conditions import parse

CORNER = "ss_n40C_1v28"
INV_RISE, INV_FALL = sweep.EDGES[:2]
FACTORS = {"tt": 0.8, "ss": 1.0, "ff": 0.6, "sf": 0.9, "fs": 0.85}


def curve(section, volts, share=1.0):
    return 100.0 * FACTORS[section] * (1.28 / volts) ** 2 * share


def fake_run_job(job):
    edges = {}
    for number, swept in enumerate(job.edges):
        share = 1.0 + 0.1 * number
        edges[swept] = {"output_edge": "fall" if swept.input_edge == "rise" else "rise",
                        "slew_ns": 0.223607, "load_pf": 0.00773923,
                        "delays": [[v, curve(job.section, v, share)] for v in job.supplies],
                        "transients": len(job.supplies)}
    return {"job": job, "edges": edges, "transients": len(job.edges) * len(job.supplies), "seconds": 0.5}


def results_for(edges, section_ps=None, supply_ps=None, drop_section=None, supplies=None):
    jobs = sweep.jobs_for(CORNER, Path("build"), None, edges)
    results = []
    for job in jobs:
        if job.sweep == "process" and job.section == drop_section:
            continue
        if supplies is not None and job.sweep == "supply":
            job = sweep.Job(job.sweep, job.edges, job.section, job.temperature, tuple(supplies), job.corner, job.build)
        result = fake_run_job(job)
        for record in result["edges"].values():
            for row in record["delays"]:
                if job.sweep == "process" and job.section == "ss" and section_ps is not None:
                    row[1] = section_ps
                if job.sweep == "supply" and row[0] == 1.28 and supply_ps is not None:
                    row[1] = supply_ps
        results.append(result)
    return results


# supplies

def test_supplies_hold_nine_values_with_the_corner_supply_exactly():
    values = sweep.supplies(1.28)
    assert values == [1.08, 1.13, 1.18, 1.23, 1.28, 1.33, 1.38, 1.43, 1.48]
    assert values[4] == 1.28
    assert sweep.supplies(1.6)[0] == 1.4 and sweep.supplies(1.6)[-1] == 1.8


@pytest.mark.parametrize("voltage", [0.2, 0.0, -1.0, float("nan")])
def test_a_supply_without_room_below_fails(voltage):
    with pytest.raises(sweep.SweepError):
        sweep.supplies(voltage)


# picking edges and their point

@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    return characterise.plan("nand2_1", "ss", [-40.0], [1.28], CORNER, tmp_path_factory.mktemp("plan"))


def test_every_swept_edge_is_found_at_its_grid_centre(tmp_path):
    for cell in dict.fromkeys(s.cell for s in sweep.EDGES):
        task = characterise.plan(cell, "ss", [-40.0], [1.28], CORNER, tmp_path)
        for swept in (s for s in sweep.EDGES if s.cell == cell):
            index = sweep.pick(task, swept)
            edge = task.edges[index]
            assert (edge.state.related_pin, edge.state.pin, edge.input_edge) == \
                (swept.related_pin, swept.pin, swept.input_edge)
            slews, loads = task.grids[edge.pair]
            assert (len(slews), len(loads)) == (7, 7)
            assert sweep.point(task, index) == (slews[3], loads[3])


def test_nand2_edge_is_picked_by_its_state(nand2):
    rise = nand2.edges[sweep.pick(nand2, sweep.EDGES[2])]
    fall = nand2.edges[sweep.pick(nand2, sweep.EDGES[3])]
    assert (rise.state.when, rise.state.side, rise.output_edge) == ("B", (("B", 1),), "fall")
    assert (fall.state.when, fall.output_edge) == ("B", "rise")


@pytest.mark.parametrize("swept", [
    sweep.Swept("sky130_fd_sc_hd__nand2_1", "C", "Y", "B", "rise"),
    sweep.Swept("sky130_fd_sc_hd__nand2_1", "A", "Y", "!B", "rise"),
    sweep.Swept("sky130_fd_sc_hd__nand2_1", "A", "Y", "", "rise"),
    sweep.Swept("sky130_fd_sc_hd__nand2_1", "A", "Y", "B", "up"),
])
def test_an_edge_not_found_fails(nand2, swept):
    with pytest.raises(sweep.SweepError, match="no such edge"):
        sweep.pick(nand2, swept)


def test_two_matching_edges_fail(nand2):
    task = SimpleNamespace(cell=nand2.cell, edges=nand2.edges + nand2.edges[:1])
    with pytest.raises(sweep.SweepError, match="2 edges"):
        sweep.pick(task, sweep.EDGES[2])


@pytest.mark.parametrize("values, expected", [([1, 2, 3], 2), ([1, 2, 3, 4, 5, 6, 7], 4)])
def test_centre_of_an_odd_index(values, expected):
    assert sweep.centre(values) == expected


@pytest.mark.parametrize("values", [[], [1], [1, 2], [1, 2, 3, 4, 5, 6]])
def test_an_even_or_short_index_has_no_centre(values):
    with pytest.raises(sweep.SweepError, match="no centre"):
        sweep.centre(values)


def test_an_even_length_grid_fails(nand2):
    index = sweep.pick(nand2, sweep.EDGES[2])
    pair = nand2.edges[index].pair
    saved = nand2.grids[pair]
    try:
        nand2.grids[pair] = (saved[0][:6], saved[1])
        with pytest.raises(sweep.SweepError, match="6 points"):
            sweep.point(nand2, index)
    finally:
        nand2.grids[pair] = saved


# interpolation

FALLING = [[1.08, 400.0], [1.13, 300.0], [1.18, 250.0], [1.23, 220.0], [1.28, 200.0]]


@pytest.mark.parametrize("target, volts", [
    (350.0, 1.105), (300.0, 1.13), (400.0, 1.08), (200.0, 1.28), (210.0, 1.255), (235.0, 1.205),
])
def test_supply_for_a_target_inside(target, volts):
    assert sweep.supply_for(FALLING, target) == pytest.approx(volts, abs=1e-12)


def test_supply_for_a_target_on_a_point_is_that_supply_exactly():
    assert sweep.supply_for(FALLING, 250.0) == 1.18
    assert sweep.supply_for(FALLING, 220.0) == 1.23


@pytest.mark.parametrize("target", [400.001, 199.999, 1e6, -5.0])
def test_supply_for_a_target_outside_is_none(target):
    assert sweep.supply_for(FALLING, target) is None


def test_supply_for_takes_the_sweep_in_any_order_and_either_direction():
    assert sweep.supply_for(list(reversed(FALLING)), 350.0) == pytest.approx(1.105)
    rising = [[v, 600.0 - d] for v, d in FALLING]
    assert sweep.supply_for(rising, 250.0) == pytest.approx(1.105)
    assert sweep.supply_for(rising, 401.0) is None


@pytest.mark.parametrize("rows", [
    [[1.08, 400.0], [1.13, 300.0], [1.18, 310.0]],
    [[1.08, 300.0], [1.13, 400.0], [1.18, 310.0]],
    [[1.08, 400.0], [1.13, 300.0], [1.18, 300.0]],
])
def test_supply_for_a_sweep_that_is_not_monotone_fails(rows):
    with pytest.raises(sweep.SweepError, match="not monotone"):
        sweep.supply_for(rows, 305.0)


@pytest.mark.parametrize("rows, target", [
    ([[1.28, 200.0]], 200.0),
    ([], 200.0),
    ([[1.08, 400.0], [1.08, 300.0]], 350.0),
    (FALLING, float("nan")),
    ([[1.08, 400.0], [1.13, float("nan")]], 350.0),
    ([[1.08, 400.0], [1.13]], 350.0),
    ([["x", 400.0], [1.13, 300.0]], 350.0),
    (FALLING, "fast"),
])
def test_supply_for_a_garbled_sweep_fails(rows, target):
    with pytest.raises(sweep.SweepError):
        sweep.supply_for(rows, target)


# the corner's own point in both sweeps

@pytest.mark.parametrize("a, b, passes", [
    (100.0, 100.49, True), (100.0, 100.51, False),
    (10.0, 10.19, True), (10.0, 10.21, False),
])
def test_agreement_limits_in_both_orders(a, b, passes):
    for first, second in ((a, b), (b, a)):
        if passes:
            sweep.check_agreement("inv_1 A->Y rise when 1", first, second)
        else:
            with pytest.raises(sweep.SweepError, match="inv_1 A->Y rise when 1"):
                sweep.check_agreement("inv_1 A->Y rise when 1", first, second)


def test_agreement_with_a_nan_fails():
    with pytest.raises(sweep.SweepError):
        sweep.check_agreement("inv_1", float("nan"), 100.0)


@pytest.mark.parametrize("supply_ps, passes", [(100.49, True), (100.51, False)])
def test_assemble_checks_the_corner_point(supply_ps, passes):
    results = results_for(sweep.EDGES[:2], section_ps=100.0, supply_ps=supply_ps)
    if passes:
        records = sweep.assemble(results, CORNER, sweep.EDGES[:2])
        assert [r["sections"]["ss"] for r in records] == [100.0, 100.0]
    else:
        with pytest.raises(sweep.SweepError, match="inv_1 A->Y rise when 1"):
            sweep.assemble(results, CORNER, sweep.EDGES[:2])


def test_assemble_without_a_section_fails():
    with pytest.raises(sweep.SweepError, match="no delay under sf"):
        sweep.assemble(results_for(sweep.EDGES[:2], drop_section="sf"), CORNER, sweep.EDGES[:2])


def test_assemble_without_the_corner_supply_fails():
    results = results_for(sweep.EDGES[:2], supplies=[1.08, 1.18, 1.38])
    with pytest.raises(sweep.SweepError, match="lacks the corner"):
        sweep.assemble(results, CORNER, sweep.EDGES[:2])


def test_assemble_without_any_session_for_an_edge_fails():
    with pytest.raises(sweep.SweepError, match="no session ran it"):
        sweep.assemble(results_for(sweep.EDGES[:2]), CORNER, sweep.EDGES[:3])


# sessions and misses

def test_jobs_run_each_cell_under_every_section_and_over_the_supplies():
    jobs = sweep.jobs_for(CORNER, Path("build"), None)
    assert len(jobs) == 3 * (len(sweep.SECTIONS) + 1)
    assert {(job.cell, job.sweep, job.section) for job in jobs if job.sweep == "process"} == \
        {(cell, "process", s) for cell in {e.cell for e in sweep.EDGES} for s in sweep.SECTIONS}
    supply_jobs = [job for job in jobs if job.sweep == "supply"]
    assert all(job.section == "ss" and job.supplies == tuple(sweep.supplies(1.28)) for job in supply_jobs)
    assert all(job.temperature == -40.0 for job in jobs)
    assert all(len(job.supplies) == 1 and job.supplies[0] == 1.28 for job in jobs if job.sweep == "process")


def test_each_session_has_its_own_folder(tmp_path):
    folders = [sweep.plan(job).folder / job.sweep for job in sweep.jobs_for(CORNER, tmp_path, None)]
    assert len(set(folders)) == len(folders)
    assert all(folder.is_relative_to(tmp_path / "sweep" / "runs") for folder in folders)


def edge_of(swept):
    state = SimpleNamespace(related_pin=swept.related_pin, pin=swept.pin, when=swept.when,
                            timing_type="combinational", timing_sense="negative_unate", side=())
    return characterise.Edge(state, swept.input_edge, "fall" if swept.input_edge == "rise" else "rise")


def test_a_switching_point_gives_its_delay_in_ps():
    header = kitlib.read_header(CORNER)
    condition = parse(CORNER)
    raw = {"tries": 0, "win": 1e-9, "t50": 300e-12, "t20": 280e-12, "t80": 320e-12,
           "vstart": 1.28, "vend": 0.0, "q": 1e-15}
    delay = sweep.delay_ps(raw, edge_of(INV_RISE), 0.223607, condition, header, INV_RISE.name)
    ramp = 0.223607e-9 * header.slew_derate_from_library / \
        ((header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100)
    expected = (300e-12 - characterise.START - ramp * header.input_threshold_pct_rise / 100) * 1e12
    assert delay == pytest.approx(expected)


def test_a_missed_point_fails_naming_edge_section_and_supply():
    header = kitlib.read_header(CORNER)
    condition = parse("ff_n40C_1v08")
    raw = {"tries": 4, "win": 1e-8, "t50": -1, "t20": -1, "t80": -1, "vstart": 1.08, "vend": 1.0, "q": 0}
    with pytest.raises(sweep.SweepError) as caught:
        sweep.delay_ps(raw, edge_of(INV_RISE), 0.223607, condition, header, INV_RISE.name)
    assert all(part in str(caught.value) for part in ("inv_1 A->Y rise", "under ff", "1.08 V", "did not switch"))


def test_a_point_without_a_value_fails():
    header = kitlib.read_header(CORNER)
    raw = {"tries": 0, "win": 1e-9, "t50": 300e-12, "t20": 280e-12, "vstart": 1.28, "vend": 0.0, "q": 0}
    with pytest.raises(characterise.CharacteriseError, match="no t80"):
        sweep.delay_ps(raw, edge_of(INV_RISE), 0.223607, parse(CORNER), header, INV_RISE.name)


def test_a_failed_session_in_the_pool_fails_the_run(tmp_path):
    broken = sweep.Swept("sky130_fd_sc_hd__nosuchcell_1", "A", "Y", "", "rise")
    jobs = sweep.jobs_for(CORNER, tmp_path, None, (broken,))[:2]
    with pytest.raises(sweep.SweepError, match="2 of 2 sessions failed"):
        sweep.run_jobs(jobs, 2)


# the run and its file

KEYS = {"generator", "commit", "command", "corner", "netlists", "sections", "sessions", "transients",
        "seconds", "wall_seconds", "edges"}
EDGE_KEYS = {"cell", "related_pin", "pin", "when", "input_edge", "output_edge", "slew_ns", "load_pf",
             "sections", "supplies", "transients", "session_seconds"}


def test_the_run_writes_every_key(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "run_job", fake_run_job)
    out = tmp_path / "out" / "sweep.json"
    out.parent.mkdir()
    sweep.run(CORNER, tmp_path, out, None, 1, ["--corner", CORNER])
    data = json.loads(out.read_text())
    assert set(data) == KEYS
    assert data["generator"] == "tundra_arcs.analysis.sweep"
    assert data["command"] == f"python -m tundra_arcs.analysis.sweep --corner {CORNER}"
    assert data["commit"]
    assert (data["corner"], data["netlists"], data["sessions"]) == (CORNER, None, 18)
    assert len(data["edges"]) == len(sweep.EDGES)
    for record, swept in zip(data["edges"], sweep.EDGES):
        assert set(record) == EDGE_KEYS
        assert (record["cell"], record["when"], record["input_edge"]) == (swept.cell, swept.when, swept.input_edge)
        assert list(record["sections"]) == list(sweep.SECTIONS)
        assert [row[0] for row in record["supplies"]] == sweep.supplies(1.28)
    assert data["edges"][0]["sections"]["tt"] == pytest.approx(80.0, abs=1e-4)
    assert [p.name for p in out.parent.iterdir()] == ["sweep.json"]


@pytest.mark.parametrize("argv, message", [
    (["--corner", "ss_n40C_1v2x"], "not a condition name"),
    (["--corner", "ss_n40C_1v99"], "ships no Liberty"),
    (["--corner", CORNER, "--netlists", "nowhere"], "no netlist folder"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, monkeypatch, capsys, argv, message):
    monkeypatch.setattr(sweep, "run_job", fake_run_job)
    out = tmp_path / "sweep.json"
    assert sweep.main([*argv, "--build", str(tmp_path), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.fixture
def kit_netlists_after():
    yield
    netlist.use_netlists(None)


def test_a_netlist_folder_reaches_every_session(tmp_path, monkeypatch, kit_netlists_after):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for cell in dict.fromkeys(s.cell for s in sweep.EDGES):
        (folder / f"{cell}.spice").write_text(characterise.subckt_text(cell))
    seen = []
    monkeypatch.setattr(sweep, "run_job", lambda job: seen.append(job.netlists) or fake_run_job(job))
    data = sweep.run(CORNER, tmp_path, tmp_path / "sweep.json", folder, 1, ["--corner", CORNER])
    assert data["netlists"] == str(folder.resolve())
    assert seen == [folder] * 18


def test_a_netlist_folder_without_the_cell_fails(tmp_path, monkeypatch, capsys, kit_netlists_after):
    monkeypatch.setattr(sweep, "run_job", fake_run_job)
    folder = tmp_path / "netlists"
    folder.mkdir()
    out = tmp_path / "sweep.json"
    assert sweep.main(["--corner", CORNER, "--netlists", str(folder), "--build", str(tmp_path),
                       "--out", str(out)]) == 2
    assert "no netlist for cell sky130_fd_sc_hd__inv_1" in capsys.readouterr().err
    assert not out.exists()


def test_a_real_run_of_inv_1_under_two_sections(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "SECTIONS", ("tt", "ss"))
    out = tmp_path / "sweep.json"
    data = sweep.run(CORNER, tmp_path, out, None, 1, ["--corner", CORNER], edges=(INV_RISE, INV_FALL))
    assert json.loads(out.read_text()) == data
    assert data["sessions"] == 3
    for record in data["edges"]:
        assert record["sections"]["ss"] > record["sections"]["tt"] > 0
        delays = [delay for _, delay in record["supplies"]]
        assert all(b < a for a, b in zip(delays, delays[1:]))
        assert sweep.supply_for(record["supplies"], dict(record["supplies"])[1.28]) == 1.28
        assert math.isclose(record["sections"]["ss"], dict(record["supplies"])[1.28], rel_tol=0.005)
    assert (tmp_path / "sweep" / "runs" / "inv_1.ss.ss_n40C_1v28" / "supply" / "results.txt").is_file()
    assert (tmp_path / "sweep" / "runs" / "inv_1.ss.ss_n40C_1v28" / "process" / "results.txt").is_file()
