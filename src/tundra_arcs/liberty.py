"""Liberty writer, one library a condition, from our own result tables.

A cell goes into a condition's library only when every state and edge of it has a
value at every grid point. One missed edge leaves the whole cell out, because the
remaining groups would give a default (worst-state) arc that is faster than the
cell really is.
"""

from __future__ import annotations

import json
import re
from pathlib import Path

from . import kitlib
from .arcs import COMBINATIONAL, DISABLE, ENABLE
from .characterise import DISABLE_SETTINGS
from .conditions import Condition

TABLE_NAMES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class LibertyError(Exception):
    pass


def _number(value: float) -> str:
    return f"{value:.6g}"


def _index(values) -> str:
    return '"' + ", ".join(_number(v) for v in values) + '"'


def _table(name: str, template: str, slews, loads, values, indent: str) -> list[str]:
    if not isinstance(values, list):
        return [f'{indent}{name} (scalar) {{', f'{indent}  values ("{_number(values)}");', f"{indent}}}"]
    rows = [", ".join(_number(v) for v in row) for row in values]
    lines = [f"{indent}{name} (\"{template}\") {{",
             f"{indent}  index_1 ({_index(slews)});",
             f"{indent}  index_2 ({_index(loads)});",
             f"{indent}  values ( \\"]
    for k, row in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        lines.append(f'{indent}    "{row}"{end}')
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def complete(table: dict) -> bool:
    """True when the result table has no miss and no empty point."""
    if table["misses"]:
        return False
    for state in table["states"]:
        for edge in state["edges"].values():
            for key in ("delay", "transition"):
                if any(v is None for row in edge[key] for v in row):
                    return False
    return True


def worst(states: list[dict], edge: str, key: str) -> list[list[float]]:
    """Point by point, the largest value over the states (the slowest side state)."""
    tables = [s["edges"][edge][key] for s in states]
    shapes = {(len(t), len(t[0])) for t in tables}
    if len(shapes) != 1:
        raise LibertyError(f"states of one arc have different grids: {shapes}")
    rows, columns = shapes.pop()
    return [[max(t[i][j] for t in tables) for j in range(columns)] for i in range(rows)]


def slowest_edges(members: list[dict], group: str) -> dict:
    """A default group's tables: each edge the slowest, point by point, of the states that make it."""
    edges = {}
    for edge in ("rise", "fall"):
        making = [m for m in members if edge in m["edges"]]
        if not making:
            raise LibertyError(f"{group} lacks its {edge} edge")
        first = making[0]["edges"][edge]
        edges[edge] = {"slews": first.get("slews"), "loads": first.get("loads"),
                       "delay": worst(making, edge, "delay"),
                       "transition": worst(making, edge, "transition")}
    return edges


def _template_name(slews, loads, templates: dict) -> str:
    key = (tuple(slews), tuple(loads))
    if key not in templates:
        templates[key] = f"tundra_delay_{len(templates) + 1}"
    return templates[key]


def _timing(related: str, sense: str, timing_type: str, when: str | None, sdf_cond: str | None,
            edges: dict, templates: dict) -> list[str]:
    lines = ["      timing () {",
             f'        related_pin : "{related}";',
             f"        timing_sense : {sense};",
             f"        timing_type : {timing_type};"]
    if when:
        lines += [f'        when : "{when}";', f'        sdf_cond : "{sdf_cond}";']
    for edge in ("rise", "fall"):
        if edge not in edges:
            raise LibertyError(f"arc {related} ({sense}, when {when}) lacks its {edge} edge")
        data = edges[edge]
        template = _template_name(data["slews"], data["loads"], templates)
        delay_name, transition_name = TABLE_NAMES[edge]
        lines += _table(delay_name, template, data["slews"], data["loads"], data["delay"], "        ")
        lines += _table(transition_name, template, data["slews"], data["loads"], data["transition"], "        ")
    lines.append("      }")
    return lines


def cell_group(table: dict, recognised, area: float, templates: dict) -> list[str]:
    cell = table["cell"]
    lines = [f'  cell ("{cell}") {{', f"    area : {_number(area)};"]
    for name, kind in ((recognised.power, "primary_power"), (recognised.ground, "primary_ground"),
                       (recognised.nwell, "nwell"), (recognised.pwell, "pwell")):
        lines += [f'    pg_pin ("{name}") {{', f'      pg_type : {kind};', f'      voltage_name : "{name}";']
        if kind in ("nwell", "pwell"):
            lines.append("      physical_connection : device_layer;")
        if kind == "primary_power":
            lines.append(f'      related_bias_pin : "{recognised.nwell}";')
        if kind == "primary_ground":
            lines.append(f'      related_bias_pin : "{recognised.pwell}";')
        lines.append("    }")

    outputs = {pin: _output_timings(table, pin) for pin in recognised.outputs}

    # OpenSTA applies default_max_transition to outputs only, so each input carries the
    # largest slew of the tables it is related to
    slews: dict[str, float] = {}
    for timings in outputs.values():
        for related, *_, edges in timings:
            slews[related] = max([slews.get(related, 0.0), *(max(data["slews"]) for data in edges.values())])

    for pin in recognised.inputs:
        if pin not in table["capacitance"]:
            raise LibertyError(f"{cell}: no measured capacitance for input {pin}")
        if pin not in slews:
            raise LibertyError(f"{cell}: input {pin} has no timing group to take its max_transition from")
        charge = table["capacitance"][pin]
        rise, fall = charge["rise"], charge["fall"]
        lines += [f'    pin ("{pin}") {{', "      direction : input;",
                  f"      capacitance : {_number((rise + fall) / 2)};",
                  f"      rise_capacitance : {_number(rise)};",
                  f"      fall_capacitance : {_number(fall)};",
                  f"      max_transition : {_number(slews[pin])};",
                  f'      related_power_pin : "{recognised.power}";',
                  f'      related_ground_pin : "{recognised.ground}";',
                  "    }"]

    for pin in recognised.outputs:
        lines += [f'    pin ("{pin}") {{', "      direction : output;",
                  f'      function : "{recognised.functions[pin]}";',
                  f'      related_power_pin : "{recognised.power}";',
                  f'      related_ground_pin : "{recognised.ground}";']
        if recognised.three_state.get(pin):
            if pin not in table.get("output_capacitance", {}):
                raise LibertyError(f"{cell}: no driver-off capacitance for three-state output {pin}")
            lines += [f'      three_state : "{recognised.three_state[pin]}";',
                      f"      capacitance : {_number(table['output_capacitance'][pin])};"]
        timings = outputs[pin]
        groups = []
        for timing in timings:
            groups += _timing(*timing, templates)

        # Largest load of any table on the pin. A three-state index is the total net
        # capacitance, and OpenSTA's check counts the pin's own capacitance too, so it goes as is.
        largest = max(max(data["loads"]) for *_, edges in timings for data in edges.values())
        lines.append(f"      max_capacitance : {_number(largest)};")
        lines += groups
        lines.append("    }")
    lines.append("  }")
    return lines


def _output_timings(table: dict, pin: str) -> list[tuple]:
    states = [s for s in table["states"] if s["pin"] == pin]
    timings = _combinational_groups(states) + _three_state_groups(states)
    if not timings:
        raise LibertyError(f"{table['cell']}: output {pin} has no timing group to take its max_capacitance from")
    for related, sense, _, when, _, edges in timings:
        for edge, data in edges.items():
            for key in ("slews", "loads"):
                index = data.get(key)
                if not index or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in index):
                    raise LibertyError(f"arc {related} ({sense}, when {when}): the {edge} edge's {key} index "
                                       f"is missing, empty or not numbers ({index!r})")
    return timings


def _combinational_groups(states: list[dict]) -> list[tuple]:
    """A conditional group for each state with a `when`, then one default group per related pin and sense."""
    timings = []
    groups: dict[tuple, list[dict]] = {}
    for state in states:
        if state["timing_type"] != COMBINATIONAL:
            continue
        groups.setdefault((state["related_pin"], state["timing_sense"], state["timing_type"]), []).append(state)
        if state["when"]:
            timings.append((state["related_pin"], state["timing_sense"], state["timing_type"],
                            state["when"], state["sdf_cond"], state["edges"]))
    for (related, sense, timing_type), members in groups.items():
        timings.append((related, sense, timing_type, None, None,
                        slowest_edges(members, f"{timing_type} from {related}")))
    return timings


def _three_state_groups(states: list[dict]) -> list[tuple]:
    """One enable and one disable group per related pin, without `when`.

    Each state of a three-state group makes one output edge (an enable with the data
    high can only rise), so a group takes each edge from the states that make it, the
    slowest point by point. A disable's transitions are scalar zero, because a released
    output has no driven edge and OpenSTA would pass any other value on as Z's slew.
    """
    timings = []
    groups: dict[tuple, list[dict]] = {}
    for state in states:
        if state["timing_type"] in (ENABLE, DISABLE):
            groups.setdefault((state["related_pin"], state["timing_sense"], state["timing_type"]), []).append(state)
    order = {ENABLE: 0, DISABLE: 1}
    for (related, sense, timing_type), members in sorted(groups.items(), key=lambda item: order[item[0][2]]):
        edges = slowest_edges(members, f"{timing_type} from {related}")
        if timing_type == DISABLE:
            for edge in edges.values():
                edge["transition"] = 0.0
        timings.append((related, sense, timing_type, None, None, edges))
    return timings


def library(condition: Condition, tables: list[dict], header: kitlib.KitHeader, recognised: dict,
            areas: dict, generator: str = "tundra-arcs write", name: str | None = None,
            netlists: str = "the kit's cell netlists", likes: dict | None = None) -> str:
    """Text of one condition's library from its cells' result tables (all complete).

    generator names the command in the header comment, and netlists says there where the
    cell netlists came from. name is the library's name, tundra_<condition> unless given.
    likes gives the kit cell that each cell read from a file of its own is like.
    """
    if name is None:
        name = f"tundra_{condition.name}"
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise LibertyError(f"library name {name!r} is not a plain identifier")
    words = netlists.split()
    if not words:
        raise LibertyError("no words given for where the netlists came from")

    templates: dict = {}
    cells: list[str] = []
    for table in tables:
        if not complete(table):
            raise LibertyError(f"{table['cell']} at {condition.name} has misses and must be left out")
        if table["condition"] != condition.name:
            raise LibertyError(f"{table['cell']}: table of {table['condition']} given for {condition.name}")
        cells += cell_group(table, recognised[table["cell"]], areas[table["cell"]], templates)

    # The last two words of netlists start the second line, so the default wraps as it always has
    scale, unit = header.capacitive_load_unit
    comment = [
        " ".join([f"/* Generated by tundra-arcs ({generator}) from its own ngspice runs of", *words[:-2]]),
        f"   {' '.join(words[-2:])} with the sky130 combined device models. Do not edit; rebuild instead.",
        "   Delays run from the input's 50% point to the output's 50% point and transitions",
        "   are 20% to 80% times, under a linear input ramp from rail to rail. Pin capacitance",
        "   is the charge the input draws over a full switching edge divided by the supply.",
    ]
    methods = sorted({table["surface"]["method"] for table in tables if table.get("surface")})
    if methods:
        comment += [f"   This condition lies between the ITD grid's conditions, so every table value is",
                    f"   read from the grid's tables by a {', '.join(methods)}."]
    settings = {tuple(table.get(setting) for setting in DISABLE_SETTINGS)
                for table in tables if "output_capacitance" in table}
    if len(settings) > 1:
        raise LibertyError(f"cells of one library were measured with different disable settings {settings}")
    if settings:
        hold, share, floor = settings.pop()
        if None in (hold, share, floor):
            raise LibertyError(f"a three-state cell's table lacks one of {', '.join(DISABLE_SETTINGS)}")
        comment += [
            "   Three-state outputs: the load index is the total net capacitance, the output's",
            "   own capacitance included, as OpenSTA adds it, so the bench places the index less",
            "   that capacitance. The output capacitance is the charge over a rail-to-rail ramp",
            "   with the driver off, up to 1 ns after the ramp, averaged over the input states that",
            "   release the output. An enable starts with the output at the other rail and",
            "   nothing loading it. A disable holds the output with a stiff source",
            f"   {hold * 100:g}% of the swing from its driven rail ({hold * 100:g}% of VPWR for cell_rise, 0 to Z,",
            f"   and {100 - hold * 100:g}% for cell_fall, 1 to Z), so the driver carries a current into it.",
            "   The delay runs from the enable's 50% point to the moment the driver lets go, which",
            "   is the time its current spends above each share of its value before the edge from",
            f"   {share * 50:g}% to {share * 150:g}%, averaged over those shares, so a spike during the",
            "   enable edge counts as on and no more and a bump after it adds only its time in that",
            f"   band. The current must exceed {floor:g} uA before the edge and stay below {share * 50:g}% of",
            "   it in the second half of the window after the enable ramp. A released output has no",
            "   driven edge, so the disable transitions are 0.",
        ]
    written = {table["cell"]: table for table in tables}
    for cell, kit_cell in sorted((likes or {}).items()):
        if cell in written:
            comment.append(f"   {cell} has no layout, so it takes the area, thresholds and index grids of {kit_cell}.")
            for pin, index in sorted(written[cell].get("three_state_index", {}).items()):
                comment.append(f"   Its {pin} index is the kit's less {index['kit_pf'] * 1e3:.2f} fF, the kit cell's own {pin} "
                               f"capacitance, plus its own {index['own_pf'] * 1e3:.2f} fF.")
    comment[-1] += " */"
    lines = comment + [
        f'library ("{name}") {{',
        '  technology ("cmos");',
        "  delay_model : table_lookup;",
        f'  time_unit : "{header.time_unit}";',
        f'  voltage_unit : "{header.voltage_unit}";',
        f'  current_unit : "{header.current_unit}";',
        f'  leakage_power_unit : "{header.leakage_power_unit}";',
        '  pulling_resistance_unit : "1kohm";',
        f"  capacitive_load_unit ({_number(scale)}, {unit});",
        f"  input_threshold_pct_rise : {_number(header.input_threshold_pct_rise)};",
        f"  input_threshold_pct_fall : {_number(header.input_threshold_pct_fall)};",
        f"  output_threshold_pct_rise : {_number(header.output_threshold_pct_rise)};",
        f"  output_threshold_pct_fall : {_number(header.output_threshold_pct_fall)};",
        f"  slew_lower_threshold_pct_rise : {_number(header.slew_lower_threshold_pct_rise)};",
        f"  slew_lower_threshold_pct_fall : {_number(header.slew_lower_threshold_pct_fall)};",
        f"  slew_upper_threshold_pct_rise : {_number(header.slew_upper_threshold_pct_rise)};",
        f"  slew_upper_threshold_pct_fall : {_number(header.slew_upper_threshold_pct_fall)};",
        f"  slew_derate_from_library : {_number(header.slew_derate_from_library)};",
    ]

    # A library without cells has no table and so no largest slew
    if templates:
        largest = max(max(slews) for slews, _ in templates)
        lines.append(f"  default_max_transition : {_number(largest)};")
    lines += [
        "  nom_process : 1;",
        f"  nom_temperature : {_number(condition.temperature)};",
        f"  nom_voltage : {_number(condition.voltage)};",
        f'  operating_conditions ("{condition.name}") {{',
        "    process : 1;",
        f"    temperature : {_number(condition.temperature)};",
        f"    voltage : {_number(condition.voltage)};",
        "  }",
        f'  default_operating_conditions : "{condition.name}";',
        f'  voltage_map ("VPWR", {_number(condition.voltage)});',
        f'  voltage_map ("VPB", {_number(condition.voltage)});',
        '  voltage_map ("VGND", 0);',
        '  voltage_map ("VNB", 0);',
    ]
    for (slews, loads), template in templates.items():
        lines += [f'  lu_table_template ("{template}") {{',
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({_index(slews)});",
                  f"    index_2 ({_index(loads)});",
                  "  }"]
    lines += cells
    lines.append("}")
    return "\n".join(lines) + "\n"


TABLE_KEYS = {"cell": str, "condition": str, "states": list, "misses": list, "capacitance": dict}
STATE_KEYS = {"related_pin": str, "pin": str, "timing_type": str, "timing_sense": str, "when": (str, type(None)),
              "sdf_cond": (str, type(None)), "edges": dict}
EDGE_KEYS = {"slews": list, "loads": list, "delay": list, "transition": list}
MISS_KEYS = ("arc", "edge", "slew", "load", "why")


def _fields(data, keys, where: str) -> None:
    if not isinstance(data, dict):
        raise LibertyError(f"{where} is not a mapping")
    for key, kind in keys.items():
        if key not in data:
            raise LibertyError(f"{where} has no {key}")
        if not isinstance(data[key], kind):
            raise LibertyError(f"{where}: {key} is not a {kind.__name__ if isinstance(kind, type) else kind[0].__name__}")


def check_table(table, path) -> dict:
    """A result table's fields that the writers read, each present and of its kind."""
    _fields(table, TABLE_KEYS, f"{path}")
    for number, state in enumerate(table["states"]):
        where = f"{path}: state {number + 1}"
        _fields(state, STATE_KEYS, where)
        for name, edge in state["edges"].items():
            _fields(edge, EDGE_KEYS, f"{where}, {name} edge")
    for number, miss in enumerate(table["misses"]):
        _fields(miss, dict.fromkeys(MISS_KEYS, object), f"{path}: miss {number + 1}")
    return table


def read_table(path: Path) -> dict:
    if not path.is_file():
        raise LibertyError(f"missing result table {path}")
    try:
        table = json.loads(path.read_text())
    except ValueError as error:
        raise LibertyError(f"{path}: {error}") from error
    return check_table(table, path)
