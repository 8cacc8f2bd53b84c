import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

from . import rules
from .geometry import GRID, TOLERANCE, Label, Layout, LayoutError, Rect, polygons, region_rects, snap
from .template import Template, load as load_template

RECIPES = Path(__file__).resolve().parent / "recipes"
MODELS = {
    "nfet_01v8": ("nmos", ""), "nfet_01v8_lvt": ("nmos", "lvtn"),
    "pfet_01v8": ("pmos", ""), "pfet_01v8_hvt": ("pmos", "hvtp"),
}


class RecipeError(ValueError):
    pass


@dataclass
class Drawing:
    """Shapes in the making, with the net of every conductor."""
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=""):
        rect = Rect(layer, snap(x0), snap(y0), snap(x1), snap(y1), net)
        if rect.width <= 0 or rect.height <= 0:
            raise RecipeError(f"empty shape {rect.where()}")
        if rect not in self.rects:
            self.rects.append(rect)
        return rect


LISTS = ("device", "poly_contact", "tap", "wire", "mcon", "pin", "probe")


def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RecipeError(f"no recipe {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise RecipeError(f"{path}: {error}") from None


def shifted(entries, columns, column):
    """A part's entries moved right by a whole number of gate columns of column um each."""
    dx = columns * column
    moved = {}
    for key, items in entries.items():
        moved[key] = []
        for item in items:
            item = dict(item)
            if key == "device" and "gates" in item:
                item["gates"] = [gate + columns for gate in item["gates"]]
            if key == "device" and "gate" in item:
                item["gate"] += columns
            if isinstance(item.get("x"), list):
                item["x"] = [snap(x + dx) for x in item["x"]]
            elif "x" in item:
                item["x"] = snap(item["x"] + dx)
            if "rect" in item:
                x0, y0, x1, y1 = item["rect"]
                item["rect"] = [snap(x0 + dx), y0, snap(x1 + dx), y1]
            moved[key].append(item)
    return moved


def load_recipe(name):
    """A cell's recipe, with the entries of every part that it names added to its own.

    A part is named by its file name, or by a table with its name and the
    number of gate columns (half sites of the source row) that it moves right.
    """
    recipe = read_toml(RECIPES / f"{name}.toml")
    for part in recipe.get("parts", []):
        part_name, columns = (part, 0) if isinstance(part, str) else (part.get("name"), part.get("columns", 0))
        if (not isinstance(part_name, str) or not isinstance(columns, int) or isinstance(columns, bool) or columns < 0
                or not isinstance(part, str) and set(part) - {"name", "columns"}):
            raise RecipeError(f"{name}: a part is a name or a table with a name and a whole number of columns, not {part!r}")
        entries = read_toml(RECIPES / "parts" / f"{part_name}.toml")
        unknown = sorted(set(entries) - set(LISTS))
        if unknown:
            raise RecipeError(f"part {part_name}: only lists of {', '.join(LISTS)} may stand in a part, not {', '.join(unknown)}")
        if columns:
            entries = shifted(entries, columns, load_template("hd272").column(1))
        for key in LISTS:
            recipe[key] = entries.get(key, []) + recipe.get(key, [])
    return recipe


# DEVICES

def contact_column(drawing, table, template, x, bottom, top, net, end_key="licon.5c"):
    """A column of contacts between bottom and top, centred on x, with its li1 strip.

    The strip keeps li.3 from a rail of another net, so a drain column near a
    rail holds fewer contacts than its diffusion could.
    """
    size, space, extension = table.um("licon.1"), table.um("licon.2"), table.um("li.5")
    end = table.um(end_key)
    low, high = bottom + end, top - end
    clearance = template.rails["li1_width"] / 2 + table.um("li.3") + extension
    if net != "VSS":
        low = max(low, clearance)
    if net != "VDD":
        high = min(high, template.height - clearance)
    count = math.floor((high - low + space) / (size + space) + 1e-9)
    if count < 1:
        raise RecipeError(f"no room for a contact at x = {x:.3f} on {net}")
    span = count * size + (count - 1) * space
    first = snap(low + (high - low - span) / 2)
    for index in range(count):
        y = snap(first + index * (size + space))
        cut = Rect("licon1", snap(x - size / 2), y, snap(x + size / 2), y + size, net)
        # A column shared by diffusions of two widths keeps the cuts drawn first where the two would come closer than licon.2.
        if cut in drawing.rects or not any(other.layer == "licon1" and gap(other, cut) < space - TOLERANCE for other in drawing.rects):
            drawing.add("licon1", cut.x0, cut.y0, cut.x1, cut.y1, net)
    drawing.add("li1", x - size / 2, first - extension, x + size / 2, first + span + extension, net)


def draw_device(drawing, table, template, device):
    """Draw one diffusion with its gates and contact columns, and return the gate polys from left to right.

    A device has either one gate with left and right nets, or a row of gates
    with one diffusion net more than it has gates. A shared contact sits
    midway between its two gates, and an empty net draws no contact.
    """
    band = device.get("band", MODELS[device["model"]][0])
    if band == "island" and MODELS[device["model"]][0] != "pmos":
        raise RecipeError(f"{device['name']}: only pfets stand in the island")
    low, high = template.band(band)
    width, length = device["w"], device.get("l", table.um("poly.1a"))
    label = device["name"] if isinstance(device["name"], str) else "/".join(device["name"])
    if band == "island":
        bottom = snap((low + high - width) / 2)
        top = bottom + width
    else:
        bottom, top = (low, low + width) if band == "nmos" else (high - width, high)
    if bottom < low - TOLERANCE or top > high + TOLERANCE:
        raise RecipeError(f"{label}: W = {width} does not fit the {band} band [{low}, {high}]")

    # Gate columns, diffusion nets and gate names
    if "gates" in device:
        columns, nets = device["gates"], device.get("nets", [])
    else:
        columns, nets = [device["gate"]], [device.get("left"), device.get("right")]
    names = [device["name"]] * len(columns) if isinstance(device["name"], str) else device["name"]
    if len(nets) != len(columns) + 1 or len(names) != len(columns):
        raise RecipeError(f"{label}: {len(columns)} gates need {len(columns) + 1} diffusion nets and one name each")
    centres = [template.column(column) for column in columns]
    if any(right <= left for left, right in zip(centres, centres[1:])):
        raise RecipeError(f"{label}: gate columns must rise from left to right")

    # Contact columns
    size, side = table.um("licon.1"), table.um("licon.5a")
    to_gate = table.um("licon.11", where=device["model"].split("_")[0])
    offset = length / 2 + to_gate + size / 2
    left_extra, right_extra = device.get("ends", (0.0, 0.0))
    contacts = ([centres[0] - offset - left_extra] + [(left + right) / 2 for left, right in zip(centres, centres[1:])]
                + [centres[-1] + offset + right_extra])
    for left, right, net in zip(centres, centres[1:], nets[1:-1]):
        clearance = (right - left) / 2 - length / 2 - size / 2
        if net and clearance < to_gate - TOLERANCE:
            raise RecipeError(f"{label}: the {net} contact between the gates at x = {left:.3f} and {right:.3f} "
                              f"is {clearance:.3f} um from each, under licon.11 ({to_gate})")

    x0 = contacts[0] - size / 2 - side if nets[0] else centres[0] - length / 2 - table.um("poly.7")
    x1 = contacts[-1] + size / 2 + side if nets[-1] else centres[-1] + length / 2 + table.um("poly.7")
    drawing.add("diff", x0, bottom, x1, top)
    overhang = table.um("poly.8")
    gates = [drawing.add("poly", centre - length / 2, bottom - overhang, centre + length / 2, top + overhang, name)
             for centre, name in zip(centres, names)]
    for x, net in zip(contacts, nets):
        if net:
            contact_column(drawing, table, template, x, bottom, top, net)
    return gates


def poly_contact(drawing, table, contact, gates):
    size = table.um("licon.1")
    x, y, net = contact["x"], contact["y"], contact["net"]
    cut = drawing.add("licon1", x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    # Poly and li1 run past the cut along x, or along y where the gate row is crowded
    long, short, reach = table.um("licon.8a"), table.um("licon.8"), table.um("li.5")
    along = contact.get("extend", "x")
    if along == "x":
        pad, strip = cut.grown(long, short), cut.grown(reach, 0)
    elif along == "y":
        pad, strip = cut.grown(short, long), cut.grown(0, reach)
    else:
        raise RecipeError(f"poly contact {net} at x = {x}: extend must be x or y, not {along!r}")
    drawing.add("poly", pad.x0, pad.y0, pad.x1, pad.y1, net)
    drawing.add("li1", strip.x0, strip.y0, strip.x1, strip.y1, net)
    for gate in gates:
        # Gate line runs on to the pad's rows, then a strap joins the pad.
        drawing.add("poly", gate.x0, min(gate.y0, pad.y0), gate.x1, max(gate.y1, pad.y1), net)
        if not (gate.x0 <= pad.x1 and pad.x0 <= gate.x1):
            drawing.add("poly", min(gate.x1, pad.x1), pad.y0, max(gate.x0, pad.x0), pad.y1, net)


def metal_contact(drawing, table, x, y, net):
    """An mcon at (x, y) with its met1 landing, which runs on along x."""
    size = table.um("ct.1")
    cut = drawing.add("mcon", x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)
    landing = cut.grown(table.um("m1.5"), table.um("m1.4"))
    drawing.add("met1", landing.x0, landing.y0, landing.x1, landing.y1, net)


# RAILS

def rails(drawing, table, template, width, sites, vddb=False):
    """The supply rails, and the VDDB line over the full width of a cell that has VDDB."""
    half_li, half_m1 = template.rails["li1_width"] / 2, template.rails["met1_width"] / 2
    size = table.um("ct.1")
    for y, net in ((0.0, "VSS"), (template.height, "VDD")):
        drawing.add("li1", 0, y - half_li, width, y + half_li, net)
        drawing.add("met1", 0, y - half_m1, width, y + half_m1, net)
        for index in range(sites):
            x = template.rails["mcon_x0"] + index * template.rails["mcon_pitch"]
            drawing.add("mcon", x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)
        drawing.labels.append(Label(net, "met1", template.rails["mcon_x0"], y))
    if vddb:
        low, high = template.vddb_track()
        drawing.add(template.vddb["layer"], 0, low, width, high, "VDDB")
        drawing.labels.append(Label("VDDB", template.vddb["layer"], template.rails["mcon_x0"], template.vddb["y"]))


def is_vddb_line(rect, template, width):
    low, high = template.vddb_track()
    return (rect.layer == template.vddb["layer"] and rect.x0 <= TOLERANCE and rect.x1 >= width - TOLERANCE
            and abs(rect.y0 - low) < TOLERANCE and abs(rect.y1 - high) < TOLERANCE)


# DERIVED LAYERS

def minus(rect, cut):
    """The parts of rect outside cut, as up to four rectangles."""
    if not rect.overlaps(cut):
        return [rect]
    pieces = []
    if cut.y0 > rect.y0:
        pieces.append(Rect(rect.layer, rect.x0, rect.y0, rect.x1, cut.y0))
    if cut.y1 < rect.y1:
        pieces.append(Rect(rect.layer, rect.x0, cut.y1, rect.x1, rect.y1))
    low, high = max(rect.y0, cut.y0), min(rect.y1, cut.y1)
    if cut.x0 > rect.x0:
        pieces.append(Rect(rect.layer, rect.x0, low, cut.x0, high))
    if cut.x1 < rect.x1:
        pieces.append(Rect(rect.layer, cut.x1, low, rect.x1, high))
    return pieces


def gap(first, second):
    dx = max(0.0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0.0, second.y0 - first.y1, first.y0 - second.y1)
    return (dx * dx + dy * dy) ** 0.5


def to_edges(rect, width, space):
    """Push a marker to a side edge that it would otherwise leave less than space from.

    A kit cell's npc and hvtp reach its side edges, and so may a neighbour's own.
    """
    x0 = 0.0 if rect.x0 < space - TOLERANCE else rect.x0
    x1 = width if width - rect.x1 < space - TOLERANCE else rect.x1
    return Rect(rect.layer, snap(x0), rect.y0, snap(x1), rect.y1)


def gates_of(rects):
    polys = [rect for rect in rects if rect.layer == "poly"]
    found = []
    for diff in (rect for rect in rects if rect.layer == "diff"):
        for poly in polys:
            if poly.overlaps(diff):
                gate = Rect("poly", max(poly.x0, diff.x0), max(poly.y0, diff.y0), min(poly.x1, diff.x1), min(poly.y1, diff.y1))
                if gate not in found:
                    found.append(gate)
    return found


def merged(pieces, space):
    """Pieces of one layer, with any two closer than space joined into their bounding box."""
    pieces = list(pieces)
    while pair := next(((a, b) for a in pieces for b in pieces if a is not b and gap(a, b) < space - TOLERANCE), None):
        a, b = pair
        pieces = [piece for piece in pieces if piece is not a and piece is not b]
        pieces.append(Rect(a.layer, min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1)))
    return pieces


def implants(rects, template, table, width, island=()):
    """Implant stripes of the template, turned over round each tap and round the island's pfets.

    The implants are worked as regions, and a part of one narrower than its
    width rule is dropped, or stops the build where it covers diffusion.
    """
    enclosure = table.um("nsd.5a")
    least = max(table.um("nsdm.2"), table.um("psdm.2"))
    found = {layer: polygons([Rect(layer, 0, low, width, high)]) for layer, (low, high) in template.implant.items()}

    def turn(own, other, cut):
        found[other] = gdstk.boolean(found[other], polygons([cut]), "not", precision=1e-4)
        found[own] = gdstk.boolean(found[own], polygons([cut]), "or", precision=1e-4)

    for tap in (rect for rect in rects if rect.layer == "tap"):
        band = "island" if tap in island else template.band_of(tap.y0, tap.y1)
        if band is None:
            raise LayoutError(f"tap {tap.where()} lies in no device band")
        own, other = ("psdm", "nsdm") if band == "nmos" else ("nsdm", "psdm")
        turn(own, other, to_edges(tap.grown(enclosure), width, least))

    # Island pfets take psdm out of the nsdm stripe, joined to the row psdm where closer than psdm.1 to it
    row_psdm = template.implant["psdm"][0]
    pieces = []
    for diff in (rect for rect in island if rect.layer == "diff"):
        piece = replace(diff.grown(enclosure), layer="psdm", net="")
        if row_psdm - piece.y1 < table.um("psdm.1") - TOLERANCE:
            piece = replace(piece, y1=row_psdm)
        pieces.append(piece)
    for piece in merged(pieces, table.um("psdm.1")):
        turn("psdm", "nsdm", piece)

    # Parts narrower than the width rule are dropped, unless they cover diffusion
    actives = polygons([rect for rect in rects if rect.layer in ("diff", "tap")])
    narrow = least / 2 - GRID / 5
    out = []
    for layer in ("nsdm", "psdm"):
        region = found[layer]
        opened = gdstk.offset(gdstk.offset(region, -narrow, join="miter", use_union=True), narrow, join="miter", use_union=True)
        slivers = gdstk.boolean(region, opened, "not", precision=1e-4)
        for sliver in slivers:
            if gdstk.boolean(sliver, actives, "and", precision=1e-4):
                (x0, y0), (x1, y1) = sliver.bounding_box()
                raise LayoutError(f"implant sliver {layer} ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) covers diffusion")
        region = gdstk.boolean(region, slivers, "not", precision=1e-4)

        # Parts closer than the spacing rule would need a bridge that may cover the other implant's diffusion
        space = table.um(f"{layer}.1")
        near = space / 2 - GRID / 5
        closed = gdstk.offset(gdstk.offset(region, near, join="miter", use_union=True), -near, join="miter", use_union=True)
        gaps = gdstk.boolean(closed, region, "not", precision=1e-4)
        if gaps:
            (x0, y0), (x1, y1) = gaps[0].bounding_box()
            raise LayoutError(f"{layer} parts are closer than {layer}.1 ({space}) between ({x0:.3f}, {y0:.3f}) and ({x1:.3f}, {y1:.3f})")
        out += region_rects(region, layer)
    return out


def island_well(island, template, table, width):
    """The nwell island round the island's devices, from the template's island y range."""
    low, high = template.island["y"]
    enclosure = {"diff": table.um("difftap.8"), "tap": table.um("difftap.10")}
    for active in island:
        if active.y0 < low + enclosure[active.layer] - TOLERANCE or active.y1 > high - enclosure[active.layer] + TOLERANCE:
            raise LayoutError(f"the island {active.where()} is not {enclosure[active.layer]} um inside the island y range [{low}, {high}]")
    well = Rect("nwell", snap(min(a.x0 - enclosure[a.layer] for a in island)), low,
                snap(max(a.x1 + enclosure[a.layer] for a in island)), high)
    if well.width < table.um("nwell.1") - TOLERANCE:
        raise LayoutError(f"the nwell island {well.where()} is narrower than nwell.1 ({table.um('nwell.1')})")
    inset = template.island["inset"]
    if well.x0 < inset - TOLERANCE or well.x1 > width - inset + TOLERANCE:
        raise LayoutError(f"the nwell island {well.where()} is less than {inset} um inside a side edge of the cell")
    return well


def row_wells(rects, template, table, width, well):
    """The row nwell, cut nwell.2a round the island where it comes closer.

    A piece left beside the cut that holds no pfet would carry no tap, so it
    is dropped, and a neighbour's overhang then meets no nwell of this cell.
    """
    low, high = template.nwell["row"]
    overhang = template.nwell["overhang"]
    row = Rect("nwell", snap(-overhang), low, snap(width + overhang), high)
    space = table.um("nwell.2a")
    if well is None or low - well.y1 >= space - TOLERANCE:
        return [row]
    cut = Rect("nwell", snap(well.x0 - space), low, snap(well.x1 + space), high)
    pfets = [rect for rect in rects if rect.layer in ("diff", "tap") and template.band_of(rect.y0, rect.y1) == "pmos"]
    pieces = []
    for piece in minus(row, cut):
        if any(piece.overlaps(pfet) for pfet in pfets):
            if piece.width < table.um("nwell.1") - TOLERANCE:
                raise LayoutError(f"the row nwell beside the island cut, {piece.where()}, is narrower than nwell.1")
            pieces.append(piece)
    return pieces


def threshold_markers(layer, marked, unmarked, table, width, spacing_key, space_key):
    """Markers round the marked gates, merged where closer than the layer's spacing."""
    # Magic holds a marked gate this far from an unmarked one: the marker's
    # enclosure of its own gate plus its clearance to the other, half each.
    enclosure, space = table.um(spacing_key) / 2, table.um(space_key)
    markers = [Rect(layer, gate.x0, gate.y0, gate.x1, gate.y1).grown(enclosure) for gate in marked]
    markers = [to_edges(marker, width, space) for marker in merged(markers, space)]
    for gate in unmarked:
        for marker in markers:
            if gap(marker, gate) < enclosure - TOLERANCE:
                raise LayoutError(f"{layer} at {marker.where()} comes within {enclosure} um of the unmarked gate at {gate.where()}")
    return [Rect(layer, snap(m.x0), snap(m.y0), snap(m.x1), snap(m.y1)) for m in markers]


def derive(rects, template, table, width, thresholds, island=()):
    """Wells, implants, threshold markers, npc and the outline, redrawn for this template.

    thresholds maps each gate rectangle to "lvtn", "hvtp" or "". island
    holds the diffusions and taps of the nwell island, if the cell has one.
    """
    height = template.height
    out = [Rect("areaid.standardc", 0, 0, width, height), Rect("prBoundary", 0, 0, width, height)]

    # Wells
    well = island_well(island, template, table, width) if island else None
    out += row_wells(rects, template, table, width, well) + ([well] if well else [])

    out += implants(rects, template, table, width, island)

    # Threshold markers
    if template.hvtp["strip"]:
        low, high = template.hvtp["strip"]
        out.append(Rect("hvtp", 0, low, width, high))
    gates = gates_of(rects)
    lvt = [gate for gate in gates if thresholds.get(gate, "") == "lvtn"]
    hvt = [gate for gate in gates if thresholds.get(gate, "") == "hvtp"]
    for first in lvt:
        for second in hvt:
            if gap(first, second) < table.um("lvtn.9") - TOLERANCE:
                raise LayoutError(f"the lvt gate at {first.where()} is closer than lvtn.9 to the hvt gate at {second.where()}")
    for layer, chosen, key in (("lvtn", lvt, "lvtn.3a"), ("hvtp", hvt, "hvtp.4")):
        others = [gate for gate in gates if gate not in chosen]
        out += threshold_markers(layer, chosen, others, table, width, key, f"{layer}.2")

    # npc over poly contacts, merged where two pieces touch or are closer than npc.2
    polys = [rect for rect in rects if rect.layer == "poly"]
    actives = [rect for rect in rects if rect.layer in ("diff", "tap")]
    grow, space = table.um("npc.enclosure"), table.um("npc.2")
    cuts = [rect for rect in rects if rect.layer == "licon1"]
    pieces = [replace(cut.grown(grow), layer="npc", net="") for cut in cuts
              if any(poly.contains(cut) for poly in polys) and not any(active.overlaps(cut) for active in actives)]
    pieces = [to_edges(piece, width, space) for piece in merged(pieces, space)]

    # A merged piece may reach a contact on diffusion, which licon.4 forbids
    clearance = table.um("licon.4")
    for piece in pieces:
        for cut in cuts:
            if any(active.overlaps(cut) for active in actives) and gap(piece, cut) < clearance - TOLERANCE:
                raise LayoutError(f"npc {piece.where()} comes within licon.4 ({clearance}) of the diffusion contact {cut.where()}")
    return out + pieces


def threshold_map(rects, markers):
    """Which marker each gate lies under in a drawn layout."""
    found = {}
    for gate in gates_of(rects):
        found[gate] = next((marker.layer for marker in markers if marker.contains(gate)), "")
    return found


# CELLS

def merge_diffusions(drawing):
    """Join diffusions of one band whose ends overlap, as where a chain goes on past a shared contact."""
    def meet(a, b):
        return abs(a.y0 - b.y0) < TOLERANCE and abs(a.y1 - b.y1) < TOLERANCE and a.x0 < b.x1 and b.x0 < a.x1

    # Passes in drawing order keep the order of the shapes, which the compactor's ties follow
    joined, changed = [rect for rect in drawing.rects if rect.layer == "diff"], True
    while changed:
        changed, out = False, []
        for rect in joined:
            index = next((index for index, other in enumerate(out) if meet(rect, other)), None)
            if index is None:
                out.append(rect)
            else:
                out[index] = replace(out[index], x0=min(rect.x0, out[index].x0), x1=max(rect.x1, out[index].x1))
                changed = True
        joined = out
    drawing.rects = [rect for rect in drawing.rects if rect.layer != "diff"] + joined


def render(name, template, table=None, recipe=None):
    """Draw a cell from its recipe in the given template."""
    table = table or rules.load()
    recipe = recipe or load_recipe(name)
    island = recipe.get("island", False)
    if island:
        template = template.island_cell()
    sites = recipe["sites"]
    width = snap(sites * template.site_width)
    drawing = Drawing()

    gates, thresholds, island_nets = {}, {}, set()
    for device in recipe.get("device", []):
        if device["model"] not in MODELS:
            raise RecipeError(f"{name}: unknown model {device['model']}")
        if device.get("band") == "island" and not island:
            raise RecipeError(f"{name}: {device['name']} stands in the island of a cell without one")
        for gate in draw_device(drawing, table, template, device):
            gates.setdefault(gate.net, []).append(gate)
            thresholds[gate.net] = MODELS[device["model"]][1]
            if device.get("band") == "island":
                island_nets.add(gate.net)
    island_gates = [gate for device in island_nets for gate in gates[device]]
    merge_diffusions(drawing)
    for contact in recipe.get("poly_contact", []):
        y = contact["y"] if isinstance(contact["y"], (int, float)) else template.bands[contact["y"]]
        poly_contact(drawing, table, contact | {"y": y}, [gate for device in contact["gates"] for gate in gates[device]])
    island_taps = []
    for tap in recipe.get("tap", []):
        low, high = tap["y"]
        x0, x1 = tap["x"]
        rect = drawing.add("tap", x0, low, x1, high, tap["net"])
        if tap.get("band") == "island":
            island_taps.append(rect)
        contact_column(drawing, table, template, (x0 + x1) / 2, low, high, tap["net"], "licon.7")
    for wire in recipe.get("wire", []):
        drawing.add(wire["layer"], *wire["rect"], wire["net"])
    for contact in recipe.get("mcon", []):
        y = contact["y"] if isinstance(contact["y"], (int, float)) else template.bands[contact["y"]]
        metal_contact(drawing, table, contact["x"], y, contact["net"])
    rails(drawing, table, template, width, sites, vddb=island)
    for pin in recipe.get("pin", []) + recipe.get("probe", []):
        drawing.labels.append(Label(pin["net"], pin.get("layer", "li1"), pin["x"], pin["y"]))

    marked = {}
    for gate in gates_of(drawing.rects):
        owner = next(device for device, polys in gates.items() if any(poly.contains(gate) for poly in polys))
        marked[gate] = thresholds[owner]
    actives = [rect for rect in drawing.rects if rect.layer == "diff"
               and any(rect.overlaps(gate) for gate in island_gates)] + island_taps
    rects = drawing.rects + derive(drawing.rects, template, table, width, marked, actives)
    layout = Layout(name, width, template.height, rects, drawing.labels)
    if island and template.island.get("rows", 1) == 2:
        layout = with_lower_row(layout, template, table, sites)
    check_grid(layout)
    return layout


def with_lower_row(layout, template, table, sites):
    """The cell over an empty flipped row that shares its VSS rail, so that no other island comes within nwell.2a across it."""
    height, width = template.height, layout.width
    drawing = Drawing()
    rails(drawing, table, template, width, sites)
    below = [rect for rect in drawing.rects if rect.net == "VDD"]
    below += [rect for rect in derive([], template, table, width, {}) if rect.layer not in ("areaid.standardc", "prBoundary")]
    below = [replace(rect, y0=-rect.y1, y1=-rect.y0) for rect in below]
    labels = [replace(label, y=-label.y) for label in drawing.labels if label.text == "VDD"]
    upper = [rect for rect in layout.rects if rect.layer not in ("areaid.standardc", "prBoundary")]
    rects = [replace(rect, y0=snap(rect.y0 + height), y1=snap(rect.y1 + height)) for rect in upper + below]
    rects += [Rect("areaid.standardc", 0, 0, width, 2 * height), Rect("prBoundary", 0, 0, width, 2 * height)]
    labels = [replace(label, y=snap(label.y + height)) for label in layout.labels + labels]
    return Layout(layout.name, width, 2 * height, rects, labels)


def check_grid(layout):
    for rect in layout.rects:
        for value in (rect.x0, rect.y0, rect.x1, rect.y1):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise LayoutError(f"{layout.name}: {rect.where()} is off the {GRID} um grid")
