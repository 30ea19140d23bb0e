"""Liberty writing from result tables: worst state, completeness, the written groups and their limits."""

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
EBUFN = "sky130_fd_sc_hd__ebufn_2"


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
    for name in ("a21oi_1", "clkbuf_8"):
        path = flow.table_path(build, CONDITION, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / f"{name}.json", path)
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
    text = header_of([between], generator="make itd, python3 -m tundra_arcs.analysis.grid release")
    assert "(make itd, python3 -m tundra_arcs.analysis.grid release)" in text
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


def write(tables, **options) -> str:
    from tundra_arcs import kitlib
    from tundra_arcs.netlist import read_cell
    from tundra_arcs.recognise import recognise
    cells = [t["cell"] for t in tables]
    return liberty.library(CONDITION, tables, kitlib.read_header("tt_025C_1v80"),
                           {c: recognise(read_cell(c)) for c in cells}, {c: kitlib.read_area(c) for c in cells},
                           **options)


def pin_of(library, cell: str, pin: str):
    group = next(c for c in library.get_groups("cell") if name(c) == cell)
    return next(p for p in group.get_groups("pin") if name(p) == pin)


def stretched(first: float, second: float, key: str) -> dict:
    """a21oi_1 with the last load or slew of the A1 arc at first and of the A2 arc at second."""
    stretched = table("a21oi_1")
    for state in stretched["states"]:
        last = {"A1": first, "A2": second}.get(state["related_pin"])
        if last is not None:
            for edge in state["edges"].values():
                edge[key] = edge[key][:-1] + [last]
    return stretched


@pytest.mark.parametrize("first, second", [(0.07, 0.06), (0.06, 0.07)])
def test_max_capacitance_is_the_largest_load_over_the_arcs(first, second):
    library = parse_liberty(write([stretched(first, second, "loads")]))

    assert float(pin_of(library, A21OI, "Y")["max_capacitance"]) == 0.07


@pytest.mark.parametrize("first, second", [(0.8, 0.6), (0.6, 0.8)])
def test_default_max_transition_is_the_largest_slew_over_the_arcs(first, second):
    library = parse_liberty(write([stretched(first, second, "slews")]))

    assert float(library["default_max_transition"]) == 0.8
    assert float(pin_of(library, A21OI, "Y")["max_capacitance"]) == 0.05
    # each input takes the last slew of its own arcs
    assert [float(pin_of(library, A21OI, pin)["max_transition"]) for pin in ("A1", "A2", "B1")] == \
        [first, second, 0.5]


def test_input_without_timing_is_refused():
    unrelated = table("a21oi_1")
    unrelated["states"] = [state for state in unrelated["states"] if state["related_pin"] != "B1"]

    with pytest.raises(liberty.LibertyError, match="input B1 has no timing group"):
        write([unrelated])


def three_state(combinational: float, enable: float) -> dict:
    """ebufn_2 with the last load of its A to Z states at combinational and of its enables at enable."""
    changed = table("ebufn_2")
    for state in changed["states"]:
        last = {"combinational": combinational, "three_state_enable": enable}.get(state["timing_type"])
        if last is not None:
            for edge in state["edges"].values():
                edge["loads"] = edge["loads"][:-1] + [last]
    return changed


@pytest.mark.parametrize("combinational, enable", [(0.15, 0.13), (0.13, 0.15)])
def test_three_state_pin_takes_its_enable_groups_too(combinational, enable):
    library = parse_liberty(write([three_state(combinational, enable)]))

    assert float(pin_of(library, EBUFN, "Z")["max_capacitance"]) == 0.15


@pytest.mark.parametrize("order", [("a21oi_1", "ebufn_2"), ("ebufn_2", "a21oi_1")])
def test_limits_of_two_cells(order):
    library = parse_liberty(write([table(cell) for cell in order]))

    assert float(library["default_max_transition"]) == 1.5
    assert float(pin_of(library, A21OI, "Y")["max_capacitance"]) == 0.05
    assert float(pin_of(library, EBUFN, "Z")["max_capacitance"]) == 0.13


@pytest.mark.parametrize("key, index", [("loads", []), ("slews", []), ("loads", None), ("slews", ["0.5"])])
def test_missing_or_empty_index_is_refused(key, index):
    broken = table("a21oi_1")
    edge = broken["states"][1]["edges"]["fall"]
    if index is None:
        del edge[key]
    else:
        edge[key] = index

    with pytest.raises(liberty.LibertyError, match=f"{key} index is missing, empty or not numbers"):
        write([broken])


def test_output_without_timing_is_refused():
    silent = table("a21oi_1")
    silent["states"] = []

    with pytest.raises(liberty.LibertyError, match="output Y has no timing group"):
        write([silent])


def test_library_without_cells_has_no_default_max_transition():
    text = write([])

    assert "default_max_transition" not in text
    assert parse_liberty(text).get_groups("cell") == []


def test_default_name_and_netlists_are_unchanged():
    plain = write([table("a21oi_1")])
    lines = plain.splitlines()

    assert plain == write([table("a21oi_1")], name="tundra_tt_025C_1v80", netlists="the kit's cell netlists")
    assert lines[0] == "/* Generated by tundra-arcs (tundra-arcs write) from its own ngspice runs of the kit's"
    assert lines[1] == "   cell netlists with the sky130 combined device models. Do not edit; rebuild instead."
    assert 'library ("tundra_tt_025C_1v80") {' in lines


def test_variant_name_and_netlists():
    plain = write([table("a21oi_1")]).splitlines()
    variant = write([table("a21oi_1")], name="tundra_kit_c_tt_025C_1v80",
                    netlists="signoff's extracted netlists").splitlines()

    assert variant[0] == "/* Generated by tundra-arcs (tundra-arcs write) from its own ngspice runs of signoff's"
    assert variant[1] == "   extracted netlists with the sky130 combined device models. Do not edit; rebuild instead."
    changed = [k for k, (a, b) in enumerate(zip(plain, variant)) if a != b]
    assert len(plain) == len(variant)
    assert [variant[k] for k in changed[2:]] == ['library ("tundra_kit_c_tt_025C_1v80") {']


@pytest.mark.parametrize("options, message", [
    ({"name": ""}, "not a plain identifier"),
    ({"name": 'tundra_"x"'}, "not a plain identifier"),
    ({"netlists": "  "}, "no words given"),
])
def test_bad_name_or_netlists_is_refused(options, message):
    with pytest.raises(liberty.LibertyError, match=message):
        write([table("a21oi_1")], **options)
