import pytest

from ebb import draw, rows, rules, template
from ebb.geometry import LayoutError, write_gds

TABLE = rules.load()
HD272 = template.load("hd272")


@pytest.fixture(scope="module")
def source_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hd272")
    for name in rows.OWN_CELLS + ("RETDFF2P_X1",):
        write_gds(draw.render(name, HD272, TABLE), folder / f"{name}.gds")
    return folder


def test_rows_lay_every_turn_with_no_gap(source_cells, tmp_path):
    laid = rows.lay(source_cells, ["RETDFF2P_X1"], tmp_path / "ISLAND_ROWS.gds")
    turns = {turn for name, _, turn, _ in laid.turns if name == "RETDFF2P_X1"}
    assert turns == set(rows.TURNS)
    assert all(row % 2 == 1 for name, row, _, _ in laid.turns if name == "RETDFF2P_X1")
    assert len(set(laid.ends.values())) == 1, "every row must end at one x"
    widths = {}
    for name, row, _, _ in laid.turns:
        for covered in range(row, row + laid.heights[name]):
            widths[covered] = widths.get(covered, 0.0) + laid.widths[name]
    assert all(total == pytest.approx(laid.ends[row]) for row, total in widths.items())


def test_rows_put_kit_cells_right_against_the_island_cell(source_cells, tmp_path):
    laid = rows.lay(source_cells, ["RETDFF2P_X1"], tmp_path / "ISLAND_ROWS.gds")
    starts = {(row, round(x, 3)): name for name, row, _, x in laid.turns}
    ends = {(row, round(x + laid.widths[name], 3)): name for name, row, _, x in laid.turns}
    beside = set()
    for name, row, _, x in laid.turns:
        if name == "RETDFF2P_X1":
            for level in (row, row + 1):
                beside.add(ends.get((level, round(x, 3))))
                beside.add(starts.get((level, round(x + laid.widths[name], 3))))
    assert {"nand2_1", "dfxtp_1", "INV_X1", "FILL_X1", "fill_1", "RETDFF2P_X1"} <= beside


def test_rows_stop_on_a_missing_cell_a_wrong_height_or_no_kit(source_cells, tmp_path, monkeypatch):
    with pytest.raises(LayoutError, match="missing source GDS"):
        rows.lay(tmp_path, ["RETDFF2P_X1"], tmp_path / "out.gds")
    with pytest.raises(LayoutError, match="where its recipe makes it 2 rows"):
        rows.lay(source_cells, ["INV_X1"], tmp_path / "out.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LayoutError, match="no kit GDS"):
        rows.lay(source_cells, ["RETDFF2P_X1"], tmp_path / "out.gds")


def test_two_row_cell_on_an_even_row_or_beside_a_gap_stops(source_cells):
    laid = rows.Rows("CASE", *rows.load_cells(source_cells, ["RETDFF2P_X1"]))
    with pytest.raises(LayoutError, match="odd rows only"):
        laid.put("RETDFF2P_X1", 2)
    laid.put("TAP_X1", 1)
    with pytest.raises(LayoutError, match="would leave a gap"):
        laid.put("RETDFF2P_X1", 1)
