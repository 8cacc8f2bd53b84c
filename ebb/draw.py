import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import rules
from .geometry import GRID, Label, Layout, LayoutError, Rect, snap
from .template import Template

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


def load_recipe(name):
    path = RECIPES / f"{name}.toml"
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RecipeError(f"no recipe {path}") from None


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
        y = first + index * (size + space)
        drawing.add("licon1", x - size / 2, y, x + size / 2, y + size, net)
    drawing.add("li1", x - size / 2, first - extension, x + size / 2, first + span + extension, net)


def draw_device(drawing, table, template, device):
    band, _ = MODELS[device["model"]]
    low, high = template.band(band)
    width, length = device["w"], device.get("l", table.um("poly.1a"))
    bottom, top = (low, low + width) if band == "nmos" else (high - width, high)
    if bottom < low - 1e-9 or top > high + 1e-9:
        raise RecipeError(f"{device['name']}: W = {width} does not fit the {band} band [{low}, {high}]")
    centre = template.column(device["gate"])
    size, side = table.um("licon.1"), table.um("licon.5a")
    to_gate = table.um("licon.11", where=device["model"].split("_")[0])
    offset = length / 2 + to_gate + size / 2
    left, right = centre - offset, centre + offset
    x0 = left - size / 2 - side if device.get("left") else centre - length / 2 - table.um("poly.7")
    x1 = right + size / 2 + side if device.get("right") else centre + length / 2 + table.um("poly.7")
    drawing.add("diff", x0, bottom, x1, top)
    overhang = table.um("poly.8")
    gate = drawing.add("poly", centre - length / 2, bottom - overhang, centre + length / 2, top + overhang, device["name"])
    for x, net in ((left, device.get("left")), (right, device.get("right"))):
        if net:
            contact_column(drawing, table, template, x, bottom, top, net)
    return gate


def poly_contact(drawing, table, contact, gates):
    size = table.um("licon.1")
    x, y, net = contact["x"], contact["y"], contact["net"]
    cut = drawing.add("licon1", x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)
    pad = cut.grown(table.um("licon.8a"), table.um("licon.8"))
    drawing.add("poly", pad.x0, pad.y0, pad.x1, pad.y1, net)
    drawing.add("li1", cut.x0 - table.um("li.5"), cut.y0, cut.x1 + table.um("li.5"), cut.y1, net)
    for gate in gates:
        # Gate line runs on to the pad's rows, then a strap joins the pad.
        drawing.add("poly", gate.x0, min(gate.y0, pad.y0), gate.x1, max(gate.y1, pad.y1), net)
        if not (gate.x0 <= pad.x1 and pad.x0 <= gate.x1):
            drawing.add("poly", min(gate.x1, pad.x1), pad.y0, max(gate.x0, pad.x0), pad.y1, net)


# RAILS

def rails(drawing, table, template, width, sites):
    half_li, half_m1 = template.rails["li1_width"] / 2, template.rails["met1_width"] / 2
    size = table.um("ct.1")
    for y, net in ((0.0, "VSS"), (template.height, "VDD")):
        drawing.add("li1", 0, y - half_li, width, y + half_li, net)
        drawing.add("met1", 0, y - half_m1, width, y + half_m1, net)
        for index in range(sites):
            x = template.rails["mcon_x0"] + index * template.rails["mcon_pitch"]
            drawing.add("mcon", x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)
        drawing.labels.append(Label(net, "met1", template.rails["mcon_x0"], y))


# DERIVED LAYERS

def intervals_minus(spans, cut):
    out = []
    for low, high in spans:
        if cut[1] <= low or cut[0] >= high:
            out.append((low, high))
            continue
        if cut[0] > low:
            out.append((low, cut[0]))
        if cut[1] < high:
            out.append((cut[1], high))
    return out


def merged(spans, gap=0.0):
    out = []
    for low, high in sorted(spans):
        if out and low - out[-1][1] < gap - 1e-9:
            out[-1] = (out[-1][0], max(out[-1][1], high))
        else:
            out.append((low, high))
    return out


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


def threshold_marker(layer, gates, table, width, height, spacing_key, space_key):
    """One marker over the gates, pushed out to a cell edge where a neighbour's marker could come too close."""
    if not gates:
        return []
    # Magic holds a marked gate this far from an unmarked one: the marker's
    # enclosure of its own gate plus its clearance to the other, half each.
    enclosure, space = table.um(spacing_key) / 2, table.um(space_key)
    x0 = min(gate.x0 for gate in gates) - enclosure
    y0 = min(gate.y0 for gate in gates) - enclosure
    x1 = max(gate.x1 for gate in gates) + enclosure
    y1 = max(gate.y1 for gate in gates) + enclosure
    x0 = 0 if x0 < space / 2 else x0
    x1 = width if width - x1 < space / 2 else x1
    y0 = 0 if y0 < space / 2 else y0
    y1 = height if height - y1 < space / 2 else y1
    return [Rect(layer, snap(x0), snap(y0), snap(x1), snap(y1))]


def derive(rects, template, table, width, thresholds):
    """Wells, implants, threshold markers, npc and the outline, redrawn for this template.

    thresholds maps each gate rectangle to "lvtn", "hvtp" or "".
    """
    height = template.height
    out = [Rect("areaid.standardc", 0, 0, width, height), Rect("prBoundary", 0, 0, width, height)]

    # Row nwell
    low, high = template.nwell["row"]
    overhang = template.nwell["overhang"]
    out.append(Rect("nwell", snap(-overhang), low, snap(width + overhang), high))

    # Implant stripes, turned over around taps
    stripes = {"nsdm": [tuple(template.implant["nsdm"])], "psdm": [tuple(template.implant["psdm"])]}
    enclosure, least = table.um("nsd.5a"), max(table.um("nsdm.2"), table.um("psdm.2"))
    for tap in (rect for rect in rects if rect.layer == "tap"):
        band = template.band_of(tap.y0, tap.y1)
        if band is None:
            raise LayoutError(f"tap {tap.where()} lies in no device band")
        own, other = ("psdm", "nsdm") if band == "nmos" else ("nsdm", "psdm")
        span = (snap(tap.y0 - enclosure), snap(tap.y1 + enclosure))
        stripes[other] = intervals_minus(stripes[other], span)
        stripes[own] = intervals_minus(stripes[own], span) + [span]
    for layer, spans in stripes.items():
        for low, high in merged(spans):
            if high - low >= least - 1e-9:
                out.append(Rect(layer, 0, snap(low), width, snap(high)))

    # Threshold markers
    if template.hvtp["strip"]:
        low, high = template.hvtp["strip"]
        out.append(Rect("hvtp", 0, low, width, high))
    gates = gates_of(rects)
    for layer, key in (("lvtn", "lvtn.3a"), ("hvtp", "hvtp.4")):
        chosen = [gate for gate in gates if thresholds.get(gate, "") == layer]
        out += threshold_marker(layer, chosen, table, width, height, key, f"{layer}.2")

    # npc over poly contacts
    polys = [rect for rect in rects if rect.layer == "poly"]
    actives = [rect for rect in rects if rect.layer in ("diff", "tap")]
    grow, edge = table.um("npc.enclosure"), table.um("npc.2") / 2
    for cut in (rect for rect in rects if rect.layer == "licon1"):
        if any(poly.contains(cut) for poly in polys) and not any(active.overlaps(cut) for active in actives):
            box = cut.grown(grow)
            x0 = 0 if box.x0 < edge else box.x0
            x1 = width if width - box.x1 < edge else box.x1
            out.append(Rect("npc", snap(x0), box.y0, snap(x1), box.y1))
    return out


def threshold_map(rects, markers):
    """Which marker each gate lies under in a drawn layout."""
    found = {}
    for gate in gates_of(rects):
        found[gate] = next((marker.layer for marker in markers if marker.contains(gate)), "")
    return found


# CELLS

def render(name, template, table=None):
    """Draw a cell from its recipe in the given template."""
    table = table or rules.load()
    recipe = load_recipe(name)
    sites = recipe["sites"]
    width = snap(sites * template.site_width)
    drawing = Drawing()

    gates, thresholds = {}, {}
    for device in recipe.get("device", []):
        if device["model"] not in MODELS:
            raise RecipeError(f"{name}: unknown model {device['model']}")
        gate = draw_device(drawing, table, template, device)
        gates[device["name"]] = gate
        thresholds[device["name"]] = MODELS[device["model"]][1]
    for contact in recipe.get("poly_contact", []):
        y = contact["y"] if isinstance(contact["y"], (int, float)) else template.bands[contact["y"]]
        poly_contact(drawing, table, contact | {"y": y}, [gates[device] for device in contact["gates"]])
    for tap in recipe.get("tap", []):
        low, high = tap["y"]
        x0, x1 = tap["x"]
        drawing.add("tap", x0, low, x1, high, tap["net"])
        contact_column(drawing, table, template, (x0 + x1) / 2, low, high, tap["net"], "licon.7")
    for wire in recipe.get("wire", []):
        drawing.add(wire["layer"], *wire["rect"], wire["net"])
    rails(drawing, table, template, width, sites)
    for pin in recipe.get("pin", []):
        drawing.labels.append(Label(pin["net"], pin.get("layer", "li1"), pin["x"], pin["y"]))

    marked = {}
    for gate in gates_of(drawing.rects):
        owner = next(device for device, poly in gates.items() if poly.contains(gate))
        marked[gate] = thresholds[owner]
    rects = drawing.rects + derive(drawing.rects, template, table, width, marked)
    layout = Layout(name, width, template.height, rects, drawing.labels)
    check_grid(layout)
    return layout


def check_grid(layout):
    for rect in layout.rects:
        for value in (rect.x0, rect.y0, rect.x1, rect.y1):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise LayoutError(f"{layout.name}: {rect.where()} is off the {GRID} um grid")
