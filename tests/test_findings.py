"""Our arcs against the kit's arc list (findings)."""

import pytest

from tundra_arcs.checks import findings
from tundra_arcs.arcs import ArcGroup, ArcState
from tundra_arcs.checks.findings import KIT_ONLY, OURS_ONLY, SENSE, Finding, FindingsError, compare, our_arcs
from tundra_arcs.kitlib import KitArc, KitLibertyError


def arc(related, sense="negative_unate", when=None, pin="Y", timing_type="combinational"):
    return KitArc(related, pin, timing_type, sense, when)


def test_equal_sets_match_without_findings():
    ours = [arc("A"), arc("B", when="A&!C")]
    result = compare(ours, list(ours))

    assert result.matches == ours
    assert result.findings == []


def test_arc_only_on_our_side():
    result = compare([arc("A"), arc("A", when="B")], [arc("A")])

    assert len(result.matches) == 1
    assert result.findings == [Finding(OURS_ONLY, "A", "Y", "combinational", "B", "negative_unate", None)]


def test_arc_only_on_the_kit_side():
    result = compare([arc("A")], [arc("A"), arc("B", "positive_unate")])

    assert result.findings == [Finding(KIT_ONLY, "B", "Y", "combinational", None, None, "positive_unate")]


def test_sense_difference_is_one_finding():
    ours = [arc("TE_B", "negative_unate", pin="Z", timing_type="three_state_disable")]
    kit = [arc("TE_B", "positive_unate", pin="Z", timing_type="three_state_disable")]
    result = compare(ours, kit)

    assert result.matches == []
    assert result.findings == [Finding(SENSE, "TE_B", "Z", "three_state_disable", None,
                                       "negative_unate", "positive_unate")]
    assert findings.finding_line(result.findings[0]) == (
        "sense: TE_B -> Z three_state_disable, ours negative_unate, kit positive_unate")


def test_both_senses_on_both_sides_match():
    both = [arc("A", "positive_unate"), arc("A", "negative_unate")]

    assert compare(both, list(reversed(both))).findings == []


def test_when_in_another_literal_order_matches():
    ours = [arc("A0", when="!A1&S")]

    assert compare(ours, [arc("A0", when="S & !A1")]).findings == []
    assert compare(ours, [arc("A0", when="S !A1")]).findings == []
    assert compare(ours, [arc("A0", when="(S&!A1) | (S&!A1&A0)")]).findings == []
    assert compare(ours, [arc("A0", when="S&A1")]).count(OURS_ONLY) == 1


def test_missing_timing_type_is_combinational():
    assert compare([arc("A")], [arc("A", timing_type="")]).findings == []


def test_our_arcs_are_default_groups_then_conditional_states():
    states = [ArcState("c", "A", "Y", "combinational", "positive_unate", (("B", 1),)),
              ArcState("c", "A", "Y", "combinational", "negative_unate", (("B", 0),)),
              ArcState("c", "C", "Y", "combinational", "positive_unate", ())]
    groups = [ArcGroup("c", "A", "Y", "combinational", "positive_unate", states[:1]),
              ArcGroup("c", "A", "Y", "combinational", "negative_unate", states[1:2]),
              ArcGroup("c", "C", "Y", "combinational", "positive_unate", states[2:])]

    assert our_arcs(states, groups) == [arc("A", "positive_unate"), arc("A"), arc("C", "positive_unate"),
                                        arc("A", "positive_unate", when="B"), arc("A", when="!B")]


@pytest.mark.parametrize("when", ["A&", "A & (B", "A ? B", ""])
def test_garbled_when_fails(when):
    with pytest.raises(FindingsError, match="cannot read when"):
        compare([arc("A")], [arc("A", when=when)])


def test_missing_kit_corner_and_kit():
    with pytest.raises(KitLibertyError, match="nokit"):
        findings.compare_cell("xnor2_1", "nokit")
    with pytest.raises(KitLibertyError, match="unknown kit nokit"):
        findings.compare_cell("xnor2_1", "tt_025C_1v80", kit="nokit")


def test_xnor2_conditional_states_are_ours_only():
    result = findings.compare_cell("xnor2_1")

    assert len(result.matches) == 4
    assert result.kit_conditional == 0 and result.ours_conditional == 4
    assert [(f.kind, f.related_pin, f.when) for f in result.findings] == [
        (OURS_ONLY, "A", "B"), (OURS_ONLY, "A", "!B"), (OURS_ONLY, "B", "A"), (OURS_ONLY, "B", "!A")]
    text = findings.findings_text([result])
    assert text.startswith("sky130_fd_sc_hd__xnor2_1 at tt_025C_1v80: 4 arcs match, 4 findings, "
                           "kit ships default groups only\n")
    assert "  ours only: A -> Y combinational positive_unate when B\n" in text



def test_committed_findings_report_matches_its_generator():
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    result = subprocess.run([sys.executable, str(root / "tools/write_findings_report.py"), "--check"],
                            capture_output=True, text=True, cwd=root)
    assert result.returncode == 0, result.stderr
