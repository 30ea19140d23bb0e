"""Reading SPICE netlists: good input, and errors that name file and line."""

from pathlib import Path

import pytest

from tundra_arcs.netlist import NetlistError, kit_netlist, parse_number, read_cell, read_subckts

CASES = Path(__file__).parent / "cases" / "netlists"


def test_good_netlist_with_continuations_comments_and_suffixes():
    cell = read_subckts(CASES / "good.spice")["buf2"]
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert [d.name for d in cell.devices] == ["X0", "X1", "X2", "X3"]
    x1 = cell.devices[1]
    assert (x1.drain, x1.gate, x1.source, x1.body) == ("n1", "A", "VPWR", "VPB")
    assert x1.polarity == "p" and cell.devices[0].polarity == "n"
    assert [d.width for d in cell.devices] == [0.65e-6, 1e-6, 0.42e-6, 1e-6]
    assert {d.length for d in cell.devices} == {0.15e-6}


def test_number_suffixes():
    assert parse_number("650000u") == 0.65
    assert parse_number("1e+06u") == 1.0
    assert parse_number("2Meg") == 2e6
    assert parse_number("3f") == 3e-15
    with pytest.raises(ValueError):
        parse_number("1e+0x6u")


@pytest.mark.parametrize(
    "case, line, words",
    [
        ("missing_node", 4, "missing node"),
        ("unknown_device", 5, "unknown device"),
        ("bad_number", 5, "bad number"),  # on the '+' continuation line
        ("unknown_param", 3, "unknown parameter 'nf'"),
        ("foreign_model", 3, "outside the kit's device prefix"),
    ],
)
def test_garbled_netlist_names_file_and_line(case, line, words):
    path = CASES / f"{case}.spice"
    with pytest.raises(NetlistError) as err:
        read_subckts(path)
    msg = str(err.value)
    assert msg.startswith(f"{path}:{line}:"), msg
    assert words in msg


def test_unknown_kit_is_named():
    with pytest.raises(NetlistError, match="nokit"):
        kit_netlist("nokit")
    with pytest.raises(NetlistError, match="nokit"):
        read_cell("xnor2_1", kit="nokit")


def test_kit_cell_short_and_full_name():
    short = read_cell("xnor2_1")
    full = read_cell("sky130_fd_sc_hd__xnor2_1")
    assert short == full
    assert short.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(short.devices) == 10 and short.path == str(kit_netlist("sky130_fd_sc_hd"))
    assert short.devices[3].width == 0.65e-6 and short.devices[0].width == 1e-6


def test_kit_cell_with_unsupported_device_reports_its_line():
    # conb_1 is built from resistors: the kit file parses, the cell does not.
    with pytest.raises(NetlistError, match=r"sky130_fd_sc_hd\.spice:\d+: XR0: unsupported device model"):
        read_cell("conb_1")
    with pytest.raises(NetlistError, match="not found"):
        read_cell("no_such_cell_1")
