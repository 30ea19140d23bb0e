"""Input capacitance of xnor2_1 pin A from one ngspice point, against the gate areas."""

import pytest

from tundra_arcs import characterise, kitlib
from tundra_arcs.netlist import read_cell

CELL = "sky130_fd_sc_hd__xnor2_1"
CORNER = "tt_025C_1v80"
VDD = 1.8
EPSILON_OX = 3.9 * 8.854e-12

# Bins for l = 0.15 um of $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice,
# nshort_model.40 (w 0.55 to 1 um) and phighvt_model.32 (w 1 to 3 um). Overlaps are written
# there as {value/sw_func_tox_lv_ratio}, and the ratio is 1 at tt because
# continuous/parameters_fet_tt.spice sets sw_tox_lv_corner to 4.148e-9, equal to
# sw_tox_lv_nom in continuous/models_global.spice, where sw_tox_lv_mc is 0.
MODELS = {  # model: (toxe m, cgso F/m, cgdo F/m)
    "sky130_fd_pr__nfet_01v8": (4.148e-9, 2.449068e-10, 2.449068e-10),
    "sky130_fd_pr__pfet_01v8_hvt": (4.23e-9, 5.93202e-11, 5.93202e-11),
}

# With B high the A rising edge pulls the NAND node a_47_47# down from the rail and
# takes a_129_47# (the nfet stack node) down with it, so the overlap on those terminals
# sees the Miller doubling. The other terminals of the A devices stay put.
SWINGING = {"a_47_47#", "a_129_47#"}

# The gate charge over a rail-to-rail edge is below W*L*Cox*VDD, because the channel
# forms only past threshold and the nfet's channel is shorter than drawn, so we expect
# the simulation near 0.75 of the hand figure. A factor of 2 either way leaves the band.
BAND = (0.55, 1.3)


def hand_capacitance(pin: str) -> float:
    total = 0.0
    for device in read_cell(CELL).devices:
        if device.gate != pin:
            continue
        toxe, cgso, cgdo = MODELS[device.model]
        total += device.width * device.length * EPSILON_OX / toxe
        total += (cgso + cgdo) * device.width
        total += cgso * device.width * (device.source in SWINGING)
        total += cgdo * device.width * (device.drain in SWINGING)
    return total


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    task = characterise.plan(CELL, "tt", [25.0], [VDD], CORNER, build)
    index = next(i for i, edge in enumerate(task.edges)
                 if edge.state.related_pin == "A" and edge.state.when == "B" and edge.input_edge == "rise")
    slews, loads = task.grids[task.edges[index].pair]
    values, _, _ = characterise.session(task, [(index, slews[0], loads[0])], build / "capacitance")
    condition = task.conditions[0]
    point = values[(condition, index, characterise._key(slews[0]), characterise._key(loads[0]))]
    header = kitlib.read_header(CORNER)
    return task.edges[index], slews[0], condition, header, point


def test_hand_figure_counts_every_gate_on_a():
    devices = [d for d in read_cell(CELL).devices if d.gate == "A"]

    assert sorted(d.name for d in devices) == ["X0", "X3", "X7", "X8"]
    assert hand_capacitance("A") == pytest.approx(5.16e-15, rel=0.01)
    assert hand_capacitance("C") == 0.0


def test_pin_a_capacitance_against_gate_area(simulated):
    edge, slew, condition, header, point = simulated
    measured, miss = characterise.measure(point, edge, slew, condition, header)
    assert miss is None, miss

    hand = hand_capacitance("A")
    capacitance = measured["charge"] / VDD
    low, high = BAND
    message = f"simulated {capacitance * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF"

    assert low < capacitance / hand < high, message
    assert not low < 2 * capacitance / hand < high, message
    assert not low < capacitance / hand / 2 < high, message


def test_point_without_charge_fails(simulated):
    edge, slew, condition, header, point = simulated
    broken = {k: v for k, v in point.items() if k != "q"}

    with pytest.raises(characterise.CharacteriseError, match="no q"):
        characterise.measure(broken, edge, slew, condition, header)
