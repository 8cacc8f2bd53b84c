from dataclasses import replace

from .. import draw
from ..geometry import CUTS, DERIVED, TOLERANCE, Label, Layout, Rect, components, snap
from ..template import Template
from .ymap import device_map, metal2_map

ENCLOSING = {"licon1": ("diff", "tap", "poly", "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2")}
METAL2 = ("met2", "via")
CONDUCTORS = ("diff", "tap", "poly", "li1", "met1", "met2")


class RetargetError(ValueError):
    pass


def mapped(rect, ymap, shift=None):
    """A cut moves with its centre, and so does a shape given a shift; every other shape stretches."""
    if rect.layer in CUTS:
        shift = ymap.shift((rect.y0 + rect.y1) / 2)
    if shift is not None:
        return replace(rect, y0=snap(rect.y0 + shift), y1=snap(rect.y1 + shift))
    return replace(rect, y0=snap(ymap(rect.y0)), y1=snap(ymap(rect.y1)))


def rigid_metal1(rects, ymap, landing):
    """{index: shift} of met1 that moves as one piece: each joined group of met1 no taller than one mcon landing.

    A met1 wire between the bands that joins cuts of one row would otherwise
    grow threefold and take the routing tracks over the cell. A group is
    judged whole, so no piece of it parts from the rest.
    """
    chosen = [index for index, rect in enumerate(rects) if rect.layer == "met1"]
    root = components(len(chosen), lambda a, b: rects[chosen[a]].touches(rects[chosen[b]]))
    groups = {}
    for position, index in enumerate(chosen):
        groups.setdefault(root[position], []).append(index)
    shifts = {}
    for members in groups.values():
        low, high = min(rects[i].y0 for i in members), max(rects[i].y1 for i in members)
        if high - low <= landing + TOLERANCE:
            shifts |= {index: ymap.shift((low + high) / 2) for index in members}
    return shifts


def check_joins(name, pairs):
    """Shapes of one conducting layer that touch in the source must still touch."""
    for layer in CONDUCTORS:
        chosen = [(old, new) for old, new in pairs if old.layer == layer]
        for position, (old_a, new_a) in enumerate(chosen):
            for old_b, new_b in chosen[position + 1:]:
                if old_a.touches(old_b) and not new_a.touches(new_b):
                    raise RetargetError(f"{name}: the {old_a.where()} and the {old_b.where()} touch in the source but part in the map")


def check_enclosures(name, pairs):
    """A shape that enclosed a cut in the source must enclose it by as much in y.

    Met2 and via follow their own map, so a via may move against the met1 that
    lands it; the stretch of one map alone never shrinks an enclosure.
    """
    cuts = [(old, new) for old, new in pairs if old.layer in CUTS]
    for cut_old, cut_new in cuts:
        for old, new in pairs:
            if old.layer not in ENCLOSING[cut_old.layer] or not old.contains(cut_old):
                continue
            below, above = cut_new.y0 - new.y0, new.y1 - cut_new.y1
            if below < cut_old.y0 - old.y0 - TOLERANCE or above < old.y1 - cut_old.y1 - TOLERANCE:
                raise RetargetError(f"{name}: the {old.layer} at {old.where()} no longer encloses the {cut_old.where()} "
                                    f"as it did (by {below:.3f} below and {above:.3f} above)")


def check_devices(name, pairs, target):
    for old, new in pairs:
        if old.layer not in ("diff", "tap"):
            continue
        band = target.band_of(new.y0, new.y1)
        if band is None or abs(new.height - old.height) > TOLERANCE:
            raise RetargetError(f"{name}: the {old.where()} does not fit a device band of {target.name} "
                                f"(it maps to y = {new.y0:.3f} to {new.y1:.3f}; nmos {target.band('nmos')}, pmos {target.band('pmos')})")


def retarget(layout: Layout, source: Template, target: Template, table):
    """Map a source layout to the target template with x unchanged (the naive stretch)."""
    if abs(layout.height - source.height) > TOLERANCE:
        raise RetargetError(f"{layout.name}: height {layout.height} is not the {source.name} row height {source.height}")
    devices, metal2 = device_map(source, target), metal2_map(source, target)
    drawn = [rect for rect in layout.rects if rect.layer not in DERIVED]
    if not any(rect.layer in ("li1", "met1") for rect in drawn):
        raise RetargetError(f"{layout.name}: the layout holds no drawn shapes")

    shifts = rigid_metal1(drawn, devices, table.um("ct.1") + 2 * table.um("m1.4"))
    pairs = []
    for index, rect in enumerate(drawn):
        new = mapped(rect, metal2 if rect.layer in METAL2 else devices, shifts.get(index))
        if new.height <= 0:
            raise RetargetError(f"{layout.name}: the {rect.where()} maps to zero or negative height")
        if rect.layer in CUTS and abs(new.height - rect.height) > TOLERANCE:
            raise RetargetError(f"{layout.name}: the cut {rect.where()} changed size")
        pairs.append((rect, new))
    check_enclosures(layout.name, pairs)
    check_joins(layout.name, pairs)
    check_devices(layout.name, pairs, target)

    markers = [rect for rect in layout.rects if rect.layer in ("lvtn", "hvtp")]
    thresholds = {mapped(gate, devices): layer for gate, layer in draw.threshold_map(drawn, markers).items()}
    rects = [new for _, new in pairs]
    rects += draw.derive(rects, target, table, layout.width, thresholds)
    labels = []
    for label in layout.labels:
        holder = next((index for index in shifts if drawn[index].holds(label.x, label.y)), None) if label.layer == "met1" else None
        y = label.y + shifts[holder] if holder is not None else (metal2 if label.layer == "met2" else devices)(label.y)
        labels.append(Label(label.text, label.layer, label.x, snap(y)))
    return Layout(layout.name, layout.width, target.height, rects, labels)
