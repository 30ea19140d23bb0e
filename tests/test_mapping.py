"""Yosys mapping of synth/small.v with our Liberty, and the checks on its log and netlist."""

import re
from collections import Counter
from pathlib import Path

import pytest

from tundra_arcs import kitlib
from tundra_arcs.checks import mapping
from tundra_arcs.checks.mapping import MappingError

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "lib" / "samples" / "tundra_tt_025C_1v80.lib"
GARBLED = Path(__file__).parent / "cases" / "liberty" / "tundra_garbled.lib"
XNOR = "sky130_fd_sc_hd__xnor2_1"
MUX = "sky130_fd_sc_hd__mux2i_1"
O2BB2AI = "sky130_fd_sc_hd__o2bb2ai_1"
LIBRARY = {"sky130_fd_sc_hd__clkbuf_8", XNOR, MUX, O2BB2AI}


def structural(swap_select: bool = False) -> str:
    """tundra_small written gate for gate with the four library cells."""
    lines = ["module tundra_small(data, select, a, b, care, even, pick, hit);",
             "  input [7:0] data;", "  input [1:0] select;", "  input [7:0] a;", "  input [7:0] b;",
             "  input [7:0] care;", "  output even;", "  output [1:0] pick;", "  output [3:0] hit;",
             "  wire [3:0] pair;", "  wire [1:0] nibble;", "  wire [3:0] half;", "  wire [7:0] match;"]

    def cell(kind, name, **pins):
        lines.append(f"  {kind} {name} (" + ", ".join(f".{p}({n})" for p, n in pins.items()) + ");")

    # even parity as a tree of xnor2
    for k in range(4):
        cell(XNOR, f"parity_{k}", A=f"data[{2 * k}]", B=f"data[{2 * k + 1}]", Y=f"pair[{k}]")
    for k in range(2):
        cell(XNOR, f"parity_{4 + k}", A=f"pair[{2 * k}]", B=f"pair[{2 * k + 1}]", Y=f"nibble[{k}]")
    cell(XNOR, "parity_6", A="nibble[0]", B="nibble[1]", Y="even")

    # two levels of mux2i, so the inversions cancel
    for j in range(2):
        low, high = ("select[1]", "select[0]") if swap_select and j == 1 else ("select[0]", "select[1]")
        for k in range(2):
            cell(MUX, f"pick_{j}_{k}", A0=f"data[{4 * j + 2 * k}]", A1=f"data[{4 * j + 2 * k + 1}]",
                 S=low, Y=f"half[{2 * j + k}]")
        cell(MUX, f"pick_{j}", A0=f"half[{2 * j}]", A1=f"half[{2 * j + 1}]", S=high, Y=f"pick[{j}]")

    # pair match or nothing cared for
    for k in range(8):
        cell(XNOR, f"match_{k}", A=f"a[{k}]", B=f"b[{k}]", Y=f"match[{k}]")
    for i in range(4):
        cell(O2BB2AI, f"hit_{i}", A1_N=f"match[{2 * i}]", A2_N=f"match[{2 * i + 1}]",
             B1=f"care[{2 * i}]", B2=f"care[{2 * i + 1}]", Y=f"hit[{i}]")
    return "\n".join(lines + ["endmodule", ""])


# Yosys and abc on the committed sample

@pytest.mark.parametrize("name", sorted(path.name for path in SAMPLE.parent.glob("tundra_*.lib")))
def test_sample_maps_to_library_cells(tmp_path, name):
    sample = SAMPLE.parent / name
    result = mapping.map_library(sample, tmp_path)

    assert result.condition == sample.stem.removeprefix("tundra_")
    assert set(result.cells) <= mapping.library_cells(sample.read_text())[1]
    assert sum(result.cells.values()) > 0
    assert result.area > 0
    assert (tmp_path / "synth" / result.condition / mapping.NETLIST).is_file()


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="no such Liberty file"):
        mapping.map_library(tmp_path / "tundra_tt_025C_1v80.lib", tmp_path)


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="Syntax error in liberty file"):
        mapping.map_library(GARBLED, tmp_path)

    assert (tmp_path / "synth" / "garbled" / "yosys.log").is_file()


def test_command_prints_a_line_a_library_and_fails(tmp_path, capsys):
    status = mapping.main([str(GARBLED), str(tmp_path / "tundra_ff_n40C_1v95.lib"), "--build", str(tmp_path)])

    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert len(lines) == 2
    assert all(line.startswith("FAIL ") for line in lines)


# netlist parser

def test_parser_counts_library_cells():
    used = mapping.netlist_cells(structural())

    assert used == Counter({XNOR: 15, MUX: 6, O2BB2AI: 4})
    mapping.check_cells(used, LIBRARY)


def test_parser_rejects_internal_gate():
    text = """module tundra_small(a, b, y);
  input a;
  input b;
  output y;
  wire y;
  \\$_AND_ _0_ (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule
"""
    used = mapping.netlist_cells(text)

    assert used == Counter({"$_AND_": 1})
    with pytest.raises(MappingError, match=r"internal gates .*\$_AND_"):
        mapping.check_cells(used, LIBRARY)


def test_parser_rejects_logic_in_an_assign():
    text = "module t(a, b, y);\n  input a, b;\n  output y;\n  assign y = a & b;\nendmodule\n"

    with pytest.raises(MappingError, match="internal gates"):
        mapping.check_cells(mapping.netlist_cells(text), LIBRARY)


def test_parser_rejects_foreign_cell_and_empty_netlist():
    text = "module t(a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_1 _0_ (.A(a), .Y(y));\nendmodule\n"

    with pytest.raises(MappingError, match="not in the library.*inv_1"):
        mapping.check_cells(mapping.netlist_cells(text), LIBRARY)
    with pytest.raises(MappingError, match="no cells"):
        mapping.check_cells(mapping.netlist_cells("module t(a, y);\n  assign y = a;\nendmodule\n"), LIBRARY)


# log checks

def test_log_errors_and_liberty_warnings():
    liberty = Path("tundra_tt_025C_1v80.lib")
    log = "\n".join([
        "1. Executing Liberty frontend: /x/tundra_tt_025C_1v80.lib",
        "Warning: unsupported attribute in cell",
        "2. Executing ABC pass (technology mapping using ABC).",
        'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
        "ABC: Warning: Templates are not defined.",
        "Warning: ABC: Merged scl conversion failed, using liberty format",
        "ERROR: ABC failed with status B",
    ])

    assert mapping.log_problems(log, liberty) == [
        "Warning: unsupported attribute in cell",
        "ABC: Warning: Templates are not defined.",
        "Warning: ABC: Merged scl conversion failed, using liberty format",
        "ERROR: ABC failed with status B",
    ]
    assert mapping.abc_status(log) == "abc was killed by SIGSEGV"
    assert mapping.abc_status("ERROR: ABC failed with status 100") == "abc exited with code 1"


def test_stat_report():
    log = """7. Printing statistics.

=== tundra_small ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
       42        - wires
       25  226.467 cells
        6   60.058   sky130_fd_sc_hd__mux2i_1
        4   35.034   sky130_fd_sc_hd__o2bb2ai_1
       15  131.376   sky130_fd_sc_hd__xnor2_1

   Chip area for module '\\tundra_small': 226.467200
"""
    cells, area = mapping.read_stat(log)

    assert cells == {MUX: 6, O2BB2AI: 4, XNOR: 15}
    assert area == pytest.approx(226.4672)


def without_cells(text: str, names: set[str]) -> str:
    """The Liberty text with the named cell groups cut out."""
    for match in reversed(list(re.finditer(r'\bcell\s*\(\s*"?([^\s")]+)"?\s*\)\s*\{', text))):
        if match.group(1) in names:
            text = text[:match.start()] + text[kitlib._block(text, match.start()):]
    return text


def test_library_without_buffer_fails_with_its_cause(tmp_path):
    # ebufn_2 stays in, and abc does not take a three-state cell as its buffer
    cut = tmp_path / "tundra_nobuffer.lib"
    cut.write_text(without_cells(SAMPLE.read_text(), {"sky130_fd_sc_hd__clkbuf_8", MUX, O2BB2AI,
                                                      "sky130_fd_sc_hd__fa_1"}))
    assert mapping.library_cells(cut.read_text())[1] == {
        XNOR, "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__ebufn_2"}

    with pytest.raises(MappingError, match="killed by SIGSEGV; the library has no buffer, which abc"):
        mapping.map_library(cut, tmp_path)


def test_buffer_detection():
    three_state = 'cell (e) { pin (Z) { direction : output; function : "A"; three_state : "TE_B"; } }'

    assert mapping.has_buffer(SAMPLE.read_text())
    assert mapping.has_buffer('cell (b) { pin (X) { function : "(A)"; } }')
    assert not mapping.has_buffer(three_state)
    assert mapping.has_buffer(three_state + ' cell (b) { pin (X) { function : "A"; } }')
    assert mapping.has_buffer('cell (b) { pin (X) { function : "A"; } }' + three_state)
    assert not mapping.has_buffer('cell (i) { pin (Y) { function : "!A"; } }')
    assert not mapping.has_buffer("")


def test_inverter_detection():
    assert mapping.has_inverter(SAMPLE.read_text())
    assert mapping.has_inverter('function : "!A";')
    assert not mapping.has_inverter('function : "(!A&!B) | (A&B)";')


# equivalence with the Liberty functions as cell models

def test_structural_netlist_proven_equal(tmp_path):
    netlist = tmp_path / mapping.NETLIST
    netlist.write_text(structural())

    mapping.prove_equal(netlist, SAMPLE, tmp_path)


def test_wrong_netlist_not_proven(tmp_path):
    netlist = tmp_path / mapping.NETLIST
    netlist.write_text(structural(swap_select=True))

    with pytest.raises(MappingError, match="not proven equal"):
        mapping.prove_equal(netlist, SAMPLE, tmp_path)


def test_netlist_missing_an_output_not_proven(tmp_path):
    netlist = tmp_path / mapping.NETLIST
    text = structural().replace(", even, pick", ", pick").replace("  output even;\n", "  wire even;\n")
    netlist.write_text(text)

    with pytest.raises(MappingError, match="No matching port"):
        mapping.prove_equal(netlist, SAMPLE, tmp_path)
