from dataclasses import dataclass, replace

import gdstk

# Kit layer names, as in the sky130A tech files
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "areaid.standardc": (81, 4), "prBoundary": (235, 4),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16)}
NAMES = {number: name for name, number in LAYERS.items()}
LABEL_NAMES = {number: name for name, number in LABELS.items()}
PIN_NAMES = {number: name for name, number in PINS.items()}

CUTS = ("licon1", "mcon", "via")
DERIVED = ("nwell", "nsdm", "psdm", "npc", "lvtn", "hvtp", "areaid.standardc", "prBoundary")
GRID = 0.005
TOLERANCE = 1e-6    # um, for comparisons of computed edges


class LayoutError(ValueError):
    pass


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def components(count, joined):
    """The root index of each of count items, where joined(a, b) says that items a and b are one."""
    parent = list(range(count))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(count):
        for second in range(first + 1, count):
            if joined(first, second):
                parent[find(first)] = find(second)
    return [find(index) for index in range(count)]


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise LayoutError(f"unknown layer {self.layer}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return replace(self, x0=self.x0 - dx, y0=self.y0 - dy, x1=self.x1 + dx, y1=self.y1 + dy)

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def contains(self, other):
        return (self.x0 <= other.x0 + TOLERANCE and self.y0 <= other.y0 + TOLERANCE
                and other.x1 <= self.x1 + TOLERANCE and other.y1 <= self.y1 + TOLERANCE)

    def holds(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1

    def where(self):
        return f"{self.layer} ({self.x0:.3f}, {self.y0:.3f}) to ({self.x1:.3f}, {self.y1:.3f})"


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x: float
    y: float


@dataclass
class Layout:
    name: str
    width: float
    height: float
    rects: list
    labels: list

    def on(self, *layers):
        return [rect for rect in self.rects if rect.layer in layers]


# REGIONS

def polygons(rects):
    return [gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)) for rect in rects]


def crossings(polygon, y):
    """The x intervals of a rectilinear polygon along the line at height y, by the even-odd rule."""
    points = polygon.points
    xs = []
    for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
        if abs(x0 - x1) < 1e-9 and min(y0, y1) < y < max(y0, y1):
            xs.append(x0)
        elif abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
            raise LayoutError(f"a polygon edge from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) is not rectilinear")
    xs.sort()
    return list(zip(xs[0::2], xs[1::2]))


def region_rects(region, layer):
    """Rectangles that tile a rectilinear region, each as tall as the region allows."""
    heights = sorted({snap(y) for polygon in region for _, y in polygon.points})
    slabs = []
    for low, high in zip(heights, heights[1:]):
        middle = (low + high) / 2
        spans = sorted(span for polygon in region for span in crossings(polygon, middle))
        joined = []
        for x0, x1 in spans:
            if joined and x0 <= joined[-1][1] + 1e-9:
                joined[-1] = (joined[-1][0], max(joined[-1][1], x1))
            else:
                joined.append((x0, x1))
        slabs += [Rect(layer, snap(x0), low, snap(x1), high) for x0, x1 in joined if snap(x1) > snap(x0)]
    slabs.sort(key=lambda rect: (rect.x0, rect.x1, rect.y0))
    merged = []
    for rect in slabs:
        last = merged[-1] if merged else None
        if last and (last.x0, last.x1) == (rect.x0, rect.x1) and abs(last.y1 - rect.y0) < TOLERANCE:
            merged[-1] = replace(last, y1=rect.y1)
        else:
            merged.append(rect)
    return merged


def write_gds(layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for rect in layout.rects:
        layer, datatype = LAYERS[rect.layer]
        cell.add(gdstk.rectangle((snap(rect.x0), snap(rect.y0)), (snap(rect.x1), snap(rect.y1)), layer=layer, datatype=datatype))
    for label in layout.labels:
        layer, texttype = LABELS[label.layer]
        cell.add(gdstk.Label(label.text, (snap(label.x), snap(label.y)), layer=layer, texttype=texttype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def read_gds(path, name=None):
    """A flat layout of rectangles. Pin purposes are dropped; they are redrawn from the labels."""
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"{path}: cannot read GDS ({error})") from None
    tops = library.top_level()
    if not tops:
        raise LayoutError(f"{path}: the GDS holds no cell")
    cell = next((one for one in tops if one.name == name), None) if name else tops[0] if len(tops) == 1 else None
    if cell is None:
        raise LayoutError(f"{path}: no single top cell{f' named {name}' if name else ''}")
    cell = cell.copy(cell.name).flatten()
    rects, labels = [], []
    for polygon in cell.polygons:
        number = (polygon.layer, polygon.datatype)
        if number in PIN_NAMES:
            continue
        if number not in NAMES:
            raise LayoutError(f"{path}: shape on layer {number[0]}/{number[1]}, which the retargeter does not know")
        points = polygon.points
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-9:
            raise LayoutError(f"{path}: a {NAMES[number]} polygon at ({x0:.3f}, {y0:.3f}) is not a rectangle")
        rects.append(Rect(NAMES[number], snap(x0), snap(y0), snap(x1), snap(y1)))
    for label in cell.labels:
        number = (label.layer, label.texttype)
        if number in LABEL_NAMES:
            labels.append(Label(label.text, LABEL_NAMES[number], snap(label.origin[0]), snap(label.origin[1])))
    boundary = [rect for rect in rects if rect.layer == "prBoundary"]
    if len(boundary) != 1:
        raise LayoutError(f"{path}: expected one prBoundary rectangle, found {len(boundary)}")
    outline = boundary[0]
    if outline.x0 != 0 or outline.y0 != 0:
        raise LayoutError(f"{path}: the cell outline does not start at the origin")
    return Layout(cell.name, outline.x1, outline.y1, rects, labels)
