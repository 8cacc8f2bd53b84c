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
    # A kit cell flipped across the VDD rail brings its nwell down to 2 * 2.72 - 2.91.
    hd272 = template.load("hd272")
    kit_nwell = 2 * hd272.height - hd272.nwell["row"][1]
    lowest_top = hd272.island["inset"] + hd272.island["min_height"]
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
