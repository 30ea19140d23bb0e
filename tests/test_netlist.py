"""Reading SPICE netlists: good input, and errors that name file and line."""

from pathlib import Path

import pytest

from tundra_arcs import characterise
from tundra_arcs.netlist import (NetlistError, Passive, cell_netlist, kit_netlist, parse_number, read_cell,
                                 read_subckts, use_netlists)

CASES = Path(__file__).parent / "cases" / "netlists"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"

INVERTER = """\
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
{extra}
.ends
"""


@pytest.fixture(autouse=True)
def kit_netlist_again():
    yield
    use_netlists(None)


def inverter_with(tmp_path, extra: str, name: str = "inv.spice") -> Path:
    path = tmp_path / name
    path.write_text("* inverter written for a test\n" + INVERTER.format(extra=extra))
    return path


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


def test_resistor_and_capacitor_lines_are_read(tmp_path):
    path = inverter_with(tmp_path, "R1 Y out 1.5k\nCload out VGND\n+ 2.3f\nRtie VPB VPWR 1m")

    cell = read_subckts(path)["inv"]

    assert cell.passives == [
        Passive("R1", "resistor", ("Y", "out"), 1500.0),
        Passive("Cload", "capacitor", ("out", "VGND"), 2.3e-15),
        Passive("Rtie", "resistor", ("VPB", "VPWR"), 1e-3),
    ]
    assert [d.name for d in cell.devices] == ["X0", "X1"]


@pytest.mark.parametrize("lines, number, words", [
    ("C1 Y 2.3f", 5, "C1: missing node"),
    ("C1 Y VGND 2.3x", 5, "C1: bad number '2.3x'"),
    ("C1 Y VGND\n+ 2.3f 1f", 5, "C1: too many nodes"),
    ("C1 Y VGND", 5, "C1: missing value"),
    ("C1", 5, "C1: missing value"),
    ("R1 Y VGND VPWR 1k", 5, "R1: too many nodes"),
    ("R1 Y VGND 1k tc1=0.01", 5, "R1: unknown parameter 'tc1'"),
    ("C1 Y VGND 0", 5, "C1: value must be positive"),
    ("R1 Y VGND -1k", 5, "R1: value must be positive"),
    ("R1 Y VGND 1k\nR1 Y VPWR 1k", 6, "device R1 defined twice"),
])
def test_garbled_resistor_or_capacitor_names_file_and_line(tmp_path, lines, number, words):
    path = inverter_with(tmp_path, lines)

    with pytest.raises(NetlistError) as err:
        read_subckts(path)

    assert str(err.value).startswith(f"{path}:{number}:"), str(err.value)
    assert words in str(err.value)


def test_smallest_capacitor_is_read(tmp_path):
    cell = read_subckts(inverter_with(tmp_path, "C1 Y VGND 1e-21"))["inv"]

    assert cell.passives[0].value == 1e-21


@pytest.mark.parametrize("line, words", [
    ("D1 Y VGND ndiode", "unknown device or element line 'D1'"),
    ("M1 Y A VGND VNB nmos w=1 l=0.15", "unknown device or element line 'M1'"),
    ("X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=-0.1", "ad must not be negative"),
    ("X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 pd=1.2 pd=1.3", "parameter 'pd' given twice"),
])
def test_other_elements_stay_errors(tmp_path, line, words):
    path = inverter_with(tmp_path, line)

    with pytest.raises(NetlistError) as err:
        read_subckts(path)

    assert str(err.value).startswith(f"{path}:5:"), str(err.value)
    assert words in str(err.value)


def test_extracted_transistor_parameters_are_taken(tmp_path):
    line = "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 AD=0.169 pd=1.82 as=0 ps=1.82 w=0.65 l=0.15"
    cell = read_subckts(inverter_with(tmp_path, line))["inv"]

    assert (cell.devices[2].width, cell.devices[2].length) == (0.65e-6, 0.15e-6)


def test_cell_with_a_diode_fails_only_when_asked_for(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    good = INVERTER.format(extra="C1 Y VGND 1f").replace("inv", "sky130_fd_sc_hd__inv_1")
    bad = INVERTER.format(extra="D1 Y VGND ndiode").replace("inv", "sky130_fd_sc_hd__diodey_1")
    path = folder / "sky130_fd_sc_hd__inv_1.spice"
    path.write_text(bad + good)
    (folder / "sky130_fd_sc_hd__diodey_1.spice").write_text(bad)
    use_netlists(folder)

    assert list(read_subckts(path, strict=False)) == ["sky130_fd_sc_hd__inv_1"]
    assert len(read_cell("inv_1").passives) == 1
    with pytest.raises(NetlistError, match=r"diodey_1\.spice:4: unknown device or element line 'D1'"):
        read_cell("diodey_1")


def test_kit_diode_cell_still_fails():
    with pytest.raises(NetlistError, match=r"sky130_fd_sc_hd\.spice:\d+: \w+: unsupported device model"):
        read_cell("diode_2")


def test_extracted_xnor2_1_from_a_folder():
    kit = read_cell("xnor2_1")
    use_netlists(EXTRACTED)

    cell = read_cell("xnor2_1")
    text = characterise.subckt_text("xnor2_1")

    assert cell.path == str(EXTRACTED / "sky130_fd_sc_hd__xnor2_1.spice")
    assert cell.ports == kit.ports
    assert sorted((d.width, d.length, d.model) for d in cell.devices) == \
        sorted((d.width, d.length, d.model) for d in kit.devices)
    assert len(cell.passives) == 43 and {p.kind for p in cell.passives} == {"capacitor"}
    assert cell.passives[0] == Passive("Cw0", "capacitor", ("A", "B"), 2.3582e-16)
    assert text.startswith(".subckt sky130_fd_sc_hd__xnor2_1 ")
    assert [line for line in text.splitlines() if line.startswith("Cw")] == \
        [line for line in Path(cell.path).read_text().splitlines() if line.startswith("Cw")]
    assert "Cw42 a_377_297 a_47_47 8.99e-18" in text


def test_no_netlist_for_the_cell_in_the_folder(tmp_path):
    use_netlists(tmp_path)

    with pytest.raises(NetlistError, match=f"{tmp_path}/sky130_fd_sc_hd__inv_1.spice: no netlist"):
        read_cell("inv_1")
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__inv_1.spice: no netlist"):
        cell_netlist("sky130_fd_sc_hd__inv_1")


def test_folder_file_without_its_cell(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text(INVERTER.format(extra=""))
    use_netlists(tmp_path)

    with pytest.raises(NetlistError, match="cell sky130_fd_sc_hd__inv_1 not found in the chosen netlist folder"):
        read_cell("inv_1")


def test_missing_netlist_folder(tmp_path):
    with pytest.raises(NetlistError, match=f"netlist folder {tmp_path}/nothing not found"):
        use_netlists(tmp_path / "nothing")
    (tmp_path / "file").write_text("")
    with pytest.raises(NetlistError, match="not found"):
        use_netlists(tmp_path / "file")

    assert cell_netlist("inv_1") == kit_netlist("sky130_fd_sc_hd")


def test_kit_again_after_a_folder():
    use_netlists(EXTRACTED)
    use_netlists(None)

    assert read_cell("xnor2_1").passives == []
    assert read_cell("xnor2_1").path == str(kit_netlist("sky130_fd_sc_hd"))
