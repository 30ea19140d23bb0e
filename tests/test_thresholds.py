import json

import pytest

from tundra_arcs import netlist
from tundra_arcs.analysis import thresholds
from tundra_arcs.analysis.thresholds import Device, ThresholdError
from tundra_arcs.checks import threshold_point
from tundra_arcs.checks.threshold_point import ThresholdPointError

NFET = Device("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
NFET_LVT = Device("sky130_fd_pr__nfet_01v8_lvt", 0.65, 0.15)
NFET_LVT_NARROW = Device("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15)
PFET = Device("sky130_fd_pr__pfet_01v8", 1.0, 0.15)
PFET_HVT = Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
PFET_LVT = Device("sky130_fd_pr__pfet_01v8_lvt", 2.33, 0.35)
SWEPT = [NFET, NFET_LVT, NFET_LVT_NARROW, PFET, PFET_HVT, PFET_LVT]


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    return thresholds.measure(SWEPT, folder=tmp_path_factory.mktemp("thresholds"))


# ngspice runs

def test_sweep_and_bisection_agree(swept, tmp_path):
    assert NFET_LVT_NARROW.target == pytest.approx(2.8e-7, rel=1e-12)
    assert threshold_point.target_current(NFET_LVT_NARROW) == pytest.approx(2.8e-7, rel=1e-12)

    # The bisection simulates both ends of its bracket and fails unless they straddle
    # the target, so centring the bracket on the sweep's value assumes nothing.
    sweep = swept[NFET_LVT_NARROW][25.0]
    point = threshold_point.threshold(NFET_LVT_NARROW, 25, tmp_path, sweep - 0.01, sweep + 0.01)
    assert abs(point - sweep) < 2e-3


def test_flavours_order_at_25c(swept):
    vth = {device: by_temperature[25.0] for device, by_temperature in swept.items()}
    assert vth[NFET_LVT] < vth[NFET]
    assert vth[PFET_LVT] < vth[PFET] < vth[PFET_HVT]


def test_thresholds_fall_with_temperature(swept):
    for device, by_temperature in swept.items():
        assert list(by_temperature) == [-40.0, 25.0, 150.0]
        assert by_temperature[-40.0] > by_temperature[25.0] > by_temperature[150.0], device


def test_command_writes_rows(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(
        ".subckt lvt_inv A Y VGND VNB VPB VPWR\n"
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=420000u l=150000u\n"
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=2.33e+06u l=350000u\n"
        ".ends\n"
    )
    out = tmp_path / "out" / "thresholds.json"
    assert thresholds.main(["--netlist", str(cell), "--temperatures", "25", "--out", str(out)]) == 0

    rows = json.loads(out.read_text())
    assert [(row["model"], row["w_um"], row["l_um"], row["polarity"]) for row in rows] == [
        ("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15, "n"),
        ("sky130_fd_pr__pfet_01v8_lvt", 2.33, 0.35, "p"),
    ]
    assert list(rows[0]["vth_v"]) == ["25"]
    assert rows[0]["target_a"] == pytest.approx(2.8e-7, rel=1e-12)


# the deck

def test_deck_biases_each_polarity():
    deck = thresholds.render([NFET_LVT_NARROW, PFET_HVT], (25.0,))
    assert "x0 d0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" in deck
    assert "vd0 d0 0 0.1" in deck
    assert "meas dc vth0 when i(vd0)=-2.8e-07" in deck
    assert "x1 d1 gate_p 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15" in deck
    assert "vd1 d1 0 -0.1" in deck
    assert "meas dc vth1 when i(vd1)=6.66666667e-07" in deck


def test_measure_needs_devices(tmp_path):
    with pytest.raises(ThresholdError, match="no devices"):
        thresholds.measure([], folder=tmp_path)


def test_wrong_kit_fails(tmp_path, capsys):
    out = tmp_path / "thresholds.json"
    assert thresholds.main(["--kit", "nokit", "--cells", "inv_1", "--out", str(out)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


def test_kit_needs_cells(tmp_path):
    with pytest.raises(SystemExit):
        thresholds.main(["--kit", "sky130_fd_sc_hd", "--out", str(tmp_path / "t.json")])


# results parsing

ASKED = [NFET, PFET_HVT]
TEMPERATURES = (-40.0, 25.0)
GOOD = [
    "T temp=-40",
    "D sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 vth=0.735215",
    "D sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 vth=1.01353",
    "T temp=25",
    "D sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 vth=0.680758",
    "D sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 vth=0.871722",
    "E",
]


def test_parse_reads_every_figure():
    values = thresholds.parse("\n".join(GOOD), ASKED, TEMPERATURES)
    assert values == {NFET: {-40.0: 0.735215, 25.0: 0.680758},
                      PFET_HVT: {-40.0: 1.01353, 25.0: 0.871722}}


@pytest.mark.parametrize("lines, message", [
    (GOOD[:4] + GOOD[5:], r"no threshold of sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 at 25 C"),
    (GOOD[:2] + GOOD[3:], r"no threshold of sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 at -40 C"),
    (GOOD[:4] + ["D sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 vth=0.68x"] + GOOD[5:],
     r"sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 at 25 C: not a number"),
    (GOOD[:4] + ["D sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 vth="] + GOOD[5:], r"at 25 C: not a number"),
    (GOOD[:2] + GOOD[1:], r"sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 at -40 C given twice"),
    (GOOD[:3] + ["D sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 vth=0.7"] + GOOD[3:], r"not asked for"),
    (GOOD[:3] + ["vth0 = 7.352150e-01"] + GOOD[3:], r"unrecognised line"),
    (GOOD + ["E"], r"after the end mark"),
    (GOOD[:-1], r"no end mark"),
    (GOOD[3:], r"temperatures \['25'\], expected \['-40', '25'\]"),
    (GOOD[:3] + GOOD[:3] + GOOD[3:], r"temperature -40 C given twice"),
    (GOOD[3:6] + GOOD[:3] + ["E"], r"temperatures \['25', '-40'\]"),
    (["D sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 vth=0.7"] + GOOD, r"before any temperature"),
    (GOOD[:1] + ["D sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 vth=1.8"] + GOOD[2:], r"outside the sweep"),
    (GOOD[:1] + ["D sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 vth=0"] + GOOD[2:], r"outside the sweep"),
])
def test_parse_rejects(lines, message):
    with pytest.raises(ThresholdError, match=message):
        thresholds.parse("\n".join(lines), ASKED, TEMPERATURES)


def test_parse_takes_figures_just_inside_the_sweep():
    lines = GOOD[:1] + ["D sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 vth=1.799"] + GOOD[2:]
    assert thresholds.parse("\n".join(lines), ASKED, TEMPERATURES)[NFET][-40.0] == 1.799


# the device list

def _cell(name, *devices):
    return netlist.Cell(name, [], [
        netlist.Device(f"X{i}", "d", "g", "s", "b", model, width * 1e-6, length * 1e-6)
        for i, (model, width, length) in enumerate(devices)
    ])


def test_shared_size_is_listed_once():
    first = _cell("a", ("sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15))
    second = _cell("b", ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15), ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
                   ("sky130_fd_pr__nfet_01v8", 0.65, 0.15))
    assert thresholds.distinct_devices([first, second]) == [
        Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
        NFET,
        PFET_HVT,
    ]
    assert thresholds.distinct_devices([second, first]) == thresholds.distinct_devices([first, second])


def test_sizes_from_kit_units(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(
        ".subckt one A Y VGND VNB VPB VPWR\n"
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
        ".ends\n"
        ".subckt two A Y VGND VNB VPB VPWR\n"
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
        ".ends\n"
    )
    assert thresholds.distinct_devices(netlist.read_subckts(path).values()) == [NFET, PFET_HVT]


def test_polarity_by_model_name():
    assert NFET_LVT.polarity == "n"
    assert PFET_LVT.polarity == "p"
    assert Device("sky130_fd_pr__special_nfet_01v8", 0.42, 0.15).polarity == "n"
    assert Device("sky130_fd_pr__special_pfet_01v8_hvt", 0.42, 0.15).polarity == "p"
    with pytest.raises(ThresholdError, match="res_generic_po"):
        thresholds.distinct_devices([_cell("r", ("sky130_fd_pr__res_generic_po", 0.33, 1.0))])


# the bisection and its current file

def test_bisect_finds_the_crossing():
    found = threshold_point.bisect(lambda v: 2 * v, 1.0, 0.0, 1.8)
    assert abs(found - 0.5) <= threshold_point.RESOLUTION / 2


def test_bisect_needs_the_target_inside_its_bracket():
    with pytest.raises(ThresholdPointError, match="already reaches"):
        threshold_point.bisect(lambda v: 2 * v, 1.0, 0.5, 1.8)
    assert threshold_point.bisect(lambda v: 2 * v, 1.0, 0.4999, 1.8) == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(ThresholdPointError, match="short of"):
        threshold_point.bisect(lambda v: 2 * v, 1.0, 0.0, 0.4999)
    assert threshold_point.bisect(lambda v: 2 * v, 1.0, 0.0, 0.5) == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(ThresholdPointError, match="empty bracket"):
        threshold_point.bisect(lambda v: 2 * v, 1.0, 0.6, 0.6)


@pytest.mark.parametrize("text", ["", "I id=", "I id=2.8e-07x", "I 2.8e-07", "I id=2.8e-07\nI id=2.8e-07"])
def test_current_file_must_be_one_number(text):
    with pytest.raises(ThresholdPointError):
        threshold_point.read_current(text)


def test_current_file_reads_ngspice_format():
    assert threshold_point.read_current("I id=-9.10834E-08\n") == -9.10834e-08
