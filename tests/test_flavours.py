"""The lvt and svt flavour netlists and the tool that writes them."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

from make_flavours import main  # noqa: E402
from tundra_arcs import netlist, ngspice  # noqa: E402
from tundra_arcs.arcs import derive_arcs  # noqa: E402
from tundra_arcs.characterise import subckt_text  # noqa: E402
from tundra_arcs.recognise import recognise  # noqa: E402

FLAVOURS = Path(__file__).parent / "cases" / "flavours"
CELLS = ("clkbuf_8", "xnor2_1", "mux2i_1", "o2bb2ai_1", "fa_1", "ebufn_2", "inv_1", "nand2_1")
KIT_NMOS = "sky130_fd_pr__nfet_01v8"
KIT_PMOS = "sky130_fd_pr__pfet_01v8_hvt"
MODELS = {
    "lvt": {KIT_NMOS: "sky130_fd_pr__nfet_01v8_lvt", KIT_PMOS: "sky130_fd_pr__pfet_01v8_lvt"},
    "svt": {KIT_NMOS: "sky130_fd_pr__nfet_01v8", KIT_PMOS: "sky130_fd_pr__pfet_01v8"},
}
# every PMOS width of the eight cells, as the kit writes it and as lvt writes it at 0.35 um
LVT_WIDTHS = {"420000u": "980000u", "640000u": "1.495e+06u", "940000u": "2.195e+06u", "1e+06u": "2.335e+06u"}
FILES = [(flavour, cell) for flavour in MODELS for cell in CELLS]


@pytest.fixture(autouse=True)
def kit_netlists():
    yield
    netlist.use_netlists(None)


def kit_name(cell):
    return f"sky130_fd_sc_hd__{cell}"


def flavour_name(flavour, cell):
    return f"tundra_{flavour}__{cell}"


def flavour_path(flavour, cell, root=FLAVOURS):
    return root / flavour / f"{flavour_name(flavour, cell)}.spice"


def arc_states(recognised):
    states, _ = derive_arcs(recognised)
    return [(s.related_pin, s.pin, s.timing_type, s.timing_sense, s.when, s.sdf_cond) for s in states]


def pieces(line):
    return re.split(r"(\s+)", line)


# --------------------------------------------------------------------------- function and arcs

@pytest.mark.parametrize("flavour, cell", FILES)
def test_a_flavour_cell_has_the_kit_cells_function_and_arcs(flavour, cell):
    cells = netlist.read_subckts(flavour_path(flavour, cell))
    assert list(cells) == [flavour_name(flavour, cell)]

    ours = recognise(cells[flavour_name(flavour, cell)])
    kit = recognise(netlist.read_cell(kit_name(cell)))
    assert ours.inputs == kit.inputs
    assert ours.outputs == kit.outputs
    assert ours.functions == kit.functions
    assert ours.three_state == kit.three_state
    assert arc_states(ours) == arc_states(kit)
    assert arc_states(ours)


# --------------------------------------------------------------------------- devices

@pytest.mark.parametrize("flavour, cell", FILES)
def test_devices_take_the_flavours_models_and_sizes(flavour, cell):
    ours = netlist.read_subckts(flavour_path(flavour, cell))[flavour_name(flavour, cell)]
    kit = netlist.read_cell(kit_name(cell))
    assert ours.ports == kit.ports
    assert len(ours.devices) == len(kit.devices)

    for device, original in zip(ours.devices, kit.devices):
        same = ("name", "drain", "gate", "source", "body")
        assert [getattr(device, f) for f in same] == [getattr(original, f) for f in same]
        assert device.model == MODELS[flavour][original.model]
        if flavour == "lvt" and original.model == KIT_PMOS:
            assert original.length == pytest.approx(0.15e-6, abs=1e-15)
            assert device.length == pytest.approx(0.35e-6, abs=1e-15)
            scaled = original.width * 0.35 / 0.15
            assert abs(device.width - scaled) <= 2.5e-9 + 1e-15
            assert device.width / 5e-9 == pytest.approx(round(device.width / 5e-9), abs=1e-6)
        else:
            assert (device.width, device.length) == (original.width, original.length)


@pytest.mark.parametrize("flavour, cell", FILES)
def test_only_the_name_models_and_lvt_pmos_sizes_change_in_the_text(flavour, cell):
    header, *lines = flavour_path(flavour, cell).read_text().splitlines()
    kit_lines = subckt_text(kit_name(cell)).splitlines()
    assert header.startswith("* ") and "make_flavours.py" in header
    assert kit_name(cell) in header and "generated" in header
    assert len(lines) == len(kit_lines)

    for line, kit_line in zip(lines, kit_lines):
        ours, theirs = pieces(line), pieces(kit_line)
        assert len(ours) == len(theirs), line
        changed = {i for i, (a, b) in enumerate(zip(ours, theirs)) if a != b}
        if kit_line.startswith(".subckt"):
            assert changed == {2}
            assert ours[2] == flavour_name(flavour, cell)
        elif kit_line.startswith("X"):
            # words sit at even places: name, four nodes, model, w, l
            assert theirs[10] in MODELS[flavour]
            assert ours[10] == MODELS[flavour][theirs[10]]
            if flavour == "lvt" and theirs[10] == KIT_PMOS:
                assert changed <= {10, 12, 14}
                assert ours[12] == "w=" + LVT_WIDTHS[theirs[12].removeprefix("w=")]
                assert (theirs[14], ours[14]) == ("l=150000u", "l=350000u")
            else:
                assert changed <= {10}
        else:
            assert changed == set(), line


# --------------------------------------------------------------------------- --check

def test_check_passes_on_the_committed_files(tmp_path):
    result = subprocess.run([sys.executable, str(TOOLS / "make_flavours.py"), "--check"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "all 16 netlists" in result.stdout
    assert result.stderr == ""


def test_writing_gives_the_committed_files(tmp_path):
    assert main(["--out", str(tmp_path)]) == 0
    written = sorted(p.relative_to(tmp_path) for p in tmp_path.rglob("*") if p.is_file())
    assert written == sorted(flavour_path(f, c, Path()) for f, c in FILES)
    for flavour, cell in FILES:
        assert flavour_path(flavour, cell, tmp_path).read_text() == flavour_path(flavour, cell).read_text()


def spoil(root, how):
    path = flavour_path("lvt", "nand2_1", root)
    if how == "differs":
        path.write_text(path.read_text().replace("w=2.335e+06u", "w=2.34e+06u", 1))
    elif how == "missing":
        path.unlink()
    else:
        path = root / "svt" / "notes.txt"
        path.write_text("x\n")
    return path


@pytest.mark.parametrize("how", ["differs", "missing", "extra"])
def test_check_fails_on_a_spoiled_copy(tmp_path, capsys, how):
    copy = tmp_path / "flavours"
    shutil.copytree(FLAVOURS, copy)
    path = spoil(copy, how)
    before = {p: p.read_text() for p in copy.rglob("*") if p.is_file()}

    assert main(["--check", "--out", str(copy)]) == 1
    assert capsys.readouterr().err.splitlines() == [f"make_flavours --check: {how} {path}"]
    assert {p: p.read_text() for p in copy.rglob("*") if p.is_file()} == before


def test_check_names_every_spoiled_file(tmp_path, capsys):
    copy = tmp_path / "flavours"
    shutil.copytree(FLAVOURS, copy)
    flavour_path("svt", "fa_1", copy).write_text("")
    flavour_path("lvt", "inv_1", copy).unlink()
    (copy / "lvt" / "tundra_lvt__inv_2.spice").write_text("")

    assert main(["--check", "--out", str(copy)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 3
    assert any("differs" in line and "tundra_svt__fa_1.spice" in line for line in lines)
    assert any("missing" in line and "tundra_lvt__inv_1.spice" in line for line in lines)
    assert any("extra" in line and "tundra_lvt__inv_2.spice" in line for line in lines)


def test_check_of_an_empty_folder_fails_and_writes_nothing(tmp_path, capsys):
    assert main(["--check", "--out", str(tmp_path / "none")]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 16 and all(" missing " in line for line in lines)
    assert not (tmp_path / "none").exists()


# --------------------------------------------------------------------------- devices a flavour does not allow

def kit_copy(folder, cell=None, old=None, new=None):
    """The eight kit cells as a netlist folder, with one replacement in one cell."""
    folder.mkdir()
    for name in CELLS:
        text = subckt_text(kit_name(name))
        if name == cell:
            assert old in text
            text = text.replace(old, new, 1)
        (folder / f"{kit_name(name)}.spice").write_text(text)
    return folder


def run_on(tmp_path, capsys, cell=None, old=None, new=None):
    folder = kit_copy(tmp_path / "kit", cell, old, new)
    out = tmp_path / "out"
    code = main(["--netlists", str(folder), "--out", str(out)])
    err = capsys.readouterr().err
    return code, err, out


def test_kit_cells_from_a_folder_give_the_committed_files(tmp_path, capsys):
    code, err, out = run_on(tmp_path, capsys)
    assert (code, err) == (0, "")
    for flavour, cell in FILES:
        assert flavour_path(flavour, cell, out).read_text() == flavour_path(flavour, cell).read_text()


def test_an_nmos_at_the_narrowest_lvt_width_is_written(tmp_path, capsys):
    code, err, out = run_on(tmp_path, capsys, "inv_1", "Y VNB sky130_fd_pr__nfet_01v8 w=650000u",
                            "Y VNB sky130_fd_pr__nfet_01v8 w=420000u")
    assert (code, err) == (0, "")
    assert "nfet_01v8_lvt w=420000u l=150000u" in flavour_path("lvt", "inv_1", out).read_text()


def test_sizes_keep_the_units_they_are_written_in(tmp_path, capsys):
    code, err, out = run_on(tmp_path, capsys, "inv_1", "pfet_01v8_hvt w=1e+06u l=150000u", "pfet_01v8_hvt w=1 l=0.15")
    assert (code, err) == (0, "")
    assert "pfet_01v8_lvt w=2.335 l=0.35\n" in flavour_path("lvt", "inv_1", out).read_text()
    assert "pfet_01v8 w=1 l=0.15\n" in flavour_path("svt", "inv_1", out).read_text()


@pytest.mark.parametrize("old, new, words", [
    ("nfet_01v8 w=650000u", "nfet_01v8 w=415000u", ["X0", "w = 0.415 um", "nfet_01v8_lvt", "0.42 um"]),
    ("nfet_01v8 w=650000u l=150000u", "nfet_01v8 w=650000u l=145000u", ["X0", "l = 0.145 um", "nfet_01v8_lvt"]),
    ("pfet_01v8_hvt w=1e+06u l=150000u", "pfet_01v8_hvt w=1e+06u l=180000u", ["X1", "l = 0.18 um", "0.15 um only"]),
    ("pfet_01v8_hvt w=1e+06u l=150000u", "pfet_01v8_hvt w=170000u l=150000u", ["X1", "w = 0.395 um", "pfet_01v8_lvt"]),
    ("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_g5v0d10v5 ", ["X0", "sky130_fd_pr__nfet_g5v0d10v5"]),
    ("sky130_fd_pr__pfet_01v8_hvt ", "sky130_fd_pr__pfet_01v8_lvt ", ["X1", "sky130_fd_pr__pfet_01v8_lvt"]),
    ("w=650000u", "w=6.5e+05u", ["X0", "6.5e+05u", "style"]),
    ("w=650000u", "w=650000um", ["X0", "650000um"]),
    ("l=150000u\nX1", "l=150000u ad=0\nX1", ["X0", "ad=0"]),
    ("VGND A Y VNB sky130_fd_pr__nfet_01v8", "VGND A Y\n+ VNB sky130_fd_pr__nfet_01v8", ["X0", "cannot read"]),
], ids=["narrow_nmos", "short_nmos", "long_pmos", "narrow_pmos", "unknown_model", "flavour_model",
        "number_style", "garbled_number", "extra_parameter", "continuation"])
def test_a_device_the_flavour_does_not_allow_stops_the_tool(tmp_path, capsys, old, new, words):
    code, err, out = run_on(tmp_path, capsys, "inv_1", old, new)
    assert code == 1
    assert len(err.splitlines()) == 1 and err.startswith("make_flavours: ")
    for word in words:
        assert word in err
    assert not out.exists()


@pytest.mark.parametrize("what", ["missing_cell", "garbled"])
def test_a_missing_or_garbled_kit_cell_stops_the_tool(tmp_path, capsys, what):
    folder = kit_copy(tmp_path / "kit")
    path = folder / f"{kit_name('xnor2_1')}.spice"
    if what == "missing_cell":
        path.unlink()
    else:
        path.write_text(path.read_text().replace(".ends\n", ""))

    assert main(["--netlists", str(folder), "--out", str(tmp_path / "out")]) == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and "xnor2_1" in err
    assert not (tmp_path / "out").exists()


# --------------------------------------------------------------------------- ngspice

def test_every_flavour_cell_solves_an_operating_point(tmp_path):
    vdd = 1.8
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    lines = ["* flavour cells at an operating point", ngspice.model_section("tt"), ".option scale=1e-6"]
    lines += [f'.include "{flavour_path(f, c).resolve()}"' for f, c in FILES]
    lines += [f"vpwr vpwr 0 {vdd}", ""]

    expected = {}
    for flavour, cell in FILES:
        recognised = recognise(netlist.read_cell(kit_name(cell)))
        for level, node in ((0, "0"), (1, "vpwr")):
            tag = f"{flavour}_{cell}_{level}"
            nodes = {**supplies, **{pin: node for pin in recognised.inputs}}
            nodes.update({pin: f"{tag}_{pin}".lower() for pin in recognised.outputs})
            lines.append(f"x{tag} " + " ".join(nodes[port] for port in recognised.cell.ports)
                         + f" {flavour_name(flavour, cell)}")
            values = recognised.evaluate({pin: level for pin in recognised.inputs})
            expected.update({nodes[pin]: value for pin, value in values.items() if value != "Z"})

    lines += ["", ".control", "op"]
    lines += [f'echo "V {node} $&v({node})" >> op.txt' for node in expected]
    lines += ["quit", ".endc", ".end"]
    deck = tmp_path / "op.sp"
    deck.write_text("\n".join(lines) + "\n")
    ngspice.run(deck, tmp_path, timeout=120)

    found = {}
    for line in (tmp_path / "op.txt").read_text().splitlines():
        mark, node, value = line.split()
        assert mark == "V"
        found[node] = float(value)
    assert set(found) == set(expected)
    assert len(expected) >= 2 * len(FILES)
    for node, value in expected.items():
        assert found[node] == pytest.approx(value * vdd, abs=0.05 * vdd), node
