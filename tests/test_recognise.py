"""Pin roles and functions, checked against an independent switch-level simulation."""

import itertools
from dataclasses import replace
from pathlib import Path

import pytest

from tundra_arcs import logic
from tundra_arcs.arcs import derive_arcs
from tundra_arcs.netlist import Passive, read_cell, read_subckts, use_netlists
from tundra_arcs.recognise import RecognitionError, pin_roles, recognise

CASES = Path(__file__).parent / "cases" / "netlists"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
CELLS = ["clkbuf_8", "xnor2_1", "mux2i_1", "o2bb2ai_1", "fa_1", "ebufn_2"]
X, Z = "X", "Z"


def switch_sim(cell, power, ground, inputs):
    """Settle every net by iterating from the rails through conducting devices.

    A device is on, off, or unknown (gate X or Z).  A net is 1 (0) when a path of
    on devices reaches power (ground) and no path of on-or-unknown devices reaches
    the other rail; Z when no on-or-unknown path reaches either; X otherwise."""
    nets = {n for d in cell.devices for n in (d.drain, d.gate, d.source)}
    value = {n: X for n in nets}
    value.update(inputs)
    value[power], value[ground] = 1, 0
    fixed = set(inputs) | {power, ground}

    def state(d):
        g = value[d.gate]
        if g in (X, Z):
            return "?"
        return "on" if g == (1 if d.polarity == "n" else 0) else "off"

    def reach(rail, allowed):
        seen, todo = {rail}, [rail]
        while todo:
            n = todo.pop()
            for d in cell.devices:
                if state(d) in allowed and n in (d.drain, d.source):
                    m = d.source if n == d.drain else d.drain
                    if m not in seen and m not in (power, ground):
                        seen.add(m)
                        todo.append(m)
        return seen

    for _ in range(4 * len(nets) + 4):
        up, maybe_up = reach(power, {"on"}), reach(power, {"on", "?"})
        down, maybe_down = reach(ground, {"on"}), reach(ground, {"on", "?"})
        new = {}
        for n in nets - fixed:
            if n in up and n not in maybe_down:
                new[n] = 1
            elif n in down and n not in maybe_up:
                new[n] = 0
            elif n not in maybe_up and n not in maybe_down:
                new[n] = Z
            else:
                new[n] = X
        if all(value[n] == v for n, v in new.items()):
            return value
        value.update(new)
    raise AssertionError("switch simulation did not settle")


@pytest.mark.parametrize("name", CELLS)
def test_functions_match_switch_level_simulation(name):
    cell = read_cell(name)
    rec = recognise(cell)
    assert not rec.sequential
    for vec in logic.vectors(rec.inputs):
        sim = switch_sim(cell, rec.power, rec.ground, vec)
        got = rec.evaluate(vec)
        for out in rec.outputs:
            assert sim[out] in (0, 1, Z), (name, vec, out, sim[out])
            assert got[out] == sim[out], (name, vec, out)
            ts = rec.three_state[out]
            floats = bool(ts) and logic.evaluate(ts, vec) == 1
            assert floats == (sim[out] == Z)
            if sim[out] != Z:
                assert logic.evaluate(rec.functions[out], vec) == sim[out]


def _expect(fn, rec, out):
    """The recognised function of *out* agrees with fn wherever the output is driven."""
    for vec in logic.vectors(rec.inputs):
        if rec.evaluate(vec)[out] != Z:
            assert logic.evaluate(rec.functions[out], vec) == int(fn(**vec)), (out, vec)


def test_pins_and_expected_functions():
    recs = {n: recognise(read_cell(n)) for n in CELLS}
    for r in recs.values():
        assert (r.power, r.ground, r.nwell, r.pwell) == ("VPWR", "VGND", "VPB", "VNB")
    assert recs["fa_1"].inputs == ["A", "B", "CIN"] and recs["fa_1"].outputs == ["COUT", "SUM"]
    assert recs["o2bb2ai_1"].inputs == ["A1_N", "A2_N", "B1", "B2"]
    assert recs["clkbuf_8"].functions == {"X": "A"}
    assert recs["xnor2_1"].functions == {"Y": "(!A&!B) | (A&B)"}
    _expect(lambda A0, A1, S: not (A1 if S else A0), recs["mux2i_1"], "Y")
    _expect(lambda A1_N, A2_N, B1, B2: not ((not (A1_N and A2_N)) and (B1 or B2)), recs["o2bb2ai_1"], "Y")
    _expect(lambda A, B, CIN: A + B + CIN >= 2, recs["fa_1"], "COUT")
    _expect(lambda A, B, CIN: A ^ B ^ CIN, recs["fa_1"], "SUM")
    ebuf = recs["ebufn_2"]
    assert ebuf.functions == {"Z": "A"} and ebuf.three_state == {"Z": "TE_B"}
    assert ebuf.evaluate({"A": 1, "TE_B": 1}) == {"Z": "Z"}
    assert all(v is None for r in recs.values() if r is not ebuf for v in r.three_state.values())


def test_port_without_a_role_is_named():
    cell = read_subckts(CASES / "no_role.spice")["badpin"]
    with pytest.raises(RecognitionError, match="port EN fits no pin role"):
        recognise(cell)


def test_loop_between_stages_is_sequential():
    # Two cross-coupled inverters (a keeper loop) written from the kit's own inverter.
    inv = read_cell("inv_1")
    from dataclasses import replace

    from tundra_arcs.netlist import Cell

    devs = list(inv.devices)
    devs += [replace(d, name=d.name + "b", gate="Y", drain="Q" if d.drain == "Y" else d.drain,
                     source="Q" if d.source == "Y" else d.source) for d in inv.devices]
    devs += [replace(d, name=d.name + "c", gate="Q") for d in inv.devices]
    rec = recognise(Cell("latchy", inv.ports, devs, inv.path))
    assert rec.sequential and rec.functions == {}
    with pytest.raises(RecognitionError):
        rec.evaluate({"A": 0})
    # A real latch is sequential; pass-gate xor3_1 loops structurally but settles.
    assert recognise(read_cell("dlxtp_1")).sequential
    xor3 = recognise(read_cell("xor3_1"))
    assert not xor3.sequential
    assert logic.truth_table(xor3.functions["X"], "ABC") == logic.truth_table("A^B^C", "ABC")


def summary(cell):
    rec = recognise(cell)
    states, _ = derive_arcs(rec)
    arcs = [(s.related_pin, s.pin, s.timing_type, s.timing_sense, s.when) for s in states]
    return cell.ports, pin_roles(cell), rec.functions, rec.three_state, arcs


def test_extracted_xnor2_1_matches_the_kit_netlist():
    kit = summary(read_cell("xnor2_1"))
    use_netlists(EXTRACTED)
    try:
        extracted = read_cell("xnor2_1")
        assert len(extracted.passives) == 43
        assert summary(extracted) == kit
    finally:
        use_netlists(None)
    assert kit[2] == {"Y": "(!A&!B) | (A&B)"} and len(kit[4]) == 4


def test_resistors_and_capacitors_take_no_part():
    inv = read_cell("inv_1")
    wires = [Passive(f"C{n}", "capacitor", (port, other), 1e-15)
             for n, (port, other) in enumerate(itertools.combinations(inv.ports, 2))]
    wires += [Passive("R0", "resistor", ("A", "Y"), 1e3), Passive("R1", "resistor", ("VPWR", "VGND"), 1.0)]
    wired = replace(inv, passives=wires)

    assert pin_roles(wired) == pin_roles(inv) == {
        "A": "input", "VGND": "ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "power", "Y": "output"}
    assert recognise(wired).functions == recognise(inv).functions == {"Y": "!A"}


def test_port_on_capacitors_alone_has_no_role():
    inv = read_cell("inv_1")
    lone = replace(inv, ports=inv.ports + ["SENSE"],
                   passives=[Passive("C0", "capacitor", ("SENSE", "Y"), 1e-15)])

    with pytest.raises(RecognitionError, match="port SENSE fits no pin role .it is on: no transistor"):
        pin_roles(lone)
