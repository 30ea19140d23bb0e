"""The stages an input edge switches on its way to the output, against the kit netlists."""

import pytest

from tundra_arcs.arcs import derive_arcs
from tundra_arcs.netlist import read_cell
from tundra_arcs.recognise import RecognitionError, StageDevice, recognise, switching_stages


@pytest.fixture(scope="module")
def cells():
    return {n: recognise(read_cell(n)) for n in ("inv_1", "clkbuf_8", "xnor2_1", "fa_1", "ebufn_2", "dlxtp_1")}


def _state(rec, related_pin, pin, timing_type, when):
    states, _ = derive_arcs(rec)
    found = [s for s in states
             if (s.related_pin, s.pin, s.timing_type, s.when) == (related_pin, pin, timing_type, when)]
    assert len(found) == 1, (related_pin, pin, timing_type, when)
    return found[0]


def _stages(rec, state, edge):
    return [(s.stage, s.net, s.direction, s.polarity, [d.name for d in s.devices])
            for s in switching_stages(rec, state.related_pin, state.side, edge, state.pin)]


# Every expectation below was read off the kit's .subckt lines of the cell named.

def test_inv_1_is_one_stage(cells):
    # X0 is the NMOS from Y to VGND and X1 the PMOS from Y to VPWR, both gated by A.
    rec = cells["inv_1"]
    state = _state(rec, "A", "Y", "combinational", "")
    assert _stages(rec, state, "rise") == [(0, "Y", "fall", "nmos", ["X0"])]
    assert _stages(rec, state, "fall") == [(0, "Y", "rise", "pmos", ["X1"])]

    stage = switching_stages(rec, "A", {}, "rise")[0]
    assert stage.devices == (StageDevice("X0", "sky130_fd_pr__nfet_01v8", pytest.approx(0.65e-6), pytest.approx(0.15e-6)),)


def test_clkbuf_8_credits_both_stages(cells):
    # A gates X1, X3 (PMOS) and X5, X17 (NMOS) onto a_110_47#, which gates eight PMOS
    # (X7 to X9, X12 to X16) and eight NMOS onto X.
    rec = cells["clkbuf_8"]
    state = _state(rec, "A", "X", "combinational", "")
    up = ["X7", "X8", "X9", "X12", "X13", "X14", "X15", "X16"]
    down = ["X0", "X2", "X4", "X6", "X10", "X11", "X18", "X19"]
    assert _stages(rec, state, "rise") == [
        (0, "a_110_47#", "fall", "nmos", ["X5", "X17"]),
        (1, "X", "rise", "pmos", up),
    ]
    assert _stages(rec, state, "fall") == [
        (0, "a_110_47#", "rise", "pmos", ["X1", "X3"]),
        (1, "X", "fall", "nmos", down),
    ]


def test_xnor2_1_b_edge_in_both_states(cells):
    # Stage 0 is the NAND of A and B on a_47_47# (X3 and X5 in series down, X6 and X7 up).
    # Y is pulled up by X2 (gate a_47_47#) or by X0 and X1 in series (A and B low), and
    # pulled down by X9 (gate a_47_47#) in series with X4 (B) or X8 (A).
    rec = cells["xnor2_1"]
    with_a = _state(rec, "B", "Y", "combinational", "A")
    assert _stages(rec, with_a, "rise") == [
        (0, "a_47_47#", "fall", "nmos", ["X3", "X5"]),
        (1, "Y", "rise", "pmos", ["X2"]),
    ]
    assert _stages(rec, with_a, "fall") == [
        (0, "a_47_47#", "rise", "pmos", ["X6"]),
        (1, "Y", "fall", "nmos", ["X8", "X9"]),
    ]

    # With A low the NAND holds a_47_47# high, so B reaches Y directly.
    without_a = _state(rec, "B", "Y", "combinational", "!A")
    assert _stages(rec, without_a, "rise") == [(1, "Y", "fall", "nmos", ["X4", "X9"])]
    assert _stages(rec, without_a, "fall") == [(1, "Y", "rise", "pmos", ["X0", "X1"])]


def test_fa_1_sum_and_carry(cells):
    # a_76_199# is the inverted carry (X0 and X26 down for A and B). COUT is its inverter
    # (X24, X25). a_995_47# is the inverted sum, whose pull-up through X19 (gate a_76_199#)
    # and X7 (CIN) conducts once the carry is high. SUM is its inverter (X14, X20).
    rec = cells["fa_1"]
    sum_state = _state(rec, "A", "SUM", "combinational", "B&!CIN")
    assert _stages(rec, sum_state, "rise") == [
        (0, "a_76_199#", "fall", "nmos", ["X0", "X26"]),
        (2, "a_995_47#", "rise", "pmos", ["X7", "X19"]),
        (3, "SUM", "fall", "nmos", ["X20"]),
    ]

    # The same A rise moves SUM too, and stages 2 and 3 are left out of the carry's edge.
    carry = _state(rec, "A", "COUT", "combinational", "!B&CIN")
    assert _stages(rec, carry, "rise") == [
        (0, "a_76_199#", "fall", "nmos", ["X12", "X17"]),
        (1, "COUT", "rise", "pmos", ["X25"]),
    ]


def test_ebufn_2_data_edges(cells):
    # a_27_47# is A inverted (X3 up, X7 down). Z is pulled up by X4 and X8 (gate a_27_47#)
    # in series with X6 and X10 (TE_B), and down by X1 and X11 (gate a_27_47#) in series
    # with X5 and X9 (gate a_214_47#, TE_B inverted by X0 and X2).
    rec = cells["ebufn_2"]
    state = _state(rec, "A", "Z", "combinational", "!TE_B")
    assert _stages(rec, state, "rise") == [
        (1, "a_27_47#", "fall", "nmos", ["X7"]),
        (2, "Z", "rise", "pmos", ["X4", "X6", "X8", "X10"]),
    ]
    assert _stages(rec, state, "fall") == [
        (1, "a_27_47#", "rise", "pmos", ["X3"]),
        (2, "Z", "fall", "nmos", ["X1", "X5", "X9", "X11"]),
    ]


def test_ebufn_2_enable_and_disable(cells):
    # An enable is given by the network that drives Z after the TE_B fall, a disable by
    # the network that held it, named by Liberty's disable edge (1 to Z is the fall).
    rec = cells["ebufn_2"]
    pull_up = ["X4", "X6", "X8", "X10"]
    pull_down = ["X1", "X5", "X9", "X11"]

    # With A high, TE_B gates the pull-up itself. a_214_47# moves too, but its pull-down
    # stays off behind a_27_47#, so it is left out.
    enable = _state(rec, "TE_B", "Z", "three_state_enable", "A")
    assert enable.timing_sense == "negative_unate"
    assert _stages(rec, enable, "fall") == [(2, "Z", "rise", "pmos", pull_up)]
    disable = _state(rec, "TE_B", "Z", "three_state_disable", "A")
    assert _stages(rec, disable, "rise") == [(2, "Z", "fall", "pmos", pull_up)]

    # With A low, TE_B reaches the pull-down through the a_214_47# inverter.
    enable = _state(rec, "TE_B", "Z", "three_state_enable", "!A")
    assert _stages(rec, enable, "fall") == [
        (0, "a_214_47#", "rise", "pmos", ["X2"]),
        (2, "Z", "fall", "nmos", pull_down),
    ]
    disable = _state(rec, "TE_B", "Z", "three_state_disable", "!A")
    assert _stages(rec, disable, "rise") == [
        (0, "a_214_47#", "fall", "nmos", ["X0"]),
        (2, "Z", "rise", "nmos", pull_down),
    ]


def test_side_as_mapping_or_pairs(cells):
    rec = cells["xnor2_1"]
    assert switching_stages(rec, "B", {"A": 1}, "rise") == switching_stages(rec, "B", (("A", 1),), "rise")


@pytest.mark.parametrize("related_pin, side, edge, pin, message", [
    ("Y", {"A": 1}, "rise", None, "not an input"),
    ("VPWR", {"A": 1, "B": 0}, "rise", None, "not an input"),
    ("C", {"A": 1, "B": 0}, "rise", None, "not an input"),
    ("B", {}, "rise", None, "missing"),
    ("B", {"A": 1, "C": 0}, "rise", None, "not side inputs"),
    ("B", {"A": 1, "B": 0}, "rise", None, "not side inputs"),
    ("B", {"A": 2}, "rise", None, "0 or 1"),
    ("B", {"A": None}, "rise", None, "0 or 1"),
    ("B", "A=1", "rise", None, "not a set of pin values"),
    ("B", {"A": 1}, "up", None, "not an edge"),
    ("B", {"A": 1}, "rise", "A", "not an output"),
])
def test_wrong_pins_and_states_fail(cells, related_pin, side, edge, pin, message):
    with pytest.raises(RecognitionError, match=message):
        switching_stages(cells["xnor2_1"], related_pin, side, edge, pin)


def test_edge_that_moves_no_output_fails(cells):
    # A disabled ebufn_2 floats whatever A does.
    with pytest.raises(RecognitionError, match="leaves Z at Z"):
        switching_stages(cells["ebufn_2"], "A", {"TE_B": 1}, "rise")

    # With B and CIN low an A rise moves SUM but leaves the carry low.
    with pytest.raises(RecognitionError, match="leaves COUT at 0"):
        switching_stages(cells["fa_1"], "A", {"B": 0, "CIN": 0}, "rise", "COUT")
    assert switching_stages(cells["fa_1"], "A", {"B": 0, "CIN": 0}, "rise", "SUM")[-1].net == "SUM"


def test_two_outputs_need_the_pin_named(cells):
    with pytest.raises(RecognitionError, match="name the output"):
        switching_stages(cells["fa_1"], "A", {"B": 1, "CIN": 0}, "rise")


def test_sequential_cell_fails(cells):
    with pytest.raises(RecognitionError, match="sequential"):
        switching_stages(cells["dlxtp_1"], "D", {"GATE": 1}, "rise")
