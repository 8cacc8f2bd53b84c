import math
from dataclasses import dataclass, field, replace

import networkx as nx

from .. import draw
from ..geometry import CUTS, DERIVED, GRID, TOLERANCE, Layout, Rect, components, snap
from ..template import Template
from .core import island_actives

# Positions and weights are whole grid steps. An arc (tail, head, weight)
# holds x[head] - x[tail] >= weight; an upper bound is an arc with the
# negated weight the other way round.
LEFT, RIGHT = "left edge", "right edge"

SPACING = {"diff": "difftap.3", "tap": "difftap.3", "poly": "poly.2", "licon1": "licon.2", "li1": "li.3",
           "mcon": "ct.2", "met1": "m1.2", "via": "via.2", "met2": "m2.2"}
WIDTH = {"diff": "difftap.1", "tap": "difftap.1", "poly": "poly.1a", "li1": "li.1", "met1": "m1.1", "met2": "m2.1"}
AREA = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6"}
ENCLOSING = {"licon1": ("diff", "tap", "poly", "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2")}

# Enclosure rules of a cut, as sums of rule values; the greatest is the most any side needs
ENCLOSURE = {
    ("licon1", "diff"): [("licon.5a",), ("licon.5c",)],
    ("licon1", "tap"): [("licon.7",)],
    ("licon1", "poly"): [("licon.8",), ("licon.8a",)],
    ("licon1", "li1"): [("li.5",)],
    ("mcon", "li1"): [],
    ("mcon", "met1"): [("m1.4",), ("m1.5",)],
    ("via", "met1"): [("via.4a",), ("via.4a", "via.5a - via.4a")],
    ("via", "met2"): [("m2.4",), ("m2.4", "m2.5 - m2.4")],
}
ACTIVE = ("diff", "tap")
THRESHOLD_SPACING = {frozenset(("lvtn", "")): "lvtn.3a", frozenset(("hvtp", "")): "hvtp.4",
                     frozenset(("lvtn", "hvtp")): "lvtn.9"}


class CompactionError(ValueError):
    pass


def steps(um):
    """A rule value in grid steps, rounded up."""
    return math.ceil(um / GRID - 1e-6)


def position(um):
    return round(um / GRID)


def corner_gap(space, dy):
    """The least x gap in steps that keeps two shapes dy steps apart in y at least space steps apart."""
    if dy <= 0:
        return space
    if dy >= space:
        return None
    gap = math.isqrt(space * space - dy * dy)
    return gap if gap * gap + dy * dy >= space * space else gap + 1


# CONSTRAINT GRAPH

@dataclass(frozen=True)
class Arc:
    tail: object
    head: object
    weight: int
    rule: str


@dataclass
class Graph:
    arcs: dict = field(default_factory=dict)
    names: dict = field(default_factory=dict)
    paths: dict = field(default_factory=dict)

    def at_least(self, tail, head, weight, rule):
        """x[head] - x[tail] >= weight. Of two arcs on one pair the greater weight holds."""
        old = self.arcs.get((tail, head))
        if old is None or weight > old.weight or (weight == old.weight and rule < old.rule):
            self.arcs[tail, head] = Arc(tail, head, weight, rule)

    def at_most(self, tail, head, weight, rule):
        self.at_least(head, tail, -weight, rule)

    def equal(self, tail, head, weight, rule):
        self.at_least(tail, head, weight, rule)
        self.at_most(tail, head, weight, rule)

    def name(self, node):
        return self.names.get(node, str(node))

    def solve(self):
        """The least positions, as longest paths from the left edge."""
        graph = self.networkx()
        try:
            lengths, self.paths = nx.single_source_bellman_ford(graph, LEFT)
        except nx.NetworkXUnbounded:
            raise CompactionError(self.cycle_text(nx.find_negative_cycle(graph, LEFT))) from None
        lost = [node for node in graph if node not in lengths]
        if lost:
            raise CompactionError(f"no arc from the left edge reaches {', '.join(self.name(node) for node in lost)}")
        return {node: -length for node, length in lengths.items()}

    def narrowest(self, cost):
        """A placement of least sum of cost[node] * x[node], centred in the room that the fixed nodes leave.

        The dual of this problem is a min-cost flow with cost[node] as demand.
        Its arcs that carry flow are tight in every optimal placement, so any
        placement that holds them tight is optimal. The least and the greatest
        such placements are found by longest paths from each cell edge, and
        their midpoint, rounded down, still meets every arc.
        """
        graph = self.networkx()
        for node, demand in cost.items():
            graph.nodes[node]["demand"] = demand
        try:
            _, flow = nx.network_simplex(graph)
        except (nx.NetworkXUnfeasible, nx.NetworkXUnbounded) as error:
            raise CompactionError(f"no least-width placement: {error}") from None
        tight = Graph(dict(self.arcs), self.names)
        for tail, heads in flow.items():
            for head, amount in heads.items():
                if amount > 0:
                    arc = self.arcs[tail, head]
                    tight.at_most(tail, head, arc.weight, f"{arc.rule}, held tight")
        least = tight.solve()
        greatest = tight.greatest(least[RIGHT])
        return {node: (least[node] + greatest[node]) // 2 for node in least}

    def networkx(self):
        graph = nx.DiGraph()
        graph.add_node(LEFT)
        for arc in self.arcs.values():
            graph.add_edge(arc.tail, arc.head, weight=-arc.weight)
        return graph

    def greatest(self, right):
        """The greatest positions with the right edge at right, as right less the longest paths to it."""
        reverse = self.networkx().reverse(copy=True)
        lengths = nx.single_source_bellman_ford_path_length(reverse, RIGHT)
        lost = [node for node in reverse if node not in lengths]
        if lost:
            raise CompactionError(f"{', '.join(self.name(node) for node in lost)} has no arc to the right edge")
        return {node: right + length for node, length in lengths.items()}

    def cycle_text(self, nodes):
        arcs = [self.arcs[tail, head] for tail, head in zip(nodes, nodes[1:])]
        total = sum(arc.weight for arc in arcs)
        parts = [f"{arc.rule} ({arc.weight * GRID:+.3f} from {self.name(arc.tail)} to {self.name(arc.head)})" for arc in arcs]
        return f"the constraints form a cycle of {total * GRID:+.3f} um, which no placement meets: " + "; ".join(parts)

    def check(self, x):
        broken = [arc for arc in self.arcs.values() if x[arc.head] - x[arc.tail] < arc.weight]
        if broken:
            arc = broken[0]
            raise CompactionError(f"{len(broken)} arcs fail after solving, first {arc.rule} from "
                                  f"{self.name(arc.tail)} to {self.name(arc.head)}")

    def critical(self, head=RIGHT):
        """The arcs of the longest path to head in the last solution."""
        nodes = self.paths[head]
        return [self.arcs[tail, next_node] for tail, next_node in zip(nodes, nodes[1:])]


# SHAPES

def edges(index):
    return ("x0", index), ("x1", index)


def dy_steps(a, b):
    return max(0, position(b.y0) - position(a.y1), position(a.y0) - position(b.y1))


@dataclass
class Shapes:
    rects: list
    gates: set       # poly over diffusion
    contacts: dict   # licon1 index -> "diff", "tap" or "poly"
    band: dict       # diffusion and diffusion contact index -> "nmos" or "pmos"
    polygon: list    # index of the merged polygon of one spacing group that holds each shape


def classify(rects, template, island=()):
    gates = {i for i, rect in enumerate(rects) if rect.layer == "poly"
             and any(other.layer == "diff" and rect.overlaps(other) for other in rects)}
    contacts, band = {}, {}
    for i, rect in enumerate(rects):
        if rect.layer == "licon1":
            under = [other.layer for other in rects if other.layer in ("diff", "tap", "poly") and other.contains(rect)]
            contacts[i] = "diff" if "diff" in under else "tap" if "tap" in under else "poly" if "poly" in under else ""
            if not contacts[i]:
                raise CompactionError(f"the {rect.where()} lies on no diffusion, tap or poly")
        if rect.layer in ACTIVE or contacts.get(i) in ACTIVE:
            inside = any(active.contains(rect) for active in island)
            band[i] = "island" if inside else template.band_of(rect.y0, rect.y1)

    # Merged polygons, by touching shapes of one spacing group
    polygon = components(len(rects), lambda i, j: SPACING[rects[i].layer] == SPACING[rects[j].layer]
                         and rects[i].touches(rects[j]))
    return Shapes(rects, gates, contacts, band, polygon)


# ARCS

def keep_order(graph, table, first, second, a, b, cap_rule):
    """Keep the x order of every pair of edges of two shapes that touch, with the source margin or cap_rule's value if less."""
    cap = None if cap_rule is None else steps(table.um(cap_rule))
    for node_a, edge_a in zip(edges(first), (a.x0, a.x1)):
        for node_b, edge_b in zip(edges(second), (b.x0, b.x1)):
            margin = position(edge_b) - position(edge_a)
            rule = f"overlap kept from the source (at most {cap_rule})" if cap_rule else "overlap kept from the source"
            if margin == 0:
                graph.equal(node_a, node_b, 0, "edges aligned in the source")
            elif margin > 0:
                graph.at_least(node_a, node_b, margin if cap is None else min(margin, cap), rule)
            else:
                graph.at_least(node_b, node_a, -margin if cap is None else min(-margin, cap), rule)


def keep_enclosure(graph, table, first, second, a, b):
    """A cut keeps the source's enclosure on each side, or as much as its rules ask if that is less."""
    (cut, inner), (outer, around) = ((first, a), (second, b)) if a.layer in ENCLOSING else ((second, b), (first, a))
    sums = [sum(table.um(key) for key in keys) for keys in ENCLOSURE[inner.layer, around.layer]]
    cap = steps(max(sums, default=0))
    rule = f"{inner.layer} in {around.layer} ({', '.join(' + '.join(keys) for keys in ENCLOSURE[inner.layer, around.layer]) or 'inside'})"
    left, right = position(inner.x0) - position(around.x0), position(around.x1) - position(inner.x1)
    if min(left, right) < 0:
        # A shape that only touches the cut keeps its order with it, as other touching shapes do
        keep_order(graph, table, first, second, a, b, None)
        return
    graph.at_least(("x0", outer), ("x0", cut), min(left, cap), rule)
    graph.at_least(("x1", cut), ("x1", outer), min(right, cap), rule)


def spaced(a, b, space):
    gap = corner_gap(space, dy_steps(a, b))
    dx = max(position(b.x0) - position(a.x1), position(a.x0) - position(b.x1))
    return gap is None or dx >= gap


def spacing(graph, first, second, a, b, space, rule, extra=0):
    """Hold two shapes space steps apart in the x order of the source, with Euclidean corners.

    a and b may be grown from the shapes whose edges are the nodes, by extra
    steps in all between them.
    """
    gap = corner_gap(space, dy_steps(a, b))
    if gap is None:
        return
    if a.x1 <= b.x0 + TOLERANCE:
        graph.at_least(("x1", first), ("x0", second), gap + extra, rule)
    elif b.x1 <= a.x0 + TOLERANCE:
        graph.at_least(("x1", second), ("x0", first), gap + extra, rule)
    else:
        raise CompactionError(f"the {a.where()} and the {b.where()} are closer than {rule} in the source")


def shape_arcs(graph, table, shapes, index, width):
    rect = shapes.rects[index]
    x0, x1 = edges(index)
    size = position(rect.x1) - position(rect.x0)
    if rect.layer in CUTS:
        graph.equal(x0, x1, size, f"{rect.layer} size")
    elif index in shapes.gates:
        graph.equal(x0, x1, size, "gate length")
    elif rect.layer in WIDTH:
        least = steps(table.um(WIDTH[rect.layer]))
        area = AREA.get(rect.layer)
        if rect.layer == "tap":
            area = "psd.10b" if shapes.band.get(index) == "nmos" else "nsd.10b"
        if area:
            least = max(least, min(size, steps(table.um(area) / rect.height)))
        graph.at_least(x0, x1, min(size, least), WIDTH[rect.layer])

    # Cell edges, half a spacing off, unless the source ran the shape to the edge
    clearance = steps(table.um(SPACING[rect.layer]) / 2)
    if abs(rect.x0) < TOLERANCE:
        graph.equal(LEFT, x0, 0, "shape on the left edge")
    else:
        graph.at_least(LEFT, x0, clearance, f"{SPACING[rect.layer]} halved at the cell edge")
    if abs(rect.x1 - width) < TOLERANCE:
        graph.equal(x1, RIGHT, 0, "shape on the right edge")
    else:
        graph.at_least(x1, RIGHT, clearance, f"{SPACING[rect.layer]} halved at the cell edge")


def pair_arcs(graph, table, shapes, first, second):
    rects = shapes.rects
    a, b = rects[first], rects[second]
    layers = {a.layer, b.layer}
    same = SPACING[a.layer] == SPACING[b.layer]
    enclosing = ((a.layer in ENCLOSING and b.layer in ENCLOSING[a.layer])
                 or (b.layer in ENCLOSING and a.layer in ENCLOSING[b.layer]))

    # Shapes that touch keep their overlaps
    if a.touches(b):
        if a.layer == b.layer:
            keep_order(graph, table, first, second, a, b, WIDTH.get(a.layer))
        elif enclosing:
            keep_enclosure(graph, table, first, second, a, b)
        elif layers == {"poly", "diff"}:
            keep_order(graph, table, first, second, a, b, "poly.7")
        elif same:
            keep_order(graph, table, first, second, a, b, "difftap.1")
        return

    # Spacing of one layer, and between diffusion and tap. Parts of one polygon
    # that the source holds closer than the rule are joined by others between them.
    if same:
        if shapes.polygon[first] == shapes.polygon[second] and not spaced(a, b, steps(table.um(SPACING[a.layer]))):
            keep_order(graph, table, first, second, a, b, WIDTH.get(a.layer))
            return
        spacing(graph, first, second, a, b, steps(table.um(SPACING[a.layer])), SPACING[a.layer])
        band_a, band_b = shapes.band.get(first), shapes.band.get(second)
        if layers == {"diff", "tap"} and band_a and band_a == band_b:
            # The tap's implant turns over round it and must leave the diffusion its own enclosure
            spacing(graph, first, second, a, b, 2 * steps(table.um("nsd.5a")), "nsd.5a twice beside a tap")
        elif layers == {"tap"} and band_a and band_a == band_b:
            implant_spacing(graph, table, first, second, a, b)
        return

    # Contacts, gates and poly beside diffusion and taps
    def pair(test_a, test_b):
        """The pair ordered as (shape passing test_a, shape passing test_b), or None."""
        if test_a(first) and test_b(second):
            return first, second
        if test_a(second) and test_b(first):
            return second, first
        return None

    def contact_on(kind):
        return lambda i: shapes.contacts.get(i) == kind

    def layer(name):
        return lambda i: rects[i].layer == name

    if found := pair(contact_on("diff"), lambda i: i in shapes.gates):
        where = "nfet" if shapes.band.get(found[0]) == "nmos" else "pfet"
        spacing(graph, first, second, a, b, steps(table.um("licon.11", where=where)), "licon.11")
    elif found := pair(contact_on("poly"), lambda i: rects[i].layer in ACTIVE):
        # Magic holds a poly contact further from p+ diffusion and p+ taps
        active = rects[found[1]]
        p_type = (active.layer == "diff") == (shapes.band.get(found[1]) in ("pmos", "island"))
        rule = "licon.9 + psdm.5a" if p_type else "licon.14"
        spacing(graph, first, second, a, b, steps(max(table.um("licon.14"), table.um(rule))), rule)
    elif pair(layer("poly"), layer("diff")):
        spacing(graph, first, second, a, b, steps(table.um("poly.4")), "poly.4")
    elif pair(layer("poly"), layer("tap")):
        spacing(graph, first, second, a, b, steps(table.um("poly.5")), "poly.5")


def implant_spacing(graph, table, first, second, a, b):
    """Two actives with turned-over implants of one kind hold those implants psdm.1 apart, unless they already meet."""
    grow = table.um("nsd.5a")
    grown_a, grown_b = a.grown(grow), b.grown(grow)
    if not grown_a.touches(grown_b):
        spacing(graph, first, second, grown_a, grown_b, steps(table.um("psdm.1")), "psdm.1 between turned-over implants",
                extra=2 * steps(grow))


def npc_arcs(graph, table, shapes):
    """npc is drawn round each poly contact. Two contacts keep their npc pieces
    apart or joined as in the source, and each piece keeps clear of the
    contacts on diffusion and taps.

    Pieces of one row (the same y range) may come closer than npc.2, because
    draw.derive merges them into one piece of that row.
    """
    grow = steps(table.um("npc.enclosure"))
    cuts = sorted(i for i, kind in shapes.contacts.items() if kind == "poly")
    others = sorted(i for i, kind in shapes.contacts.items() if kind in ACTIVE)
    for position_a, first in enumerate(cuts):
        a = shapes.rects[first].grown(table.um("npc.enclosure"))
        for second in cuts[position_a + 1:]:
            b = shapes.rects[second].grown(table.um("npc.enclosure"))
            if a.touches(b):
                offset = position(b.x0) - position(a.x0)
                graph.equal(("x0", first), ("x0", second), offset, "npc joined in the source")
            elif abs(a.y0 - b.y0) > TOLERANCE or abs(a.y1 - b.y1) > TOLERANCE:
                spacing(graph, first, second, a, b, steps(table.um("npc.2")), "npc.2", extra=2 * grow)
        for second in others:
            spacing(graph, first, second, a, shapes.rects[second], steps(table.um("licon.4")), "licon.4", extra=grow)


def threshold_arcs(graph, table, shapes, thresholds):
    """Gates under different threshold markers keep the marker spacing, measured on the gate areas.

    Side by side on a diffusion, an lvt gate and a gate without lvtn keep
    lvtn.3b, which Magic checks along the source and drain.
    """
    regions = sorted(thresholds)
    for position_a, (poly_a, diff_a) in enumerate(regions):
        for poly_b, diff_b in regions[position_a + 1:]:
            kinds = frozenset((thresholds[poly_a, diff_a], thresholds[poly_b, diff_b]))
            rule = THRESHOLD_SPACING.get(kinds)
            if not rule or poly_a == poly_b:
                continue
            a = intersection(shapes.rects[poly_a], shapes.rects[diff_a])
            b = intersection(shapes.rects[poly_b], shapes.rects[diff_b])
            spacing(graph, poly_a, poly_b, a, b, steps(table.um(rule)), rule)
            if rule == "lvtn.3a" and dy_steps(a, b) == 0:
                spacing(graph, poly_a, poly_b, a, b, steps(table.um("lvtn.3b")), "lvtn.3b")


def island_arcs(graph, table, shapes, template):
    """The nwell island round the island's actives: its inset from each side edge,
    its width, and its spacing to every other active. No poly contact of an
    island cell comes within npc.2 of a side edge, because its npc would meet
    a neighbour's at another height."""
    low, high = template.island["y"]
    inset = steps(template.island["inset"])
    enclosure = {"diff": "difftap.8", "tap": "difftap.10"}
    inside = sorted(i for i, band in shapes.band.items() if band == "island" and shapes.rects[i].layer in ACTIVE)
    if not inside:
        raise CompactionError("an island cell with no diffusion or tap in its island")
    for index in inside:
        rect = shapes.rects[index]
        rule = enclosure[rect.layer]
        x0, x1 = edges(index)
        graph.at_least(LEFT, x0, inset + steps(table.um(rule)), f"island inset and {rule}")
        graph.at_least(x1, RIGHT, inset + steps(table.um(rule)), f"island inset and {rule}")

        # Other actives keep difftap.9 from the well, and p-taps keep their psdm clear of the island pfets'
        well = Rect("nwell", rect.x0 - table.um(rule), low, rect.x1 + table.um(rule), high)
        for other, active in enumerate(shapes.rects):
            if active.layer in ACTIVE and shapes.band.get(other) != "island":
                spacing(graph, index, other, well, active, steps(table.um("difftap.9")), f"difftap.9 to the island ({rule})",
                        extra=steps(table.um(rule)))
                if rect.layer == "diff" and active.layer == "tap" and shapes.band.get(other) == "nmos":
                    implant_spacing(graph, table, index, other, rect, active)

    first = min(inside, key=lambda i: shapes.rects[i].x0)
    last = max(inside, key=lambda i: shapes.rects[i].x1)
    least = steps(table.um("nwell.1")) - steps(table.um(enclosure[shapes.rects[first].layer])) - steps(table.um(enclosure[shapes.rects[last].layer]))
    graph.at_least(("x0", first), ("x1", last), least, "nwell.1 of the island")

    clearance = steps(table.um("npc.2")) + steps(table.um("npc.enclosure"))
    for index, kind in shapes.contacts.items():
        if kind == "poly":
            x0, x1 = edges(index)
            graph.at_least(LEFT, x0, clearance, "npc.2 to a neighbour's npc at the side edge of an island cell")
            graph.at_least(x1, RIGHT, clearance, "npc.2 to a neighbour's npc at the side edge of an island cell")


def label_arcs(graph, table, rects, labels, pins):
    """Each label stays on its shape; a pin keeps room for an mcon on its track. Returns the shape of each label."""
    half = steps(table.um("ct.1") / 2)
    chosen = {}
    for index, label in enumerate(labels):
        node = ("label", index)
        holders = [i for i, rect in enumerate(rects) if rect.layer == label.layer and rect.holds(label.x, label.y)]
        if not holders:
            raise CompactionError(f"the label {label.text} at ({label.x:.3f}, {label.y:.3f}) lies on no {label.layer} shape")
        holder = max(holders, key=lambda i: (min(label.x - rects[i].x0, rects[i].x1 - label.x), -i))
        chosen[index] = holder
        rect = rects[holder]
        want = half if label.text in pins else 0
        left, right = position(label.x) - position(rect.x0), position(rect.x1) - position(label.x)
        graph.at_least(("x0", holder), node, min(left, want), f"label {label.text} on its shape")
        graph.at_least(node, ("x1", holder), min(right, want), f"label {label.text} on its shape")
        graph.at_least(LEFT, node, 0, "cell edge")
        graph.at_least(node, RIGHT, 0, "cell edge")
    return chosen


def build_graph(shapes, labels, width, table, template, pins, thresholds, island):
    graph = Graph()
    rects = shapes.rects
    for index, rect in enumerate(rects):
        graph.names[("x0", index)] = f"the left edge of the {rect.where()}"
        graph.names[("x1", index)] = f"the right edge of the {rect.where()}"
        shape_arcs(graph, table, shapes, index, width)
    for index, label in enumerate(labels):
        graph.names[("label", index)] = f"the label {label.text}"
    for first in range(len(rects)):
        for second in range(first + 1, len(rects)):
            pair_arcs(graph, table, shapes, first, second)
    npc_arcs(graph, table, shapes)
    threshold_arcs(graph, table, shapes, thresholds)
    if island:
        island_arcs(graph, table, shapes, template)
    holders = label_arcs(graph, table, rects, labels, pins)
    graph.at_least(LEFT, RIGHT, steps(template.site_width), "one site")
    return graph, holders


# SOLUTION

@dataclass
class Result:
    layout: Layout
    naive_width: float
    least_width: float
    critical: list


def place_pins(graph, table, rects, labels, holders, pins, template, x):
    """Put the pins on li1 tracks in the source's x order, each on the first track at or right of its least position.

    A pin may share the track of the pins before it where its shape keeps li.3
    from theirs in y, since no arc then holds them apart.
    """
    first, pitch = position(template.tracks["li1_x0"]), position(template.tracks["li1_pitch"])
    space = steps(table.um("li.3"))
    order = sorted({label.x for label in labels if label.text in pins})
    track, on_track = None, []
    for source_x in order:
        group = [i for i, label in enumerate(labels) if label.text in pins and label.x == source_x]
        least = max(x[("label", i)] for i in group)
        if track is not None:
            least = max(least, track)
        chosen = first + max(0, math.ceil((least - first) / pitch)) * pitch
        shapes = [rects[holders[i]] for i in group]
        if chosen == track and any(dy_steps(a, b) < space for a in shapes for b in on_track):
            chosen += pitch
        if chosen != track:
            track, on_track = chosen, []
        on_track += shapes
        for index in group:
            graph.equal(LEFT, ("label", index), track, f"pin {labels[index].text} on an li1 track")
        x = graph.solve()
    return x


def is_rail(rect, layout):
    if rect.layer not in ("li1", "met1") or rect.x0 > TOLERANCE or rect.x1 < layout.width - TOLERANCE:
        return False
    return any(rect.y0 < y < rect.y1 for y in (0.0, layout.height))


def split_rails(layout, template):
    """The shapes and labels of a cell less its rails and VDDB line, and whether it has that line."""
    vddb = [rect for rect in layout.rects if draw.is_vddb_line(rect, template, layout.width)]
    rails = [rect for rect in layout.rects if is_rail(rect, layout)] + vddb
    met1 = [rect for rect in rails if rect.layer == "met1"]
    rail_cuts = [rect for rect in layout.rects if rect.layer == "mcon" and any(rail.contains(rect) for rail in met1)]
    kept = [rect for rect in layout.rects if rect.layer not in DERIVED and rect not in rails and rect not in rail_cuts]
    labels = [label for label in layout.labels
              if not any(rail.layer == label.layer and rail.holds(label.x, label.y) for rail in met1 + vddb)]
    return kept, labels, bool(vddb)


@dataclass
class Placement:
    graph: Graph
    rects: list
    labels: list
    x: dict
    sites: int
    least: int
    critical: list
    thresholds: dict
    island: list
    vddb: bool


def place(layout: Layout, template: Template, table, pins=(), island=False):
    """The least placement of a cell mapped to template, with its pins on tracks and its width in whole sites."""
    rects, labels, vddb = split_rails(layout, template)
    inside = island_actives(layout.rects, template) if island else []
    shapes = classify(rects, template, inside)
    markers = [rect for rect in layout.rects if rect.layer in ("lvtn", "hvtp")]
    by_gate = draw.threshold_map(rects, markers)
    thresholds = {(p, d): by_gate.get(intersection(rects[p], rects[d]), "")
                  for p in sorted(shapes.gates) for d, rect in enumerate(rects)
                  if rect.layer == "diff" and rects[p].overlaps(rect)}

    graph, holders = build_graph(shapes, labels, layout.width, table, template, set(pins), thresholds, island)
    x = graph.solve()
    x = place_pins(graph, table, rects, labels, holders, set(pins), template, x)
    critical, least = graph.critical(), x[RIGHT]
    site = position(template.site_width)
    sites = max(1, math.ceil(least / site))
    graph.equal(LEFT, RIGHT, sites * site, "whole sites")
    island_indices = [i for i, band in shapes.band.items() if band == "island" and rects[i].layer in ACTIVE]
    return Placement(graph, rects, labels, graph.solve(), sites, least, critical, thresholds, island_indices, vddb)


def compact(layout: Layout, template: Template, table, pins=(), island=False):
    """Compact a cell mapped to template in x, and redraw its rails and derived layers for the new width.

    An island cell is compacted in the island cell's bands of the template.
    """
    if island:
        template = template.island_cell()
    placement = place(layout, template, table, pins, island)
    graph, rects = placement.graph, placement.rects

    # Shapes as narrow as the placement allows, so none runs on past what it joins
    cost = {}
    for index in range(len(rects)):
        cost["x0", index], cost["x1", index] = -1, 1
    x = graph.narrowest(cost)
    graph.check(x)

    width = snap(placement.sites * template.site_width)
    moved = [replace(rect, x0=snap(x[("x0", i)] * GRID), x1=snap(x[("x1", i)] * GRID)) for i, rect in enumerate(rects)]
    labels = [replace(label, x=snap(x[("label", i)] * GRID)) for i, label in enumerate(placement.labels)]
    drawing = draw.Drawing()
    draw.rails(drawing, table, template, width, placement.sites, placement.vddb)
    thresholds = {intersection(moved[p], moved[d]): kind for (p, d), kind in placement.thresholds.items()}
    out = moved + drawing.rects
    out += draw.derive(out, template, table, width, thresholds, [moved[i] for i in placement.island])
    result = Layout(layout.name, width, layout.height, out, labels + drawing.labels)
    return Result(result, layout.width, placement.least * GRID, placement.critical)


def intersection(a, b):
    return Rect("poly", max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1))
