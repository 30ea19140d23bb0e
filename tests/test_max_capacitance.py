"""OpenSTA's max_capacitance and max slew checks on a library we write."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tundra_arcs import kitlib, liberty
from tundra_arcs.conditions import parse
from tundra_arcs.netlist import read_cell
from tundra_arcs.recognise import recognise

CASES = Path(__file__).parent / "cases" / "results"
CONDITION = parse("tt_025C_1v80")
A21OI = "sky130_fd_sc_hd__a21oi_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"

# OpenSTA leaves out of -violators any slack within 1 fF of zero (its fuzzy zero is
# 1e-15 in SI units), so the capacitance cases go 2 fF either side of the limit.
MARGIN = 0.002

# Transitions for the slew cases, from the first load to the last, the same at every input slew
RAMP = (0.5, 2.5)

VERILOG = """\
module top (a1, a2, b1, a, te_b, y, z);
  input a1, a2, b1, a, te_b;
  output y, z;
  sky130_fd_sc_hd__a21oi_1 u1 (.A1(a1), .A2(a2), .B1(b1), .Y(y));
  sky130_fd_sc_hd__ebufn_2 u2 (.A(a), .TE_B(te_b), .Z(z));
endmodule
"""

TCL = """\
read_liberty {liberty}
read_verilog {verilog}
link_design top
set_input_transition {slew} [all_inputs]
set_load {load_y} [get_ports y]
set_load {load_z} [get_ports z]
report_check_types -max_capacitance -max_slew -violators -digits 6
puts end
"""

SECTIONS = {"max slew": "Slew", "max capacitance": "Cap"}
_NUMBER = r"-?\d+\.\d+"
_ROW = re.compile(rf"(\S+)\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER}) \(VIOLATED\)")


class StaOutputError(Exception):
    pass


def parse_violators(text: str) -> dict[str, dict[str, tuple[float, float]]]:
    """Violators by check and pin, each as (limit, value). Any line not in the report's form fails."""
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise StaOutputError("no end line, the script stopped early")
    found: dict[str, dict] = {}
    expected = "title"
    for number, line in enumerate(lines[:-1], 1):
        where = f"sta:{number}"
        if expected in ("title", "after") and line in SECTIONS and line not in found:
            check = line
            found[check] = {}
            expected = "blank"
        elif expected == "blank":
            if line != "":
                raise StaOutputError(f"{where}: expected a blank line after {check!r}, got {line!r}")
            expected = "header"
        elif expected == "header":
            if line.split() != ["Pin", "Limit", SECTIONS[check], "Slack"]:
                raise StaOutputError(f"{where}: unparsed header {line!r}")
            expected = "rule"
        elif expected == "rule":
            if not re.fullmatch(r"-+", line):
                raise StaOutputError(f"{where}: unparsed rule {line!r}")
            expected = "row"
        elif expected == "row" and line == "" and found[check]:
            expected = "after"
        elif expected in ("row", "after") and (match := _ROW.fullmatch(line)):
            pin, limit, value, slack = match.group(1), *map(float, match.groups()[1:])
            if pin in found[check]:
                raise StaOutputError(f"{where}: {pin} reported twice under {check!r}")
            if slack >= 0 or abs(limit - value - slack) > 2e-6:
                raise StaOutputError(f"{where}: slack {slack} does not match {limit} less {value}")
            found[check][pin] = (limit, value)
            expected = "row"
        else:
            raise StaOutputError(f"{where}: unparsed line {line!r}")
    if expected not in ("title", "after"):
        raise StaOutputError("the report ends inside a section")
    return found


def run_sta(folder: Path, library: Path, slew: float, load_y: float, load_z: float) -> dict:
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(VERILOG)
    script = folder / "checks.tcl"
    script.write_text(TCL.format(liberty=library, verilog=folder / "top.v", slew=slew, load_y=load_y, load_z=load_z))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or result.stderr.strip():
        pytest.fail(f"sta exited {result.returncode}: {(result.stdout + result.stderr)[-2000:]}")
    return parse_violators(result.stdout)


def ramped(name: str, last_slew: float) -> dict:
    """A case table whose every transition runs from RAMP's first value at the first load
    to its second at the last, so the output slew is known at any load."""
    table = liberty.read_table(CASES / f"{name}.json")
    for state in table["states"]:
        for edge in state["edges"].values():
            edge["slews"] = edge["slews"][:-1] + [last_slew]
            first, last = edge["loads"][0], edge["loads"][-1]
            row = [RAMP[0] + (RAMP[1] - RAMP[0]) * (load - first) / (last - first) for load in edge["loads"]]
            edge["transition"] = [list(row) for _ in edge["slews"]]
    return table


def load_for(slew: float, loads: tuple[float, float]) -> float:
    """Total net capacitance at which a ramped table gives this output slew."""
    return loads[0] + (loads[1] - loads[0]) * (slew - RAMP[0]) / (RAMP[1] - RAMP[0])


def write(folder: Path, tables: list[dict]) -> tuple[Path, object]:
    cells = [t["cell"] for t in tables]
    text = liberty.library(CONDITION, tables, kitlib.read_header(CONDITION.name),
                           {c: recognise(read_cell(c)) for c in cells}, {c: kitlib.read_area(c) for c in cells})
    path = folder / f"tundra_{CONDITION.name}.lib"
    path.write_text(text)
    return path, parse_liberty(text)


def pin_of(library, cell: str, pin: str):
    group = next(c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == cell)
    return next(p for p in group.get_groups("pin") if str(p.args[0]).strip('"') == pin)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    path, library = write(folder, [liberty.read_table(CASES / f"{name}.json") for name in ("a21oi_1", "ebufn_2")])
    limits = {"y": float(pin_of(library, A21OI, "Y")["max_capacitance"]),
              "z": float(pin_of(library, EBUFN, "Z")["max_capacitance"]),
              "own": float(pin_of(library, EBUFN, "Z")["capacitance"])}
    return folder, path, limits


@pytest.fixture(scope="module")
def slewed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slewed")
    tables = {"y": ramped("a21oi_1", 0.9), "z": ramped("ebufn_2", 1.2)}
    path, library = write(folder, list(tables.values()))
    grids = {port: (t["states"][0]["edges"]["rise"]["loads"][0], t["states"][0]["edges"]["rise"]["loads"][-1])
             for port, t in tables.items()}
    own = float(pin_of(library, EBUFN, "Z")["capacitance"])
    return folder, path, float(library["default_max_transition"]), (grids, own)


def test_limits_of_the_case_library(plain, slewed):
    _, _, limits = plain

    assert limits == {"y": 0.05, "z": 0.13, "own": 0.00283}
    assert slewed[2] == 1.2


def test_combinational_load_past_max_capacitance_is_flagged(plain):
    folder, path, limits = plain
    load = limits["y"] + MARGIN

    found = run_sta(folder / "y_past", path, 0.1, load, 0.01)

    assert list(found) == ["max capacitance"]
    assert found["max capacitance"] == {"u1/Y": pytest.approx((limits["y"], load), abs=1e-6)}


def test_combinational_load_inside_max_capacitance_passes(plain):
    folder, path, limits = plain

    assert run_sta(folder / "y_inside", path, 0.1, limits["y"] - MARGIN, 0.01) == {}


def test_overshoot_under_a_femtofarad_is_not_listed(plain):
    folder, path, limits = plain

    assert run_sta(folder / "y_fuzzy", path, 0.1, limits["y"] * 1.01, 0.01) == {}


def test_three_state_load_past_max_capacitance_is_flagged(plain):
    folder, path, limits = plain
    external = limits["z"] + MARGIN - limits["own"]

    found = run_sta(folder / "z_past", path, 0.1, 0.01, external)

    # The check reads the total net capacitance, Z's own included, as the table index does,
    # so a set_load inside the limit is flagged once Z's own capacitance takes it past
    assert external < limits["z"]
    assert list(found) == ["max capacitance"]
    assert found["max capacitance"] == {"u2/Z": pytest.approx((limits["z"], external + limits["own"]), abs=1e-6)}


def test_three_state_load_inside_max_capacitance_passes(plain):
    folder, path, limits = plain

    assert run_sta(folder / "z_inside", path, 0.1, 0.01, limits["z"] - MARGIN - limits["own"]) == {}


def slew_loads(which: str, slew: float, loads) -> tuple[float, float]:
    """set_load values for y and z that put one output's slew at slew and the other's at the first load."""
    grids, own = loads
    low = {"y": grids["y"][0], "z": grids["z"][0] - own}
    low[which] = load_for(slew, grids[which]) - (own if which == "z" else 0.0)
    return low["y"], low["z"]


@pytest.mark.parametrize("which, pin", [("y", "u1/Y"), ("z", "u2/Z")])
def test_output_slew_past_default_max_transition_is_flagged(slewed, which, pin):
    folder, path, limit, loads = slewed
    slew = limit * 1.01

    found = run_sta(folder / f"{which}_slew_past", path, 0.1, *slew_loads(which, slew, loads))

    assert list(found) == ["max slew"]
    assert found["max slew"] == {pin: pytest.approx((limit, slew), abs=1e-5)}


@pytest.mark.parametrize("which", ["y", "z"])
def test_output_slew_inside_default_max_transition_passes(slewed, which):
    folder, path, limit, loads = slewed

    assert run_sta(folder / f"{which}_slew_inside", path, 0.1, *slew_loads(which, limit * 0.99, loads)) == {}


@pytest.mark.parametrize("factor, flagged", [(1.01, ["u1/A1", "u1/A2", "u1/B1"]), (0.99, [])])
def test_input_transition_against_the_pins_max_transition(slewed, factor, flagged):
    folder, path, limit, loads = slewed

    # a21oi's tables end at 0.9 ns and ebufn's at 1.2 ns, and each input carries its own cell's
    found = run_sta(folder / f"input_{factor}", path, 0.9 * factor, *slew_loads("y", RAMP[0], loads))

    assert sorted(found.get("max slew", {})) == flagged
    assert all(value == pytest.approx((0.9, 0.9 * factor)) for value in found.get("max slew", {}).values())


REPORT = """\
max slew

Pin                                        Limit        Slew       Slack
------------------------------------------------------------------------
u1/Y                                    1.500000    2.580808   -1.080808 (VIOLATED)
u2/Z                                    1.500000    2.528933   -1.028933 (VIOLATED)

max capacitance

Pin                                        Limit         Cap       Slack
------------------------------------------------------------------------
u1/Y                                    0.050000    0.052000   -0.002000 (VIOLATED)

u2/Z                                    0.130000    0.131830   -0.001830 (VIOLATED)

end
"""


def test_parse_violators():
    assert parse_violators(REPORT) == {"max slew": {"u1/Y": (1.5, 2.580808), "u2/Z": (1.5, 2.528933)},
                                       "max capacitance": {"u1/Y": (0.05, 0.052), "u2/Z": (0.13, 0.13183)}}
    assert parse_violators("end\n") == {}


@pytest.mark.parametrize("text, message", [
    ("", "no end line"),
    (REPORT.replace("end\n", ""), "no end line"),
    ("Warning: something\nend\n", "unparsed line"),
    (REPORT.replace("(VIOLATED)", "(MET)", 1), "unparsed line"),
    (REPORT.replace("-1.080808", "-1.000000"), "does not match"),
    (REPORT.replace("        Slew", "        Tran"), "unparsed header"),
    (REPORT.replace("u2/Z", "u1/Y"), "reported twice"),
    (REPORT.replace("end\n", "max slew\n\nend\n"), "unparsed line"),
    (REPORT.replace("\nend\n", "end\n"), "ends inside a section"),
    ("max slew\n\nend\n", "ends inside a section"),
    ("\nend\n", "unparsed line"),
])
def test_parse_violators_refuses_garbled_output(text, message):
    with pytest.raises(StaOutputError, match=message):
        parse_violators(text)


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)

    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        run_sta(tmp_path, tmp_path / "none.lib", 0.1, 0.01, 0.01)
