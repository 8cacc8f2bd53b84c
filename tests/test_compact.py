import re
from types import SimpleNamespace

import pytest

from ebb import build, draw, rules, template
from ebb.geometry import GRID, Label, Layout, Rect, components, read_gds
from ebb.retarget import lef, retarget
from ebb.retarget.compact import LEFT, CompactionError, Graph, compact, corner_gap, place

TABLE = rules.load()
HD272, T12 = template.load("hd272"), template.load("t12")
ROOT = build.ROOT


def row(width, *rects, labels=()):
    drawing = draw.Drawing()
    draw.rails(drawing, TABLE, T12, width, round(width / T12.site_width))
    return Layout("CASE", width, T12.height, drawing.rects + list(rects), drawing.labels + list(labels))


def shapes(layout):
    return {(rect.layer, rect.net): rect for rect in layout.rects if rect.net and rect.net not in ("VDD", "VSS")}


def steps(value):
    return round(value / GRID)


# SOLVER OF DESIGN REVIEW R7

def test_rigid_shape_is_a_zero_weight_cycle_that_solves():
    graph = Graph()
    graph.at_least(LEFT, "x0", 17, "li.3 halved at the cell edge")
    graph.equal("x0", "x1", 34, "licon1 size")
    x = graph.solve()
    assert (x["x0"], x["x1"]) == (17, 51)


def test_three_arc_positive_cycle_names_its_rules():
    graph = Graph()
    graph.at_least(LEFT, "a", 0, "cell edge")
    graph.at_least("a", "b", 42, "poly.2")
    graph.at_least("b", "c", 11, "licon.11")
    graph.at_most("a", "c", 43, "gate length")
    with pytest.raises(CompactionError) as error:
        graph.solve()
    text = str(error.value)
    assert "+0.050 um" in text
    for rule in ("poly.2", "licon.11", "gate length"):
        assert rule in text


@pytest.mark.parametrize("order", [(40, 54), (54, 40)])
def test_greatest_of_two_bounds_on_one_node_holds_in_either_order(order):
    graph = Graph()
    for weight in order:
        graph.at_least(LEFT, "n", weight, f"rule {weight}")
    assert graph.solve()["n"] == 54
    assert graph.arcs[LEFT, "n"].rule == "rule 54"


@pytest.mark.parametrize("order", [("m1.2", "li.3"), ("li.3", "m1.2")])
def test_equal_bounds_keep_one_rule_in_either_order(order):
    graph = Graph()
    for rule in order:
        graph.at_least(LEFT, "n", 28, rule)
    assert graph.arcs[LEFT, "n"].rule == "li.3"


def test_check_finds_a_broken_arc():
    graph = Graph()
    graph.at_least(LEFT, "n", 28, "m1.2")
    with pytest.raises(CompactionError, match="m1.2"):
        graph.check({LEFT: 0, "n": 27})


def pushed_pad():
    # The pad runs 0.37 left of the gate, more than the 0.15 that their overlap
    # keeps, and shares the gate's right edge. A poly block pushes the pad, whose
    # contact and enclosures hold it 0.33 wide.
    return row(2.30,
               Rect("diff", 0.40, 0.37, 1.60, 0.885, "D"), Rect("poly", 1.07, 0.24, 1.22, 1.60, "G"),
               Rect("poly", 0.70, 1.33, 1.22, 1.60, "G"), Rect("licon1", 0.78, 1.38, 0.95, 1.55, "G"),
               Rect("li1", 0.78, 1.30, 0.95, 1.63, "G"), Rect("poly", 0.20, 1.33, 0.45, 1.60, "B"))


def test_gate_keeps_its_length_beside_a_pushed_landing_pad():
    placement = place(pushed_pad(), T12, TABLE)
    index = next(i for i, rect in enumerate(placement.rects) if rect.layer == "poly" and rect.y0 < 0.3)
    pad = next(i for i, rect in enumerate(placement.rects) if rect.layer == "poly" and rect.net == "G" and rect.y0 > 1.0)
    x = placement.x
    assert x["x1", index] - x["x0", index] == steps(0.15)
    assert x["x1", index] == x["x1", pad]
    assert x["x0", pad] > steps(0.40)


def test_pushed_pad_compacts_clean():
    out = compact(pushed_pad(), T12, TABLE).layout
    polys = [rect for rect in out.rects if rect.layer == "poly" and rect.net == "G"]
    gate = next(rect for rect in polys if rect.y0 < 0.3)
    pad = next(rect for rect in polys if rect.y0 > 1.0)
    block = shapes(out)["poly", "B"]
    assert gate.width == pytest.approx(0.15)
    assert gate.x1 == pytest.approx(pad.x1)
    assert pad.x0 - block.x1 == pytest.approx(TABLE.um("poly.2"))


# SPACING

@pytest.mark.parametrize("gap", [0.135, 0.14, 0.20])
def test_met1_pair_ends_exactly_at_the_rule(gap):
    layout = row(2.30, Rect("met1", 0.50, 1.50, 0.80, 2.00, "A"), Rect("met1", 0.80 + gap, 1.50, 1.10 + gap, 2.00, "B"))
    out = shapes(compact(layout, T12, TABLE).layout)
    assert out["met1", "B"].x0 - out["met1", "A"].x1 == pytest.approx(TABLE.um("m1.2"))


def test_met1_pair_offset_in_y_keeps_the_euclidean_distance():
    layout = row(2.30, Rect("met1", 0.50, 1.50, 0.80, 2.00, "A"), Rect("met1", 1.20, 2.10, 1.50, 2.60, "B"))
    out = shapes(compact(layout, T12, TABLE).layout)
    dx = out["met1", "B"].x0 - out["met1", "A"].x1
    assert dx == pytest.approx(0.10)
    assert (dx * dx + 0.1 * 0.1) ** 0.5 >= TABLE.um("m1.2")


def test_met1_pair_a_rule_apart_in_y_may_share_x():
    layout = row(2.30, Rect("met1", 0.50, 1.50, 0.80, 2.00, "A"), Rect("met1", 1.20, 2.14, 1.50, 2.64, "B"))
    out = shapes(compact(layout, T12, TABLE).layout)
    assert out["met1", "B"].x0 == pytest.approx(out["met1", "A"].x0)


@pytest.mark.parametrize("dy, gap", [(0, 28), (20, 20), (27, 8), (28, None), (40, None)])
def test_corner_gap(dy, gap):
    assert corner_gap(28, dy) == gap


def test_source_pair_overlapping_in_x_and_too_close_in_y_stops():
    layout = row(2.30, Rect("met1", 0.50, 1.50, 0.80, 2.00, "A"), Rect("met1", 0.60, 2.10, 0.90, 2.60, "B"))
    with pytest.raises(CompactionError, match="closer than m1.2"):
        compact(layout, T12, TABLE)


# DERIVED LAYERS AND EDGES

def poly_contact(x, net, dy=0.0):
    return [Rect("poly", x - 0.135, 1.60 + dy, x + 0.135, 1.87 + dy, net), Rect("licon1", x - 0.085, 1.65 + dy, x + 0.085, 1.82 + dy, net),
            Rect("li1", x - 0.085, 1.57 + dy, x + 0.085, 1.90 + dy, net)]


def npc_gaps(layout):
    pieces = [rect for rect in layout.rects if rect.layer == "npc"]
    return [draw.gap(a, b) for position, a in enumerate(pieces) for b in pieces[position + 1:]]


def test_poly_contacts_of_one_row_share_one_npc():
    out = compact(row(2.30, *poly_contact(0.6, "A"), *poly_contact(1.6, "B")), T12, TABLE).layout
    cuts = sorted((rect for rect in out.rects if rect.layer == "licon1"), key=lambda rect: rect.x0)
    assert cuts[1].x0 - cuts[0].x1 < TABLE.um("npc.2") + 2 * TABLE.um("npc.enclosure")
    [piece] = [rect for rect in out.rects if rect.layer == "npc"]
    assert all(piece.contains(cut.grown(TABLE.um("npc.enclosure"))) for cut in cuts)


def test_poly_contacts_of_two_rows_keep_their_npc_apart():
    # B sits 0.005 um higher, so its npc is no longer of A's row.
    out = compact(row(2.30, *poly_contact(0.6, "A"), *poly_contact(1.6, "B", 0.005)), T12, TABLE).layout
    cuts = sorted((rect for rect in out.rects if rect.layer == "licon1"), key=lambda rect: rect.x0)
    assert cuts[1].x0 - cuts[0].x1 == pytest.approx(TABLE.um("npc.2") + 2 * TABLE.um("npc.enclosure"))
    assert len(npc_gaps(out)) == 1 and min(npc_gaps(out)) >= TABLE.um("npc.2") - 1e-9


def threshold_pair(second_marker):
    diff = Rect("diff", 0.30, 0.37, 2.00, 0.885, "D")
    lvt, other = Rect("poly", 0.70, 0.24, 0.85, 1.015, "L"), Rect("poly", 1.50, 0.24, 1.65, 1.015, "S")
    markers = [Rect("lvtn", 0.52, 0.19, 1.03, 1.195)]
    if second_marker:
        markers.append(Rect(second_marker, 1.32, 0.19, 1.83, 1.195))
    return row(2.30, diff, lvt, other, *markers)


def test_lvt_gate_keeps_lvtn_3b_to_an_svt_gate_beside_it():
    out = shapes(compact(threshold_pair(None), T12, TABLE).layout)
    assert out["poly", "S"].x0 - out["poly", "L"].x1 == pytest.approx(TABLE.um("lvtn.3b"))


def test_lvt_gate_keeps_lvtn_9_to_an_hvt_gate():
    out = shapes(compact(threshold_pair("hvtp"), T12, TABLE).layout)
    assert out["poly", "S"].x0 - out["poly", "L"].x1 == pytest.approx(TABLE.um("lvtn.9"))


def island_row(width, *rects, well=(0.32, 1.18)):
    """A t12 island cell: the rects, with the nwell island drawn over the span well."""
    low, high = T12.island["y"]
    return row(width, Rect("nwell", well[0], low, well[1], high), *rects)


def test_island_diffusion_stays_the_inset_inside_each_edge():
    layout = island_row(2.30, Rect("diff", 0.50, 0.815, 1.00, 1.295, "P"))
    result = compact(layout, T12, TABLE, island=True)
    inset = T12.island["inset"] + TABLE.um("difftap.8")
    diff = shapes(result.layout)["diff", "P"]
    assert diff.x0 >= inset - 1e-9 and result.layout.width - diff.x1 >= inset - 1e-9
    assert result.least_width == pytest.approx(2 * inset + TABLE.um("nwell.1") - 2 * TABLE.um("difftap.8"))


def test_pad_does_not_run_on_to_the_cell_edge():
    # The least placement alone would stretch the pad's left edge to the cell edge.
    layout = row(2.30, Rect("li1", 0.20, 1.60, 0.80, 1.90, "B"), *poly_contact(1.4, "A"))
    out = compact(layout, T12, TABLE).layout
    pad = next(rect for rect in out.rects if rect.layer == "poly")
    assert pad.width == pytest.approx(0.27)


# CASES OF THE COMPACTOR REVIEW

def from_recipe(recipe, pins=()):
    stretched = retarget(draw.render("CASE", HD272, TABLE, recipe), HD272, T12, TABLE)
    return compact(stretched, T12, TABLE, pins=pins).layout


def test_poly_and_poly_contact_keep_clear_of_a_tap():
    out = from_recipe({
        "sites": 3,
        "tap": [{"net": "VSS", "x": [0.145, 0.315], "y": [0.42, 0.85]}],
        "wire": [{"layer": "li1", "net": "VSS", "rect": [0.145, 0.0, 0.315, 0.5]},
                 {"layer": "poly", "net": "A", "rect": [0.60, 0.30, 0.75, 2.10]},
                 {"layer": "poly", "net": "A", "rect": [0.70, 0.385, 0.95, 0.715]}],
        "poly_contact": [{"net": "A", "x": 0.95, "y": 0.55, "extend": "y", "gates": []}],
    })
    tap = out.on("tap")[0]
    cuts = out.on("licon1")
    tap_cuts = [cut for cut in cuts if tap.contains(cut)]
    poly_cut = next(cut for cut in cuts if cut not in tap_cuts)
    assert min(draw.gap(poly, tap) for poly in out.on("poly")) >= TABLE.um("poly.5") - 1e-9
    assert draw.gap(poly_cut, tap) >= TABLE.um("licon.9 + psdm.5a") - 1e-9
    npc = out.on("npc")[0]
    assert min(draw.gap(npc, cut) for cut in tap_cuts) >= TABLE.um("licon.4") - 1e-9


def test_npc_holds_licon_4_to_a_tap_contact():
    # licon.14 and the tap's enclosure of its contact already keep more than
    # this, so the arc is looked for rather than seen binding.
    pad = [Rect("poly", 0.865, 0.50, 1.135, 0.77, "A"), Rect("licon1", 0.915, 0.55, 1.085, 0.72, "A")]
    placement = place(row(1.38, Rect("tap", 0.20, 0.42, 0.37, 0.85, "VSS"), Rect("licon1", 0.20, 0.55, 0.37, 0.72, "VSS"),
                          *pad), T12, TABLE)
    arcs = [arc for arc in placement.graph.arcs.values() if arc.rule == "licon.4"]
    assert [arc.weight for arc in arcs] == [steps(TABLE.um("licon.4") + TABLE.um("npc.enclosure"))]


def test_gate_line_keeps_clear_of_a_diffusion_it_passes():
    out = from_recipe({
        "sites": 5,
        "device": [
            {"name": "MN", "model": "nfet_01v8_lvt", "gate": 5, "w": 0.42, "left": "VSS", "right": "LO"},
            {"name": "MP", "model": "pfet_01v8", "gate": 8, "w": 0.42, "left": "HI", "right": "VDD"},
        ],
        "poly_contact": [{"net": "HI", "x": 0.69, "y": 2.14, "gates": ["MN"]}],
        "wire": [{"layer": "li1", "net": "VSS", "rect": [0.39, 0.0, 0.56, 0.5]},
                 {"layer": "li1", "net": "VDD", "rect": [1.97, 2.2, 2.14, 2.72]},
                 {"layer": "li1", "net": "HI", "rect": [0.525, 2.055, 0.855, 2.225]}],
    })
    pdiff = next(diff for diff in out.on("diff") if diff.y0 > 2)
    line = next(poly for poly in out.on("poly") if poly.y0 < 1 and poly.y1 > 3)
    assert draw.gap(line, pdiff) >= TABLE.um("poly.4") - 1e-9


def test_diagonal_poly_contacts_keep_npc_2():
    out = from_recipe({"sites": 4, "poly_contact": [{"net": "A", "x": 0.50, "y": 1.70, "gates": []},
                                                    {"net": "B", "x": 1.17, "y": 2.22, "gates": []}]})
    first, second = out.on("npc")
    assert draw.gap(first, second) >= TABLE.um("npc.2") - 1e-9


def test_narrow_tap_keeps_its_area():
    out = from_recipe({"sites": 2, "wire": [{"layer": "tap", "net": "VSS", "rect": [0.10, 0.50, 0.55, 0.67]},
                                            {"layer": "licon1", "net": "VSS", "rect": [0.24, 0.50, 0.41, 0.67]},
                                            {"layer": "li1", "net": "VSS", "rect": [0.24, 0.0, 0.41, 0.75]}]})
    tap = out.on("tap")[0]
    assert tap.width * tap.height >= TABLE.um("psd.10b") - 1e-9


@pytest.mark.xfail(strict=True, reason="listed miss: shapes of one polygon keep the order of all their edges, "
                   "so two gates on a diffusion drawn in three pieces stay 0.54 um apart")
def test_gates_on_a_diffusion_in_pieces_come_to_poly_2():
    out = from_recipe({
        "sites": 4,
        "device": [
            {"name": "MN1", "model": "nfet_01v8_lvt", "gate": 3, "w": 0.42, "left": "VSS", "right": ""},
            {"name": "MN2", "model": "nfet_01v8_lvt", "gate": 6, "w": 0.42, "left": "", "right": "VSS"},
        ],
        "wire": [{"layer": "diff", "net": "X", "rect": [0.90, 0.37, 1.15, 0.79]},
                 {"layer": "li1", "net": "VSS", "rect": [0.39, 0.0, 0.56, 0.5]},
                 {"layer": "li1", "net": "VSS", "rect": [1.51, 0.0, 1.68, 0.5]}],
    })
    first, second = sorted(out.on("poly"), key=lambda rect: rect.x0)
    assert second.x0 - first.x1 == pytest.approx(TABLE.um("poly.2"))


def test_diagonal_pins_fit_the_naive_width():
    wires, pins = [], []
    for index, (x, y) in enumerate(((0.145, 0.55), (0.455, 1.0), (0.765, 1.45), (1.075, 1.9))):
        wires.append({"layer": "li1", "net": f"P{index}", "rect": [x, y, x + 0.17, y + 0.34]})
        pins.append({"net": f"P{index}", "x": round(x + 0.085, 3), "y": y + 0.17})
    out = from_recipe({"sites": 3, "wire": wires, "pin": pins}, pins=["P0", "P1", "P2", "P3"])
    assert out.width <= 1.38 + 1e-9


# PINS

@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_pins_side_by_side_take_tracks_in_source_order(names):
    first, second = names
    layout = row(2.30, Rect("li1", 0.60, 0.50, 0.80, 1.00, first), Rect("li1", 1.10, 0.70, 1.30, 1.20, second),
                 labels=[Label(first, "li1", 0.70, 0.75), Label(second, "li1", 1.20, 0.95)])
    out = compact(layout, T12, TABLE, pins=("A", "B")).layout
    at = {label.text: label.x for label in out.labels if label.text in ("A", "B")}
    assert (at[first], at[second]) == pytest.approx((0.23, 0.69))


@pytest.mark.parametrize("gap, tracks", [(0.165, (0.23, 0.69)), (0.17, (0.23, 0.23))])
def test_pins_apart_in_y_share_a_track(gap, tracks):
    layout = row(2.30, Rect("li1", 0.60, 0.50, 0.80, 1.00, "A"), Rect("li1", 1.10, 1.00 + gap, 1.30, 1.50 + gap, "B"),
                 labels=[Label("A", "li1", 0.70, 0.75), Label("B", "li1", 1.20, 1.25 + gap)])
    out = compact(layout, T12, TABLE, pins=("A", "B")).layout
    at = {label.text: label.x for label in out.labels if label.text in ("A", "B")}
    assert (at["A"], at["B"]) == pytest.approx(tracks)


def test_pin_keeps_room_for_an_mcon_on_its_track():
    layout = row(2.30, Rect("li1", 0.60, 0.50, 0.80, 1.00, "A"), labels=[Label("A", "li1", 0.70, 0.75)])
    out = compact(layout, T12, TABLE, pins=("A",)).layout
    pin = shapes(out)["li1", "A"]
    half = TABLE.um("ct.1") / 2
    assert pin.x0 <= 0.23 - half + 1e-9 and pin.x1 >= 0.23 + half - 1e-9


def test_label_off_its_shape_fails():
    layout = row(2.30, Rect("li1", 0.60, 0.50, 0.80, 1.00, "A"), labels=[Label("A", "li1", 1.5, 0.75)])
    with pytest.raises(CompactionError, match="lies on no li1 shape"):
        compact(layout, T12, TABLE, pins=("A",))


def test_contact_on_nothing_fails():
    layout = row(2.30, Rect("licon1", 0.60, 1.60, 0.77, 1.77, "A"), Rect("li1", 0.60, 1.52, 0.77, 1.85, "A"))
    with pytest.raises(CompactionError, match="no diffusion, tap or poly"):
        compact(layout, T12, TABLE)


# BUILT CELLS

def compacted(name):
    drawn = draw.render(name, HD272, TABLE)
    views = build.views(name)
    stretched = retarget(drawn, HD272, T12, TABLE, views.island)
    pins = [port for port in views.ports if port not in lef.SUPPLIES]
    return stretched, compact(stretched, T12, TABLE, pins=pins, island=views.island)


@pytest.mark.parametrize("name", ["INV_X1", "FILL_X1", "TAP_X1"])
def test_cell_at_least_width_keeps_it(name):
    stretched, result = compacted(name)
    assert result.layout.width == pytest.approx(stretched.width)


@pytest.mark.parametrize("name", build.CELLS)
def test_built_cell_is_on_grid_sites_and_tracks(name):
    stretched, result = compacted(name)
    layout = result.layout
    assert steps(layout.width) % steps(T12.site_width) == 0
    for rect in layout.rects:
        for value in (rect.x0, rect.x1):
            assert value == pytest.approx(steps(value) * GRID, abs=1e-9)
    ports = build.views(name).ports
    pins = [label for label in layout.labels if label.layer == "li1" and label.text in ports]
    for label in pins:
        assert (steps(label.x) - steps(0.23)) % steps(0.46) == 0
    source = sorted((label for label in stretched.labels if label.layer == "li1" and label.text in ports), key=lambda label: label.x)
    placed = {label.text: label.x for label in pins}
    assert [placed[label.text] for label in source] == sorted(placed[label.text] for label in source)


def test_tie_least_width_is_the_hand_sum_of_its_chain():
    # MN's VSS contact and gate, the HI contact that overhangs MN's gate by
    # 0.01 a side, its spacing to MP's pdiff, and MP with its two contacts.
    um = TABLE.um
    contact = um("licon.1") + um("licon.5a")
    nfet_side = um("difftap.3") / 2 + contact + um("licon.11", where="nfet")
    hi_contact = um("licon.1") - 0.01
    pfet = contact + 2 * um("licon.11", where="pfet") + 0.15 + um("licon.1") + um("licon.5a") + um("difftap.3") / 2
    hand = nfet_side + hi_contact + um("licon.9 + psdm.5a") + pfet
    _, result = compacted("TIE_X1")
    assert hand == pytest.approx(1.61)
    assert result.least_width == pytest.approx(hand)
    assert result.layout.width / result.naive_width == pytest.approx(0.8)


def test_compaction_table_lists_a_wider_cell_as_a_miss():
    def cell(name, width):
        return SimpleNamespace(name=name, width=width, height=4.08)
    result = SimpleNamespace(layout=cell("WIDE_X1", 1.84), least_width=1.6, critical=[])
    text = build.compaction_table([(cell("WIDE_X1", 1.38), cell("WIDE_X1", 1.38), result)])
    assert "Misses (compacted wider than the naive stretch): WIDE_X1." in text


def stretch_row(name, naive, compacted):
    cell = lambda width: SimpleNamespace(name=name, width=width, height=4.08)
    return cell(naive), cell(naive), SimpleNamespace(layout=cell(compacted))


@pytest.mark.parametrize("flipped", [False, True])
def test_wider_than_stretch_flags_one_site_over_in_either_order(flipped):
    rows = [stretch_row("EVEN_X1", 1.38, 1.38), stretch_row("OVER_X1", 1.38, 1.84)]
    rows = rows[::-1] if flipped else rows
    assert build.wider_than_stretch(rows) == ["OVER_X1"]


def test_committed_cells_are_no_wider_than_their_naive_stretch(tmp_path):
    rows = [build.build_cell(name, tmp_path, HD272, T12, TABLE) for name in build.CELLS]
    assert build.wider_than_stretch(rows) == []


def test_candidate_table_names_the_kept_miss_and_its_rules():
    arcs = [SimpleNamespace(weight=34, rule="li.3"), SimpleNamespace(weight=0, rule="edges aligned in the source"),
            SimpleNamespace(weight=34, rule="li.3"), SimpleNamespace(weight=11, rule="licon.11")]
    def row(name, sites):
        layout = SimpleNamespace(name=name, width=sites * 0.46, height=4.08)
        return layout, layout, SimpleNamespace(layout=layout, least_width=sites * 0.46 - 0.01, critical=arcs)
    rows = [row(name, sites) for (name, _), sites in zip(build.CANDIDATES, (18, 19, 20, 22))]
    text = "\n".join(build.candidate_table(rows, 0.46))
    assert f"{build.KEPT} takes 18, a miss" in text and "li.3 (2), licon.11 (1)" in text
    rows[0] = row(build.KEPT, build.TARGET_SITES)
    assert "a miss" not in "\n".join(build.candidate_table(rows, 0.46))


@pytest.mark.parametrize("flipped", [False, True])
def test_candidate_narrower_than_the_kept_one_stops(flipped):
    def row(name, sites):
        layout = SimpleNamespace(name=name, width=sites * 0.46, height=4.08)
        return layout, layout, SimpleNamespace(layout=layout, least_width=sites * 0.46, critical=[])
    names = [name for name, _ in build.CANDIDATES]
    widths = [19, 18] + [22] * (len(names) - 2)
    rows = [row(name, sites) for name, sites in zip(names, widths)]
    rows = rows[::-1] if flipped else rows
    with pytest.raises(CompactionError, match=f"{names[1]} compacts narrower than the kept {build.KEPT}"):
        build.candidate_table(rows, 0.46)
    rows = [row(name, 19) for name in names]
    assert f"{build.KEPT} is kept." in "\n".join(build.candidate_table(rows, 0.46))


def test_area_of_the_retention_cell_against_a_hand_count():
    """RETDFF2P_X1's width from its gate columns at DFF_X1's pitch, plus its island's clearances (design review R12).

    A column is a gate position in x, whatever its band. The island adds its
    inset from the side edge, the nwell round its actives on both sides and
    difftap.9 to the next active, which DFF_X1's pitch does not hold.
    """
    def columns(layout):
        centres = sorted((gate.x0 + gate.x1) / 2 for gate in draw.gates_of(layout.rects))
        found = [centres[0]]
        for x in centres[1:]:
            if x - found[-1] > TABLE.um("poly.1a"):
                found.append(x)
        return len(found)

    _, plain = compacted("DFF_X1")
    _, retention = compacted("RETDFF2P_X1")
    pitch = plain.layout.width / columns(plain.layout)
    island = T12.island["inset"] + 2 * TABLE.um("difftap.8") + TABLE.um("difftap.9")
    hand = columns(retention.layout) * pitch + island
    assert 0.85 < retention.layout.width / hand < 1.15, (retention.layout.width, hand)
    overhead = retention.layout.width / plain.layout.width - 1
    assert 0.8 < overhead / (hand / plain.layout.width - 1) < 1.25


def test_every_listed_miss_has_a_pending_row():
    text = (ROOT / "doc" / "compaction.md").read_text()
    pending = (ROOT / "signoff" / "pending").read_text()
    for line in text.splitlines():
        if line.startswith("Misses"):
            for name in line.split(":", 1)[1].strip(" .").split(", "):
                assert f"compaction:wider:{name}" in pending
        if target := re.search(r"aimed at \d+ sites or fewer and (\w+) takes \d+, a miss", line):
            assert f"target:sites:{target[1]}" in pending


# SPACING IN THE BUILT CELLS

SPACING_RULES = {"diff": "difftap.3", "poly": "poly.2", "li1": "li.3", "met1": "m1.2"}


@pytest.mark.parametrize("name", build.CELLS)
def test_built_cell_keeps_same_layer_spacing(name):
    """Shapes of one layer in different polygons of the built cell stay the rule apart.

    This stands in for signoff's drc in the dropped-constraint fault, whose
    caught item signoff cannot see while cells of the library are not drawn.
    """
    layout = read_gds(ROOT / "build" / "gds" / f"{name}.gds", name)
    short = []
    for layer, rule in SPACING_RULES.items():
        rects = layout.on(layer)
        owner = components(len(rects), lambda first, second: rects[first].touches(rects[second]))
        for first, a in enumerate(rects):
            for second in range(first + 1, len(rects)):
                b = rects[second]
                if owner[first] != owner[second] and draw.gap(a, b) < TABLE.um(rule) - 1e-6:
                    short.append(f"{rule}: {a.where()} and {b.where()} are {draw.gap(a, b):.3f} apart")
    assert not short, "; ".join(short)


def test_npc_pieces_that_overlap_in_the_source_leave_no_neck():
    # One input contacted in n_gate_row and in gate_row: the two npc pieces
    # overlap by 0.275 um in y in hd272, which the map would cut to 0.085 um.
    recipe = {"sites": 5,
              "device": [{"name": "MN", "model": "nfet_01v8_lvt", "gate": 6, "w": 0.42, "left": "VSS", "right": "Y"},
                         {"name": "MP", "model": "pfet_01v8", "gate": 6, "w": 0.42, "left": "VDD", "right": "Y"}],
              "poly_contact": [{"net": "A", "x": 0.46, "y": "n_gate_row", "extend": "y", "gates": ["MN"]},
                               {"net": "A", "x": 0.80, "y": "gate_row", "extend": "y", "gates": ["MP"]}],
              "wire": [{"layer": "poly", "net": "A", "rect": [0.5, 1.0, 0.7, 1.2]},
                       {"layer": "li1", "net": "A", "rect": [0.375, 0.995, 0.885, 1.23]},
                       {"layer": "li1", "net": "Y", "rect": [1.51, 0.495, 1.68, 2.225]},
                       {"layer": "li1", "net": "VSS", "rect": [1.08, 0.0, 1.25, 0.5]},
                       {"layer": "li1", "net": "VDD", "rect": [1.08, 2.2, 1.25, 2.72]}],
              "pin": [{"net": "A", "x": 0.46, "y": 1.065}, {"net": "Y", "x": 1.595, "y": 1.4}]}
    assert len(draw.render("NECK", HD272, TABLE, recipe).on("npc")) == 1
    out = from_recipe(recipe, pins=["A", "Y"])
    pieces = out.on("npc")
    assert all(min(piece.width, piece.height) >= TABLE.um("npc.1") - 1e-9 for piece in pieces)
    assert all(gap >= TABLE.um("npc.2") - 1e-9 for gap in npc_gaps(out))
