from pathlib import Path

import pytest

from tundra_arcs.checks import sdf
from tundra_arcs.checks.sdf import (
    READ_SCRIPT, TOLERANCE, IoPath, SdfError, Table, agrees, bilinear, check, check_header, compare,
    compare_sdf, main, parse_read_log, parse_sdf, parse_write_log, pick, run_sta, timing_group,
)

CASES = Path(__file__).parent / "cases" / "sdf"
LIBERTY = CASES / "tiny.lib"
NETLIST = CASES / "tiny.v"
TOP = "tundra_sdf_tiny"
SDF_TEXT = (CASES / "tiny.sdf").read_text()
WRITE_LOG = (CASES / "write.out").read_text()
READ_LOG = (CASES / "read.out").read_text()

PICKED = "(IOPATH A Y (0.089700::0.090251) (0.055730::0.056876)))"


def mix(u, v, low_low, low_high, high_low, high_high):
    return ((1 - u) * (1 - v) * low_low + (1 - u) * v * low_high + u * (1 - v) * high_low
            + u * v * high_high)


# Slews at early/A, from the transitions of late at 0.1 ns (u = 1/3) into early/A's 2.0 fF falling
# (v = 1/3) and 2.2 fF rising (v = 0.4): the greater of its A and B arcs for max, the smaller for min.
FALL_SLEW = {"max": mix(1 / 3, 1 / 3, 0.055, 0.075, 0.066, 0.086),
             "min": mix(1 / 3, 1 / 3, 0.050, 0.070, 0.060, 0.080)}
RISE_SLEW = {"max": mix(1 / 3, 0.4, 0.070, 0.100, 0.080, 0.110),
             "min": mix(1 / 3, 0.4, 0.060, 0.085, 0.070, 0.095)}

# The B == 1'b0 group of early is negative unate, so Y rises on A falling. Both edges drive the
# 5 fF output load, v = 1/6 between 4 and 10 fF.
RISE = {analysis: mix((slew - 0.05) / 0.15, 1 / 6, 0.078, 0.142, 0.093, 0.160)
        for analysis, slew in FALL_SLEW.items()}
FALL = {analysis: mix((slew - 0.05) / 0.15, 1 / 6, 0.047, 0.086, 0.061, 0.102)
        for analysis, slew in RISE_SLEW.items()}


def write_sdf(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "tiny.sdf"
    path.write_text(text)
    return path


def compare_text(tmp_path: Path, text: str):
    instance, drives = parse_write_log(WRITE_LOG)
    return compare_sdf(write_sdf(tmp_path, text), LIBERTY, TOP, sdf.CELL, instance, drives, 12, 0.0)


# bilinear reader

TABLE = Table((0.1, 0.3, 0.7), (0.002, 0.01, 0.05),
              ((1.0, 2.0, 4.0), (3.0, 5.0, 8.0), (6.0, 9.0, 15.0)))


def test_bilinear_last_interval_of_both_axes():
    # u = 0.75, v = 0.5 over the corners 5, 8, 9 and 15
    assert bilinear(TABLE, 0.6, 0.03) == pytest.approx(10.625, abs=1e-12)


def test_bilinear_first_interval_and_grid_point():
    assert bilinear(TABLE, 0.2, 0.006) == pytest.approx(2.75, abs=1e-12)
    assert bilinear(TABLE, 0.3, 0.01) == pytest.approx(5.0, abs=1e-12)
    assert bilinear(TABLE, 0.7, 0.05) == pytest.approx(15.0, abs=1e-12)


@pytest.mark.parametrize("slew, load", [(0.71, 0.03), (0.6, 0.0019), (0.05, 0.01)])
def test_bilinear_outside_the_index_fails(slew, load):
    with pytest.raises(SdfError, match="outside the index"):
        bilinear(TABLE, slew, load)


def test_timing_group_reads_the_named_condition():
    group = timing_group(LIBERTY.read_text(), sdf.CELL, "A", "Y", "B == 1'b0")
    assert group.sense == "negative_unate"
    assert group.cell_rise.values[2] == (0.084, 0.121, 0.192)
    assert bilinear(group.cell_rise, FALL_SLEW["max"], 0.005) == pytest.approx(RISE["max"], abs=1e-12)


def test_timing_group_without_condition_is_ambiguous_on_a_non_unate_pin():
    with pytest.raises(SdfError, match="2 timing groups"):
        timing_group(LIBERTY.read_text(), sdf.CELL, "A", "Y", None)


def test_timing_group_unknown_condition_fails():
    with pytest.raises(SdfError, match="0 timing groups"):
        timing_group(LIBERTY.read_text(), sdf.CELL, "A", "Y", "B == 1'bx")


# tolerance

def test_value_just_inside_and_just_past_the_tolerance():
    assert agrees(0.1 + 0.9 * TOLERANCE, 0.1)
    assert agrees(0.1 - 0.9 * TOLERANCE, 0.1)
    assert not agrees(0.1 + 1.1 * TOLERANCE, 0.1)
    assert not agrees(0.1 - 1.1 * TOLERANCE, 0.1)


def test_comparison_just_past_the_tolerance_fails():
    group = timing_group(LIBERTY.read_text(), sdf.CELL, "A", "Y", "B == 1'b0")
    drives = parse_write_log(WRITE_LOG)[1]
    inside = IoPath("B == 1'b0", "A", "Y", (RISE["min"] + 0.9e-6, RISE["max"] - 0.9e-6),
                    (FALL["min"] - 0.9e-6, FALL["max"] + 0.9e-6))
    past = IoPath("B == 1'b0", "A", "Y", (RISE["min"], RISE["max"] + 1.1e-6),
                  (FALL["min"] - 1.1e-6, FALL["max"]))
    assert all(comparison.passed for comparison in compare(inside, group, drives))
    assert [comparison.passed for comparison in compare(past, group, drives)] == [True, False, False, True]


def test_min_and_max_swapped_fails():
    group = timing_group(LIBERTY.read_text(), sdf.CELL, "A", "Y", "B == 1'b0")
    drives = parse_write_log(WRITE_LOG)[1]
    swapped = IoPath("B == 1'b0", "A", "Y", (RISE["max"], RISE["min"]), (FALL["max"], FALL["min"]))
    assert not any(comparison.passed for comparison in compare(swapped, group, drives))


# the picked IOPATH against its table

def test_tiny_sdf_agrees_with_hand_values(tmp_path):
    outcome = compare_text(tmp_path, SDF_TEXT)
    assert outcome.passed
    assert outcome.instance == "early"
    assert outcome.path.condition == "B == 1'b0"
    tables = {(comparison.edge, comparison.analysis): comparison.table for comparison in outcome.comparisons}
    # OpenSTA's slews are single precision, 4e-9 ns off the hand values
    assert tables == pytest.approx({("rise", "min"): RISE["min"], ("rise", "max"): RISE["max"],
                                    ("fall", "min"): FALL["min"], ("fall", "max"): FALL["max"]}, abs=1e-8)
    assert RISE["max"] - RISE["min"] > 1e-4 and FALL["max"] - FALL["min"] > 1e-4


def test_rise_and_fall_swapped_fails(tmp_path):
    swapped = SDF_TEXT.replace(PICKED, "(IOPATH A Y (0.055730::0.056876) (0.089700::0.090251)))")
    assert swapped != SDF_TEXT
    assert not any(comparison.passed for comparison in compare_text(tmp_path, swapped).comparisons)


def test_factor_of_two_fails(tmp_path):
    doubled = SDF_TEXT.replace(PICKED, "(IOPATH A Y (0.179400::0.180502) (0.111460::0.113752)))")
    assert doubled != SDF_TEXT
    assert not any(comparison.passed for comparison in compare_text(tmp_path, doubled).comparisons)


def test_other_group_fails(tmp_path):
    # the B == 1'b1 values under the B == 1'b0 condition
    other = SDF_TEXT.replace(PICKED, "(IOPATH A Y (0.061422::0.062582) (0.051122::0.051632)))")
    assert other != SDF_TEXT
    assert not any(comparison.passed for comparison in compare_text(tmp_path, other).comparisons)


def test_missing_sdf_fails(tmp_path):
    instance, drives = parse_write_log(WRITE_LOG)
    with pytest.raises(SdfError, match="no such SDF"):
        compare_sdf(tmp_path / "none.sdf", LIBERTY, TOP, sdf.CELL, instance, drives, 12, 0.0)


@pytest.mark.parametrize("garbled, message", [
    ("(IOPATH A Y (0.089700::0.090251) (0.055730:0.056876)))", "malformed value"),
    ("(IOPATH A Y (0.089700::0.090251) (0.055730::0.056876))", "unclosed"),
    ("(IOPATH A Y (0.0897::0.090251) (0.055730::0.056876)))", "malformed value"),
    ("(IOPATH A (0.089700::0.090251) (0.055730::0.056876)))", "malformed IOPATH"),
    ("(IOPATH A Y (0.089700::0.090251) (0.05573x::0.056876)))", "malformed value"),
    ("(IOPATH A Y (0.089700::0.090251) 0.055730::0.056876))", "expected a value in parentheses"),
    ("(IOPATH A Y (0.089700::0.090251)))", "expected a rise and a fall"),
])
def test_garbled_iopath_fails(tmp_path, garbled, message):
    text = SDF_TEXT.replace(PICKED, garbled)
    assert text != SDF_TEXT
    with pytest.raises(SdfError, match=message):
        compare_text(tmp_path, text)


def test_garbled_entry_elsewhere_fails():
    text = SDF_TEXT.replace("(INTERCONNECT c early/B (0.000000::0.000000))", "(INTERCONNECT c early/B 0.0)")
    with pytest.raises(SdfError, match="INTERCONNECT"):
        parse_sdf(text)


@pytest.mark.parametrize("timescale", ["1ps", "10ns", "100 ps", "1us"])
def test_other_timescale_fails(timescale):
    parsed = parse_sdf(SDF_TEXT.replace("(TIMESCALE 1ns)", f"(TIMESCALE {timescale})"))
    with pytest.raises(SdfError, match="TIMESCALE"):
        check_header(parsed, TOP)


def test_missing_timescale_and_wrong_design_fail():
    with pytest.raises(SdfError, match="TIMESCALE"):
        check_header(parse_sdf(SDF_TEXT.replace(" (TIMESCALE 1ns)\n", "")), TOP)
    with pytest.raises(SdfError, match="DESIGN"):
        check_header(parse_sdf(SDF_TEXT), "tundra_small")


def test_header_after_a_cell_and_unknown_entry_fail():
    with pytest.raises(SdfError, match="after the first CELL"):
        parse_sdf(SDF_TEXT.replace(" (TIMESCALE 1ns)\n", "").rstrip()[:-1] + " (TIMESCALE 1ns))\n")
    with pytest.raises(SdfError, match="unexpected entry"):
        parse_sdf(SDF_TEXT.replace("(DIVIDER /)", "(DIVIDER /) (NOKIT 1)"))


def test_pick_takes_the_first_instance_and_its_first_condition():
    entry, path = pick(parse_sdf(SDF_TEXT))
    assert (entry.instance, path.condition, path.rise, path.fall) == (
        "early", "B == 1'b0", (0.0897, 0.090251), (0.05573, 0.056876))
    with pytest.raises(SdfError, match="no instance"):
        pick(parse_sdf(SDF_TEXT), "sky130_fd_sc_hd__inv_1")


def test_instance_other_than_the_reported_one_fails(tmp_path):
    _, drives = parse_write_log(WRITE_LOG)
    with pytest.raises(SdfError, match="reported late"):
        compare_sdf(write_sdf(tmp_path, SDF_TEXT), LIBERTY, TOP, sdf.CELL, "late", drives, 12, 0.0)


# OpenSTA logs

def test_write_log_reads_slew_and_load():
    instance, drives = parse_write_log(WRITE_LOG)
    assert instance == "early"
    for analysis in ("max", "min"):
        assert drives[(analysis, "A", "fall", "Y", "rise")].slew == pytest.approx(FALL_SLEW[analysis], abs=1e-7)
        assert drives[(analysis, "A", "rise", "Y", "fall")].slew == pytest.approx(RISE_SLEW[analysis], abs=1e-7)
        assert drives[(analysis, "A", "rise", "Y", "fall")].load == pytest.approx(0.005, abs=1e-9)
    assert drives[("max", "B", "rise", "Y", "rise")].slew == pytest.approx(0.1, abs=1e-7)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("\nend\n", "\n"),
    lambda text: text.replace("Arc type: combinational", "Warning 1: nokit.lib line 1, no such thing", 1),
    lambda text: text + "Error: something\n",
    lambda text: text.replace("instance early\n", ""),
    lambda text: text.replace("total_output_net_capacitance = 0.0049999999", "total_output_net_capacitance = x", 1),
    lambda text: text.replace("dcalc min A Y", "dcalc typ A Y"),
    lambda text: text.replace("A v -> Y ^", "B v -> Y ^", 1),
])
def test_garbled_write_log_fails(edit):
    text = edit(WRITE_LOG)
    assert text != WRITE_LOG
    with pytest.raises(SdfError):
        parse_write_log(text)


def test_write_log_with_two_loads_for_one_edge_fails():
    text = WRITE_LOG.replace("total_output_net_capacitance = 0.0049999999", "total_output_net_capacitance = 0.0051", 1)
    assert text != WRITE_LOG
    with pytest.raises(SdfError, match="reported with"):
        parse_write_log(text)


def test_read_log_counts_annotated_arcs():
    assert parse_read_log(READ_LOG) == (12, 12)


def test_warning_in_read_log_fails():
    text = READ_LOG.replace("end\n", "Warning 191: tiny.sdf line 30, instance nokit not found.\nend\n")
    with pytest.raises(SdfError, match="unexpected line"):
        parse_read_log(text)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("12          12           0", "12          11           1"),
    lambda text: text.replace("1           1           0", "1           0           1"),
    lambda text: text.replace("end\n", ""),
    lambda text: text.replace("cell arcs                            12          12           0\n", ""),
    lambda text: text.replace("12          12           0", " 0           0           0"),
])
def test_incomplete_read_log_fails(edit):
    text = edit(READ_LOG)
    assert text != READ_LOG
    with pytest.raises(SdfError):
        parse_read_log(text)


# OpenSTA runs

def test_real_write_and_read_of_the_tiny_netlist(tmp_path):
    outcome = check(LIBERTY, NETLIST, tmp_path / "tiny.sdf", TOP)
    assert outcome.passed, outcome.line()
    assert outcome.cell_arcs == 12
    assert outcome.iopaths == 12
    tables = {(comparison.edge, comparison.analysis): comparison.table for comparison in outcome.comparisons}
    sdf_values = {(comparison.edge, comparison.analysis): comparison.sdf for comparison in outcome.comparisons}
    hand = {("rise", "min"): RISE["min"], ("rise", "max"): RISE["max"],
            ("fall", "min"): FALL["min"], ("fall", "max"): FALL["max"]}
    assert tables == pytest.approx(hand, abs=1e-8)
    assert sdf_values == pytest.approx(hand, abs=TOLERANCE)
    assert (tmp_path / "write.out").is_file() and (tmp_path / "read.out").is_file()


def test_real_read_of_a_garbled_sdf_fails(tmp_path):
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(SDF_TEXT.replace(PICKED, PICKED.replace("::", ":", 1)))
    environment = {"TUNDRA_LIBERTY": str(LIBERTY.resolve()), "TUNDRA_VERILOG": str(NETLIST.resolve()),
                   "TUNDRA_TOP": TOP, "TUNDRA_SDF": str(garbled)}
    with pytest.raises(SdfError, match="exited|unexpected line"):
        parse_read_log(run_sta(READ_SCRIPT, tmp_path, "read", environment))


def test_missing_netlist_and_missing_sta_fail(tmp_path, monkeypatch):
    with pytest.raises(SdfError, match="no such mapped netlist"):
        check(LIBERTY, tmp_path / "none.v", tmp_path / "tiny.sdf", TOP)
    monkeypatch.setattr(sdf.shutil, "which", lambda name: None)
    with pytest.raises(SdfError, match="not on PATH"):
        check(LIBERTY, NETLIST, tmp_path / "tiny.sdf", TOP)


def test_cli_fails_without_built_libraries(tmp_path, capsys):
    assert main(["--build", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("FAIL tt_025C_1v80:")
    assert lines[1].startswith("FAIL ff_n40C_1v95:")
    assert lines[-1] == "sdf: 0 passed, 2 failed"


def test_cli_runs_one_liberty(tmp_path, capsys):
    assert main(["--liberty", str(LIBERTY), "--netlist", str(NETLIST), "--top", TOP,
                 "--sdf", str(tmp_path / "tiny.sdf")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "sdf: 1 passed, 0 failed"
