"""Reading the tagged result lines and the error stream of a session."""

from pathlib import Path

import pytest

from tundra_arcs.characterise import KEYS
from tundra_arcs.ngspice import (NgspiceError, check_errors, combined_models, model_section, parse_results,
                                 run)

CASES = Path(__file__).parent / "cases" / "results"


def read(name: str) -> str:
    return (CASES / name).read_text()


def test_good_file_parses():
    points = parse_results(read("good.txt"), KEYS)

    assert [p.tag for p in points] == [("0",), ("1",)]
    assert all(p.condition == (25.0, 1.8) for p in points)
    assert points[0].values["t50"] == pytest.approx(8.07007e-11)
    assert points[0].values["q"] == pytest.approx(6.8684e-15)
    assert points[1].values["t50"] == -1
    assert list(points[1].values) == list(KEYS)


@pytest.mark.parametrize("name, message", [
    ("missing_value.txt", "no value for t50"),
    ("unknown_line.txt", "unrecognised line"),
    ("after_end.txt", "after the end mark"),
    ("no_end.txt", "no end mark"),
    ("missing_key.txt", "expected keys"),
    ("extra_key.txt", "expected keys"),
    ("garbled_number.txt", "not a number"),
    ("point_before_condition.txt", "before any condition"),
    ("garbled_condition.txt", "needs temp and vdd"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(NgspiceError, match=message):
        parse_results(read(name), KEYS)


def test_empty_text_fails():
    with pytest.raises(NgspiceError, match="no end mark"):
        parse_results("", KEYS)


def test_keys_out_of_order_fail():
    swapped = read("good.txt").replace("t20=7.30533e-11 t80=9.01127e-11", "t80=9.01127e-11 t20=7.30533e-11")

    with pytest.raises(NgspiceError, match="expected keys"):
        parse_results(swapped, KEYS)


def test_allowed_crossing_errors_pass():
    check_errors(read("errors_allowed.txt"))
    check_errors("")


@pytest.mark.parametrize("line", [
    "Error: measure  q  integ(INTEG) : failed",
    "Error: measure  t50  when(WHEN) : out of interval, retrying",
    "Error: measure  t30  when(WHEN) : out of interval",
    "Error: no such vector vend",
])
def test_other_errors_fail(line):
    with pytest.raises(NgspiceError, match="ngspice.err:1"):
        check_errors(line)


GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_completed_gmin_stepping_passes():
    check_errors("\nError: measure  t80  when(WHEN) : out of interval\n" + GMIN + "\n" + GMIN)


@pytest.mark.parametrize("text", [
    "Note: Starting dynamic gmin stepping\n",
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
    "Note: Dynamic gmin stepping completed\n",
    "Note: Starting dynamic gmin stepping\nError: measure  t80  when(WHEN) : out of interval\n"
    "Note: Dynamic gmin stepping completed\n",
])
def test_gmin_stepping_that_did_not_complete_fails(text):
    with pytest.raises(NgspiceError):
        check_errors(text)


def test_other_error_after_allowed_one_fails():
    with pytest.raises(NgspiceError, match="ngspice.err:2: Error: measure  q"):
        check_errors(read("errors_other.txt"))


CAPACITANCE = "C temp=25 vdd=1.8\nO Z c=2.8E-15\n" + "\n".join(read("good.txt").splitlines()[1:]) + "\n"


def test_capacitance_lines_are_read_by_condition():
    capacitances = {}
    points = parse_results(CAPACITANCE, KEYS, capacitances=capacitances)

    assert len(points) == 2
    assert capacitances == {(25.0, 1.8): {"Z": pytest.approx(2.8e-15)}}


@pytest.mark.parametrize("text, message", [
    (CAPACITANCE.replace("O Z c=2.8E-15", "O Z c="), "not a number"),
    (CAPACITANCE.replace("O Z c=2.8E-15", "O Z 2.8E-15"), "needs a pin and c="),
    (CAPACITANCE.replace("O Z c=2.8E-15", "O Z c=-2.8E-15"), "not positive"),
    (CAPACITANCE.replace("O Z c=2.8E-15", "O Z c=2.8E-15\nO Z c=2.9E-15"), "second capacitance"),
    ("O Z c=2.8E-15\n" + CAPACITANCE, "before any condition"),
])
def test_bad_capacitance_lines_fail(text, message):
    with pytest.raises(NgspiceError, match=message):
        parse_results(text, KEYS, capacitances={})


def test_capacitance_line_where_none_is_expected_fails():
    with pytest.raises(NgspiceError, match="unrecognised line"):
        parse_results(CAPACITANCE, KEYS)


STATES = CAPACITANCE.replace("O Z c=2.8E-15", "S Z A=0,TE_B=1 c=2.7E-15\nS Z A=1,TE_B=1 c=12.5E-15\nO Z c=7.6E-15")


def test_state_capacitance_lines_are_read_by_condition_pin_and_state():
    capacitances, states = {}, {}
    parse_results(STATES, KEYS, capacitances=capacitances, states=states)

    assert states == {(25.0, 1.8): {("Z", "A=0,TE_B=1"): pytest.approx(2.7e-15),
                                    ("Z", "A=1,TE_B=1"): pytest.approx(12.5e-15)}}
    assert capacitances == {(25.0, 1.8): {"Z": pytest.approx(7.6e-15)}}


@pytest.mark.parametrize("text, message", [
    (STATES.replace("S Z A=0,TE_B=1 c=2.7E-15", "S Z A=0,TE_B=1 c="), "not a number"),
    (STATES.replace("S Z A=0,TE_B=1 c=2.7E-15", "S Z c=2.7E-15"), "needs a pin, a state and c="),
    (STATES.replace("S Z A=0,TE_B=1 c=2.7E-15", "S Z A0 c=2.7E-15"), "needs a pin, a state and c="),
    (STATES.replace("S Z A=0,TE_B=1 c=2.7E-15", "S Z A=0,TE_B=1 c=0"), "not positive"),
    (STATES.replace("S Z A=1,TE_B=1", "S Z A=0,TE_B=1"), "second capacitance of Z under A=0,TE_B=1"),
    ("S Z A=0,TE_B=1 c=2.7E-15\n" + STATES, "before any condition"),
])
def test_bad_state_capacitance_lines_fail(text, message):
    with pytest.raises(NgspiceError, match=message):
        parse_results(text, KEYS, capacitances={}, states={})


def test_state_line_where_none_is_expected_fails():
    with pytest.raises(NgspiceError, match="unrecognised line"):
        parse_results(STATES, KEYS, capacitances={})


# the kit's model section read as plain includes

MODELS = Path(__file__).parent / "cases" / "models" / "models.lib.spice"


def test_section_includes_are_absolute():
    text = model_section("tt", MODELS)

    assert text.splitlines() == [
        ".param corner_factor=1",
        f'.include "{MODELS.parent / "continuous" / "fets_tt.spice"}"',
    ]


@pytest.mark.parametrize("process, message", [
    ("ff", "unexpected line"),
    ("ss", "is missing"),
    ("sf", "no .endl"),
    ("fs", "includes no model file"),
    ("nokit", "expected one .lib nokit section"),
])
def test_bad_section_fails(process, message):
    with pytest.raises(NgspiceError, match=message):
        model_section(process, MODELS)


def test_missing_library_fails(tmp_path):
    with pytest.raises(NgspiceError, match="cannot read"):
        model_section("tt", tmp_path / "none.lib.spice")


def test_section_gives_the_numbers_of_lib(tmp_path):
    """One inverter's operating point and a short transient through `.lib` and through the
    section's includes, in two sessions: the printed values must agree to the last digit."""
    circuit = "\n".join([
        "Xp y a vp vp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "Xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "Cy y 0 5f",
        "Vp vp 0 1.8",
        "Va a 0 pwl(0 0 20p 0 120p 1.8)",
        ".control",
        "set num_threads=1",
        "op",
        "print v(y)",
        "tran 1p 400p",
        "meas tran tfall when v(y)=0.9 fall=1",
        ".endc",
        ".end",
    ])
    printed = {}
    for name, models in (("lib", f'.lib "{combined_models()}" ff'), ("section", model_section("ff"))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "deck.sp").write_text(f"* {name}\n{models}\n.temp -40\n{circuit}\n")
        result = run(folder / "deck.sp", folder)
        printed[name] = [line for line in result.stdout.splitlines() if line.startswith(("v(y)", "tfall"))]
    assert len(printed["lib"]) == 2
    assert printed["lib"] == printed["section"]
