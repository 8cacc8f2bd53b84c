import math
import re
from pathlib import Path

import gdstk

from ..draw import gap
from ..geometry import Layout, Rect, components

CONNECTS = {"mcon": ("li1", "met1"), "via": ("met1", "met2")}
METAL_ORDER = ("li1", "met1", "met2")
SUPPLIES = {"VDD": "POWER", "VDDB": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def nets(layout: Layout):
    """{net name: [metal rects]} and the unlabelled metal, by connectivity through mcon and via."""
    shapes = [rect for rect in layout.rects if rect.layer in METAL_ORDER or rect.layer in CONNECTS]

    def joined(a, b):
        first, second = shapes[a], shapes[b]
        same = first.layer == second.layer and first.layer in METAL_ORDER
        cut = CONNECTS.get(first.layer, ()) if first.layer in CONNECTS else CONNECTS.get(second.layer, ())
        through = (first.layer in CONNECTS and second.layer in cut) or (second.layer in CONNECTS and first.layer in cut)
        return (same and first.touches(second)) or (through and first.overlaps(second))

    root = components(len(shapes), joined)

    named = {}
    for label in layout.labels:
        hits = [index for index, rect in enumerate(shapes) if rect.layer == label.layer and rect.holds(label.x, label.y)]
        if not hits:
            raise LefError(f"{layout.name}: label {label.text} at ({label.x}, {label.y}) lies on no {label.layer} shape")
        if named.setdefault(root[hits[0]], label.text) != label.text:
            raise LefError(f"{layout.name}: labels {named[root[hits[0]]]} and {label.text} are on one net")
    found, loose = {}, []
    for index, rect in enumerate(shapes):
        if rect.layer not in METAL_ORDER:
            continue
        if root[index] in named:
            found.setdefault(named[root[index]], []).append(rect)
        else:
            loose.append(rect)
    return found, loose


# PIN ACCESS

def via_spots(layout: Layout, table, tracks, ports):
    """{port: [(x, y)]}: mcon centres on each signal port's li1, on an li1 track, whose met1 landing keeps m1.2
    from every met1 of another net and whose mcon keeps ct.2 from every mcon of another net.

    A landing runs m1.5 past the mcon on one pair of sides and m1.4 on the
    other, either way round. The y positions are tried on the layout grid.
    """
    found, loose = nets(layout)
    size, cut_space, metal_space = table.um("ct.1"), table.um("ct.2"), table.um("m1.2")
    long, short = table.um("m1.5"), table.um("m1.4")
    half, step = size / 2, 0.005
    x0, pitch = tracks
    mcons = [rect for rect in layout.rects if rect.layer == "mcon"]
    spots = {}
    for port in ports:
        own = found.get(port)
        if not own or not any(rect.layer == "li1" for rect in own):
            raise LefError(f"{layout.name}: port {port} has no li1 to reach")
        others = [rect for name, rects in found.items() if name != port for rect in rects if rect.layer == "met1"]
        others += [rect for rect in loose if rect.layer == "met1"]
        foreign_cuts = [rect for rect in mcons if not any(rect.overlaps(metal) for metal in own if metal.layer == "li1")]
        spots[port] = []
        for li in (rect for rect in own if rect.layer == "li1"):
            first = math.ceil((li.x0 + half - x0) / pitch - 1e-9)
            for index in range(max(first, 0), math.floor((li.x1 - half - x0) / pitch + 1e-9) + 1):
                x = x0 + index * pitch
                for count in range(int(round((li.y1 - li.y0 - size) / step)) + 1):
                    y = li.y0 + half + count * step
                    cut = Rect("mcon", x - half, y - half, x + half, y + half)
                    if any(gap(cut, other) < cut_space - 1e-9 for other in foreign_cuts):
                        continue
                    for grow_x, grow_y in ((long, short), (short, long)):
                        landing = cut.grown(grow_x, grow_y)
                        if all(gap(landing, other) >= metal_space - 1e-9 for other in others):
                            spots[port].append((round(x, 3), round(y, 3)))
                            break
    return spots


# ANTENNA AREAS

def shapes(rects):
    return [gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)) for rect in rects]


def antenna_areas(layout: Layout, metal):
    """(gate area, diffusion area) in um2 that the li1 in metal reaches through licon1.

    The gate area is that of every poly piece contacted from the pin, over
    diffusion. The diffusion area is that of each source or drain region that
    the pin contacts, bounded by the gates on either side.
    """
    li1 = [rect for rect in metal if rect.layer == "li1"]
    cuts = [rect for rect in layout.on("licon1") if any(pad.overlaps(rect) for pad in li1)]
    polys, actives = layout.on("poly"), layout.on("diff", "tap")
    root = components(len(polys), lambda a, b: polys[a].touches(polys[b]))
    gate_groups, regions = set(), []
    for cut in cuts:
        if any(active.overlaps(cut) for active in actives):
            regions.append(cut)
        else:
            gate_groups |= {root[index] for index, poly in enumerate(polys) if poly.overlaps(cut)}
    contacted = [poly for index, poly in enumerate(polys) if root[index] in gate_groups]
    gates = sum(piece.area() for piece in gdstk.boolean(shapes(contacted), shapes(layout.on("diff")), "and", precision=1e-4))

    # Source and drain regions: diffusion less every gate, in connected pieces
    pieces = gdstk.boolean(shapes(layout.on("diff")), shapes(polys), "not", precision=1e-4)
    touched = [piece for piece in pieces
               if any(piece.contain(((cut.x0 + cut.x1) / 2, (cut.y0 + cut.y1) / 2)) for cut in regions)]
    return gates, sum(piece.area() for piece in touched)


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rect_lines(rects, indent):
    lines = []
    for layer in METAL_ORDER:
        chosen = sorted((rect for rect in rects if rect.layer == layer), key=lambda rect: (rect.y0, rect.x0, rect.y1, rect.x1))
        if chosen:
            lines.append(f"{indent}LAYER {layer} ;")
            lines += [f"{indent}  RECT {number(r.x0)} {number(r.y0)} {number(r.x1)} {number(r.y1)} ;" for r in chosen]
    return lines


def macro(layout: Layout, site, ports, directions, kind="CORE", probes=()):
    """LEF text of one cell. ports is the schematic's order; directions maps signal ports to INPUT or OUTPUT.

    probes are inner nets labelled for benches, whose metal is an obstruction.
    """
    found, loose = nets(layout)
    for probe in probes:
        if probe in ports:
            raise LefError(f"{layout.name}: {probe} is a port, not an inner net")
        loose += found.pop(probe, [])
    lines = [f"MACRO {layout.name}", f"  CLASS {kind} ;", f"  FOREIGN {layout.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(layout.width)} BY {number(layout.height)} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for port in ports:
        if port not in found:
            raise LefError(f"{layout.name}: the port {port} has no labelled metal")
        use = SUPPLIES.get(port, "SIGNAL")
        direction = "INOUT" if use != "SIGNAL" else directions.get(port)
        if direction is None:
            raise LefError(f"{layout.name}: no direction for {port}")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        else:
            gates, drains = antenna_areas(layout, found[port])
            lines += [f"    ANTENNAGATEAREA {gates:.4f} ;"] if gates > 0 else []
            lines += [f"    ANTENNADIFFAREA {drains:.4f} ;"] if drains > 0 else []
        lines += ["    PORT"] + rect_lines(found[port], "      ") + ["    END", f"  END {port}"]
    extra = sorted(set(found) - set(ports))
    if extra:
        raise LefError(f"{layout.name}: labels {', '.join(extra)} name no port of the schematic")
    if loose:
        lines += ["  OBS"] + rect_lines(loose, "    ") + ["  END"]
    lines.append(f"END {layout.name}")
    return "\n".join(lines) + "\n"


def header():
    return 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'


def write(path: Path, layout, site, ports, directions, kind="CORE", probes=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header() + macro(layout, site, ports, directions, kind, probes) + "\nEND LIBRARY\n")


def write_site(path: Path, template):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header() + f"SITE {template.site}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                    f"  SIZE {number(template.site_width)} BY {number(template.height)} ;\nEND {template.site}\n\nEND LIBRARY\n")


# VIEWS OF A CELL

def subckt_ports(path: Path, name):
    text = path.read_text()
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not match:
        raise LefError(f"{path}: no .subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def verilog_directions(path: Path):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    found = {}
    pattern = r"\b(input|output|inout)\b([^;)]*?)(?=\b(?:input|output|inout)\b|;|\))"
    for direction, names in re.findall(pattern, text):
        for name in re.findall(r"[A-Za-z_]\w*", re.sub(r"\[[^\]]*\]", " ", names)):
            if name not in ("wire", "reg", "logic"):
                found[name] = direction.upper()
    return found
