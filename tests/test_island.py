import gdstk
import pytest

from ebb import build, draw, rules, template
from ebb.geometry import GRID, Layout, LayoutError, Rect
from ebb.retarget import RetargetError, island_map, lef, retarget
from ebb.retarget.compact import compact, place

TABLE = rules.load()
HD272, T12 = template.load("hd272"), template.load("t12")
SPACING = TABLE.um("nwell.2a")


def island_recipe(left=2.10, sites=12, w=0.42):
    """An island cell with one hvt pfet and its VDDB tap, the tap's left edge at left."""
    gate = round((left + 0.17 + TABLE.um("difftap.3") + 0.125 + 0.215) / 0.23 + 0.4999)
    return {"sites": sites, "island": True,
            "device": [{"name": "MP", "model": "pfet_01v8_hvt", "band": "island", "gate": gate, "w": w,
                        "left": "VDDB", "right": "Y"}],
            "tap": [{"net": "VDDB", "band": "island", "x": [left, round(left + 0.17, 3)], "y": [0.63, 1.05]}],
            "poly_contact": [{"net": "A", "x": round(gate * 0.23, 3), "y": "p_gate_row", "extend": "y", "gates": ["MP"]}]}


def wells(layout):
    low, high = HD272.island["y"]
    island = [rect for rect in layout.on("nwell") if (rect.y0, rect.y1) == (low, high)]
    others = [rect for rect in layout.on("nwell") if rect not in island]
    return island, others


# DESIGN REVIEW I1: THE HD272 ISLAND BESIDE A NEIGHBOUR'S NWELL

def upper_row_of(layout):
    return [Rect(rect.layer, rect.x0, round(rect.y0 - HD272.height, 6), rect.x1, round(rect.y1 - HD272.height, 6), rect.net)
            for rect in layout.rects if rect.y0 >= HD272.height - 0.3]


@pytest.mark.parametrize("side", ["left", "right"])
def test_island_at_the_least_inset_clears_a_neighbours_overhang(side):
    inset = HD272.island["inset"]
    enclosure = TABLE.um("difftap.10")
    well_x0 = inset
    layout = draw.render("CASE", HD272, TABLE, island_recipe(left=round(well_x0 + enclosure, 3)))
    if side == "right":
        width = layout.width
        layout = Layout("CASE", width, layout.height,
                        [Rect(r.layer, round(width - r.x1, 3), r.y0, round(width - r.x0, 3), r.y1, r.net) for r in layout.rects], [])
    rects = upper_row_of(layout)
    [island] = [rect for rect in rects if rect.layer == "nwell" and (rect.y0, rect.y1) == tuple(HD272.island["y"])]
    low, high = HD272.nwell["row"]
    overhang = HD272.nwell["overhang"]
    edge = 0.0 if side == "left" else layout.width
    neighbour = Rect("nwell", edge - 2.0, low, edge + overhang, high) if side == "left" \
        else Rect("nwell", edge - overhang, low, edge + 2.0, high)
    others = [rect for rect in rects if rect.layer == "nwell" and rect is not island] + [neighbour]
    assert min(island.x0, layout.width - island.x1) == pytest.approx(inset)
    assert min(draw.gap(island, other) for other in others) >= SPACING - 1e-9


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("short, stops", [(0.0, False), (0.005, True)])
def test_island_inside_the_least_inset_stops(side, short, stops):
    inset, enclosure, width = HD272.island["inset"], TABLE.um("difftap.10"), 5.52
    size = TABLE.um("nwell.1") - 2 * enclosure
    x0 = inset + enclosure - short if side == "left" else width - inset - enclosure + short - size
    tap = Rect("tap", round(x0, 3), 0.63, round(x0 + size, 3), 1.05, "VDDB")
    if stops:
        with pytest.raises(LayoutError, match="inside a side edge"):
            draw.island_well([tap], HD272, TABLE, width)
    else:
        well = draw.island_well([tap], HD272, TABLE, width)
        assert min(well.x0, width - well.x1) == pytest.approx(inset)


def test_row_nwell_beside_the_island_is_cut_and_an_empty_piece_dropped():
    layout = draw.render("CASE", HD272, TABLE, island_recipe())
    island, others = wells(Layout("UPPER", layout.width, HD272.height, upper_row_of(layout), []))
    row = [rect for rect in others if rect.y0 == HD272.nwell["row"][0]]
    assert island and not row, "a row nwell piece with no pfet carries no tap and must be dropped"


# DESIGN REVIEW I2: THE LOWER ROW AGAINST KIT CELLS BESIDE AND BELOW

def test_lower_row_meets_kit_cells_as_a_flipped_kit_row(kit_edges):
    layout = draw.render("CASE", HD272, TABLE, island_recipe())
    height = HD272.height
    kit = kit_edges("sky130_fd_sc_hd__inv_1")
    lower = {layer: sorted((rect.y0, rect.y1) for rect in layout.on(layer) if rect.y1 <= height + 0.2)
             for layer in ("nwell", "hvtp", "nsdm", "psdm")}
    flipped = {name: sorted((round(height - y1, 3), round(height - y0, 3)) for y0, y1 in kit[number])
               for name, number in (("nwell", (64, 20)), ("nsdm", (93, 44)), ("psdm", (94, 20)))}
    assert lower["nwell"] == flipped["nwell"] and lower["psdm"] == flipped["psdm"]
    low, high = HD272.hvtp["strip"]
    assert lower["hvtp"] == [(round(height - high, 3), round(height - low, 3))]
    for layer in ("nwell", "hvtp"):
        for rect in layout.on(layer):
            if rect.y1 <= height + 0.2:
                assert rect.x0 <= 0 and rect.x1 >= layout.width, f"the lower row's {layer} must span the cell to meet its neighbours' corners"
    assert lower["nsdm"][-1][0] == flipped["nsdm"][0][0]


# DESIGN REVIEW I3: AN ISLAND CELL'S NPC BESIDE AN ORDINARY NEIGHBOUR IN T12

def neighbour_npc(edge, side):
    """The npc pieces that an ordinary t12 neighbour pushes to the shared edge, one for each contact row."""
    grow = TABLE.um("npc.enclosure") + TABLE.um("licon.1") / 2
    rows_t12 = [1.425, 1.71, 2.97]
    x0, x1 = (edge - 0.5, edge) if side == "left" else (edge, edge + 0.5)
    return [Rect("npc", x0, round(y - grow, 3), x1, round(y + grow, 3)) for y in rows_t12]


def test_island_cell_npc_keeps_npc_2_from_an_ordinary_neighbours():
    layout = draw.render("CASE", HD272, TABLE, island_recipe(left=2.10))
    moved = retarget(layout, HD272, T12, TABLE, island=True)
    out = compact(moved, T12, TABLE, island=True).layout
    space = TABLE.um("npc.2")
    pieces = out.on("npc")
    assert pieces
    for piece in pieces:
        assert piece.x0 >= space - 1e-9 and out.width - piece.x1 >= space - 1e-9
        for other in neighbour_npc(0.0, "left") + neighbour_npc(out.width, "right"):
            assert draw.gap(piece, other) >= space - 1e-9


def test_built_island_cell_keeps_its_npc_off_both_edges():
    drawn = draw.render("RETDFF2P_X1", HD272, TABLE)
    out = compact(retarget(drawn, HD272, T12, TABLE, island=True), T12, TABLE, island=True).layout
    space = TABLE.um("npc.2")
    for piece in out.on("npc"):
        assert piece.x0 >= space - 1e-9 and out.width - piece.x1 >= space - 1e-9, piece.where()


# DESIGN REVIEW I4: THE HD272 ISLAND PSDM AND THE ROW PSDM

@pytest.mark.parametrize("w", [0.42, 0.48])
def test_island_psdm_joins_the_row_psdm_and_nsdm_keeps_out(w):
    layout = draw.render("CASE", HD272, TABLE, island_recipe(w=w))
    rects = upper_row_of(layout)
    [pdiff] = [rect for rect in rects if rect.layer == "diff"]
    psdm = [rect for rect in rects if rect.layer == "psdm" and rect.overlaps(pdiff)]
    row_low = HD272.implant["psdm"][0]
    assert psdm and max(rect.y1 for rect in psdm) >= row_low - 1e-9
    column = Rect("nsdm", pdiff.x0, pdiff.y0, pdiff.x1, row_low)
    assert not [rect for rect in rects if rect.layer == "nsdm" and rect.overlaps(column)]
    enclosure = TABLE.um("nsd.5a")
    assert min(rect.y0 for rect in psdm) <= pdiff.y0 - enclosure + 1e-9


def test_t12_island_psdm_stays_apart_from_the_row_psdm():
    layout = draw.render("CASE", HD272, TABLE, island_recipe(w=0.48))
    out = retarget(layout, HD272, T12, TABLE, island=True)
    [pdiff] = out.on("diff")
    [piece] = [rect for rect in out.on("psdm") if rect.overlaps(pdiff)]
    assert T12.implant["psdm"][0] - piece.y1 >= TABLE.um("psdm.1") - 1e-9


# THE CELL-CLASS Y MAP

def two_rows(*upper):
    """An hd272 island cell of two rows with the given shapes in its upper row, and its island well."""
    height = HD272.height
    low, high = HD272.island["y"]
    shapes = [Rect("li1", 0, height - 0.085, 4.6, height + 0.085, "VSS"), Rect("met1", 0, height - 0.24, 4.6, height + 0.24, "VSS"),
              Rect("nwell", 1.92, height + low, 2.76, height + high),
              Rect("diff", 2.10, height + 0.63, 2.58, height + 1.05, "P"), Rect("prBoundary", 0, 0, 4.6, 2 * height)]
    shapes += [Rect(rect.layer, rect.x0, rect.y0 + height, rect.x1, rect.y1 + height, rect.net) for rect in upper]
    return Layout("CASE", 4.6, 2 * height, shapes, [])


@pytest.mark.parametrize("reverse", [False, True])
def test_island_map_moves_the_lower_band_rigidly_and_stretches_what_crosses_it(reverse):
    rigid, crossing = Rect("li1", 0.3, 0.5, 0.6, 1.0, "rigid"), Rect("li1", 0.9, 1.0, 1.2, 2.0, "crossing")
    order = [crossing, rigid] if reverse else [rigid, crossing]
    out = {rect.net: rect for rect in retarget(two_rows(*order), HD272, T12, TABLE, island=True).rects if rect.net}
    shift = T12.island["y"][0] - HD272.island["y"][0]
    assert (out["rigid"].y0, out["rigid"].y1) == pytest.approx((0.5 + shift, 1.0 + shift))
    assert out["crossing"].y0 == pytest.approx(1.0 + shift)
    assert out["crossing"].y1 == pytest.approx(2.0 + T12.height - HD272.height)
    assert out["P"].y0 == pytest.approx(0.63 + shift)


def test_island_map_keeps_the_rails_and_is_monotone():
    ymap = island_map(HD272.island_cell(), T12.island_cell())
    values = [ymap(y / 100) for y in range(-30, 300)]
    assert values == sorted(values)
    assert ymap(0.0) == pytest.approx(0.0) and ymap(HD272.height) == pytest.approx(T12.height)


def test_island_bands_of_the_two_rows_differ_by_the_island_shift():
    shift = T12.island["y"][0] - HD272.island["y"][0]
    hd, t = HD272.island_cell(), T12.island_cell()
    for name in ("island", "nmos"):
        assert [b - a for a, b in zip(hd.band(name), t.band(name))] == pytest.approx([shift, shift])
    enclosure = TABLE.um("difftap.8")
    for row in (HD272, T12):
        low, high = row.island["y"]
        assert row.island_cell().band("island") == pytest.approx((low + enclosure, high - enclosure))


def test_lower_row_shape_reaching_into_the_upper_row_stops():
    layout = two_rows()
    layout.rects.append(Rect("li1", 0.3, 1.0, 0.5, HD272.height + 0.3, "X"))
    with pytest.raises(RetargetError, match="lower row"):
        retarget(layout, HD272, T12, TABLE, island=True)


def test_island_cell_of_one_hd272_row_stops():
    layout = two_rows()
    layout.height = HD272.height
    with pytest.raises(RetargetError, match="two rows"):
        retarget(layout, HD272, T12, TABLE, island=True)


def test_island_cell_without_an_island_stops():
    layout = two_rows()
    layout.rects = [rect for rect in layout.rects if rect.layer != "nwell"]
    with pytest.raises(RetargetError, match="no device in its nwell island"):
        retarget(layout, HD272, T12, TABLE, island=True)


# ISLAND COMPACTION

def t12_island(*rects, width=4.6):
    drawing = draw.Drawing()
    draw.rails(drawing, TABLE, T12, width, round(width / T12.site_width), vddb=True)
    low, high = T12.island["y"]
    return Layout("CASE", width, T12.height, drawing.rects + list(rects), drawing.labels)


def test_nfet_beside_the_island_keeps_difftap_9_from_its_well():
    low, high = T12.island["y"]
    layout = t12_island(Rect("nwell", 2.3, low, 3.4, high), Rect("diff", 2.48, 0.815, 3.22, 1.295, "P"),
                        Rect("diff", 0.4, 0.585, 1.8, 1.005, "N"))
    placement = place(layout, T12.island_cell(), TABLE, island=True)
    ndiff = next(i for i, rect in enumerate(placement.rects) if rect.net == "N")
    pdiff = next(i for i, rect in enumerate(placement.rects) if rect.net == "P")
    arc = placement.graph.arcs[("x1", ndiff), ("x0", pdiff)]
    assert arc.weight * GRID == pytest.approx(TABLE.um("difftap.9") + TABLE.um("difftap.8")) and "difftap.9" in arc.rule
    out = compact(layout, T12, TABLE, island=True).layout
    [nfet] = [rect for rect in out.on("diff") if rect.net == "N"]
    [well] = [rect for rect in out.on("nwell") if rect.y0 == low]
    assert well.x0 - nfet.x1 >= TABLE.um("difftap.9") - 1e-9


def test_narrow_island_grows_to_nwell_1():
    low, high = T12.island["y"]
    layout = t12_island(Rect("nwell", 1.0, low, 2.0, high), Rect("tap", 1.18, 0.845, 1.35, 1.265, "VDDB"))
    out = compact(layout, T12, TABLE, island=True).layout
    [well] = [rect for rect in out.on("nwell") if rect.y0 == low]
    assert well.width == pytest.approx(TABLE.um("nwell.1"))


def test_vddb_line_is_redrawn_over_the_compacted_width():
    low, high = T12.island["y"]
    layout = t12_island(Rect("nwell", 1.0, low, 2.0, high), Rect("tap", 1.18, 0.845, 1.35, 1.265, "VDDB"), width=4.6)
    out = compact(layout, T12, TABLE, island=True).layout
    lines = [rect for rect in out.on("met2") if draw.is_vddb_line(rect, T12, out.width)]
    assert len(lines) == 1 and [label.layer for label in out.labels if label.text == "VDDB"] == ["met2"]


# IMPLANTS AS REGIONS

def covered(rect, implants, layer):
    from ebb.geometry import polygons
    pieces = polygons([piece for piece in implants if piece.layer == layer])
    return sum(polygon.area() for polygon in gdstk.boolean(polygons([rect]), pieces, "and"))


def test_implants_judge_the_union_not_its_pieces():
    # A tap turned over 0.03 lower than an island pfet's psdm leaves a 0.03 um
    # piece of nsdm between two cuts, which is part of a wide stripe.
    nfet = Rect("diff", 0.5, 0.37, 1.5, 0.79, "N")
    tap, pfet = Rect("tap", 3.73, 0.60, 3.90, 1.08, "VDDB"), Rect("diff", 2.0, 0.63, 3.46, 1.05, "P")
    out = draw.implants([nfet, tap, pfet], HD272.island_cell(), TABLE, 6.44, [tap, pfet])
    assert covered(nfet, out, "nsdm") == pytest.approx(nfet.width * nfet.height)
    assert covered(pfet, out, "psdm") == pytest.approx(pfet.width * pfet.height)
    assert covered(nfet, out, "psdm") == 0 and covered(pfet, out, "nsdm") == 0


def test_implant_sliver_over_diffusion_stops():
    # Two taps turned over 0.11 um apart leave an nsdm neck over the diffusion between them.
    drawing = [Rect("diff", 1.1, 0.37, 1.2, 0.79, "N"), Rect("tap", 0.80, 0.37, 0.97, 0.79, "VSS"),
               Rect("tap", 1.33, 0.37, 1.50, 0.79, "VSS")]
    with pytest.raises(LayoutError, match="sliver nsdm"):
        draw.implants(drawing, HD272, TABLE, 4.6)


def test_implant_sliver_over_no_diffusion_is_dropped():
    # A tap turned over to 0.915 leaves 0.1 um of the nsdm stripe above it, over nothing.
    out = draw.implants([Rect("tap", 1.0, 0.37, 1.17, 0.79, "VSS")], HD272, TABLE, 4.6)
    assert covered(Rect("nsdm", 1.0, 0.92, 1.17, 1.01), out, "nsdm") == 0


def test_turned_over_implants_closer_than_their_spacing_stop():
    # Two p-taps 0.36 um apart leave their psdm 0.11 um apart.
    drawing = [Rect("tap", 0.80, 0.37, 0.97, 0.79, "VSS"), Rect("tap", 1.33, 0.37, 1.50, 0.79, "VSS")]
    with pytest.raises(LayoutError, match="closer than psdm.1"):
        draw.implants(drawing, HD272, TABLE, 4.6)


def test_p_tap_beside_the_island_keeps_psdm_1_after_compaction():
    recipe = island_recipe(left=2.10, sites=14)
    recipe["tap"].append({"net": "VSS", "x": [3.96, 4.13], "y": [0.37, 0.79]})
    moved = retarget(draw.render("CASE", HD272, TABLE, recipe), HD272, T12, TABLE, island=True)
    out = compact(moved, T12, TABLE, island=True).layout
    [pdiff] = out.on("diff")
    [island] = [rect for rect in out.on("psdm") if rect.overlaps(pdiff)]
    [tap] = [rect for rect in out.on("tap") if rect.net == "VSS"]
    [beside] = [rect for rect in out.on("psdm") if rect.overlaps(tap)]
    assert draw.gap(island, beside) >= TABLE.um("psdm.1") - 1e-9


def test_region_of_rectangles_comes_back_as_the_same_area():
    from ebb.geometry import polygons, region_rects
    pieces = [Rect("nsdm", 0, 0, 4, 1), Rect("nsdm", 1, 1, 2, 1.5), Rect("nsdm", 3, -0.5, 5, 0.2)]
    region = gdstk.boolean(polygons(pieces), [], "or")
    out = region_rects(region, "nsdm")
    assert sum(rect.width * rect.height for rect in out) == pytest.approx(sum(polygon.area() for polygon in region))


# RECIPES WITH PARTS AND JOINED DIFFUSIONS

@pytest.mark.parametrize("name, columns", [("DFF_X1", 0), ("RETDFF2P_X1", 5)])
def test_both_flip_flops_take_the_register_part(name, columns):
    register = draw.read_toml(draw.RECIPES / "parts" / "register.toml")
    moved = draw.shifted(register, columns, HD272.column(1)) if columns else register
    recipe = draw.load_recipe(name)
    for key in ("device", "poly_contact", "wire", "mcon"):
        for entry in moved[key]:
            assert entry in recipe[key], f"{name} lacks {entry}"


def test_part_with_a_cell_key_or_a_missing_part_fails(tmp_path, monkeypatch):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "bad.toml").write_text('sites = 3\n')
    (tmp_path / "USES_BAD.toml").write_text('parts = ["bad"]\nsites = 3\n')
    (tmp_path / "USES_NONE.toml").write_text('parts = ["none"]\nsites = 3\n')
    (tmp_path / "GARBLED.toml").write_text('sites = [\n')
    monkeypatch.setattr(draw, "RECIPES", tmp_path)
    with pytest.raises(draw.RecipeError, match="not sites"):
        draw.load_recipe("USES_BAD")
    with pytest.raises(draw.RecipeError, match="no recipe"):
        draw.load_recipe("USES_NONE")
    with pytest.raises(draw.RecipeError, match="GARBLED"):
        draw.load_recipe("GARBLED")


def test_chains_that_share_an_end_contact_are_one_diffusion():
    drawing = draw.Drawing()
    left = {"name": ["A"], "model": "nfet_01v8_lvt", "gates": [3], "w": 0.42, "nets": ["VSS", "X"], "ends": [0.0, 0.245]}
    right = {"name": ["B"], "model": "nfet_01v8_lvt", "gates": [7], "w": 0.42, "nets": ["X", "VSS"], "ends": [0.245, 0.0]}
    apart = {"name": ["C"], "model": "nfet_01v8_lvt", "gates": [13], "w": 0.42, "nets": ["VSS", "Y"]}
    for device in (left, right, apart):
        draw.draw_device(drawing, TABLE, HD272, device)
    draw.merge_diffusions(drawing)
    diffs = sorted((rect.x0, rect.x1) for rect in drawing.rects if rect.layer == "diff")
    assert len(diffs) == 2 and diffs[0][1] > 1.61
    assert len([rect for rect in drawing.rects if rect.layer == "licon1" and rect.net == "X"]) == 1


def test_chain_drawn_last_joins_the_two_it_bridges():
    drawing = draw.Drawing()
    for x0, x1 in ((0.3, 1.0), (2.0, 3.0), (0.9, 2.1)):
        drawing.add("diff", x0, 0.37, x1, 0.79)
    draw.merge_diffusions(drawing)
    assert [(rect.x0, rect.x1) for rect in drawing.rects if rect.layer == "diff"] == [(0.3, 3.0)]


def test_island_device_that_is_no_pfet_stops():
    with pytest.raises(draw.RecipeError, match="only pfets"):
        draw.draw_device(draw.Drawing(), TABLE, HD272.island_cell(),
                         {"name": "MN", "model": "nfet_01v8", "band": "island", "gate": 3, "w": 0.42, "left": "VSS", "right": "Y"})


# VIEWS OF AN ISLAND CELL

def test_probes_are_obstructions_and_a_probe_on_a_port_fails():
    layout = draw.render("RETDFF2P_X1", HD272, TABLE)
    ports, directions, kind, probes, _ = build.views("RETDFF2P_X1")
    text = lef.macro(layout, "unithd", ports, directions, kind, probes)
    assert "PIN BAL" not in text and "OBS" in text
    assert "PIN VDDB" in text and "LAYER met2" in text.split("PIN VDDB")[1].split("END VDDB")[0]
    with pytest.raises(lef.LefError, match="is a port"):
        lef.macro(layout, "unithd", ports, directions, kind, probes | {"SAVE"})


def test_island_cell_vddb_line_spans_the_cell_on_the_track_in_both_rows():
    drawn = draw.render("RETDFF2P_X1", HD272, TABLE)
    low, high = HD272.vddb_track()
    assert [rect for rect in drawn.on("met2") if rect.x0 == 0 and rect.x1 == drawn.width
            and (rect.y0, rect.y1) == pytest.approx((low + HD272.height, high + HD272.height))]
    moved = retarget(drawn, HD272, T12, TABLE, island=True)
    assert [rect for rect in moved.on("met2") if draw.is_vddb_line(rect, T12, moved.width)]
