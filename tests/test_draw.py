import pytest

from ebb import build, draw, rules, template
from ebb.geometry import GRID, read_gds, write_gds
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
    moved = retarget(read_gds(path, name), HD272, T12, TABLE)
    assert moved.width == drawn.width and moved.height == T12.height
    for rect in moved.rects:
        for value in (rect.x0, rect.y0, rect.x1, rect.y1):
            assert abs(value / GRID - round(value / GRID)) < 1e-6, rect.where()


def test_pfet_at_the_band_height_draws():
    low, high = HD272.band("pmos")
    gate = draw.draw_device(draw.Drawing(), TABLE, HD272, device(round(high - low, 3)))
    assert gate.y1 - gate.y0 == pytest.approx(high - low + 2 * TABLE.um("poly.8"))


def test_pfet_just_over_the_band_stops():
    low, high = HD272.band("pmos")
    with pytest.raises(draw.RecipeError, match="does not fit the pmos band"):
        draw.draw_device(draw.Drawing(), TABLE, HD272, device(round(high - low + 0.005, 3)))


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


def test_missing_recipe_stops():
    with pytest.raises(draw.RecipeError, match="no recipe"):
        draw.render("NOKIT_X1", HD272, TABLE)


def test_committed_width_table_is_current(tmp_path):
    rows = [build.build_cell(name, tmp_path, HD272, T12, TABLE) for name in build.CELLS]
    committed = (build.ROOT / "doc" / "compaction.md").read_text()
    assert committed == build.compaction_table(rows), "doc/compaction.md is stale: run make views"
