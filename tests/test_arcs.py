"""Arc derivation (counts, senses, conditions) and the minimiser."""

import random

import pytest

from tundra_arcs import logic
from tundra_arcs.arcs import ArcState, count_states, derive_arcs
from tundra_arcs.netlist import read_cell
from tundra_arcs.recognise import recognise

CELLS = ["clkbuf_8", "xnor2_1", "mux2i_1", "o2bb2ai_1", "fa_1", "ebufn_2"]
EXPECTED = {  # cell: (sensitised states, default groups)
    "clkbuf_8": (1, 1),
    "xnor2_1": (4, 4),
    "mux2i_1": (6, 4),
    "o2bb2ai_1": (12, 4),
    "fa_1": (18, 9),
    "ebufn_2": (3, 3),
}


@pytest.fixture(scope="module")
def arcs():
    return {n: derive_arcs(recognise(read_cell(n))) for n in CELLS}


def test_counts_per_cell_and_totals(arcs):
    for name, (states, groups) in arcs.items():
        assert (count_states(states), len(groups)) == EXPECTED[name], name
        assert sum(len(g.states) for g in groups) == len(states)
    assert sum(count_states(s) for s, _ in arcs.values()) == 44
    assert sum(len(g) for _, g in arcs.values()) == 25


def _groups(groups):
    return {(g.related_pin, g.pin, g.timing_type, g.timing_sense): [s.when for s in g.states] for g in groups}


def test_senses_and_conditions(arcs):
    assert _groups(arcs["clkbuf_8"][1]) == {("A", "X", "combinational", "positive_unate"): [""]}
    assert _groups(arcs["xnor2_1"][1]) == {
        ("A", "Y", "combinational", "positive_unate"): ["B"],
        ("A", "Y", "combinational", "negative_unate"): ["!B"],
        ("B", "Y", "combinational", "positive_unate"): ["A"],
        ("B", "Y", "combinational", "negative_unate"): ["!A"],
    }
    assert _groups(arcs["mux2i_1"][1]) == {
        ("A0", "Y", "combinational", "negative_unate"): ["!A1&!S", "A1&!S"],
        ("A1", "Y", "combinational", "negative_unate"): ["!A0&S", "A0&S"],
        ("S", "Y", "combinational", "positive_unate"): ["A0&!A1"],
        ("S", "Y", "combinational", "negative_unate"): ["!A0&A1"],
    }
    o2 = _groups(arcs["o2bb2ai_1"][1])
    assert {k[0]: k[3] for k in o2} == {
        "A1_N": "positive_unate", "A2_N": "positive_unate", "B1": "negative_unate", "B2": "negative_unate",
    }
    assert [len(v) for v in o2.values()] == [3, 3, 3, 3]
    assert o2[("B1", "Y", "combinational", "negative_unate")] == ["!A1_N&!A2_N&!B2", "!A1_N&A2_N&!B2", "A1_N&!A2_N&!B2"]
    fa = _groups(arcs["fa_1"][1])
    assert sorted(k[3] for k in fa if k[1] == "COUT") == ["positive_unate"] * 3
    assert all(len(v) == 2 for k, v in fa.items())
    assert _groups(arcs["ebufn_2"][1]) == {
        ("A", "Z", "combinational", "positive_unate"): ["!TE_B"],
        ("TE_B", "Z", "three_state_enable", "negative_unate"): ["!A", "A"],
        ("TE_B", "Z", "three_state_disable", "positive_unate"): ["!A", "A"],
    }


def test_every_state_sensitises(arcs):
    for name, (states, _) in arcs.items():
        rec = recognise(read_cell(name))
        for s in states:
            side = dict(s.side)
            assert list(side) == [i for i in rec.inputs if i != s.related_pin]
            v0 = rec.evaluate({**side, s.related_pin: 0})[s.pin]
            v1 = rec.evaluate({**side, s.related_pin: 1})[s.pin]
            if s.timing_type == "combinational":
                assert v0 != v1 and "Z" not in (v0, v1)
                assert s.timing_sense == ("positive_unate" if v1 == 1 else "negative_unate")
            else:
                assert (v0 == "Z") != (v1 == "Z")


def test_when_and_sdf_cond():
    s = ArcState("c", "C", "Y", "combinational", "negative_unate", (("A", 1), ("B", 0)))
    assert s.when == "A&!B"
    assert s.sdf_cond == "A == 1'b1 && B == 1'b0"
    assert ArcState("c", "A", "Y", "combinational", "positive_unate", ()).when == ""


def test_minimiser_picks_cheapest_cover_in_any_order():
    # m(1..6) over A,B,C is cyclic: two 3-term minimum covers and several 4-term
    # irredundant ones, so a cover chosen greedily depends on the order seen.
    ones = [1, 2, 3, 4, 5, 6]
    expected = "(!A&B) | (A&!C) | (!B&C)"
    assert logic.sop("ABC", ones) == expected
    assert logic.sop("ABC", list(reversed(ones))) == expected
    rng = random.Random(7)
    for _ in range(10):
        rng.shuffle(ones)
        assert logic.sop("ABC", ones) == expected
    # The mirrored function (inputs in the other order) gets the mirrored choice rule, same cost.
    mirrored = logic.sop("CBA", ones)
    assert mirrored.count("|") == 2 and mirrored.count("&") == 3
    assert logic.truth_table(mirrored, "ABC") == logic.truth_table(expected, "ABC")
    # Don't-cares are used when they make a term smaller, not otherwise.
    assert logic.sop("ABC", [1, 3], dont_cares=[5, 7]) == "C"
    assert logic.sop("ABC", [7], dont_cares=[0]) == "(A&B&C)"
    assert logic.sop("AB", []) == "0" and logic.sop("AB", range(4)) == "1"


def test_function_parser():
    assert logic.truth_table("A' B + C", "ABC") == logic.truth_table("(!A&B) | C", "ABC")
    assert logic.evaluate("A ^ B", {"A": 1, "B": 1}) == 0
    assert logic.support("(A1_N&A2_N) | (!B1&!B2)") == {"A1_N", "A2_N", "B1", "B2"}


def test_committed_arc_report_matches_its_generator():
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    result = subprocess.run([sys.executable, str(root / "tools/write_arcs_report.py"), "--check"],
                            capture_output=True, text=True, cwd=root)
    assert result.returncode == 0, result.stderr
