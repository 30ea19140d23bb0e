import pytest

from tundra_arcs import verilog
from tundra_arcs.logic import LogicError
from tundra_arcs.netlist import read_cell
from tundra_arcs.recognise import recognise


def state(sense, when, rise, fall):
    edge = lambda rows: {"delay": rows}
    return {"related_pin": "A", "pin": "Y", "timing_type": "combinational", "timing_sense": sense, "when": when,
            "edges": {"rise": edge(rise), "fall": edge(fall)}}


def test_expression_in_verilog_operators():
    assert verilog.expression("(!A&!B) | (A&B)") == "(~A&~B) | (A&B)"
    assert verilog.expression("A^B") == "A^B"


def test_garbled_function_fails():
    with pytest.raises((LogicError, verilog.VerilogError)):
        verilog.expression("(A&")


def test_default_group_range_is_the_pointwise_worst_in_both_orders():
    first = state("positive_unate", "B", [[1.0, 5.0]], [[2.0, 2.0]])
    second = state("positive_unate", "!B", [[3.0, 4.0]], [[1.0, 6.0]])
    for states in ([first, second], [second, first]):
        ranges = verilog.delay_ranges({"states": states})
        assert ranges[("A", "Y", "rise")] == (3.0, 5.0)
        assert ranges[("A", "Y", "fall")] == (2.0, 6.0)


def test_specify_delay_lies_in_every_condition_range():
    ranges = {("c", "A", "Y", "rise"): [(0.1, 0.9), (0.3, 1.5)]}
    assert verilog.specify_delay("c", "A", "Y", "rise", ranges) == pytest.approx(0.6)


def test_specify_delay_without_overlap_is_min_typ_max_in_both_orders():
    spans = [(0.1, 0.2), (0.5, 0.9), (0.3, 0.4)]
    for order in (spans, spans[::-1]):
        value = verilog.specify_delay("c", "A", "Y", "rise", {("c", "A", "Y", "rise"): order})
        assert value == pytest.approx((0.15, 0.35, 0.7))


def test_specify_delay_clamps_a_negative_low_end():
    ranges = {("c", "A", "Y", "rise"): [(-0.2, 0.4), (0.1, 0.6)]}
    assert verilog.specify_delay("c", "A", "Y", "rise", ranges) == pytest.approx(0.25)


def test_specify_delay_fails_on_an_empty_range_or_no_table():
    with pytest.raises(verilog.VerilogError):
        verilog.specify_delay("c", "A", "Y", "rise", {("c", "A", "Y", "rise"): [(0.1, 0.2), (0.4, 0.3)]})
    with pytest.raises(verilog.VerilogError):
        verilog.specify_delay("c", "A", "Y", "rise", {("c", "A", "Y", "rise"): [(-0.3, -0.1)]})
    with pytest.raises(verilog.VerilogError):
        verilog.specify_delay("c", "A", "Y", "fall", {})


def test_model_writes_min_typ_max_where_conditions_share_no_value():
    model = recognise(read_cell("inv_1"))
    ranges = {("sky130_fd_sc_hd__inv_1", "A", "Y", "rise"): [(0.1, 0.3), (0.5, 0.7)],
              ("sky130_fd_sc_hd__inv_1", "A", "Y", "fall"): [(0.1, 0.3), (0.2, 0.4)]}
    assert "(A => Y) = (0.2000:0.2000:0.6000, 0.2500);" in verilog.module(model, ranges)


def test_three_state_model_floats_on_its_enable():
    text = verilog.module(recognise(read_cell("ebufn_2")))
    assert "assign Z = (TE_B) ? 1'bz : (A);" in text
