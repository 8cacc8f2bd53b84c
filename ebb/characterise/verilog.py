import re
from pathlib import Path

from . import reader
from .tables import EDGES


class VerilogError(ValueError):
    pass


TASKS = {"setup": "$setup", "hold": "$hold", "recovery": "$recovery", "removal": "$removal"}
CHECKS = {f"{check}_{edge}" for check in TASKS for edge in ("rising", "falling")} | {"min_pulse_width"}
EVENTS = {"rise": "posedge", "fall": "negedge", "rising": "posedge", "falling": "negedge"}


def cell_group(library, cell):
    return next((group for group in library.all("cell") if group.name == cell), None)


def delays(library, cell, slew, load):
    """{(related, pin, timing_type): (rise, fall)} in ns from the Liberty tables at (slew ns, load pF).

    Where an arc is split by its side states, the slower of each edge is taken.
    """
    found = {}
    group = cell_group(library, cell)
    for pin in group.all("pin") if group else []:
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind in CHECKS:
                continue
            # combinational_rise and combinational_fall each give one edge of a combinational path
            edges = {"combinational_rise": ("rise",), "combinational_fall": ("fall",)}.get(kind, ("rise", "fall"))
            key = (timing.attributes["related_pin"], pin.name, "combinational" if kind.startswith("combinational") else kind)
            earlier = found.setdefault(key, {})
            for edge in edges:
                earlier[edge] = max(reader.at(timing.one(f"cell_{edge}"), slew, load), earlier.get(edge, -float("inf")))
    if halves := [key for key, edges in found.items() if len(edges) != 2]:
        raise VerilogError(f"{cell}: the path from {halves[0][0]} to {halves[0][1]} has a delay for one edge only")
    return {key: (edges["rise"], edges["fall"]) for key, edges in found.items()}


def checks(library, cell, slew):
    """{(timing_type, pin, related, edge): ns} of every timing check at slew ns on every pin.

    The edge is the constrained pin's, or for a pulse width rise for the high pulse and fall for the low one.
    """
    found = {}
    group = cell_group(library, cell)
    for pin in group.all("pin") if group else []:
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind not in CHECKS:
                continue
            related = timing.attributes.get("related_pin")
            if not related:
                raise VerilogError(f"{cell}: a {kind} check of {pin.name} has no related_pin")
            name = f"{cell}: the {kind} check of {pin.name} against {related}"
            groups = {edge: timing.all(f"{edge}_constraint") for edge in EDGES}
            if any(len(tables) > 1 for tables in groups.values()):
                raise VerilogError(f"{name} has two tables for one edge")
            # Setup, hold and a clock's pulse width need both edges, and recovery, removal and a control's pulse width one.
            both = kind.startswith(("setup", "hold")) or (kind == "min_pulse_width" and pin.attributes.get("clock") == "true")
            missing = [edge for edge in EDGES if not groups[edge]]
            if len(missing) == len(EDGES) or both and missing:
                raise VerilogError(f"{name} has no {' or '.join(missing)} constraint table")
            for edge in EDGES:
                if edge in missing:
                    continue
                if (kind, pin.name, related, edge) in found:
                    raise VerilogError(f"{name} is given twice")
                (table,) = groups[edge]
                try:
                    value = reader.at(table, slew) if kind == "min_pulse_width" else reader.at(table, slew, slew)
                except reader.LibertyError as error:
                    raise VerilogError(f"{name} has an unreadable {edge}_constraint: {error}") from None
                found[kind, pin.name, related, edge] = value
    return found


def timing_check(kind, pin, related, edge, limit):
    """The specify line of one check; the constrained pin's event comes first except in $hold, after IEEE 1364."""
    constrained = f"{EVENTS[edge]} {pin}"
    if kind == "min_pulse_width":
        return f"$width({constrained}, {limit});"
    check, _, clock = kind.rpartition("_")
    reference = f"{EVENTS[clock]} {related}"
    first, second = (reference, constrained) if check == "hold" else (constrained, reference)
    return f"{TASKS[check]}({first}, {second}, {limit});"


def state_table(group):
    """(clocked_on, next_state, first node) of a state table that stores on one input's rising edge."""
    table = group.one("statetable")
    inputs, nodes = (names.split() for names in table.names[:2])
    rows = [row.replace("\\", " ").replace(":", " ").split() for row in table.attributes.get("table", "").split(",")]
    if not rows or any(len(row) != len(inputs) + 2 * len(nodes) for row in rows):
        raise VerilogError(f"{group.name}: cannot read its state table")
    clocks = {inputs[at] for row in rows for at, word in enumerate(row[:len(inputs)]) if word == "R"}
    if len(clocks) != 1:
        raise VerilogError(f"{group.name}: its state table stores on {len(clocks)} rising inputs, not one")
    (clock,) = clocks
    taken = [row for row in rows if row[inputs.index(clock)] == "R"]
    data = [name for at, name in enumerate(inputs)
            if all(row[at] in ("L", "H") and row[at] == row[len(inputs) + len(nodes)] for row in taken)]
    if len(data) != 1:
        raise VerilogError(f"{group.name}: no single input of its state table is what {nodes[0]} takes at {clock} rising")
    return clock, data[0], nodes[0]


def register(library, cell):
    """(clocked_on, next_state, {output: "+" or "-"}) of the cell's ff group or state table, or None."""
    group = cell_group(library, cell)
    if group and group.all("statetable"):
        clock, data, node = state_table(group)
        senses = {pin.name: "+" for pin in group.all("pin") if pin.attributes.get("function", "").strip() == node}
        return clock, data, senses
    if not group or not group.all("ff"):
        return None
    ff = group.one("ff")
    stored, inverted = (ff.names + ["", ""])[:2]
    senses = {}
    for pin in group.all("pin"):
        function = pin.attributes.get("function", "").strip()
        if function in (stored, inverted):
            senses[pin.name] = "+" if function == stored else "-"
    return ff.attributes.get("clocked_on", ""), ff.attributes.get("next_state", ""), senses


def triple(fast, slow):
    return f"{fast:.4f}:{fast:.4f}:{slow:.4f}"


def model(source, typical, slow, slew, load, generator, shown=None):
    """The cell's Verilog with a specify block of min:typ:max path delays.

    The typical library gives min and typ, and the slow library gives max.
    """
    try:
        text = Path(source).read_text()
    except FileNotFoundError:
        raise VerilogError(f"no Verilog model {source}") from None
    module = re.search(r"\bmodule\s+(\w+)", text)
    if not module or text.count("endmodule") != 1:
        raise VerilogError(f"{source}: expected exactly one module")
    name = module[1]
    fast_paths, slow_paths = (delays(library, name, slew, load) for library in (typical, slow))
    fast_checks, slow_checks = (checks(library, name, slew) for library in (typical, slow))
    if set(fast_paths) != set(slow_paths) or set(fast_checks) != set(slow_checks):
        raise VerilogError(f"{name} has different arcs in the typical and the slow library")
    first, _, rest = text.partition("\n")
    lines = [first, f"// Written by {generator} from {shown or source} and the Liberty tables; do not edit.", "`timescale 1ns / 1ps"]
    body = rest.rstrip()
    if fast_paths or fast_checks:
        block = ["", "  specify"]
        for (related, pin, kind), (rise, fall) in sorted(fast_paths.items()):
            slow_rise, slow_fall = slow_paths[related, pin, kind]
            if kind == "combinational":
                path = f"({related} => {pin})"
            elif kind == "rising_edge" and (found := register(typical, name)) and pin in found[2]:
                path = f"(posedge {related} => ({pin} {found[2][pin]}: {found[1]}))"
            else:
                raise VerilogError(f"{name}: no specify path for a {kind} arc from {related} to {pin}")
            block.append(f"    {path} = ({triple(rise, slow_rise)}, {triple(fall, slow_fall)});")
        for (kind, pin, related, edge), value in sorted(fast_checks.items()):
            block.append(f"    {timing_check(kind, pin, related, edge, triple(value, slow_checks[kind, pin, related, edge]))}")
        block.append("  endspecify")
        body = re.sub(r"\n?endmodule\s*$", "\n" + "\n".join(block) + "\nendmodule", body)
    return "\n".join(lines + [body]) + "\n"
