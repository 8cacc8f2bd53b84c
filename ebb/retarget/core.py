from dataclasses import replace

from .. import draw
from ..geometry import CUTS, DERIVED, TOLERANCE, Label, Layout, Rect, components, snap
from ..template import Template
from .ymap import device_map, island_map, metal2_map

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


def rigid_metal1(rects, ymap, metal2, landing):
    """{index: shift} of met1 that moves as one piece.

    A joined group of met1 that lands vias and no mcon moves with its vias in
    the met2 map. Any other group no taller than one mcon landing moves with
    its centre, because a met1 wire between the bands that joins cuts of one
    row would otherwise grow threefold and take the routing tracks over the
    cell. A group is judged whole, so no piece of it parts from the rest.
    """
    chosen = [index for index, rect in enumerate(rects) if rect.layer == "met1"]
    root = components(len(chosen), lambda a, b: rects[chosen[a]].touches(rects[chosen[b]]))
    groups = {}
    for position, index in enumerate(chosen):
        groups.setdefault(root[position], []).append(index)
    shifts = {}
    for members in groups.values():
        held = [cut for cut in rects if cut.layer in ("via", "mcon") and any(rects[i].overlaps(cut) for i in members)]
        moves = {round(metal2.shift((cut.y0 + cut.y1) / 2), 6) for cut in held if cut.layer == "via"}
        low, high = min(rects[i].y0 for i in members), max(rects[i].y1 for i in members)
        if len(moves) == 1 and not any(cut.layer == "mcon" for cut in held):
            shift = moves.pop()
            shifts |= {index: shift for index in members}
        elif high - low <= landing + TOLERANCE:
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


def check_spacing(name, pairs, space):
    """Met1 of two groups apart in the source must not come closer than space, or closer than it was.

    Landings of vias follow the met2 map and other met1 the device map, so
    the two can close on each other.
    """
    chosen = [(old, new) for old, new in pairs if old.layer == "met1"]
    for position, (old_a, new_a) in enumerate(chosen):
        for old_b, new_b in chosen[position + 1:]:
            if old_a.touches(old_b):
                continue
            before, after = draw.gap(old_a, old_b), draw.gap(new_a, new_b)
            if after < space - TOLERANCE and after < before - TOLERANCE:
                raise RetargetError(f"{name}: the {old_a.where()} and the {old_b.where()} come {after:.3f} apart in the map, "
                                    f"closer than m1.2 ({space})")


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


def check_devices(name, pairs, target, island=()):
    for old, new in pairs:
        if old.layer not in ("diff", "tap"):
            continue
        if old in island:
            low, high = target.band("island")
            band = "island" if new.y0 >= low - TOLERANCE and new.y1 <= high + TOLERANCE else None
        else:
            band = target.band_of(new.y0, new.y1)
        if band is None or abs(new.height - old.height) > TOLERANCE:
            raise RetargetError(f"{name}: the {old.where()} does not fit a device band of {target.name} "
                                f"(it maps to y = {new.y0:.3f} to {new.y1:.3f}; nmos {target.band('nmos')}, pmos {target.band('pmos')})")


def upper_row(layout: Layout, source: Template):
    """The upper row of a two-row island cell, moved down onto its VSS rail. The lower row holds only its rails and wells."""
    if abs(layout.height - 2 * source.height) > TOLERANCE:
        raise RetargetError(f"{layout.name}: an island cell of {source.name} is two rows ({2 * source.height} um) high, not {layout.height}")
    low = source.height - source.rails["met1_width"] / 2
    rects, labels = [], []
    for rect in layout.rects:
        if rect.layer in ("areaid.standardc", "prBoundary") or (rect.layer in DERIVED and rect.y1 <= source.height + TOLERANCE):
            continue
        if (rect.y0 + rect.y1) / 2 < source.height - TOLERANCE:
            if rect.layer in DERIVED:
                continue
            if rect.y1 > low + TOLERANCE and rect.layer not in CUTS:
                raise RetargetError(f"{layout.name}: the {rect.where()} of the lower row reaches into the upper row")
            continue
        if rect.y0 < low - TOLERANCE and rect.layer not in DERIVED:
            raise RetargetError(f"{layout.name}: the {rect.where()} reaches down into the lower row")
        rects.append(replace(rect, y0=snap(rect.y0 - source.height), y1=snap(rect.y1 - source.height)))
    for label in layout.labels:
        if label.y >= source.height - TOLERANCE:
            labels.append(replace(label, y=snap(label.y - source.height)))
    rects.append(Rect("prBoundary", 0, 0, layout.width, source.height))
    return Layout(layout.name, layout.width, source.height, rects, labels)


def island_actives(rects, template):
    """The diffusions and taps inside the cell's nwell island, known by its y range."""
    low, high = template.island["y"]
    wells = [rect for rect in rects if rect.layer == "nwell" and abs(rect.y0 - low) < TOLERANCE and abs(rect.y1 - high) < TOLERANCE]
    return [rect for rect in rects if rect.layer in ("diff", "tap") and any(well.contains(rect) for well in wells)]


def retarget(layout: Layout, source: Template, target: Template, table, island=False):
    """Map a source layout to the target template with x unchanged (the naive stretch).

    An island cell takes the island cell's bands in both rows, and its lower
    band moves up with the island.
    """
    if island:
        if source.island.get("rows", 1) == 2:
            layout = upper_row(layout, source)
        source, target = source.island_cell(), target.island_cell()
        devices = island_map(source, target)
    else:
        devices = device_map(source, target)
    if abs(layout.height - source.height) > TOLERANCE:
        raise RetargetError(f"{layout.name}: height {layout.height} is not the {source.name} row height {source.height}")
    metal2 = metal2_map(source, target)
    drawn = [rect for rect in layout.rects if rect.layer not in DERIVED]
    if not any(rect.layer in ("li1", "met1") for rect in drawn):
        raise RetargetError(f"{layout.name}: the layout holds no drawn shapes")
    islanders = island_actives(layout.rects, source) if island else []
    if island and not islanders:
        raise RetargetError(f"{layout.name}: an island cell with no device in its nwell island")

    shifts = rigid_metal1(drawn, devices, metal2, table.um("ct.1") + 2 * table.um("m1.4"))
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
    check_spacing(layout.name, pairs, table.um("m1.2"))
    check_devices(layout.name, pairs, target, islanders)

    markers = [rect for rect in layout.rects if rect.layer in ("lvtn", "hvtp")]
    thresholds = {mapped(gate, devices): layer for gate, layer in draw.threshold_map(drawn, markers).items()}
    rects = [new for _, new in pairs]
    moved_island = [new for old, new in pairs if old in islanders]
    rects += draw.derive(rects, target, table, layout.width, thresholds, moved_island)
    labels = []
    for label in layout.labels:
        holder = next((index for index in shifts if drawn[index].holds(label.x, label.y)), None) if label.layer == "met1" else None
        y = label.y + shifts[holder] if holder is not None else (metal2 if label.layer in METAL2 else devices)(label.y)
        labels.append(Label(label.text, label.layer, label.x, snap(y)))
    return Layout(layout.name, layout.width, target.height, rects, labels)
