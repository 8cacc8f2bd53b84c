from dataclasses import replace

from .. import draw
from ..geometry import CUTS, DERIVED, TOLERANCE, Label, Layout, Rect, snap
from ..template import Template
from .ymap import device_map, metal2_map

ENCLOSING = {"licon1": ("diff", "tap", "poly", "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2")}
METAL2 = ("met2", "via")


class RetargetError(ValueError):
    pass


def mapped(rect, ymap, landing=0.0):
    """A cut, and met1 no taller than one mcon landing, moves with its centre; every other shape stretches.

    A met1 wire between the bands that joins cuts of one row would otherwise
    grow threefold and take the routing tracks over the cell.
    """
    if rect.layer in CUTS or (rect.layer == "met1" and rect.height <= landing + TOLERANCE):
        shift = ymap.shift((rect.y0 + rect.y1) / 2)
        return replace(rect, y0=snap(rect.y0 + shift), y1=snap(rect.y1 + shift))
    return replace(rect, y0=snap(ymap(rect.y0)), y1=snap(ymap(rect.y1)))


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

    landing = table.um("ct.1") + 2 * table.um("m1.4")
    pairs = []
    for rect in drawn:
        new = mapped(rect, metal2 if rect.layer in METAL2 else devices, landing)
        if new.height <= 0:
            raise RetargetError(f"{layout.name}: the {rect.where()} maps to zero or negative height")
        if rect.layer in CUTS and abs(new.height - rect.height) > TOLERANCE:
            raise RetargetError(f"{layout.name}: the cut {rect.where()} changed size")
        pairs.append((rect, new))
    check_enclosures(layout.name, pairs)
    check_devices(layout.name, pairs, target)

    markers = [rect for rect in layout.rects if rect.layer in ("lvtn", "hvtp")]
    thresholds = {mapped(gate, devices): layer for gate, layer in draw.threshold_map(drawn, markers).items()}
    rects = [new for _, new in pairs]
    rects += draw.derive(rects, target, table, layout.width, thresholds)
    labels = [Label(label.text, label.layer, label.x, snap((metal2 if label.layer == "met2" else devices)(label.y)))
              for label in layout.labels]
    return Layout(layout.name, layout.width, target.height, rects, labels)
