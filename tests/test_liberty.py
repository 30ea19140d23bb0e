"""Liberty writing from result tables: worst state, completeness and the written groups."""

import copy
import json
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tundra_arcs import flow, liberty
from tundra_arcs.conditions import parse

CASES = Path(__file__).parent / "cases" / "results"
CONDITION = parse("tt_025C_1v80")
A21OI = "sky130_fd_sc_hd__a21oi_1"
CLKBUF = "sky130_fd_sc_hd__clkbuf_8"


def table(name: str) -> dict:
    return liberty.read_table(CASES / f"{name}.json")


def state(rise_delay) -> dict:
    return {"edges": {"rise": {"delay": rise_delay}}}


def test_worst_point_by_point():
    one = state([[1.0, 5.0], [2.0, 0.5]])
    two = state([[3.0, 2.0], [2.5, 0.4]])

    assert liberty.worst([one, two], "rise", "delay") == [[3.0, 5.0], [2.5, 0.5]]
    assert liberty.worst([two, one], "rise", "delay") == [[3.0, 5.0], [2.5, 0.5]]


def test_worst_rejects_unequal_grids_and_a_missing_edge():
    with pytest.raises(liberty.LibertyError, match="different grids"):
        liberty.worst([state([[1.0, 2.0]]), state([[1.0], [2.0]])], "rise", "delay")
    with pytest.raises(KeyError):
        liberty.worst([state([[1.0]])], "fall", "delay")


def test_complete():
    good = table("a21oi_1")
    assert liberty.complete(good)

    missed = copy.deepcopy(good)
    missed["misses"].append({"arc": "A1->Y", "edge": "rise", "slew": 0.5, "load": 0.05, "why": "did not settle"})
    assert not liberty.complete(missed)

    empty = copy.deepcopy(good)
    empty["states"][3]["edges"]["fall"]["transition"][1][0] = None
    assert not liberty.complete(empty)

    assert not liberty.complete(table("clkbuf_8"))


def test_read_table_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read_table(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"cell": ')
    with pytest.raises(liberty.LibertyError):
        liberty.read_table(tmp_path / "bad.json")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    folder = build / "results" / CONDITION.name
    folder.mkdir(parents=True)
    for name in ("a21oi_1", "clkbuf_8"):
        shutil.copy(CASES / f"{name}.json", folder)
    misses = flow.write_libraries([A21OI, CLKBUF], [CONDITION], build)
    text = (build / "lib" / CONDITION.name / f"tundra_{CONDITION.name}.lib").read_text()
    return misses, parse_liberty(text)


def name(group) -> str:
    return str(group.args[0]).strip('"')


def timings(library, cell: str, related: str) -> list:
    group = next(c for c in library.get_groups("cell") if name(c) == cell)
    pin = next(p for p in group.get_groups("pin") if name(p) == "Y")
    return [t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == related]


def values(timing, group: str) -> list:
    return timing.get_groups(group)[0].get_array("values").ravel().tolist()


def flat(rows) -> list:
    return [v for row in rows for v in row]


def test_missed_cell_is_left_out(written):
    misses, library = written

    assert [name(c) for c in library.get_groups("cell")] == [A21OI]
    assert [(m["cell"], m["edge"]) for m in misses[CONDITION.name]] == [(CLKBUF, "fall")]


def test_conditional_groups(written):
    _, library = written
    conditional = [t for t in timings(library, A21OI, "B1") if t.get("when") is not None]

    assert [str(t["when"]).strip('"') for t in conditional] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert str(conditional[1]["sdf_cond"]).strip('"') == "A1 == 1'b0 && A2 == 1'b1"
    assert all(str(t["timing_sense"]) == "negative_unate" for t in conditional)


def test_edges_follow_the_output(written):
    _, library = written
    source = table("a21oi_1")["states"][0]["edges"]
    arc = next(t for t in timings(library, A21OI, "A1") if t.get("when") is not None)

    assert values(arc, "cell_rise") == pytest.approx(flat(source["rise"]["delay"]))
    assert values(arc, "cell_fall") == pytest.approx(flat(source["fall"]["delay"]))
    assert values(arc, "rise_transition") == pytest.approx(flat(source["rise"]["transition"]))
    assert values(arc, "fall_transition") == pytest.approx(flat(source["fall"]["transition"]))


def test_default_group_is_the_worst_state(written):
    _, library = written
    default = [t for t in timings(library, A21OI, "B1") if t.get("when") is None]

    assert len(default) == 1
    assert values(default[0], "cell_rise") == pytest.approx(flat([[0.12, 0.35], [0.19, 0.46]]))
    assert values(default[0], "cell_fall") == pytest.approx(flat([[0.06, 0.16], [0.12, 0.25]]))
    assert values(default[0], "rise_transition") == pytest.approx(flat([[0.06, 0.26], [0.08, 0.30]]))


def test_library_refuses_an_incomplete_table():
    with pytest.raises(liberty.LibertyError, match="misses"):
        liberty.library(CONDITION, [table("clkbuf_8")], None, {}, {})


def test_table_of_another_condition_is_refused():
    other = table("a21oi_1")
    other["condition"] = "ff_n40C_1v95"

    with pytest.raises(liberty.LibertyError, match="given for tt_025C_1v80"):
        liberty.library(CONDITION, [other], None, {}, {})


def header_of(tables, **options) -> str:
    from tundra_arcs import kitlib
    from tundra_arcs.netlist import read_cell
    from tundra_arcs.recognise import recognise
    cell = tables[0]["cell"]
    text = liberty.library(CONDITION, tables, kitlib.read_header("tt_025C_1v80"),
                           {cell: recognise(read_cell(cell))}, {cell: kitlib.read_area(cell)}, **options)
    return text[:text.index("*/")]


def test_header_names_the_generator_and_a_surface():
    plain = table("a21oi_1")
    between = copy.deepcopy(plain)
    between["surface"] = {"method": "not-a-knot cubic spline in supply then temperature"}

    assert "(tundra-arcs write)" in header_of([plain])
    assert "spline" not in header_of([plain])
    text = header_of([between], generator="make itd, python3 -m tundra_arcs.grid release")
    assert "(make itd, python3 -m tundra_arcs.grid release)" in text
    assert "by a not-a-knot cubic spline in supply then temperature." in text


def test_misses_check_counts_and_fails_on_bad_input(tmp_path, capsys):
    from tundra_arcs import flow

    good = tmp_path / "lib" / "tt_025C_1v80"
    good.mkdir(parents=True)
    (good / "misses.json").write_text("[]\n")
    assert flow.check_misses(["tt_025C_1v80"], tmp_path) == 0

    row = {"cell": "x", "arc": "A->Y negative_unate B", "edge": "fall", "slew": 0.01, "load": 0.0005,
           "why": "switched the wrong way", "swing_v": 1.8, "direction": "rise"}
    (good / "misses.json").write_text(json.dumps([row]))
    assert flow.check_misses(["tt_025C_1v80"], tmp_path) == 1
    assert "switched the wrong way" in capsys.readouterr().out

    with pytest.raises(flow.MissesError, match="missing"):
        flow.check_misses(["ff_n40C_1v95"], tmp_path)
    (good / "misses.json").write_text("{}")
    with pytest.raises(flow.MissesError, match="list of misses"):
        flow.check_misses(["tt_025C_1v80"], tmp_path)
    (good / "misses.json").write_text("[{")
    with pytest.raises(flow.MissesError):
        flow.check_misses(["tt_025C_1v80"], tmp_path)
