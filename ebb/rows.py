import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

from . import draw, template
from .geometry import LAYERS, LayoutError

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_sc_hd__"
KIT_CELLS = ("nand2_1", "dfxtp_1", "fill_1")
OWN_CELLS = ("TAP_X1", "FILL_X1", "INV_X1")
TURNS = ("N", "FN", "FS", "S")
TAP_PITCH = 14.0     # um, under the 15 um of LU.2 and LU.3

BESIDE = [("nand2_1", False), ("dfxtp_1", True), ("fill_1", False), ("FILL_X1", False), ("INV_X1", True),
          ("nand2_1", True), ("INV_X1", False), ("dfxtp_1", False)]
# An hd272 island cell's own taps reach the devices 10 um or more from the
# edge on its register side, so a tap must stand within about 5 um of that edge.
NARROW = [("nand2_1", False), ("INV_X1", True), ("fill_1", False), ("FILL_X1", False), ("nand2_1", True), ("INV_X1", False)]


def kit_library():
    return Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"


class Rows:
    """Rows of the source template, filled from the left as a placer fills them.

    Row r is laid N where r is even and FS where it is odd, so an odd row
    and the even row above it share their VSS rail. A cell two rows high
    stands on an odd row, and a mirrored or flipped cell turns on top of its
    row's own turn.
    """

    def __init__(self, name, cells, widths, heights, row_height):
        self.cells, self.widths, self.heights, self.row_height = cells, widths, heights, row_height
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.ends = {}
        self.turns = []
        added = set()
        for cell in cells.values():
            for sub in [cell] + cell.dependencies(True):
                if sub.name not in added:
                    added.add(sub.name)
                    self.library.add(sub)

    def end(self, row):
        return self.ends.get(row, 0.0)

    def put(self, name, row, mirrored=False, flipped=False):
        width, rows = self.widths[name], self.heights[name]
        if rows == 2 and row % 2 == 0:
            raise LayoutError(f"{name} is two rows high and stands on odd rows only, not on row {row}")
        if rows == 2 and abs(self.end(row) - self.end(row + 1)) > 1e-6:
            raise LayoutError(f"rows {row} and {row + 1} end at {self.end(row)} and {self.end(row + 1)}, so {name} would leave a gap")
        x, y = self.end(row), row * self.row_height
        flip = flipped != (rows == 1 and row % 2 == 1)
        turn = {(False, False): "N", (True, False): "FN", (False, True): "FS", (True, True): "S"}[mirrored, flip]
        span = rows * self.row_height
        origin, rotation, reflect = {
            "N": ((x, y), 0, False), "FN": ((x + width, y), math.pi, True),
            "FS": ((x, y + span), 0, True), "S": ((x + width, y + span), math.pi, False),
        }[turn]
        self.top.add(gdstk.Reference(self.cells[name], origin, rotation=rotation, x_reflection=reflect))
        for other in range(row, row + rows):
            self.ends[other] = round(x + width, 3)
        self.turns.append((name, row, turn, x))

    def fill_to(self, row, x, filler):
        while self.end(row) < x - 1e-6:
            self.put(filler, row)


def load_cells(folder, island):
    """The kit's three cells and the own source cells by name, with each cell's width and its height in rows."""
    path = kit_library()
    if not path.is_file():
        raise LayoutError(f"no kit GDS at {path}; set PDK_ROOT")
    kit = gdstk.read_gds(str(path))
    cells = {}
    for short in KIT_CELLS:
        cell = next((one for one in kit.cells if one.name == KIT + short), None)
        if cell is None:
            raise LayoutError(f"{path} holds no {KIT + short}")
        cells[short] = cell
    for name in OWN_CELLS + tuple(island):
        gds = folder / f"{name}.gds"
        if not gds.is_file():
            raise LayoutError(f"missing source GDS {gds}")
        cell = next((one for one in gdstk.read_gds(str(gds)).top_level() if one.name == name), None)
        if cell is None:
            raise LayoutError(f"{gds} has no top cell {name}")
        cells[name] = cell

    row_height = template.load("hd272").height
    widths, heights = {}, {}
    for name, cell in cells.items():
        outline = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS["areaid.standardc"]]
        if len(outline) != 1:
            raise LayoutError(f"{name} has {len(outline)} outlines, not one")
        (x0, y0), (x1, y1) = outline[0].bounding_box()
        widths[name] = round(x1 - x0, 3)
        heights[name] = round((y1 - y0) / row_height)
        if heights[name] != (2 if name in island else 1):
            raise LayoutError(f"{name} is {y1 - y0:.2f} um high, where its recipe makes it {2 if name in island else 1} rows")
    return cells, widths, heights, row_height


class Filler:
    """One-row cells taken in turn from a list, so that each meets every side of the island cells."""

    def __init__(self, rows, cells=BESIDE):
        self.rows, self.cells, self.step = rows, cells, 0

    def put(self, row):
        name, mirrored = self.cells[self.step % len(self.cells)]
        self.step += 1
        self.rows.put(name, row, mirrored)


def level(rows, band):
    """Fill the shorter row of a band, so that a cell two rows high leaves no gap."""
    end = max(rows.end(band), rows.end(band + 1))
    for row in (band, band + 1):
        rows.fill_to(row, end, "FILL_X1")


def between_taps(rows, band, names, left=None, mirrored=None):
    """Cells of a band side by side between taps, after one-row cells called left."""
    level(rows, band)
    for row in (band, band + 1):
        rows.put("TAP_X1", row)
        if left:
            rows.put(left, row)
    for name, turned in zip(names, mirrored or [False] * len(names)):
        rows.put(name, band, turned)
    for row in (band, band + 1):
        rows.put("TAP_X1", row)


def plain_row(rows, row, span, filler):
    """One-row cells with a tap at least every TAP_PITCH um."""
    widest = max(rows.widths[name] for name, _ in BESIDE)
    while rows.end(row) < span - 1e-6:
        start = rows.end(row)
        rows.put("TAP_X1", row)
        while rows.end(row) < min(start + TAP_PITCH - widest, span) - 1e-6:
            filler.put(row)


def finish(rows, out):
    span = max(rows.ends.values())
    for row in rows.ends:
        rows.fill_to(row, span, "FILL_X1")
    out.parent.mkdir(parents=True, exist_ok=True)
    rows.library.write_gds(str(out))
    return rows


def lay(folder, island, out):
    """Each island cell in all four turns, beside kit and own cells and beside itself, with one-row cells across both VDD rails.

    The unflipped band and the flipped band are kept apart by two rows of
    one-row cells, because two island rows across one VDD rail are a known
    fault of the hd272 form (see lay_misses).
    """
    rows = Rows("ISLAND_ROWS", *load_cells(folder, island))
    filler, narrow = Filler(rows), Filler(rows, NARROW)
    for band, flipped in ((1, False), (5, True)):
        for name in island:
            for mirrored in (False, True):
                # A narrow cell on the register side, any on the island side, and taps beyond them
                left, right = (filler, narrow) if mirrored else (narrow, filler)
                for row in (band, band + 1):
                    rows.put("TAP_X1", row)
                    left.put(row)
                level(rows, band)
                rows.put(name, band, mirrored, flipped)
                for row in (band, band + 1):
                    right.put(row)
                    rows.put("TAP_X1", row)

            # Beside itself, where the nwell cuts meet
            level(rows, band)
            for row in (band, band + 1):
                rows.put("TAP_X1", row)
                narrow.put(row)
            level(rows, band)
            rows.put(name, band, False, flipped)
            rows.put(name, band, True, flipped)
            for row in (band, band + 1):
                narrow.put(row)
                rows.put("TAP_X1", row)
    laid = {turn for name, _, turn, _ in rows.turns if name in island}
    if island and laid != set(TURNS):
        raise LayoutError(f"the island cells were laid {sorted(laid)}, not in all of {', '.join(TURNS)}")
    span = max(rows.ends.values())
    for row in (0, 3, 4, 7):
        plain_row(rows, row, span, filler)
    return finish(rows, out)


def lay_misses(folder, island, out):
    """The hd272 placements that an island cell does not pass, kept as known faults.

    Two island rows that meet across a VDD rail leave their nwell cuts beside
    each other. A second island cell meeting one at its register side leaves
    register devices more than 15 um from any tap. The kit's flip-flop between
    the register side and the nearest tap is laid here too, and passes.
    """
    rows = Rows("ISLAND_MISSES", *load_cells(folder, island))
    filler = Filler(rows)
    site = rows.widths["FILL_X1"]
    for name in island:
        # An unflipped cell in rows 1 and 2, and a flipped one in rows 3 and 4
        # whose cut starts 0.22 um left of where the first one's gap ends
        level(rows, 1)
        for row in (1, 2):
            rows.put("TAP_X1", row)
        start = rows.end(1)
        rows.put(name, 1, False, False)
        for row in (1, 2):
            rows.put("TAP_X1", row)
        for row in (3, 4):
            rows.fill_to(row, start + 13 * site - rows.widths["TAP_X1"], "FILL_X1")
            rows.put("TAP_X1", row)
        rows.put(name, 3, False, True)
        for row in (3, 4):
            rows.put("TAP_X1", row)

        # A kit flip-flop between the register side and the nearest tap, and
        # two cells that meet at their register sides
        between_taps(rows, 1, [name], "dfxtp_1")
        between_taps(rows, 1, [name, name], mirrored=[True, False])
    span = max(rows.ends.values())
    for row in (0, 5):
        plain_row(rows, row, span, filler)
    return finish(rows, out)


def main(argv=None):
    from .build import CELLS
    parser = argparse.ArgumentParser(prog="python3 -m ebb.rows", description="Lay the hd272 island cells in rows beside kit cells.")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "hd272" / "gds")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "hd272" / "rows")
    options = parser.parse_args(argv)
    island = [name for name in CELLS if draw.load_recipe(name).get("island", False)]
    try:
        for name, laying in (("ISLAND_ROWS", lay), ("ISLAND_MISSES", lay_misses)):
            path = options.out / f"{name}.gds"
            rows = laying(options.folder, island, path)
            print(f"wrote {path}: {len(rows.turns)} cells in {len(rows.ends)} rows, {max(rows.ends.values()):.2f} um long")
    except LayoutError as error:
        sys.exit(f"ebb.rows: {error}")


if __name__ == "__main__":
    main()
