import re
from pathlib import Path

from . import reader


class VerilogError(ValueError):
    pass


def delays(libraries, cell, slew, load):
    """{(related, pin): [(rise, fall) at each library]} in ns, read from the Liberty tables at (slew ns, load pF)."""
    found = {}
    for library in libraries:
        group = next((group for group in library.all("cell") if group.name == cell), None)
        if group is None:
            continue
        for pin in group.all("pin"):
            for timing in pin.all("timing"):
                rise, fall = (reader.at(timing.one(kind), slew, load) for kind in ("cell_rise", "cell_fall"))
                found.setdefault((timing.attributes["related_pin"], pin.name), []).append((rise, fall))
    return found


def triple(values):
    """min:typ:max from the typical and the slow library."""
    typical, slow = values[0], values[-1]
    return f"{typical:.4f}:{typical:.4f}:{slow:.4f}"


def model(source, libraries, slew, load, generator, shown=None):
    """The cell's Verilog with a specify block of path delays taken from the Liberty tables."""
    try:
        text = Path(source).read_text()
    except FileNotFoundError:
        raise VerilogError(f"no Verilog model {source}") from None
    module = re.search(r"\bmodule\s+(\w+)", text)
    if not module or text.count("endmodule") != 1:
        raise VerilogError(f"{source}: expected exactly one module")
    paths = delays(libraries, module[1], slew, load)
    first, _, rest = text.partition("\n")
    lines = [first, f"// Written by {generator} from {shown or source} and the Liberty tables; do not edit.", "`timescale 1ns / 1ps"]
    body = rest.rstrip()
    if paths:
        if len({len(values) for values in paths.values()}) != 1:
            raise VerilogError(f"{module[1]} is not in every library")
        block = ["", "  specify"]
        for (related, pin), values in sorted(paths.items()):
            rise = triple([value[0] for value in values])
            fall = triple([value[1] for value in values])
            block.append(f"    ({related} => {pin}) = ({rise}, {fall});")
        block.append("  endspecify")
        body = re.sub(r"\n?endmodule\s*$", "\n" + "\n".join(block) + "\nendmodule", body)
    return "\n".join(lines + [body]) + "\n"
