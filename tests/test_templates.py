import pytest

from ebb import rules, template
from ebb.template import TemplateError, check_island, island_gaps

SPACING = rules.load().um("nwell.2a")


@pytest.fixture(scope="module")
def t12():
    return template.load("t12")


def island_of(t12, width=4.6):
    inset = t12.island["inset"]
    low, high = t12.island["y"]
    return (inset, low, width - inset, high)


def test_t12_island_clears_every_neighbour(t12):
    island = island_of(t12)
    check_island(t12, island, 4.6, SPACING)
    assert min(island_gaps(t12, island, 4.6).values()) == pytest.approx(SPACING)


def test_island_at_plan_height_fails(t12):
    # The first plan drew the island from 0.20 to 1.04, 0.40 from its mirror across VSS.
    with pytest.raises(TemplateError, match="VSS rail 0.400"):
        check_island(t12, (0.635, 0.20, 3.965, 1.04), 4.6, SPACING)


@pytest.mark.parametrize("side, island", [
    ("VSS rail", (0.635, 0.630, 3.965, 1.47)),
    ("left edge", (0.630, 0.635, 3.965, 1.475)),
    ("right edge", (0.635, 0.635, 3.970, 1.475)),
    ("row nwell", (0.635, 0.635, 3.965, 1.480)),
])
def test_island_just_past_each_limit_fails(t12, side, island):
    with pytest.raises(TemplateError, match=side):
        check_island(t12, island, 4.6, SPACING)


def test_t12_row_nwell_encloses_the_pmos_band(t12):
    enclosure = rules.load().um("difftap.8")
    assert t12.band("pmos")[0] - t12.nwell["row"][0] == pytest.approx(enclosure)


def test_hd272_single_row_island_cannot_abut_kit_cells():
    # A kit cell flipped across the VDD rail brings its nwell down to 2 * 2.72 - 2.91,
    # while an island half a spacing off the VSS rail ends no lower than 0.635 + 0.84.
    hd272 = template.load("hd272")
    kit_nwell = 2 * hd272.height - hd272.nwell["row"][1]
    lowest_top = SPACING / 2 + rules.load().um("nwell.1")
    assert kit_nwell - lowest_top < SPACING


def test_bands_map_rigidly_to_the_rails():
    hd272, t12 = template.load("hd272"), template.load("t12")
    assert t12.band("pmos")[0] - hd272.band("pmos")[0] == pytest.approx(t12.height - hd272.height)
    assert t12.band("nmos")[1] == pytest.approx(hd272.band("nmos")[1])
    assert hd272.band("pmos")[1] - hd272.band("pmos")[0] <= t12.band("pmos")[1] - t12.band("pmos")[0]


def test_missing_and_garbled_templates_fail(tmp_path):
    with pytest.raises(TemplateError, match="no template"):
        template.load(tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("name = \"x\"\nheight = [\n")
    with pytest.raises(TemplateError):
        template.load(broken)
    short = tmp_path / "short.toml"
    short.write_text('name = "short"\nheight = 4.08\n')
    with pytest.raises(TemplateError, match="missing"):
        template.load(short)


# EDGES AGAINST THE RULES

TABLE = rules.load()


@pytest.fixture(params=["hd272", "t12"])
def row(request):
    return template.load(request.param)


def test_row_nwell_clears_and_encloses_the_bands(row):
    low = row.nwell["row"][0]
    assert row.band("pmos")[0] - low >= TABLE.um("difftap.8") - 1e-9
    assert low - row.band("nmos")[1] >= TABLE.um("difftap.9") - 1e-9


def test_implant_stripes_cover_their_bands(row):
    nsdm, psdm = row.implant["nsdm"], row.implant["psdm"]
    assert nsdm[1] - row.band("nmos")[1] >= TABLE.um("nsd.5a") - 1e-9
    assert row.band("pmos")[0] - psdm[0] >= TABLE.um("psd.5a") - 1e-9
    assert nsdm[1] <= psdm[0]
    for low, high in (nsdm, psdm):
        assert high - low >= TABLE.um("nsdm.2") - 1e-9


def test_lvtn_round_the_nmos_band_keeps_off_the_vss_edge(row):
    assert row.band("nmos")[0] - TABLE.um("lvtn.3a") / 2 >= TABLE.um("lvtn.2") / 2 - 1e-9


def test_hvtp_strip_is_wide_and_clear_of_the_pmos_band():
    row = template.load("hd272")
    low, high = row.hvtp["strip"]
    assert high - low >= TABLE.um("hvtp.1") - 1e-9
    assert low - row.band("pmos")[1] >= TABLE.um("hvtp.4") / 2 - 1e-9
    assert low <= row.height <= high


def test_poly_contact_row_clears_both_bands():
    hd272 = template.load("hd272")
    half = TABLE.um("licon.1") / 2
    centre = hd272.bands["gate_row"]
    assert centre - half - hd272.band("nmos")[1] >= TABLE.um("licon.14") - 1e-9
    assert hd272.band("pmos")[0] - centre - half >= TABLE.um("licon.9 + psdm.5a") - 1e-9


def test_rails_and_track_are_wide_enough(row):
    assert row.rails["li1_width"] >= TABLE.um("li.1") - 1e-9
    assert row.rails["met1_width"] >= TABLE.um("m1.1") - 1e-9
    assert row.vddb["width"] >= TABLE.um("m2.1") - 1e-9


# HD272 AGAINST THE KIT

@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])
def test_hd272_edges_are_the_kits(name, kit_edges):
    hd272 = template.load("hd272")
    edges = kit_edges(name)
    assert edges[64, 20] == [tuple(hd272.nwell["row"])]
    assert edges[93, 44] == [tuple(hd272.implant["nsdm"])]
    assert edges[94, 20] == [tuple(hd272.implant["psdm"])]
