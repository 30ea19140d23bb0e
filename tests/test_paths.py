from pathlib import Path

import pytest

from tundra_arcs.conditions import Condition, parse
from tundra_arcs.checks.paths import (
    LOAD, PATH_NAMES, PATHS, SLEW, PathCheckError, compare, compare_one, main, parse_sta,
    parse_sta_lines, read_condition, run_sta, run_sta_slews, spice_delays,
)

GOOD = """\
path a_z_rise 0.090321 0.051000
path a_z_fall 0.122481 0.042000
path te_b_z_rise 0.070405 0.061000
path te_b_z_fall 0.092085 0.052000
end
"""

# Z capacitance of our own test library (pF)
PIN_CAPACITANCE = 0.00275

LIBERTY = """\
library ("tundra_tt_025C_1v80") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("grid") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.0005, 0.01");
  }
  cell ("CELL") {
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("TE_B") { direction : input; capacitance : 0.003; }
    pin ("Z") {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : PIN_CAPACITANCE;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("grid") { values (A_RISE); }
        cell_fall ("grid") { values (A_FALL); }
        rise_transition ("grid") { values ("0.05, 0.05", "0.05, 0.05"); }
        fall_transition ("grid") { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("grid") { values (TE_B_RISE); }
        cell_fall ("grid") { values (TE_B_FALL); }
        rise_transition ("grid") { values ("0.05, 0.05", "0.05, 0.05"); }
        fall_transition ("grid") { values ("0.05, 0.05", "0.05, 0.05"); }
      }
    }
  }
}
"""

TABLE_KEYS = {"a_z_rise": "A_RISE", "a_z_fall": "A_FALL", "te_b_z_rise": "TE_B_RISE", "te_b_z_fall": "TE_B_FALL"}


def write_liberty(folder: Path, tables: dict[str, tuple[float, float]], cell="sky130_fd_sc_hd__ebufn_2") -> Path:
    """Our own test library. Each path's table holds its first value at 0.0005 pF and its second at 0.01 pF, at every slew."""
    text = LIBERTY.replace("CELL", cell).replace("PIN_CAPACITANCE", str(PIN_CAPACITANCE))
    for name, (low, high) in tables.items():
        row = f'"{low}, {high}"'
        text = text.replace(TABLE_KEYS[name], f"{row}, {row}")
    path = folder / "tundra_tt_025C_1v80.lib"
    path.write_text(text)
    return path


# parsing the script's output

def test_parse_reads_every_path():
    assert parse_sta(GOOD) == {
        "a_z_rise": 0.090321, "a_z_fall": 0.122481, "te_b_z_rise": 0.070405, "te_b_z_fall": 0.092085,
    }


@pytest.mark.parametrize("bad", [
    "path a_z_fall 0.12x481",
    "path a_z_fall",
    "path a_z_fall 0.122481 0.042000 ns",
    "path a_z_fall 0.122481 0.04x000",
    "Warning: t.lib line 3, unknown attribute",
])
def test_parse_fails_on_a_garbled_line(bad):
    text = GOOD.replace("path a_z_fall 0.122481 0.042000", bad)
    with pytest.raises(PathCheckError):
        parse_sta(text)


def test_parse_keeps_each_slew_with_its_path():
    lines = parse_sta_lines(GOOD)
    assert lines["a_z_rise"] == (0.090321, 0.051)
    assert lines["a_z_fall"] == (0.122481, 0.042)


def test_parse_fails_on_a_missing_path():
    text = GOOD.replace("path te_b_z_fall 0.092085 0.052000\n", "")
    with pytest.raises(PathCheckError, match="te_b_z_fall"):
        parse_sta(text)


def test_parse_fails_without_the_end_line():
    with pytest.raises(PathCheckError):
        parse_sta(GOOD.replace("end\n", ""))


def test_parse_keeps_rise_and_fall_apart_in_either_order():
    lines = GOOD.splitlines()
    reordered = "\n".join([lines[1], lines[0], lines[3], lines[2], "end"]) + "\n"
    assert parse_sta(reordered) == parse_sta(GOOD)
    assert parse_sta(reordered)["a_z_rise"] == 0.090321
    assert parse_sta(reordered)["a_z_fall"] == 0.122481


# comparison

@pytest.mark.parametrize("sta_ns, passed", [
    (0.2098, True),
    (0.1902, True),
    (0.2102, False),
    (0.1898, False),
])
def test_five_percent_bound(sta_ns, passed):
    row = compare_one("a_z_rise", sta_ns, 0.2)
    assert row["allowed_ps"] == pytest.approx(10.0)
    assert row["passed"] is passed


@pytest.mark.parametrize("sta_ns, passed", [
    (0.0219, True),
    (0.0181, True),
    (0.0221, False),
    (0.0179, False),
])
def test_two_picosecond_floor(sta_ns, passed):
    row = compare_one("a_z_rise", sta_ns, 0.02)
    assert row["allowed_ps"] == pytest.approx(2.0)
    assert row["passed"] is passed


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(factor):
    assert not compare_one("te_b_z_fall", 0.1 * factor, 0.1)["passed"]


def test_compare_keeps_rise_and_fall_apart():
    sta = {"a_z_rise": 0.09, "a_z_fall": 0.12, "te_b_z_rise": 0.07, "te_b_z_fall": 0.15}
    spice = {"te_b_z_fall": 0.15, "te_b_z_rise": 0.07, "a_z_fall": 0.12, "a_z_rise": 0.09}
    rows = compare(sta, spice)
    assert [row["path"] for row in rows] == list(PATH_NAMES)
    assert all(row["passed"] for row in rows)
    assert {row["path"]: (row["sta_ns"], row["spice_ns"]) for row in rows} == {
        name: (sta[name], spice[name]) for name in PATH_NAMES
    }

    swapped = dict(spice, a_z_rise=0.12, a_z_fall=0.09)
    failed = [row["path"] for row in compare(sta, swapped) if not row["passed"]]
    assert failed == ["a_z_rise", "a_z_fall"]


def test_compare_needs_every_path():
    sta = dict.fromkeys(PATH_NAMES, 0.1)
    spice = dict.fromkeys(PATH_NAMES[:3], 0.1)
    with pytest.raises(PathCheckError):
        compare(sta, spice)


# Liberty header

def test_condition_comes_from_the_operating_conditions(tmp_path):
    liberty = write_liberty(tmp_path, {name: (0.1, 0.1) for name in PATH_NAMES})
    assert read_condition(liberty) == Condition("tt", 25.0, 1.8)


def test_a_liberty_without_ebufn_2_fails(tmp_path, capsys):
    liberty = write_liberty(tmp_path, {name: (0.1, 0.1) for name in PATH_NAMES}, cell="sky130_fd_sc_hd__buf_2")
    with pytest.raises(PathCheckError, match="ebufn_2"):
        read_condition(liberty)
    assert main([str(liberty), "--work", str(tmp_path / "work")]) != 0
    assert "ERROR" in capsys.readouterr().out


def test_a_missing_liberty_fails(tmp_path):
    assert main([str(tmp_path / "tundra_none.lib"), "--work", str(tmp_path / "work")]) != 0


# OpenSTA on our own test library

def test_sta_reads_back_flat_tables(tmp_path):
    values = {"a_z_rise": 0.123, "a_z_fall": 0.234, "te_b_z_rise": 0.345, "te_b_z_fall": 0.456}
    liberty = write_liberty(tmp_path, {name: (value, value) for name, value in values.items()})
    delays = run_sta(liberty, tmp_path / "sta")
    assert delays == pytest.approx(values, abs=1e-6)


def test_sta_indexes_load_with_the_pin_capacitance(tmp_path):
    # every path rises by 0.4 ns from 0.0005 to 0.01 pF, from its own value at 0.0005 pF
    low = {"a_z_rise": 0.1, "a_z_fall": 0.2, "te_b_z_rise": 0.3, "te_b_z_fall": 0.4}
    liberty = write_liberty(tmp_path, {name: (value, value + 0.4) for name, value in low.items()})
    delays = run_sta(liberty, tmp_path / "sta")

    index = LOAD + PIN_CAPACITANCE
    for name, value in low.items():
        expected = value + 0.4 * (index - 0.0005) / (0.01 - 0.0005)
        assert delays[name] == pytest.approx(expected, abs=2e-6)
        assert delays[name] - value > 0.1


# Z's slew on the A path with TE_B held at zero transition. The enable's transitions exceed
# the A to Z ones everywhere but at the smallest slew, so at 0.1 ns on TE_B they would set
# Z's slew, while at zero transition OpenSTA reads them below the A to Z table.

SLEW_INDEX = (0.01, 0.5)
LOAD_INDEX = (0.0005, 0.01)
A_Z_TRANSITION = {"rise": ((0.040, 0.071), (0.083, 0.112)), "fall": ((0.031, 0.058), (0.066, 0.097))}
ENABLE_TRANSITION = {"rise": ((0.010, 0.020), (0.900, 1.100)), "fall": ((0.012, 0.022), (0.950, 1.150))}


def table(rows) -> str:
    return ", ".join(f'"{row[0]}, {row[1]}"' for row in rows)


def bilinear(rows, slew: float, load: float) -> float:
    x = (slew - SLEW_INDEX[0]) / (SLEW_INDEX[1] - SLEW_INDEX[0])
    y = (load - LOAD_INDEX[0]) / (LOAD_INDEX[1] - LOAD_INDEX[0])
    return ((1 - x) * (1 - y) * rows[0][0] + (1 - x) * y * rows[0][1]
            + x * (1 - y) * rows[1][0] + x * y * rows[1][1])


def test_z_slew_on_the_a_path_is_the_a_to_z_table(tmp_path):
    liberty = write_liberty(tmp_path, {name: (0.1, 0.2) for name in PATH_NAMES})
    text = liberty.read_text()
    a_z, enable = text.index('related_pin : "A"'), text.index('related_pin : "TE_B"')
    flat_rise = 'rise_transition ("grid") { values ("0.05, 0.05", "0.05, 0.05"); }'
    flat_fall = 'fall_transition ("grid") { values ("0.05, 0.05", "0.05, 0.05"); }'
    groups = []
    for part, tables in ((text[a_z:enable], A_Z_TRANSITION), (text[enable:], ENABLE_TRANSITION)):
        part = part.replace(flat_rise, f'rise_transition ("grid") {{ values ({table(tables["rise"])}); }}', 1)
        groups.append(part.replace(flat_fall, f'fall_transition ("grid") {{ values ({table(tables["fall"])}); }}', 1))
    liberty.write_text(text[:a_z] + "".join(groups))

    lines = run_sta_slews(liberty, tmp_path / "sta")
    load = LOAD + PIN_CAPACITANCE
    for edge in ("rise", "fall"):
        expected = bilinear(A_Z_TRANSITION[edge], SLEW, load)
        assert lines[f"a_z_{edge}"][1] == pytest.approx(expected, abs=2e-6)
        assert bilinear(ENABLE_TRANSITION[edge], SLEW, load) > 1.5 * expected
    assert lines["a_z_rise"][1] != pytest.approx(lines["a_z_fall"][1], abs=1e-3)


# ngspice on the kit netlist

def test_spice_a_to_z_rise_at_tt(tmp_path):
    rise = next(path for path in PATHS if path.name == "a_z_rise")
    delays = spice_delays(parse("tt_025C_1v80"), tmp_path, paths=(rise,))
    assert set(delays) == {"a_z_rise"}
    assert 0.020 < delays["a_z_rise"] < 0.500
