import gdstk
import pytest

from ebb import rules, template
from ebb.geometry import Label, Layout, LayoutError, Rect, read_gds, write_gds
from ebb.retarget import RetargetError, YMap, retarget
from ebb.retarget.core import check_joins

TABLE = rules.load()
HD272, T12 = template.load("hd272"), template.load("t12")


def cell(*rects, labels=()):
    rails = [Rect("li1", 0, -0.085, 1.38, 0.085, "VSS"), Rect("li1", 0, 2.635, 1.38, 2.805, "VDD"),
             Rect("prBoundary", 0, 0, 1.38, 2.72)]
    return Layout("CASE", 1.38, 2.72, rails + list(rects), list(labels))


def moved(layout):
    out = retarget(layout, HD272, T12, TABLE)
    return {(rect.layer, rect.net): rect for rect in out.rects if rect.net}


# CONTACT STACK OF DESIGN REVIEW R5

def test_gate_contact_below_pdiff_contact_keeps_its_order():
    layout = cell(
        Rect("poly", 0.30, 1.275, 0.63, 1.545, "gate_poly"),
        Rect("licon1", 0.38, 1.325, 0.55, 1.495, "gate_cut"),
        Rect("li1", 0.30, 1.325, 0.63, 1.495, "gate_li"),
        Rect("diff", 0.80, 1.565, 1.10, 2.35, "pdiff"),
        Rect("licon1", 0.865, 1.575, 1.035, 1.745, "pdiff_cut"),
        Rect("li1", 0.865, 1.495, 1.035, 1.825, "pdiff_li"),
        labels=[Label("A", "li1", 0.4, 1.4)],
    )
    out = moved(layout)
    gate, pdiff = out["licon1", "gate_cut"], out["licon1", "pdiff_cut"]
    assert gate.height == pytest.approx(0.17) and pdiff.height == pytest.approx(0.17)
    assert gate.y1 < pdiff.y0
    assert out["poly", "gate_poly"].contains(gate) and out["li1", "gate_li"].contains(gate)
    assert out["li1", "pdiff_li"].contains(pdiff) and out["diff", "pdiff"].contains(pdiff)
    assert pdiff.y0 - 1.575 == pytest.approx(T12.height - HD272.height)


# DEVICE BANDS OF DESIGN REVIEW R11

def test_pdiff_at_the_band_fits():
    out = moved(cell(Rect("diff", 0.4, 1.565, 1.0, 2.35, "pdiff")))
    assert (out["diff", "pdiff"].y0, out["diff", "pdiff"].y1) == pytest.approx((2.925, 3.71))


def test_pdiff_just_over_the_band_names_itself():
    with pytest.raises(RetargetError, match=r"diff \(0.400, 1.560\) to \(1.000, 2.350\) does not fit"):
        moved(cell(Rect("diff", 0.4, 1.56, 1.0, 2.35, "pdiff")))


def test_ndiff_just_over_the_band_names_itself():
    with pytest.raises(RetargetError, match=r"diff \(0.400, 0.370\) to \(1.000, 0.890\) does not fit"):
        moved(cell(Rect("diff", 0.4, 0.37, 1.0, 0.89, "ndiff")))


def test_tap_between_the_bands_stops():
    with pytest.raises(RetargetError, match="tap"):
        moved(cell(Rect("tap", 0.145, 1.0, 0.315, 1.4, "VDD")))


# ENCLOSURES AND MAPS

def test_via_landing_without_an_mcon_moves_with_its_via():
    # Met2 and via follow the rails and the VDDB track, and so does met1 that
    # lands only vias, so its enclosure of the via holds.
    out = moved(cell(Rect("met1", 0.5, 0.445, 0.8, 0.705, "pad"), Rect("via", 0.575, 0.5, 0.725, 0.65, "cut"),
                     Rect("met2", 0.5, 0.445, 0.8, 0.705, "top")))
    pad, cut = out["met1", "pad"], out["via", "cut"]
    assert cut.y0 - pad.y0 == pytest.approx(0.055) and pad.y1 - cut.y1 == pytest.approx(0.055)


def test_via_landing_that_closes_on_other_met1_stops():
    # The landing follows the met2 map up by 0.2 um, the wire above it the device map, so they would touch.
    with pytest.raises(RetargetError, match="closer than m1.2"):
        moved(cell(Rect("met1", 0.5, 0.40, 0.8, 0.66, "pad"), Rect("via", 0.575, 0.455, 0.725, 0.605, "cut"),
                   Rect("met2", 0.5, 0.40, 0.8, 0.66, "top"),
                   Rect("li1", 0.5, 0.83, 0.8, 1.0, "wire"), Rect("mcon", 0.565, 0.83, 0.735, 1.0, "wire"),
                   Rect("met1", 0.5, 0.80, 0.8, 1.03, "wire")))


def test_via_landing_of_two_pieces_moves_as_one():
    out = moved(cell(Rect("met1", 0.5, 1.23, 0.8, 1.49, "pad"), Rect("met1", 0.8, 1.28, 1.2, 1.44, "arm"),
                     Rect("via", 0.575, 1.285, 0.725, 1.435, "cut"), Rect("met2", 0.5, 1.22, 0.8, 1.50, "top")))
    shift = T12.vddb["y"] - HD272.vddb["y"]
    assert (out["met1", "pad"].y0, out["met1", "arm"].y0) == pytest.approx((1.23 + shift, 1.28 + shift))


def test_via_landing_on_the_vddb_track_moves_with_the_track():
    out = moved(cell(Rect("met1", 0.5, 1.23, 0.8, 1.49, "pad"), Rect("via", 0.575, 1.285, 0.725, 1.435, "cut"),
                     Rect("met2", 0.5, 1.22, 0.8, 1.50, "top")))
    shift = T12.vddb["y"] - HD272.vddb["y"]
    assert out["met1", "pad"].y0 == pytest.approx(1.23 + shift) and out["via", "cut"].y0 == pytest.approx(1.285 + shift)


def test_landing_of_an_mcon_and_a_via_that_shrinks_its_enclosure_stops():
    # The mcon holds the landing to the device map and the via follows the
    # VDDB track, so the via keeps only 0.045 of its 0.055 below.
    with pytest.raises(RetargetError, match=r"met1 .* no longer encloses .*by 0.045 below"):
        moved(cell(Rect("li1", 0.5, 1.28, 0.8, 1.45, "pad"), Rect("mcon", 0.565, 1.28, 0.735, 1.45, "pad"),
                   Rect("met1", 0.5, 1.23, 0.8, 1.49, "pad"), Rect("via", 0.575, 1.285, 0.725, 1.435, "pad"),
                   Rect("met2", 0.5, 1.22, 0.8, 1.50, "pad")))


def test_met1_strip_from_an_mcon_to_a_via_on_the_track_keeps_both():
    # The island cells reach the VDDB track this way: the strip stretches with
    # the device map and its top stays above the via.
    layout = cell(Rect("li1", 0.5, 0.755, 0.67, 0.925, "low"), Rect("mcon", 0.5, 0.755, 0.67, 0.925, "low"),
                  Rect("met1", 0.44, 0.725, 0.73, 1.52, "strip"), Rect("via", 0.51, 1.285, 0.66, 1.435, "cut"),
                  Rect("met2", 0.0, 1.22, 1.38, 1.50, "VDDB"))
    out = retarget(layout, HD272, T12, TABLE)
    strip = next(rect for rect in out.rects if rect.net == "strip")
    via = next(rect for rect in out.rects if rect.layer == "via")
    assert strip.contains(via) and via.y0 == pytest.approx(1.285 + T12.vddb["y"] - HD272.vddb["y"])


@pytest.mark.parametrize("points", [((1.0, 1.0), (1.0, 2.0)), ((1.0, 1.0), (2.0, 1.5))])
def test_map_that_folds_or_shrinks_is_refused(points):
    with pytest.raises(ValueError):
        YMap(points)


def test_map_is_monotone_and_stretches_only_between_bands():
    from ebb.retarget import device_map
    ymap = device_map(HD272, T12)
    values = [ymap(y / 100) for y in range(-30, 300)]
    assert values == sorted(values)
    assert ymap(0.5) == pytest.approx(0.5)
    assert ymap(2.0) == pytest.approx(2.0 + 1.36)


def test_wrong_row_height_stops():
    layout = cell(Rect("diff", 0.4, 0.4, 1.0, 0.8))
    layout.height = 2.70
    with pytest.raises(RetargetError, match="height"):
        retarget(layout, HD272, T12, TABLE)


# BROKEN INPUTS

def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(LayoutError, match="empty.gds"):
        read_gds(path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("this is not a stream file\n")
    with pytest.raises(LayoutError, match="text.gds"):
        read_gds(path)


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "none.gds"
    gdstk.Library().write_gds(str(path))
    with pytest.raises(LayoutError, match="no cell"):
        read_gds(path)


def gds_with(tmp_path, name, shape):
    library = gdstk.Library()
    top = library.new_cell(name)
    top.add(gdstk.rectangle((0, 0), (1.38, 2.72), layer=235, datatype=4), shape)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def test_non_rectangle_fails(tmp_path):
    bent = gdstk.Polygon([(0, 0), (1, 0), (1, 1), (0.5, 1), (0.5, 0.5), (0, 0.5)], layer=67, datatype=20)
    with pytest.raises(LayoutError, match="not a rectangle"):
        read_gds(gds_with(tmp_path, "BENT", bent))


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(LayoutError, match="70/20"):
        read_gds(gds_with(tmp_path, "ODD", gdstk.rectangle((0, 0), (1, 1), layer=70, datatype=20)))


def test_layout_without_drawn_shapes_fails(tmp_path):
    path = tmp_path / "bare.gds"
    write_gds(Layout("BARE", 1.38, 2.72, [Rect("prBoundary", 0, 0, 1.38, 2.72)], []), path)
    with pytest.raises(RetargetError, match="no drawn shapes"):
        retarget(read_gds(path), HD272, T12, TABLE)


# MET1 BETWEEN THE BANDS

@pytest.mark.parametrize("height, rigid", [(0.23, True), (0.235, False)])
def test_met1_no_taller_than_a_landing_keeps_its_height(height, rigid):
    # One mcon landing is 0.17 + 2 x 0.03 um tall; taller met1 stretches with the map.
    low = 1.065 - 0.115
    layout = cell(Rect("li1", 0.30, 0.98, 0.63, 1.15, "pad"), Rect("mcon", 0.38, 0.98, 0.55, 1.15, "cut"),
                  Rect("met1", 0.32, low, 0.61, low + height, "wire"))
    out = moved(layout)
    wire, cut = out["met1", "wire"], out["mcon", "cut"]
    assert (wire.height == pytest.approx(height)) == rigid
    assert wire.contains(cut) and cut.y0 - wire.y0 >= 0.115 - 0.085 - 1e-9


def landing_with(*wires, label=None):
    """An mcon on an n_gate_row pad with its 0.23 um landing, and more met1 of its net."""
    return cell(Rect("li1", 0.30, 0.98, 0.63, 1.15, "pad"), Rect("mcon", 0.38, 0.98, 0.55, 1.15, "cut"),
                Rect("met1", 0.32, 0.95, 0.61, 1.18, "landing"), *wires, labels=[label] if label else [])


def test_wire_standing_on_a_landing_stretches_with_it():
    out = moved(landing_with(Rect("met1", 0.38, 1.18, 0.55, 1.90, "wire")))
    assert out["met1", "landing"].touches(out["met1", "wire"])
    assert out["met1", "landing"].height > 0.23


@pytest.mark.parametrize("x0", [0.50, 0.61])
def test_jog_of_two_landing_heights_stays_joined(x0):
    # A second 0.23 um piece 0.08 um higher, overlapping or abutting the landing
    out = moved(landing_with(Rect("met1", x0, 1.03, 2.0, 1.26, "jog")))
    assert out["met1", "landing"].touches(out["met1", "jog"])


def test_label_on_a_rigid_landing_moves_with_it():
    out = retarget(landing_with(label=Label("A", "met1", 0.46, 1.165)), HD272, T12, TABLE)
    [landing] = [rect for rect in out.rects if rect.net == "landing"]
    [label] = out.labels
    assert landing.holds(label.x, label.y) and label.y - landing.y0 == pytest.approx(1.165 - 0.95)


def test_shapes_that_part_in_the_map_stop():
    a, b = Rect("met1", 0, 1.0, 1, 1.2, "a"), Rect("met1", 1, 1.2, 2, 1.4, "b")
    with pytest.raises(RetargetError, match="touch in the source but part"):
        check_joins("CASE", [(a, a), (b, Rect("met1", 1, 1.25, 2, 1.45, "b"))])
    check_joins("CASE", [(a, a), (b, Rect("met1", 1, 1.2, 2, 1.45, "b"))])
