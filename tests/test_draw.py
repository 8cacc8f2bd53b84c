import pytest

from ebb import build, draw, rules, template
from ebb.geometry import GRID, LayoutError, read_gds, write_gds
from ebb.retarget import retarget

TABLE = rules.load()
HD272, T12 = template.load("hd272"), template.load("t12")


def device(width, model="pfet_01v8"):
    return {"name": "MP", "model": model, "gate": 3, "w": width, "left": "VDD", "right": "Y"}


@pytest.mark.parametrize("name", build.CELLS)
def test_every_cell_draws_and_retargets(tmp_path, name):
    drawn = draw.render(name, HD272, TABLE)
    path = tmp_path / f"{name}.gds"
    write_gds(drawn, path)
    moved = retarget(read_gds(path, name), HD272, T12, TABLE, build.views(name).island)
    assert moved.width == drawn.width and moved.height == T12.height
    for rect in moved.rects:
        for value in (rect.x0, rect.y0, rect.x1, rect.y1):
            assert abs(value / GRID - round(value / GRID)) < 1e-6, rect.where()


@pytest.mark.parametrize("name", build.CELLS)
def test_every_cell_draws_each_diffusion_as_one_rectangle(name):
    """Pieces of one height that meet are joined. Pieces of two heights may meet at a contact column that they share."""
    layout = draw.render(name, HD272, TABLE)
    diffs, cuts = layout.on("diff"), layout.on("licon1")
    same = lambda a, b: abs(a.y0 - b.y0) < 1e-9 and abs(a.y1 - b.y1) < 1e-9
    shared = lambda a, b: any(a.contains(cut) and b.contains(cut) for cut in cuts)
    assert not [(a.where(), b.where()) for i, a in enumerate(diffs) for b in diffs[i + 1:]
                if a.touches(b) and (same(a, b) or not shared(a, b))]


def test_pfet_at_the_band_height_draws():
    low, high = HD272.band("pmos")
    [gate] = draw.draw_device(draw.Drawing(), TABLE, HD272, device(round(high - low, 3)))
    assert gate.y1 - gate.y0 == pytest.approx(high - low + 2 * TABLE.um("poly.8"))


def test_pfet_just_over_the_band_stops():
    low, high = HD272.band("pmos")
    with pytest.raises(draw.RecipeError, match="does not fit the pmos band"):
        draw.draw_device(draw.Drawing(), TABLE, HD272, device(round(high - low + 0.005, 3)))


def fingers(length):
    return {"name": "MN", "model": "nfet_01v8_lvt", "gates": [3, 5], "w": 0.42, "l": length, "nets": ["VSS", "Y", "VSS"]}


def test_shared_contact_at_licon_11_draws():
    # At a 0.46 um pitch, L = 0.18 leaves the midway contact exactly licon.11 from each gate.
    drawing = draw.Drawing()
    gates = draw.draw_device(drawing, TABLE, HD272, fingers(0.18))
    shared = next(rect for rect in drawing.rects if rect.layer == "licon1" and rect.net == "Y")
    limit = TABLE.um("licon.11", where="nfet")
    assert len(gates) == 2
    assert shared.x0 - gates[0].x1 == pytest.approx(limit) and gates[1].x0 - shared.x1 == pytest.approx(limit)


def test_shared_contact_past_licon_11_stops():
    with pytest.raises(draw.RecipeError, match="licon.11"):
        draw.draw_device(draw.Drawing(), TABLE, HD272, fingers(0.19))


def test_gates_without_one_net_more_stop():
    with pytest.raises(draw.RecipeError, match="2 gates need 3 diffusion nets"):
        draw.draw_device(draw.Drawing(), TABLE, HD272, fingers(0.15) | {"nets": ["VSS", "Y"]})


def test_poly_contact_along_y_turns_its_pad():
    cut = {"net": "A", "x": 0.24, "y": HD272.bands["gate_row"], "extend": "y"}
    drawing = draw.Drawing()
    draw.poly_contact(drawing, TABLE, cut, [])
    pad = next(rect for rect in drawing.rects if rect.layer == "poly")
    strip = next(rect for rect in drawing.rects if rect.layer == "li1")
    size = TABLE.um("licon.1")
    assert (pad.width, pad.height) == pytest.approx((size + 2 * TABLE.um("licon.8"), size + 2 * TABLE.um("licon.8a")))
    assert (strip.width, strip.height) == pytest.approx((size, size + 2 * TABLE.um("li.5")))


def test_implant_stripes_of_the_tap_are_wide_enough():
    least = max(TABLE.um("nsdm.2"), TABLE.um("psdm.2"))
    for layout in (draw.render("TAP_X1", HD272, TABLE),):
        for rect in layout.on("nsdm", "psdm"):
            assert rect.height >= least - 1e-9, rect.where()


def test_drain_contacts_keep_off_the_rails():
    layout = draw.render("INV_X1", HD272, TABLE)
    space = TABLE.um("li.3")
    rail = HD272.rails["li1_width"] / 2
    for rect in layout.on("li1"):
        if rect.net == "Y":
            assert rect.y0 - rail >= space - 1e-9 and HD272.height - rail - rect.y1 >= space - 1e-9


# PARTS AND SHARED CONTACTS

def test_part_moves_right_by_whole_columns(tmp_path, monkeypatch):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "core.toml").write_text(
        '[[device]]\nname = ["MA", "MB"]\nmodel = "nfet_01v8"\ngates = [3, 7]\nw = 0.42\nnets = ["A", "VSS", "B"]\n\n'
        '[[device]]\nname = "MC"\nmodel = "nfet_01v8"\ngate = 11\nw = 0.42\nleft = "B"\nright = "C"\n\n'
        '[[poly_contact]]\nnet = "G"\nx = 0.69\ny = "gate_row"\ngates = ["MA"]\n\n'
        '[[wire]]\nlayer = "li1"\nnet = "A"\nrect = [0.39, 0.415, 0.56, 2.305]\n\n'
        '[[tap]]\nnet = "VSS"\nx = [1.0, 1.17]\ny = [0.37, 0.79]\n\n'
        '[[mcon]]\nnet = "A"\nx = 0.475\ny = 0.58\n')
    (tmp_path / "MOVED.toml").write_text('parts = [{ name = "core", columns = 5 }]\nsites = 9\n')
    monkeypatch.setattr(draw, "RECIPES", tmp_path)
    recipe = draw.load_recipe("MOVED")
    assert [device.get("gates", device.get("gate")) for device in recipe["device"]] == [[8, 12], 16]
    assert recipe["poly_contact"][0]["x"] == pytest.approx(1.84)
    assert recipe["poly_contact"][0]["gates"] == ["MA"]
    assert recipe["wire"][0]["rect"] == pytest.approx([1.54, 0.415, 1.71, 2.305])
    assert recipe["tap"][0]["x"] == pytest.approx([2.15, 2.32])
    assert recipe["mcon"][0]["x"] == pytest.approx(1.625)


@pytest.mark.parametrize("part", ['{ name = "core", columns = 1.5 }', '{ columns = 2 }', '{ name = "core", columns = true }',
                                  '{ name = "core", columns = -1 }', '{ name = "core", column = 5 }'])
def test_part_table_without_a_name_or_whole_columns_stops(tmp_path, monkeypatch, part):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "core.toml").write_text('[[pin]]\nnet = "A"\nx = 0.23\ny = 0.6\n')
    (tmp_path / "BAD.toml").write_text(f"parts = [{part}]\nsites = 3\n")
    monkeypatch.setattr(draw, "RECIPES", tmp_path)
    with pytest.raises(draw.RecipeError, match="whole number of columns"):
        draw.load_recipe("BAD")


WIDTHS = (0.42, 0.515, 0.65, 0.785)


@pytest.mark.parametrize("first, second", [(a, b) for a in WIDTHS for b in WIDTHS if a != b])
def test_contact_shared_by_two_widths_keeps_whole_cuts(first, second):
    """A VDD contact between pfets of two widths holds square cuts at least licon.2 apart, in either drawing order."""
    drawing = draw.Drawing()
    draw.draw_device(drawing, TABLE, HD272, {"name": "MA", "model": "pfet_01v8", "gate": 3, "w": first, "left": "A", "right": "VDD"})
    draw.draw_device(drawing, TABLE, HD272, {"name": "MB", "model": "pfet_01v8", "gate": 5, "w": second, "left": "VDD", "right": "B"})
    shared = sorted((rect for rect in drawing.rects if rect.layer == "licon1" and rect.net == "VDD"), key=lambda rect: rect.y0)
    assert shared
    assert all(rect.width == pytest.approx(0.17) and rect.height == pytest.approx(0.17) for rect in shared)
    assert all(upper.y0 - lower.y1 >= TABLE.um("licon.2") - 1e-9 for lower, upper in zip(shared, shared[1:]))


def test_missing_recipe_stops():
    with pytest.raises(draw.RecipeError, match="no recipe"):
        draw.render("NOKIT_X1", HD272, TABLE)


def test_committed_width_table_is_current(tmp_path):
    """The cells and every register candidate, with their widths, as doc/compaction.md records them."""
    rows = [build.build_cell(name, tmp_path, HD272, T12, TABLE) for name in build.CELLS]
    candidates = [build.build_candidate(name, tmp_path / "study", HD272, T12, TABLE) for name, _ in build.CANDIDATES]
    committed = (build.ROOT / "doc" / "compaction.md").read_text()
    assert committed == build.compaction_table(rows, candidates, T12.site_width), "doc/compaction.md is stale: run make views"


@pytest.mark.parametrize("name", ["INV_X1", "BUF_X2", "TIE_X1"])
def test_signal_pins_cover_an_li1_track(name):
    layout = draw.render(name, HD272, TABLE)
    half = TABLE.um("li.1") / 2
    tracks = [HD272.li1_track(index) for index in range(round(layout.width / HD272.site_width))]
    for label in layout.labels:
        if label.text in ("VDD", "VSS"):
            continue
        shapes = [rect for rect in layout.on("li1") if rect.net == label.text]
        assert any(rect.x0 <= x - half + 1e-9 and rect.x1 >= x + half - 1e-9 for rect in shapes for x in tracks), label.text


# DERIVED LAYERS

def nfet(name, gate, model="nfet_01v8_lvt", width=0.42):
    return {"name": name, "model": model, "gate": gate, "w": width, "left": "VSS", "right": "Y"}


def test_lvtn_leaves_a_standard_gate_between_two_lvt_gates_unmarked():
    recipe = {"sites": 9, "device": [nfet("MA", 3), nfet("MB", 9, "nfet_01v8"), nfet("MC", 15)]}
    layout = draw.render("MIXED", HD272, TABLE, recipe)
    standard = next(gate for gate in draw.gates_of(layout.rects) if gate.x0 == pytest.approx(1.995))
    assert all(draw.gap(marker, standard) >= 0.18 - 1e-9 for marker in layout.on("lvtn"))
    assert len(layout.on("lvtn")) == 2


def test_lvtn_too_close_to_a_standard_gate_stops():
    recipe = {"sites": 5, "device": [nfet("MA", 3), nfet("MB", 5, "nfet_01v8"), nfet("MC", 7)]}
    with pytest.raises(draw.LayoutError, match="unmarked gate"):
        draw.render("CROWDED", HD272, TABLE, recipe)


@pytest.mark.parametrize("width, fails", [(0.785, True), (0.72, False)])
def test_lvt_and_hvt_gates_keep_lvtn_9_apart(width, fails):
    # The pfet's bottom edge moves down as it widens, towards the nfet at the band top.
    pfet = {"name": "MP", "model": "pfet_01v8_hvt", "gate": 3, "w": width, "left": "VDD", "right": "Y"}
    recipe = {"sites": 3, "device": [nfet("MN", 3, width=0.515), pfet]}
    if fails:
        with pytest.raises(draw.LayoutError, match="lvtn.9"):
            draw.render("MIXED", HD272, TABLE, recipe)
    else:
        assert draw.render("MIXED", HD272, TABLE, recipe).on("hvtp")


def test_implants_turn_over_only_round_a_tap():
    recipe = {"sites": 5, "device": [nfet("MN", 3)],
              "tap": [{"net": "VSS", "x": [1.6, 1.77], "y": [0.42, 0.85]}]}
    layout = draw.render("TAPPED", HD272, TABLE, recipe)
    ndiff = next(rect for rect in layout.on("diff"))
    tap = next(rect for rect in layout.on("tap"))
    assert any(rect.contains(ndiff) for rect in layout.on("nsdm"))
    assert not any(rect.overlaps(ndiff) for rect in layout.on("psdm"))
    assert any(rect.contains(tap) for rect in layout.on("psdm"))


@pytest.mark.parametrize("x, edge", [(0.45, 0.0), (0.455, 0.27)])
def test_npc_close_to_a_side_edge_is_pushed_to_it(x, edge):
    recipe = {"sites": 3, "device": [nfet("MN", 3)],
              "poly_contact": [{"net": "A", "x": x, "y": "gate_row", "gates": ["MN"]}]}
    layout = draw.render("CONTACT", HD272, TABLE, recipe)
    assert [rect.x0 for rect in layout.on("npc")] == [pytest.approx(edge)]


@pytest.mark.parametrize("name", [name for name in build.CELLS if not build.views(name).island])
def test_cells_without_vddb_leave_the_track_free(name):
    low, high = T12.vddb_track()
    space = TABLE.um("m2.2")
    moved = retarget(draw.render(name, HD272, TABLE), HD272, T12, TABLE)
    assert not [rect for rect in moved.on("met2", "via") if rect.y1 > low - space and rect.y0 < high + space]


def two_rows(offset):
    """An nfet and a pfet whose poly contacts sit in the two gate rows, offset along x."""
    return {"sites": 6,
            "device": [nfet("MN", 3) | {"w": 0.42}, device(0.42) | {"gate": 3 + round(offset / 0.23)}],
            "poly_contact": [{"net": "A", "x": 0.69, "y": "n_gate_row", "gates": ["MN"]},
                             {"net": "B", "x": 0.69 + offset, "y": "p_gate_row", "gates": ["MP"]}]}


def test_npc_pieces_closer_than_npc_2_merge():
    layout = draw.render("ROWS", HD272, TABLE, two_rows(0.46))
    [piece] = layout.on("npc")
    cuts = [rect for rect in layout.on("licon1") if not any(diff.overlaps(rect) for diff in layout.on("diff"))]
    assert len(cuts) == 2 and all(piece.contains(cut.grown(TABLE.um("npc.enclosure"))) for cut in cuts)


def test_npc_pieces_npc_2_apart_stay_apart():
    # Contacts 0.92 um apart leave their npc pieces 0.55 um apart along x.
    layout = draw.render("ROWS", HD272, TABLE, two_rows(0.92))
    pieces = layout.on("npc")
    assert len(pieces) == 2 and draw.gap(*pieces) >= TABLE.um("npc.2")


def test_end_contact_moves_out_by_its_extra_space():
    plain, spaced = draw.Drawing(), draw.Drawing()
    draw.draw_device(plain, TABLE, HD272, device(0.42))
    draw.draw_device(spaced, TABLE, HD272, device(0.42) | {"ends": [0.0, 0.23]})
    right = [max(rect.x1 for rect in drawing.rects if rect.layer == "licon1") for drawing in (plain, spaced)]
    assert right[1] - right[0] == pytest.approx(0.23)


def test_mcon_lands_on_met1_with_its_enclosures():
    drawing = draw.Drawing()
    draw.metal_contact(drawing, TABLE, 1.0, 1.0, "A")
    cut, landing = (next(rect for rect in drawing.rects if rect.layer == layer) for layer in ("mcon", "met1"))
    assert cut.x0 - landing.x0 == pytest.approx(TABLE.um("m1.5")) and cut.y0 - landing.y0 == pytest.approx(TABLE.um("m1.4"))


def test_merged_npc_that_reaches_a_diffusion_contact_stops():
    # A p_gate_row and an n_gate_row contact merge into one npc box, whose
    # corner would cover the first contact of a 0.78 um pfet beside them.
    recipe = {"sites": 6,
              "device": [{"name": ["MNB", "MNC"], "model": "nfet_01v8_lvt", "gates": [5, 7], "w": 0.42, "nets": ["VSS", "", ""]},
                         {"name": "MP2", "model": "pfet_01v8", "gate": 8, "w": 0.78, "left": "Y", "right": "VDD"}],
              "poly_contact": [{"net": "B", "x": 1.15, "y": "p_gate_row", "extend": "y", "gates": ["MNB"]},
                               {"net": "A", "x": 1.61, "y": "n_gate_row", "extend": "y", "gates": ["MNC", "MP2"]}]}
    with pytest.raises(LayoutError, match="licon.4"):
        draw.render("NPCBOX", HD272, TABLE, recipe)
