"""Reading standard-cell transistor netlists (SPICE .subckt blocks).

The text is parsed with the lark grammar in ``spice.lark``; this module turns the
parse tree into :class:`Cell` objects and rejects anything it does not
understand with a :class:`NetlistError` whose message starts with ``file:line``.
A cell holds the kit's transistors and any two-terminal resistors and capacitors,
as an extracted netlist carries them.  The R and C elements are kept as read and
take no part in recognition.

Sizes: the sky130 kit netlists are written for ``.option scale=1e-6``, so
``w=650000u`` is 0.65 (drawn microns), as is ``w=0.65`` in an extracted netlist.
Device widths and lengths are stored in metres as the drawn size, i.e. the SPICE
value times :data:`KIT_SCALE`.

Cells are read from the kit's SPICE unless a folder of netlists has been chosen
with :func:`use_netlists`, which then holds one ``<full cell name>.spice`` a cell.
"""

from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from lark import Lark, Token, Tree
from lark.exceptions import UnexpectedInput

__all__ = [
    "Device",
    "Passive",
    "Cell",
    "NetlistError",
    "read_subckts",
    "read_cell",
    "use_netlists",
    "cell_netlist",
    "kit_netlist",
    "parse_number",
    "KIT_SCALE",
    "DEVICE_PREFIX",
]

#: Multiplier from the kit's SPICE size values to metres (``.option scale=1e-6``).
KIT_SCALE = 1e-6
_KIT_SCALE = Decimal("1e-6")
#: Model-name prefix of the kit's primitive devices.
DEVICE_PREFIX = "sky130_fd_pr__"
#: Transistor models: ``sky130_fd_pr__*fet*`` (e.g. nfet_01v8, pfet_01v8_hvt, special_nfet_01v8).
_FET_MODEL = re.compile(r"^sky130_fd_pr__\w*fet\w*$", re.IGNORECASE)
_SIZES = ("w", "l")
# drain and source areas and perimeters, written by layout extraction
_DIFFUSION = ("ad", "as", "pd", "ps")
_PASSIVES = {"r": "resistor", "c": "capacitor"}

_KITS = {
    "sky130_fd_sc_hd": ("sky130A", "sky130_fd_sc_hd"),
}


class NetlistError(ValueError):
    """A netlist could not be read; the message names the file and line."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float  # metres, drawn
    length: float  # metres, drawn

    @property
    def polarity(self) -> str:
        m = self.model.lower()
        if "nfet" in m:
            return "n"
        if "pfet" in m:
            return "p"
        raise NetlistError(f"device {self.name}: cannot tell polarity of model {self.model}")


@dataclass(frozen=True)
class Passive:
    name: str
    kind: str  # resistor or capacitor
    nodes: tuple[str, str]
    value: float  # ohms or farads


@dataclass
class Cell:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    path: str = ""
    passives: list[Passive] = field(default_factory=list)


# --------------------------------------------------------------------------- numbers

_SUFFIX = {
    "f": Decimal("1e-15"),
    "p": Decimal("1e-12"),
    "n": Decimal("1e-9"),
    "u": Decimal("1e-6"),
    "m": Decimal("1e-3"),
    "k": Decimal("1e3"),
    "meg": Decimal("1e6"),
    "g": Decimal("1e9"),
    "t": Decimal("1e12"),
}
_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE
)


def _parse_decimal(text: str) -> Decimal:
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"bad number {text!r}")
    value = Decimal(m.group(1))
    if m.group(2):
        value *= _SUFFIX[m.group(2).lower()]
    return value


def parse_number(text: str) -> float:
    """Parse a SPICE number with an optional scale suffix (``650000u``, ``1e+06u``, ``2meg``).

    Raises ValueError on anything else (trailing units are not accepted).
    Scaling is done in decimal, so ``650000u`` is exactly the float 0.65."""
    return float(_parse_decimal(text))


# --------------------------------------------------------------------------- parsing


@functools.lru_cache(maxsize=1)
def _parser() -> Lark:
    grammar = (Path(__file__).with_name("spice.lark")).read_text()
    return Lark(grammar, parser="lalr", lexer="contextual", propagate_positions=False)


def _err(path: str, line: int | None, msg: str) -> NetlistError:
    return NetlistError(f"{path}:{line if line is not None else '?'}: {msg}")


def _parse_tree(text: str, path: str) -> Tree:
    try:
        return _parser().parse(text)
    except UnexpectedInput as exc:
        line = getattr(exc, "line", None)
        col = getattr(exc, "column", None)
        tok = getattr(exc, "token", None)
        if tok is not None and getattr(tok, "type", "") == "$END":
            what = "unexpected end of file"
        elif tok is not None:
            what = f"unexpected {str(tok)!r}"
        else:
            lines = text.splitlines()
            bit = ""
            if line and 0 < line <= len(lines) and col:
                bit = lines[line - 1][col - 1 : col + 19]
            what = f"cannot read {bit!r}" if bit else "cannot read line"
        raise _err(path, line, f"syntax error: {what}") from None


def _param(tok: Token) -> tuple[str, str]:
    name, value = str(tok).split("=", 1)
    return name.strip(), value.strip()


def _device(tree: Tree, path: str) -> Device:
    toks: list[Token] = list(tree.children)
    inst = toks[0]
    line = inst.line
    words = [t for t in toks[1:] if t.type == "WORD"]
    params = [t for t in toks[1:] if t.type == "PARAM"]
    if not words:
        raise _err(path, line, f"{inst}: no model name")
    model = str(words[-1])
    nodes = [str(w) for w in words[:-1]]
    if not model.lower().startswith(DEVICE_PREFIX):
        raise _err(
            path,
            words[-1].line,
            f"{inst}: model {model} is outside the kit's device prefix {DEVICE_PREFIX}"
            " (sub-circuit instances are not supported)",
        )
    if not _FET_MODEL.match(model):
        raise _err(path, words[-1].line, f"{inst}: unsupported device model {model} (not a transistor)")
    if len(nodes) != 4:
        kind = "missing node" if len(nodes) < 4 else "too many nodes"
        raise _err(path, line, f"{inst}: {kind}: a transistor needs drain gate source body, got {len(nodes)} node(s)")
    values: dict[str, Decimal] = {}
    for p in params:
        name, text = _param(p)
        key = name.lower()
        if key not in _SIZES and key not in _DIFFUSION:
            raise _err(path, p.line, f"{inst}: unknown parameter {name!r}")
        if key in values:
            raise _err(path, p.line, f"{inst}: parameter {name!r} given twice")
        try:
            values[key] = _parse_decimal(text)
        except ValueError:
            raise _err(path, p.line, f"{inst}: bad number {text!r} for {name}") from None
        if key in _SIZES and values[key] <= 0:
            raise _err(path, p.line, f"{inst}: {name} must be positive, got {text!r}")
        if values[key] < 0:
            raise _err(path, p.line, f"{inst}: {name} must not be negative, got {text!r}")
    for key in _SIZES:
        if key not in values:
            raise _err(path, line, f"{inst}: missing parameter {key}")
    d, g, s, b = nodes
    return Device(
        name=str(inst),
        drain=d,
        gate=g,
        source=s,
        body=b,
        model=model,
        width=float(values["w"] * _KIT_SCALE),
        length=float(values["l"] * _KIT_SCALE),
    )


def _passive(tree: Tree, path: str) -> Passive:
    toks: list[Token] = list(tree.children)
    head = toks[0]
    line = head.line
    kind = _PASSIVES[str(head)[0].lower()]
    words = [t for t in toks[1:] if t.type == "WORD"]
    params = [t for t in toks[1:] if t.type == "PARAM"]
    if params:
        raise _err(path, params[0].line, f"{head}: unknown parameter {_param(params[0])[0]!r}"
                   f" (a {kind} line is two nodes and a value)")
    if len(words) > 3:
        raise _err(path, line, f"{head}: too many nodes: a {kind} needs two nodes and a value, got {len(words)} words")
    if len(words) < 3:
        # with a word missing, a last word that reads as a number is the value
        try:
            _parse_decimal(str(words[-1]))
            missing = "missing node"
        except (IndexError, ValueError):
            missing = "missing value"
        raise _err(path, line, f"{head}: {missing}: a {kind} needs two nodes and a value, got {len(words)} words")
    first, second, text = (str(w) for w in words)
    try:
        value = _parse_decimal(text)
    except ValueError:
        raise _err(path, words[2].line, f"{head}: bad number {text!r} for its value") from None
    if value <= 0:
        raise _err(path, words[2].line, f"{head}: value must be positive, got {text!r}")
    return Passive(name=str(head), kind=kind, nodes=(first, second), value=float(value))


@dataclass
class _Parsed:
    cells: dict[str, Cell]
    problems: dict[str, NetlistError]  # cell name -> first error inside it


def _build(text: str, path: str) -> _Parsed:
    """Build cells from the text.  Errors outside any cell raise at once; errors
    inside a cell are recorded against it (the rest of the cell is skipped)."""
    tree = _parse_tree(text, path)
    cells: dict[str, Cell] = {}
    problems: dict[str, NetlistError] = {}
    current: Cell | None = None
    names: set[str] = set()
    for st in tree.children:
        head: Token = st.children[0]
        line = head.line
        if st.data == "subckt":
            if current is not None:
                raise _err(path, line, f"nested .subckt inside {current.name}")
            words = [t for t in st.children[1:] if t.type == "WORD"]
            params = [t for t in st.children[1:] if t.type == "PARAM"]
            if not words:
                raise _err(path, line, ".subckt without a name")
            if params:
                raise _err(path, params[0].line, f".subckt parameters are not supported: {params[0]}")
            name = str(words[0])
            ports = [str(w) for w in words[1:]]
            if name in cells:
                raise _err(path, line, f"sub-circuit {name} defined twice")
            dup = sorted({p for p in ports if ports.count(p) > 1})
            if dup:
                raise _err(path, line, f"{name}: port {dup[0]} listed twice")
            current = Cell(name=name, ports=ports, devices=[], path=path)
            names = set()
        elif st.data == "ends":
            if current is None:
                raise _err(path, line, ".ends without .subckt")
            if len(st.children) > 1 and str(st.children[1]) != current.name:
                raise _err(path, line, f".ends {st.children[1]} does not close {current.name}")
            cells[current.name] = current
            current = None
        elif st.data in ("instance", "passive"):
            if current is None:
                raise _err(path, line, f"device {head} outside any .subckt")
            if current.name in problems:
                continue
            try:
                item = _device(st, path) if st.data == "instance" else _passive(st, path)
                if item.name in names:
                    raise _err(path, line, f"{current.name}: device {item.name} defined twice")
            except NetlistError as exc:
                problems[current.name] = exc
                continue
            names.add(item.name)
            if isinstance(item, Device):
                current.devices.append(item)
            else:
                current.passives.append(item)
        elif st.data == "element":
            exc = _err(path, line, f"unknown device or element line {str(head)!r}"
                       " (only X transistor, R and C lines are read)")
            if current is None:
                raise exc
            problems.setdefault(current.name, exc)
        else:  # control
            raise _err(path, line, f"unsupported control line {str(head)!r}")
    if current is not None:
        raise _err(path, text.count("\n") + 1, f"missing .ends for {current.name}")
    return _Parsed(cells, problems)


@functools.lru_cache(maxsize=8)
def _read_cached(path: str, mtime_ns: int, size: int) -> _Parsed:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise NetlistError(f"{path}: cannot read: {exc}") from None
    return _build(text, path)


def _read(path: str | os.PathLike) -> _Parsed:
    p = str(path)
    try:
        st = os.stat(p)
    except OSError as exc:
        raise NetlistError(f"{p}: cannot read: {exc}") from None
    return _read_cached(p, st.st_mtime_ns, st.st_size)


def read_subckts(path: str | os.PathLike, *, strict: bool = True) -> dict[str, Cell]:
    """Parse every ``.subckt`` in *path*.

    With ``strict`` (the default) the first problem anywhere raises NetlistError.
    With ``strict=False`` sub-circuits holding something unsupported (a diode,
    a resistor instance, a sub-circuit instance, a bad line) are left out of the result;
    :func:`read_cell` reports their error when such a cell is asked for.
    The file is parsed once and cached (keyed on path, mtime and size)."""
    parsed = _read(path)
    if strict and parsed.problems:
        raise min(parsed.problems.values(), key=_line_of)
    return {n: _copy(c) for n, c in parsed.cells.items() if n not in parsed.problems}


def _line_of(exc: NetlistError) -> int:
    m = re.match(r"^.*?:(\d+):", str(exc))
    return int(m.group(1)) if m else 0


def _copy(cell: Cell) -> Cell:
    return Cell(name=cell.name, ports=list(cell.ports), devices=list(cell.devices), path=cell.path,
                passives=list(cell.passives))


def kit_netlist(kit: str) -> Path:
    """Path of the cell netlist of a standard-cell kit (only sky130_fd_sc_hd is known)."""
    if kit not in _KITS:
        raise NetlistError(f"unknown kit {kit!r} (known: {', '.join(sorted(_KITS))})")
    pdk, lib = _KITS[kit]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / pdk / "libs.ref" / lib / "spice" / f"{lib}.spice"
    if not path.is_file():
        raise NetlistError(f"kit {kit!r}: netlist {path} not found (is PDK_ROOT set?)")
    return path


_netlists: Path | None = None


def use_netlists(folder: str | os.PathLike | None) -> None:
    """Read cells from *folder* (one ``<full cell name>.spice`` a cell) in place of the
    kit's SPICE, or from the kit again with None.

    This is module state, so process pool workers forked after the call read the same."""
    global _netlists
    if folder is None:
        _netlists = None
        return
    path = Path(folder)
    if not path.is_dir():
        raise NetlistError(f"netlist folder {path} not found")
    _netlists = path


def netlist_folder() -> Path | None:
    """The folder chosen with :func:`use_netlists`, or None for the kit's SPICE."""
    return _netlists


def _full(name: str, kit: str) -> str:
    if name in _files:
        return name
    if kit not in _KITS:
        raise NetlistError(f"unknown kit {kit!r} (known: {', '.join(sorted(_KITS))})")
    return name if name.startswith(kit + "__") else f"{kit}__{name}"


@dataclass(frozen=True)
class OwnCell:
    """A cell read from a netlist file of its own, and the kit cell whose header, grids and area it takes."""
    name: str
    path: Path
    like: str


_files: dict[str, OwnCell] = {}


def own_cell(path: str | os.PathLike, like: str, name: str | None = None, kit: str = "sky130_fd_sc_hd") -> OwnCell:
    """Reads a cell from its own netlist file and keeps it for :func:`read_cell`.

    The file's one ``.subckt`` is the cell, or the one named. Its ports must be the pins
    of the kit cell it is like. This is module state, as :func:`use_netlists` is."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist file")
    parsed = _read(path)
    names = list(parsed.cells)
    if not names:
        raise NetlistError(f"{path}: no .subckt in the file")
    if name is None:
        if len(names) > 1:
            raise NetlistError(f"{path} holds {len(names)} cells ({', '.join(names)}); choose one with --cells")
        name = names[0]
    elif name not in parsed.cells:
        raise NetlistError(f"{path}: no cell {name} (it holds {', '.join(names)})")
    if name in parsed.problems:
        raise parsed.problems[name]
    full_like = like if like.startswith(kit + "__") else f"{kit}__{like}"
    kit_cells = _read(kit_netlist(kit)).cells
    if full_like not in kit_cells:
        raise NetlistError(f"--like {like}: no such cell in {kit}")
    ports, pins = sorted(parsed.cells[name].ports), sorted(kit_cells[full_like].ports)
    if ports != pins:
        raise NetlistError(f"{path}: {name} has ports {' '.join(ports)}, but {full_like} has pins {' '.join(pins)}")
    if name.startswith(kit + "__"):
        raise NetlistError(f"{path}: {name} takes a name of the kit's; an own cell needs a name of its own")
    cell = OwnCell(name, path, full_like)
    _files[name] = cell
    return cell


def forget_own_cells() -> None:
    _files.clear()


def own_cells() -> dict[str, OwnCell]:
    """The cells read from files of their own, by name."""
    return dict(_files)


def like(name: str, kit: str = "sky130_fd_sc_hd") -> str:
    """The kit cell whose header, grids and area a cell takes: its --like cell, or itself."""
    if name in _files:
        return _files[name].like
    return _full(name, kit)


def cell_netlist(name: str, kit: str = "sky130_fd_sc_hd") -> Path:
    """The file that :func:`read_cell` reads the cell from."""
    full = _full(name, kit)
    if full in _files:
        return _files[full].path
    if _netlists is None:
        return kit_netlist(kit)
    path = _netlists / f"{full}.spice"
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist for cell {full} in the chosen netlist folder")
    return path


def read_cell(name: str, kit: str = "sky130_fd_sc_hd") -> Cell:
    """Read one cell of *kit*; *name* may be short ('xnor2_1') or full."""
    full = _full(name, kit)
    path = cell_netlist(full, kit)
    parsed = _read(path)
    if full in parsed.problems:
        raise parsed.problems[full]
    if full not in parsed.cells:
        where = "its own file" if full in _files else \
            f"kit {kit!r}" if _netlists is None else "the chosen netlist folder"
        raise NetlistError(f"{path}: cell {full} not found in {where}")
    return _copy(parsed.cells[full])
