"""The disable's band end moment on synthetic currents with known answers, in Python and in the bench's own ngspice lines."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from tundra_arcs import characterise, kitlib
from tundra_arcs.checks.disable_check import LEAD, DisableCheckError, Waves, measure

I0 = 40e-6
VDD = 1.8
RAMP = 50e-12
STEP = 0.05e-12
END = 1.2e-9
FALL_START, FALL = 100e-12, 40e-12
MIDDLE = LEAD + RAMP / 2


def current(t, bump=0.0, width=30e-12, spike=1.0, tail=0.0, late=None):
    """I0 until FALL_START, a straight fall to zero over FALL, an optional triangular bump
    of height bump*I0 and base width after it, a spike during the ramp and a constant tail."""
    i = np.interp(t, [0, FALL_START, FALL_START + FALL], [I0, I0, 0.0])
    centre = FALL_START + FALL + 40e-12 + width / 2
    i += bump * I0 * np.clip(1 - np.abs(t - centre) / (width / 2), 0, None)
    i *= np.where((t > LEAD) & (t < LEAD + RAMP / 2), spike, 1.0)
    i = (1 - tail) * i + tail * I0
    if late is not None:
        i += 0.08 * I0 * np.clip(1 - np.abs(t - late) / 2e-12, 0, None)
    return i


def waves(i, edge="fall"):
    t = np.arange(0, END + STEP / 2, STEP)
    te = np.interp(t, [0, LEAD, LEAD + RAMP], [0, 0, VDD])
    driven = i(t) if callable(i) else i
    return Waves(t, {"v(te0)": te, "i(vhold0)": driven if edge == "fall" else -driven})


def delay(i, edge="fall"):
    return measure(waves(i, edge), 0, edge, VDD, RAMP, 0.1, 1e-6)


def test_straight_fall_ends_at_its_ten_percent_point():
    # shares 5% to 15% of a straight fall cross at (1 - s) of it, so their mean is the 10% point
    assert delay(current) == pytest.approx(FALL_START + 0.9 * FALL - MIDDLE, abs=1e-16)


def test_bump_into_the_band_adds_half_its_base():
    # a triangle to 20% spends (1 - s/0.2) of its base above share s, 1/2 on average over 5% to 15%
    width = 30e-12
    grown = delay(lambda t: current(t, bump=0.2, width=width)) - delay(current)
    assert grown == pytest.approx(width / 2, abs=1e-16)


@pytest.mark.parametrize("height", [0.049, 0.10])
def test_bump_grows_smoothly_from_the_band_bottom(height):
    # a triangle of height h above 5% adds width*(h - 0.05)^2/(2*h*0.1)
    width = 30e-12
    grown = delay(lambda t: current(t, bump=height, width=width)) - delay(current)
    expected = width * max(height - 0.05, 0) ** 2 / (2 * height * 0.1)
    assert grown == pytest.approx(expected, abs=2e-16)


def test_spike_above_the_band_changes_nothing():
    assert delay(lambda t: current(t, spike=2.0)) == pytest.approx(delay(current), abs=1e-16)


def test_rise_and_fall_of_one_current_agree():
    assert delay(current, "rise") == pytest.approx(delay(current, "fall"), abs=1e-18)


@pytest.mark.parametrize("tail, passes", [(0.0499, True), (0.0501, False)])
def test_end_current_just_either_side_of_the_band_bottom(tail, passes):
    if passes:
        delay(lambda t: current(t, tail=tail))
    else:
        with pytest.raises(DisableCheckError, match="not below 5%"):
            delay(lambda t: current(t, tail=tail))


@pytest.mark.parametrize("offset, passes", [(-1e-12, True), (1e-12, False)])
def test_late_return_into_the_band_either_side_of_the_quiet_half(offset, passes):
    quiet = (LEAD + RAMP + END) / 2
    # the pulse's last fall through 5% lies 0.75 ps after its peak
    late = quiet - 0.75e-12 + offset
    if passes:
        delay(lambda t: current(t, late=late))
    else:
        with pytest.raises(DisableCheckError, match="not below 5%"):
            delay(lambda t: current(t, late=late))


def test_garbled_waveform_fails():
    bad = waves(current)
    with pytest.raises(DisableCheckError):
        measure(Waves(bad.time, {"v(te0)": bad.columns["v(te0)"]}), 0, "fall", VDD, RAMP, 0.1, 1e-6)


# the bench's own lines in ngspice, on a current source that draws the straight fall and a bump
def bench_lines(edge):
    task = characterise.plan("sky130_fd_sc_hd__ebufn_2", "tt", [25], [1.8], "tt_025C_1v80", Path("/tmp/unused"))
    index = next(k for k, e in enumerate(task.edges) if e.kind == characterise.DISABLE and e.output_edge == edge)
    header = kitlib.read_header("tt_025C_1v80")
    lines = characterise._body(task, [(index, 0.03, 0.005)], header, ["Z"], ["Z"])
    start = lines.index("  let q = 0") + 1
    stop = next(k for k, line in enumerate(lines) if line.startswith("  meas tran q integ"))
    return lines[start:stop]


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_bench_lines_in_ngspice_match_the_known_moment(tmp_path, edge):
    width = 30e-12
    t = np.arange(0, END + 1e-12 / 2, 1e-12)
    i = current(t, bump=0.2, width=width)
    sign = 1 if edge == "fall" else -1
    pwl = " ".join(f"{a:.6e} {sign * b:.6e}" for a, b in zip(t, i))
    deck = [
        "* band moment of the bench's lines",
        "vizh z 0 0",
        f"iz 0 z pwl({pwl})",
        ".control",
        "set num_threads=1",
        f"tran 1p {END:.6e} 0 1p",
        f"let win = {END:.6e}",
        "let t50 = -1", "let t20 = -1", "let t80 = -1",
        *bench_lines(edge),
        'echo "M $&t50 $&t20 $&t80" > moment.txt',
        "quit",
        ".endc",
        ".end",
    ]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, check=True)
    fields = (tmp_path / "moment.txt").read_text().split()
    assert fields[0] == "M"
    t50, t20, t80 = (float(x) for x in fields[1:])
    expected = FALL_START + 0.9 * FALL + width / 2
    assert t50 == pytest.approx(expected, abs=0.01e-12)
    assert t80 == t20 > 0


# the eight-sample hand waveforms of tests/test_disable_check.py, with a late bump
TIME = [0.0, 1e-10, 2e-10, 3e-10, 4e-10, 5e-10, 6e-10, 7e-10]


def hand(current, edge="fall"):
    w = Waves(np.array(TIME), {"v(te0)": np.array([0, 0, 0.9, 1.8, 1.8, 1.8, 1.8, 1.8]),
                                "i(vhold0)": np.array(current, dtype=float)})
    return measure(w, 0, edge, 1.8, 2e-10, 0.1, 1e-6)


def test_hand_bump_in_the_second_half_fails():
    with pytest.raises(DisableCheckError, match="not below 5%"):
        hand([20e-6, 20e-6, 30e-6, 1e-6, 16e-6, 0.0, 6e-6, 0.0])
