"""Recognising a cell's pins, stages and logic function from its transistors.

Pin roles come from where each port lands on the transistors (see :func:`pin_roles`);
a cell's resistors and capacitors take no part in roles, stages or functions.
With the rails removed, the channel graph (nets as nodes, transistors as edges)
splits into channel-connected stages.  For every stage output the conducting
paths to the power and ground rails give the pull-up and pull-down networks as
sums of products over gate nets (an NMOS conducts when its gate is 1, a PMOS
when it is 0).  Stages are evaluated in topological order, so every output is a
function of the primary inputs; where neither network conducts the output floats
(three-state), where both conduct the cell is rejected.

A loop between stages (or a stage driving its own gates) marks the cell
sequential and no function is derived -- unless a ternary evaluation (all stage
outputs start unknown and are re-evaluated until stable) settles every net for
every input vector.  That keeps pass-gate cells such as xor3_1, whose stages
depend on each other structurally but hold no state, combinational.  Loops that
only resolve through transistor strength (ratioed or cross-coupled structures,
e.g. fah_1) cannot settle at switch level and are reported as sequential.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Mapping

import networkx as nx

from . import logic
from .netlist import Cell, Device

__all__ = [
    "RecognitionError",
    "Stage",
    "Recognised",
    "recognise",
    "pin_roles",
    "StageDevice",
    "SwitchingStage",
    "switching_stages",
]

Z = "Z"
X = "X"

# A product term: literals (net, value) that must all hold.
Product = frozenset  # frozenset[tuple[str, int]]


class RecognitionError(ValueError):
    pass


@dataclass
class Stage:
    """A channel-connected component of the transistor graph."""

    index: int
    nets: list[str]  # internal nets (rails excluded), sorted
    devices: list[str]  # device names, netlist order
    outputs: list[str]  # nets driving a gate or a port
    gate_nets: list[str]  # nets on the gates of this stage's devices
    pull_up: dict[str, list[Product]] = field(default_factory=dict)
    pull_down: dict[str, list[Product]] = field(default_factory=dict)

    def describe(self) -> str:
        parts = []
        for o in self.outputs:
            parts.append(f"{o}: up={_sop_text(self.pull_up[o])} down={_sop_text(self.pull_down[o])}")
        return f"stage {self.index} ({len(self.devices)} devices; in {', '.join(self.gate_nets)}): " + "; ".join(parts)

    def __str__(self) -> str:
        return self.describe()


def _sop_text(products: list[Product]) -> str:
    if not products:
        return "0"
    terms = []
    for p in products:
        lits = [("" if v else "!") + n for n, v in sorted(p)]
        if not lits:
            return "1"
        terms.append(lits[0] if len(lits) == 1 else "(" + "&".join(lits) + ")")
    return " | ".join(terms)


@dataclass
class Recognised:
    cell: Cell
    inputs: list[str]
    outputs: list[str]
    power: str
    ground: str
    nwell: str | None
    pwell: str | None
    functions: dict[str, str]
    three_state: dict[str, str | None]
    sequential: bool
    stages: list[Stage]
    #: output -> values (0, 1 or 'Z') per input vector, vector-number order of logic.vectors(inputs)
    tables: dict[str, tuple] = field(default_factory=dict, repr=False)

    def evaluate(self, values: Mapping[str, int]) -> dict[str, int | str]:
        """Each output's value (0, 1 or 'Z') for a full input vector."""
        if self.sequential:
            raise RecognitionError(f"{self.cell.name} is sequential: no combinational evaluation")
        missing = [i for i in self.inputs if i not in values]
        extra = [k for k in values if k not in self.inputs]
        if missing or extra:
            raise RecognitionError(
                f"{self.cell.name}: need a value for every input {self.inputs}"
                + (f"; missing {missing}" if missing else "")
                + (f"; not inputs {extra}" if extra else "")
            )
        k = logic.vector_index(self.inputs, values)
        return {o: self.tables[o][k] for o in self.outputs}


# --------------------------------------------------------------------------- pin roles


def pin_roles(cell: Cell) -> dict[str, str]:
    """Role of every port: input, output, power, ground, nwell, pwell.

    Raises RecognitionError naming a port that fits no role, or a second
    power/ground/well port."""
    where: dict[str, set[str]] = {p: set() for p in cell.ports}
    for d in cell.devices:
        pol = d.polarity
        for net, kind in ((d.gate, "g"), (d.drain, pol + "ch"), (d.source, pol + "ch"), (d.body, pol + "b")):
            if net in where:
                where[net].add(kind)
    roles: dict[str, str] = {}
    for port in cell.ports:
        s = where[port]
        if s == {"g"}:
            role = "input"
        elif s == {"pb"}:
            role = "nwell"
        elif s == {"nb"}:
            role = "pwell"
        elif "pch" in s and "nch" in s:
            role = "output"
        elif "pch" in s and not s & {"g", "nch", "nb"}:
            role = "power"
        elif "nch" in s and not s & {"g", "pch", "pb"}:
            role = "ground"
        else:
            found = ", ".join(sorted(s)) if s else "no transistor"
            raise RecognitionError(
                f"{cell.name}: port {port} fits no pin role (it is on: {found}; "
                "g=gate, pch/nch=PMOS/NMOS channel, pb/nb=PMOS/NMOS body)"
            )
        roles[port] = role
    for role in ("power", "ground", "nwell", "pwell"):
        ports = [p for p in cell.ports if roles[p] == role]
        if len(ports) > 1:
            raise RecognitionError(
                f"{cell.name}: more than one {role} port ({', '.join(ports)}); "
                f"port {ports[1]} is not supported"
            )
    for role in ("power", "ground"):
        if role not in roles.values():
            raise RecognitionError(f"{cell.name}: no {role} rail found among ports {cell.ports}")
    return roles


# --------------------------------------------------------------------------- stages


def _channel_graph(cell: Cell) -> nx.MultiGraph:
    g = nx.MultiGraph()
    for d in cell.devices:
        g.add_edge(d.drain, d.source, key=d.name, device=d)
    return g


def _literal(d: Device) -> tuple[str, int]:
    return (d.gate, 1 if d.polarity == "n" else 0)


def _paths(g: nx.MultiGraph, src: str, rail: str, other_rail: str) -> list[Product]:
    """Products of the conducting paths from *src* to *rail* (not through *other_rail*)."""
    if rail not in g or src not in g:
        return []
    h = g.subgraph([n for n in g.nodes if n != other_rail])
    products: set[Product] = set()
    for path in nx.all_simple_edge_paths(h, src, rail):
        lits = set()
        for u, v, k in path:
            lits.add(_literal(h.edges[u, v, k]["device"]))
        nets = {n for n, _ in lits}
        if len(nets) < len(lits):  # needs a gate both 0 and 1
            continue
        products.add(frozenset(lits))
    # absorption: drop products that contain another product
    kept = [p for p in products if not any(q < p for q in products)]
    return sorted(kept, key=lambda p: (len(p), sorted(p)))


def _product_value(p: Product, values: Mapping[str, int | str]) -> int | str:
    """1 when every literal holds, 0 when one fails, X when undecided (gate X or Z)."""
    result: int | str = 1
    for n, v in p:
        g = values[n]
        if g in (0, 1):
            if g != v:
                return 0
        else:
            result = X
    return result


def _settle(name: str, stages: list[Stage], vec: Mapping[str, int], power: str, ground: str) -> dict:
    """Ternary evaluation of the stages for one input vector.

    Stage outputs start unknown (X) and are re-evaluated in stage order until
    nothing changes; without loops one pass settles everything.  A net is 1 (0)
    when a pull-up (pull-down) product surely conducts and no pull-down (pull-up)
    product might, Z when no product might conduct, X otherwise.  A net surely
    driven both ways is a fight and raises."""
    values: dict[str, int | str] = dict(vec)
    values[power] = 1
    values[ground] = 0
    for st in stages:
        for o in st.outputs:
            values[o] = X
    for _ in range(sum(len(st.outputs) for st in stages) + 2):
        changed = False
        for st in stages:
            for o in st.outputs:
                ups = [_product_value(p, values) for p in st.pull_up[o]]
                downs = [_product_value(p, values) for p in st.pull_down[o]]
                up_sure, up_maybe = 1 in ups, bool(ups) and any(u != 0 for u in ups)
                down_sure, down_maybe = 1 in downs, bool(downs) and any(d != 0 for d in downs)
                if up_sure and down_sure:
                    raise RecognitionError(f"{name}: net {o} is driven to both rails for {_vec_text(vec)}")
                if up_sure and not down_maybe:
                    v = 1
                elif down_sure and not up_maybe:
                    v = 0
                elif not up_maybe and not down_maybe:
                    v = Z
                else:
                    v = X
                if v != values[o]:
                    values[o] = v
                    changed = True
        if not changed:
            return values
    raise RecognitionError(f"{name}: evaluation did not settle for {_vec_text(vec)}")


def recognise(cell: Cell) -> Recognised:
    roles = pin_roles(cell)
    inputs = [p for p in cell.ports if roles[p] == "input"]
    outputs = [p for p in cell.ports if roles[p] == "output"]
    power = next(p for p in cell.ports if roles[p] == "power")
    ground = next(p for p in cell.ports if roles[p] == "ground")
    nwell = next((p for p in cell.ports if roles[p] == "nwell"), None)
    pwell = next((p for p in cell.ports if roles[p] == "pwell"), None)

    g = _channel_graph(cell)
    inner = g.subgraph([n for n in g.nodes if n not in (power, ground)])
    gate_driven = {d.gate for d in cell.devices}
    comps = sorted((sorted(c) for c in nx.connected_components(inner)), key=lambda c: c[0])

    stages: list[Stage] = []
    owner: dict[str, int] = {}
    for comp in comps:
        nets = set(comp)
        devs = [d for d in cell.devices if d.drain in nets or d.source in nets]
        outs = [n for n in comp if n in gate_driven or n in roles]
        # order outputs: ports in netlist order first, then internal nets by name
        outs.sort(key=lambda n: (0, cell.ports.index(n)) if n in roles else (1, n))
        st = Stage(
            index=0,
            nets=comp,
            devices=[d.name for d in devs],
            outputs=outs,
            gate_nets=sorted({d.gate for d in devs}, key=lambda n: (n not in inputs, n)),
        )
        for o in outs:
            st.pull_up[o] = _paths(g, o, power, ground)
            st.pull_down[o] = _paths(g, o, ground, power)
        stages.append(st)

    # Devices between the two rails directly short the supply.
    for d in cell.devices:
        if {d.drain, d.source} == {power, ground}:
            raise RecognitionError(f"{cell.name}: device {d.name} connects {power} and {ground} directly")

    # Dependencies: stage A needs stage B when a gate of A is an output net of B.
    for i, st in enumerate(stages):
        for n in st.outputs:
            owner[n] = i
    dep = nx.DiGraph()
    dep.add_nodes_from(range(len(stages)))
    for i, st in enumerate(stages):
        for n in st.gate_nets:
            if n in owner:
                dep.add_edge(owner[n], i)
            elif n not in inputs and n not in (power, ground):
                raise RecognitionError(f"{cell.name}: gate net {n} is driven by nothing")

    for o in outputs:
        if o not in owner:
            raise RecognitionError(f"{cell.name}: output {o} is not driven by any stage")

    # Stage order: topological over the condensation (stages in a loop stay together).
    cond = nx.condensation(dep)
    comp_order = list(nx.lexicographical_topological_sort(cond, key=lambda c: min(
        stages[i].nets[0] for i in cond.nodes[c]["members"])))
    order = [i for c in comp_order for i in sorted(cond.nodes[c]["members"], key=lambda i: stages[i].nets[0])]
    ordered = [stages[i] for i in order]
    for k, st in enumerate(ordered):
        st.index = k
    looped = any(len(cond.nodes[c]["members"]) > 1 for c in cond.nodes) or any(
        dep.has_edge(i, i) for i in dep.nodes
    )

    rec = Recognised(
        cell=cell,
        inputs=inputs,
        outputs=outputs,
        power=power,
        ground=ground,
        nwell=nwell,
        pwell=pwell,
        functions={},
        three_state={},
        sequential=looped,
        stages=ordered,
    )
    if len(inputs) > logic.MAX_INPUTS:
        if looped:
            return rec
        raise RecognitionError(f"{cell.name}: {len(inputs)} inputs, at most {logic.MAX_INPUTS} supported")

    tables: dict[str, list] = {o: [] for o in outputs}
    for vec in logic.vectors(inputs):
        values = _settle(cell.name, ordered, vec, power, ground)
        unresolved = [n for st in ordered for n in st.outputs if values[n] == X]
        if unresolved:
            if looped:
                # The loop holds state for this input vector: sequential.
                rec.sequential = True
                return rec
            raise RecognitionError(
                f"{cell.name}: net {unresolved[0]} is not determined for {_vec_text(vec)} "
                "(a floating net drives a gate)"
            )
        for o in outputs:
            tables[o].append(values[o])
    rec.sequential = False

    rec.tables = {o: tuple(v) for o, v in tables.items()}
    for o in outputs:
        t = rec.tables[o]
        ones = [k for k, v in enumerate(t) if v == 1]
        zs = [k for k, v in enumerate(t) if v == Z]
        rec.functions[o] = logic.sop(inputs, ones, dont_cares=zs)
        rec.three_state[o] = logic.sop(inputs, zs) if zs else None
    return rec


def _vec_text(vec: Mapping[str, int]) -> str:
    return " ".join(f"{k}={v}" for k, v in vec.items())


# --------------------------------------------------------------------------- switching stages


@dataclass(frozen=True)
class StageDevice:
    name: str
    model: str
    width: float  # metres, drawn
    length: float  # metres, drawn


@dataclass(frozen=True)
class SwitchingStage:
    """One stage output net that an input edge moves, with the network that moves it."""

    stage: int
    net: str
    direction: str  # rise or fall
    polarity: str  # pmos or nmos, the network that drives or releases the net
    devices: tuple  # of StageDevice, netlist order


def _network(cell: Cell, net: str, rail: str, other_rail: str, values: Mapping) -> list[Device]:
    """Devices on the paths that conduct from *net* to *rail* for settled *values*."""
    on = nx.MultiGraph()
    for d in cell.devices:
        if other_rail not in (d.drain, d.source) and values[d.gate] == (1 if d.polarity == "n" else 0):
            on.add_edge(d.drain, d.source, key=d.name)
    if net not in on or rail not in on:
        return []
    found = set()
    for path in nx.all_simple_edge_paths(on, net, rail):
        found.update(k for _, _, k in path)
    return [d for d in cell.devices if d.name in found]


def _side_inputs(rec: Recognised, related_pin: str, side) -> dict[str, int]:
    name = rec.cell.name
    try:
        held = dict(side)
    except (TypeError, ValueError):
        raise RecognitionError(f"{name}: side state {side!r} is not a set of pin values") from None
    wrong = [p for p in held if p not in rec.inputs or p == related_pin]
    missing = [p for p in rec.inputs if p != related_pin and p not in held]
    if wrong or missing:
        raise RecognitionError(
            f"{name}: the side state must hold every input but {related_pin}"
            + (f"; not side inputs {wrong}" if wrong else "")
            + (f"; missing {missing}" if missing else "")
        )
    for p, v in held.items():
        if v not in (0, 1):
            raise RecognitionError(f"{name}: side input {p} must be 0 or 1, got {v!r}")
    return held


def switching_stages(
    recognised: Recognised, related_pin: str, side, input_edge: str, pin: str | None = None
) -> list[SwitchingStage]:
    """The stage output nets that an edge on *related_pin* moves on its way to output *pin*.

    Every stage output is settled before and after the edge. A moved net is kept when it
    gates a device of the network that moves a kept net further on, so nets that change
    but play no part in the output's edge are left out. The list is in stage order from
    the input to the output. *side* holds the other inputs (a mapping or an arc state's
    pairs); *pin* may be left out on a cell with one output."""
    rec = recognised
    name = rec.cell.name
    if rec.sequential:
        raise RecognitionError(f"{name} is sequential: no switching stages")
    if related_pin not in rec.inputs:
        raise RecognitionError(f"{name}: {related_pin} is not an input (inputs {rec.inputs})")
    if input_edge not in ("rise", "fall"):
        raise RecognitionError(f"{name}: not an edge: {input_edge!r}")
    if pin is None:
        if len(rec.outputs) != 1:
            raise RecognitionError(f"{name}: name the output, one of {rec.outputs}")
        pin = rec.outputs[0]
    elif pin not in rec.outputs:
        raise RecognitionError(f"{name}: {pin} is not an output (outputs {rec.outputs})")
    held = _side_inputs(rec, related_pin, side)

    # both sides of the edge
    start = 0 if input_edge == "rise" else 1
    before = _settle(name, rec.stages, {**held, related_pin: start}, rec.power, rec.ground)
    after = _settle(name, rec.stages, {**held, related_pin: 1 - start}, rec.power, rec.ground)
    position = {}
    for st in rec.stages:
        for k, net in enumerate(st.outputs):
            if X in (before[net], after[net]):
                raise RecognitionError(f"{name}: net {net} is not determined around the {related_pin} edge")
            position[net] = (st.index, k)
    if before[pin] == after[pin]:
        raise RecognitionError(
            f"{name}: a {related_pin} {input_edge} with {_vec_text(held) or 'no side inputs'} "
            f"leaves {pin} at {before[pin]}"
        )

    moved = [net for net in position if before[net] != after[net]]
    drivers = nx.DiGraph()
    drivers.add_node(related_pin)
    found: dict[str, SwitchingStage] = {}
    for net in moved:
        # A net that floats before the edge is given by the network that drives it after, and
        # one that floats after by the network that held it, because those are the devices
        # that switch. A release is named as Liberty names a disable (1 to Z is the fall).
        level, values = (after[net], after) if after[net] != Z else (before[net], before)
        if after[net] != Z:
            direction = "rise" if level == 1 else "fall"
        else:
            direction = "fall" if level == 1 else "rise"
        rail, other = (rec.power, rec.ground) if level == 1 else (rec.ground, rec.power)
        devices = _network(rec.cell, net, rail, other, values)
        found[net] = SwitchingStage(
            stage=position[net][0],
            net=net,
            direction=direction,
            polarity="pmos" if level == 1 else "nmos",
            devices=tuple(StageDevice(d.name, d.model, d.width, d.length) for d in devices),
        )
        for d in devices:
            if d.gate == related_pin or d.gate in moved:
                drivers.add_edge(d.gate, net)

    # nets on the way to the output
    if pin not in drivers or not nx.has_path(drivers, related_pin, pin):
        raise RecognitionError(f"{name}: no chain of moving nets from {related_pin} to {pin}")
    kept = drivers.subgraph((nx.descendants(drivers, related_pin) & nx.ancestors(drivers, pin)) | {pin})
    try:
        order = list(nx.lexicographical_topological_sort(kept, key=lambda net: position[net]))
    except nx.NetworkXUnfeasible:
        raise RecognitionError(f"{name}: the nets moved by a {related_pin} edge drive each other") from None
    return [found[net] for net in order]
