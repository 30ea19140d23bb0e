import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tundra_arcs.conditions import parse
from tundra_arcs.checks.timed_paths import (
    CHAINS, EDGES, INV, NAND_A, Chain, TimedPathError,
    check_chain, compare, compare_one, kit_subcircuits, parse_sta, read_library, read_spice, run,
    spice_paths, transient_deck, verilog,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "timed_paths"
SAMPLE = ROOT / "lib" / "samples" / "tundra_tt_025C_1v80.lib"
BUILT = ROOT / "build" / "lib" / "tt_025C_1v80" / "tundra_tt_025C_1v80.lib"
CARRY = next(chain for chain in CHAINS if chain.name == "carry")
EVERY_CELL = next(chain for chain in CHAINS if chain.name == "every_cell" and chain.condition == "tt_025C_1v80")
EVERY_CELL_FF = next(chain for chain in CHAINS if chain.name == "every_cell" and chain.condition == "ff_n40C_1v95")
TT = parse("tt_025C_1v80")


def sta_case() -> str:
    return (CASES / "carry_sta.txt").read_text()


def library_without(cell: str, folder: Path) -> Path:
    """The committed tt library with one cell group cut out."""
    text = SAMPLE.read_text()
    start = text.index(f'  cell ("sky130_fd_sc_hd__{cell}")')
    end = text.index('\n  cell ("', start + 1) + 1
    path = folder / "tundra_tt_025C_1v80.lib"
    path.write_text(text[:start] + text[end:])
    return path


# the 10% bound

@pytest.mark.parametrize("sta_ns, passed", [
    (0.5499, True),
    (0.5501, False),
    (0.4501, True),
    (0.4499, False),
])
def test_ten_percent_bound_in_both_directions(sta_ns, passed):
    row = compare_one(sta_ns, 0.5)
    assert row["passed"] is passed
    assert row["error_pct"] == pytest.approx((sta_ns - 0.5) / 0.5 * 100)


def test_edges_swapped_between_sta_and_ngspice_fail():
    sta = {"rise": 0.20, "fall": 0.30}
    assert all(row["passed"] for row in compare(sta, {"rise": 0.20, "fall": 0.30}).values())
    rows = compare(sta, {"rise": 0.30, "fall": 0.20})
    assert not rows["rise"]["passed"] and not rows["fall"]["passed"]
    assert rows["rise"]["sta_ns"] == 0.20 and rows["rise"]["spice_ns"] == 0.30


def test_compare_needs_both_edges():
    with pytest.raises(TimedPathError):
        compare({"rise": 0.2, "fall": 0.3}, {"rise": 0.2})


def test_a_zero_ngspice_delay_fails():
    assert not compare_one(0.1, 0.0)["passed"]


# OpenSTA's lines

def test_parse_reads_the_groups_and_slews():
    timed = parse_sta(sta_case(), CARRY)
    assert timed["rise"]["sta_ns"] == 0.308023
    assert timed["fall"]["sta_ns"] == 0.676183
    first, second = timed["rise"]["stages"]
    assert (first["related_pin"], first["pin"], first["sense"], first["when"]) == ("A", "COUT", "positive_unate", "B*!CIN")
    assert (second["related_pin"], second["pin"], second["when"]) == ("CIN", "SUM", "!A*!B")
    assert second["sta_slew_ns"] == 0.137289
    assert timed["fall"]["stages"][0]["sta_delay_ns"] == 0.29568159


@pytest.mark.parametrize("old, new", [
    ("0.172459033 0.137289", "0.17245x033 0.137289"),
    ("path rise rise 0.308023 0.137289", "path rise rise 0.308023"),
    ("stage fall 1 u1 A COUT", "stage fall 1 u1 B COUT"),
    ("stage fall 2 u2 CIN SUM fall fall positive_unate", "stage fall 2 u2 CIN SUM fall fall negative_unate"),
    ("path fall fall", "path fall rise"),
    ("path rise rise 0.308023", "path rise rise 0.408023"),
    ("end", "Warning: tundra_tt_025C_1v80.lib line 12, unknown attribute\nend"),
    ("end", "end\nend"),
    ("end", ""),
])
def test_parse_fails_on_a_garbled_or_missing_line(old, new):
    text = sta_case()
    assert old in text
    with pytest.raises(TimedPathError):
        parse_sta(text.replace(old, new, 1), CARRY)


def test_parse_fails_on_a_missing_stage():
    lines = sta_case().splitlines()
    with pytest.raises(TimedPathError):
        parse_sta("\n".join(lines[:1] + lines[2:]) + "\n", CARRY)


# ngspice results

def test_ngspice_results_read_back_and_a_missing_one_fails():
    chains = [(0, Chain("pair", "tt_025C_1v80", 0.1, 0.01, "", (INV, NAND_A)))]
    values = {}
    # inv_1's output falls on a rising input and nand2_1's rises
    for name, inverter, nand in (("c0r", (1.8, 0.0), (0.0, 1.8)), ("c0f", (0.0, 1.8), (1.8, 0.0))):
        values.update({f"at0_{name}": 1.0e-9, f"at1_{name}": 1.05e-9, f"at2_{name}": 1.12e-9,
                       f"slew1_{name}": 30e-12, f"slew2_{name}": 40e-12,
                       f"start1_{name}": inverter[0], f"end1_{name}": inverter[1],
                       f"start2_{name}": nand[0], f"end2_{name}": nand[1]})
    timed = read_spice(values, TT, chains, "case")
    assert timed[(0, "rise")]["spice_ns"] == pytest.approx(0.12)
    assert [stage["spice_delay_ns"] for stage in timed[(0, "fall")]["stages"]] == pytest.approx([0.05, 0.07])

    missing = dict(values)
    del missing["slew2_c0f"]
    with pytest.raises(TimedPathError, match="slew2_c0f"):
        read_spice(missing, TT, chains, "case")

    stuck = dict(values, end2_c0r=0.9)
    with pytest.raises(TimedPathError, match="stage 2"):
        read_spice(stuck, TT, chains, "case")


def test_a_garbled_ngspice_result_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'RESULT temperature 25'\necho 'RESULT at0_c0r 1.0x-9'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(TimedPathError, match="unreadable"):
        spice_paths(TT, [(0, CARRY)], tmp_path / "run")


# deck and netlist

def test_deck_holds_side_inputs_at_their_levels():
    cells = {stage.full_name for stage in EVERY_CELL.stages}
    deck, keys = transient_deck(TT, [(0, EVERY_CELL)], kit_subcircuits(cells))
    for line in [
        "Vc0r_u2_b c0r_u2_b 0 1.8",          # xnor2_1 B high
        "Vc0r_u3_a1 c0r_u3_a1 0 0",          # mux2i_1 A1 and S low
        "Vc0r_u3_s c0r_u3_s 0 0",
        "Vc0r_u4_a2_n c0r_u4_a2_n 0 1.8",    # o2bb2ai_1 A2_N and B1 high, B2 low
        "Vc0r_u4_b1 c0r_u4_b1 0 1.8",
        "Vc0r_u4_b2 c0r_u4_b2 0 0",
        "Vc0f_u5_b c0f_u5_b 0 1.8",          # fa_1 B high, CIN low
        "Vc0f_u5_cin c0f_u5_cin 0 0",
        "Vc0f_u6_te_b c0f_u6_te_b 0 0",      # ebufn_2 enabled
        "Vc0f_u8_b c0f_u8_b 0 1.8",          # nand2_1 B high
    ]:
        assert line in deck.splitlines()
    assert "Xc0r_u5 c0r_n4 c0r_u5_b c0r_u5_cin 0 0 vpwr vpwr c0r_n5 c0r_u5_sum_open sky130_fd_sc_hd__fa_1" in deck
    assert "Vin_c0r c0r_in 0 PWL(0 0 5.000000e-10 0 6.166667e-10 1.8)" in deck
    assert "Cload_c0f c0f_out 0 8.000000e-15" in deck
    assert ".temp 25" in deck and "sky130.lib.spice\" tt" in deck
    assert "at8_c0f" in keys


def test_verilog_ties_side_inputs_to_ports():
    text = verilog(CARRY)
    assert "module top (in, u1_b, u1_cin, u2_a, u2_b, out);" in text
    assert "sky130_fd_sc_hd__fa_1 u1 (.A(in), .B(u1_b), .CIN(u1_cin), .COUT(n1));" in text
    assert "sky130_fd_sc_hd__fa_1 u2 (.CIN(n1), .A(u2_a), .B(u2_b), .SUM(out));" in text


def test_every_chain_starts_and_ends_on_the_edges_its_senses_give():
    assert EVERY_CELL.end_edge("rise") == "fall"
    assert CARRY.end_edge("fall") == "fall"
    assert {chain.condition for chain in CHAINS} == {"tt_025C_1v80", "ff_n40C_1v95", "tt_n13C_1v37"}
    tt_cells = {stage.cell for stage in EVERY_CELL.stages}
    assert len(tt_cells) == 8
    assert tt_cells - {stage.cell for stage in EVERY_CELL_FF.stages} == {"fa_1"}


# Liberty and cells

def test_a_chain_whose_cell_is_missing_fails(tmp_path):
    library = read_library(library_without("fa_1", tmp_path), "tt_025C_1v80")
    with pytest.raises(TimedPathError, match="fa_1"):
        check_chain(CARRY, library)
    results = run((CARRY,), {"tt_025C_1v80": str(tmp_path / "tundra_tt_025C_1v80.lib")}, tmp_path / "work",
                  echo=lambda line: None)
    assert results["paths"] == []
    assert [error["edge"] for error in results["errors"]] == list(EDGES)
    assert results["summary"]["failed"] == 2


def test_the_every_cell_chain_must_take_every_cell_of_its_library(tmp_path):
    library = read_library(SAMPLE, "tt_025C_1v80")
    check_chain(EVERY_CELL, library)
    with pytest.raises(TimedPathError, match="passes over sky130_fd_sc_hd__fa_1"):
        check_chain(dataclasses.replace(EVERY_CELL, condition="tt_025C_1v80", stages=EVERY_CELL_FF.stages), library)

    # a library without fa_1 is covered by the shorter chain
    check_chain(dataclasses.replace(EVERY_CELL_FF, condition="tt_025C_1v80"),
                read_library(library_without("fa_1", tmp_path), "tt_025C_1v80"))


def test_a_slew_on_an_index_point_or_outside_the_grid_fails():
    library = read_library(SAMPLE, "tt_025C_1v80")
    for slew in (0.122474, 1.6):
        with pytest.raises(TimedPathError, match="input slew"):
            check_chain(Chain("pair", "tt_025C_1v80", slew, 0.01, "", (INV, NAND_A)), library)
    with pytest.raises(TimedPathError, match="end load"):
        check_chain(Chain("pair", "tt_025C_1v80", 0.1, 0.0005, "", (INV, NAND_A)), library)


def test_a_missing_garbled_or_wrong_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(SAMPLE.read_text()[:20000])
    for liberty in (tmp_path / "absent.lib", garbled, SAMPLE):
        results = run((EVERY_CELL_FF,), {"ff_n40C_1v95": str(liberty)}, tmp_path / "work", echo=lambda line: None)
        assert results["paths"] == [] and len(results["errors"]) == 2
        assert results["conditions"]["ff_n40C_1v95"]["error"]
    assert "tt_025C_1v80" in results["errors"][0]["message"]


def test_a_chain_at_an_unknown_condition_fails(tmp_path):
    chain = Chain("pair", "nokit_025C_1v80", 0.1, 0.01, "", (INV, NAND_A))
    results = run((chain,), {}, tmp_path / "work", echo=lambda line: None)
    assert results["summary"] == {"passed": 0, "failed": 2}


# report writer

def write_report(results: dict, folder: Path) -> subprocess.CompletedProcess:
    source = folder / "results.json"
    source.write_text(json.dumps(results))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "write_paths_report.py"), "--results", str(source),
                           "--report", str(folder / "paths.md")], capture_output=True, text=True)


def test_report_lists_every_path_and_stage(tmp_path):
    results = json.loads((CASES / "results_carry.json").read_text())
    done = write_report(results, tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "paths.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by `make timed-paths`")
    assert "| tt_025C_1v80 | carry | rise to rise | 0.3080 | 0.3122 | -1.35 |" in text
    assert "| u2 | fa_1 | CIN | SUM | fall to fall | positive_unate | !A*!B |" in text


@pytest.mark.parametrize("section", ["paths", "errors", "summary", "chains", "conditions"])
def test_report_refuses_results_missing_a_section(tmp_path, section):
    results = json.loads((CASES / "results_carry.json").read_text())
    del results[section]
    done = write_report(results, tmp_path)
    assert done.returncode != 0
    assert section in done.stderr
    assert not (tmp_path / "paths.md").exists()


def test_report_refuses_a_stage_without_its_group(tmp_path):
    results = json.loads((CASES / "results_carry.json").read_text())
    del results["paths"][1]["stages"][0]["when"]
    assert write_report(results, tmp_path).returncode != 0


# one real run

def test_real_short_chain_at_tt(tmp_path):
    """inv_1 into nand2_1 on the built tt library, or on one built here from the committed sample's two cells."""
    if BUILT.is_file():
        liberty = BUILT
    else:
        text = SAMPLE.read_text()
        head = text[:text.index('  cell ("')]
        cells = text[text.index('  cell ("sky130_fd_sc_hd__inv_1")'):]
        assert [line for line in cells.splitlines() if line.startswith('  cell (')] == [
            '  cell ("sky130_fd_sc_hd__inv_1") {', '  cell ("sky130_fd_sc_hd__nand2_1") {']
        liberty = tmp_path / "tundra_tt_025C_1v80.lib"
        liberty.write_text(head + cells)
    chain = Chain("pair", "tt_025C_1v80", 0.1, 0.01, "", (INV, NAND_A))
    results = run((chain,), {"tt_025C_1v80": str(liberty)}, tmp_path / "work", echo=lambda line: None)
    assert results["errors"] == []
    rows = {row["edge"]: row for row in results["paths"]}
    assert rows["rise"]["end_edge"] == "rise" and rows["fall"]["end_edge"] == "fall"
    for row in rows.values():
        assert row["passed"], row
        nand = row["stages"][1]
        assert (nand["related_pin"], nand["pin"], nand["when"]) == ("A", "Y", "B")
        assert 0.01 < row["spice_ns"] < 0.5
    assert rows["rise"]["spice_ns"] != pytest.approx(rows["fall"]["spice_ns"], rel=0.01)
