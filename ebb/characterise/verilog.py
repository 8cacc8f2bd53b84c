import re
from pathlib import Path

from . import reader


class VerilogError(ValueError):
    pass


def delays(library, cell, slew, load):
    """{(related, pin): (rise, fall)} in ns from the Liberty tables at (slew ns, load pF).

    Where an arc is split by its side states, the slower of each edge is taken.
    """
    found = {}
    group = next((group for group in library.all("cell") if group.name == cell), None)
    for pin in group.all("pin") if group else []:
        for timing in pin.all("timing"):
            rise, fall = (reader.at(timing.one(kind), slew, load) for kind in ("cell_rise", "cell_fall"))
            key = (timing.attributes["related_pin"], pin.name)
            earlier = found.get(key, (rise, fall))
            found[key] = (max(rise, earlier[0]), max(fall, earlier[1]))
    return found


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
    fast_paths, slow_paths = (delays(library, module[1], slew, load) for library in (typical, slow))
    if set(fast_paths) != set(slow_paths):
        raise VerilogError(f"{module[1]} has different arcs in the typical and the slow library")
    first, _, rest = text.partition("\n")
    lines = [first, f"// Written by {generator} from {shown or source} and the Liberty tables; do not edit.", "`timescale 1ns / 1ps"]
    body = rest.rstrip()
    if fast_paths:
        block = ["", "  specify"]
        for (related, pin), (rise, fall) in sorted(fast_paths.items()):
            slow_rise, slow_fall = slow_paths[related, pin]
            block.append(f"    ({related} => {pin}) = ({rise:.4f}:{rise:.4f}:{slow_rise:.4f}, {fall:.4f}:{fall:.4f}:{slow_fall:.4f});")
        block.append("  endspecify")
        body = re.sub(r"\n?endmodule\s*$", "\n" + "\n".join(block) + "\nendmodule", body)
    return "\n".join(lines + [body]) + "\n"
