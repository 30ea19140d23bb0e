"""The ZTC report on two hand-written cells (xnor2_1 and clkbuf_8, no ngspice)."""

import importlib.util
import json
import shutil
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).parent.parent / "tools"
CASES = Path(__file__).parent / "cases" / "ztc"
sys.path.insert(0, str(TOOLS))
spec = importlib.util.spec_from_file_location("write_ztc_report", TOOLS / "write_ztc_report.py")
ztc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ztc)

CELLS = ("xnor2_1", "clkbuf_8")


@pytest.fixture
def build(tmp_path):
    build = tmp_path / "build"
    for cell in CELLS:
        for kind, folder in (("search", "searches"), ("confirm", "confirm")):
            path = build / "ztc" / "ci" / folder / f"{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / f"report_{kind}_{cell}.json", path)
    return build


def run(build, tmp_path):
    output = tmp_path / "ztc.md"
    code = ztc.main(["--set", "ci", "--build", str(build), "--cells", *CELLS, "--out", str(output),
                     "--plots", str(tmp_path / "ztc")])
    return code, output.read_text() if output.exists() else ""


def runs(build):
    return ztc.read_cells(build / "ztc" / "ci", list(CELLS))


def text_of(build):
    loaded = runs(build)
    return ztc.report(loaded, "python3 tools/write_ztc_report.py --set ci", ztc.plotted(loaded), "ztc")


def line(text, start):
    lines = [entry for entry in text.splitlines() if entry.startswith(start)]
    assert len(lines) == 1
    return lines[0]


# tables

def test_crossing_and_none_in_range(build):
    text = text_of(build)

    assert ("| 1.350 V (inverted below) | below 1.015 V (did not settle at -40 C in 94.3 ns) | 12.5 i / 150 e |"
            in line(text, "| A->Y | rise |"))
    assert ("| A->X | rise | - | centre (0.148 ns, 49.6 fF) | none in range, direct | - | 150 e / -40 e | flat |"
            in text)
    assert "| A->Y | fall | !B | centre (0.148 ns, 7.4 fF) | none in range, inverted |" in text
    assert "Points above 125 C extrapolate the sky130 device models." in text
    assert "Every figure comes from commit 3badc99" in text


def test_failed_confirmation_is_left_out_and_listed(build):
    text = text_of(build)
    rise = line(text, "| A->Y | rise |")

    assert rise.endswith("| 12.5 i / 150 e | failed |")
    assert "150 e / -40 e" not in rise
    assert ("- `A->Y rise when !B at centre` at 1.8 V: the confirmation failed (worst 4.200 ps off against "
            "2.00 ps allowed, searched at 150 C and dense at 137.5 C, where the dense delay at 150 C differs from "
            "it by 4.200 ps; the dense worst lies inside at 137.5 C)."
            in text)
    assert "- `A->X rise when 1 at corner`, VZTC: the search failed (bisection between 1.3 and 1.4 V did not converge)." in text


def edit_confirmation(build, cell, change):
    path = build / "ztc" / "ci" / "confirm" / f"{cell}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_failed_switching_confirmation_is_left_out_and_listed(build):
    def fail(data):
        data["switching"][0].update(status="failed", why=["at 1.01 V it settles within 94.3 ns"])

    edit_confirmation(build, "xnor2_1", fail)
    text = text_of(build)
    assert "| 1.350 V (inverted below) | failed |" in line(text, "| A->Y | rise |")
    assert ("- `A->Y rise when !B at centre`, stops switching below 1.015 V: the confirmation failed "
            "(at 1.01 V it settles within 94.3 ns)." in text)


def test_switching_without_confirmation_is_unconfirmed(build):
    edit_confirmation(build, "xnor2_1", lambda data: data["switching"].clear())
    assert "below 1.015 V (did not settle at -40 C in 94.3 ns), unconfirmed |" in line(text_of(build), "| A->Y | rise |")


def test_switching_confirmation_of_a_search_that_never_stops_fails(build):
    def add(data):
        data["switching"].append({"name": "A->Y fall when !B at centre", "status": "passed", "why": []})

    edit_confirmation(build, "xnor2_1", add)
    with pytest.raises(ztc.ReportError, match="stops switching"):
        runs(build)


def test_unconfirmed_rows(build):
    text = text_of(build)

    assert "| -40 e / 150 e | -40 e / 100 i, unconfirmed |" in text
    assert "| failed | - | failed | 150 e / -40 e, unconfirmed |" in text
    assert "- `A->X rise when 1 at corner`: the search did not converge." in text


def test_crossing_without_confirmation_is_unconfirmed(build):
    path = build / "ztc" / "ci" / "confirm" / "xnor2_1.json"
    data = json.loads(path.read_text())
    data["crossings"] = []
    path.write_text(json.dumps(data))

    loaded = runs(build)

    assert "1.350 V (inverted below), unconfirmed" in text_of(build)
    assert ztc.tally(loaded[1])["passed"] == 3 and ztc.tally(loaded[1])["unconfirmed"] == 2


def test_crossing_confirmation_that_could_not_run_below_is_listed(build):
    def fail(data):
        data["crossings"][0].update(spread_ns=[None, 0.0012, 0.0035], status="failed",
                                    why=["no delay at 1.25 V, -40 C: did not settle"])

    edit_confirmation(build, "xnor2_1", fail)
    text = text_of(build)

    assert "| failed |" in line(text, "| A->Y | rise |")
    assert ("- `A->Y rise when !B at centre`, VZTC 1.350 V: the confirmation failed, with a spread over "
            "temperature of none at 1.25 V, 0.0012 ns at 1.35 V, 0.0035 ns at 1.45 V (no delay at 1.25 V, -40 C: "
            "did not settle)." in text)


@pytest.mark.parametrize("status, why", [("passed", []), ("failed", [])])
def test_missing_spread_without_a_failure_for_it_fails(build, tmp_path, capsys, status, why):
    edit_confirmation(build, "xnor2_1",
                      lambda data: data["crossings"][0].update(spread_ns=[None, 0.0012, 0.0035], status=status, why=why))

    code, text = run(build, tmp_path)

    assert code == 1 and text == ""
    assert "lacks a spread without failing for it" in capsys.readouterr().err


# summary

def test_counts_by_hand(build):
    # xnor2_1: a crossing and an inverted, inside worst at 1.2 V, inside best at 1.8 V (unconfirmed),
    # two sweeps, the crossing and the rise's supply below which it misses passed, one sweep failed,
    # one row without a sweep
    # clkbuf_8: a direct and a failed search, two sweeps passed, the corner's 1.8 V row skipped
    counts = {run["cell"]: ztc.tally(run) for run in runs(build)}

    assert counts["xnor2_1"] == {"searches": 2, "crossing": 1, "inverted": 1, "direct": 0, "failed": 0,
                                 "inside worst": 1, "inside best": 1, "passed": 4, "not passed": 1,
                                 "unconfirmed": 1}
    assert counts["clkbuf_8"] == {"searches": 2, "crossing": 0, "inverted": 0, "direct": 1, "failed": 1,
                                  "inside worst": 0, "inside best": 0, "passed": 2, "not passed": 0,
                                  "unconfirmed": 1}
    text = text_of(build)
    assert "| total | 4 | 1 | 1 | 1 | 1 | 1 | 1 |" in text
    assert "| total | 6 | 1 | 2 | 3,700 | 5 | 192 | 700 | 2 | 36 |" in text


def test_reused_sessions_are_named(build):
    path = build / "ztc" / "ci" / "searches" / "clkbuf_8.json"
    data = json.loads(path.read_text())
    data["reused_sessions"] = 2
    path.write_text(json.dumps(data))
    assert f"2 of the search's {data['sessions']} sessions were taken from an earlier run" in text_of(build)


def test_commits_named_per_cell(build):
    path = build / "ztc" / "ci" / "searches" / "clkbuf_8.json"
    path.write_text(path.read_text().replace('"3badc99"', '"8261a91+dirty"'))

    text = text_of(build)

    assert "The files come from commits 3badc99 and 8261a91+dirty" in text
    assert "Searched at 8261a91+dirty by `python -m tundra_arcs.analysis.ztc ci`" in text


# bad inputs

@pytest.mark.parametrize("folder", ["searches", "confirm"])
def test_missing_file_fails(build, tmp_path, capsys, folder):
    (build / "ztc" / "ci" / folder / "clkbuf_8.json").unlink()

    code, text = run(build, tmp_path)

    error = capsys.readouterr().err
    assert code == 1 and text == ""
    assert "clkbuf_8.json" in error and "is missing" in error and error.count("\n") == 1


@pytest.mark.parametrize("change", [
    lambda data: "{\"generator\": ",
    lambda data: json.dumps({**data, "searches": {"A->Y": 1}}),
    lambda data: json.dumps({**data, "generator": "tundra_arcs.checks.confirm"}),
])
def test_garbled_search_fails(build, tmp_path, capsys, change):
    path = build / "ztc" / "ci" / "searches" / "xnor2_1.json"
    path.write_text(change(json.loads(path.read_text())))

    code, text = run(build, tmp_path)

    assert code == 1 and text == ""
    assert "xnor2_1.json: search file" in capsys.readouterr().err


def test_confirmation_of_another_search_fails(build, tmp_path, capsys):
    path = build / "ztc" / "ci" / "confirm" / "xnor2_1.json"
    data = json.loads(path.read_text())
    data["sweeps"][0]["worst"]["searched_c"] = 25.0
    path.write_text(json.dumps(data))

    code, _ = run(build, tmp_path)

    assert code == 1
    assert "checks a worst at 25 C, the search found 12.5 C" in capsys.readouterr().err


# plots

def test_plots_written_and_repeatable(build, tmp_path):
    code, text = run(build, tmp_path)
    plot = tmp_path / "ztc" / "xnor2_1_A_Y_rise_notB_centre.png"
    first = plot.read_bytes()

    assert code == 0
    assert first.startswith(b"\x89PNG\r\n\x1a\n") and len(first) < 60_000
    assert sorted(path.name for path in (tmp_path / "ztc").iterdir()) == [
        "clkbuf_8_A_X_rise_1_centre.png", "xnor2_1_A_Y_fall_notB_centre.png", "xnor2_1_A_Y_rise_notB_centre.png"]
    assert "![xnor2_1 A->Y rise when !B at centre](ztc/xnor2_1_A_Y_rise_notB_centre.png)" in text

    loaded = runs(build)
    ztc.draw(loaded[1], loaded[1]["search"]["searches"][1], tmp_path / "again.png")
    assert (tmp_path / "again.png").read_bytes() == first
