import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from .geometry import TOLERANCE

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    name: str
    height: float
    site: str
    site_width: float
    grid: float
    rails: dict
    tracks: dict
    bands: dict
    nwell: dict
    implant: dict
    hvtp: dict
    vddb: dict
    island: dict

    def band(self, name):
        low, high = self.bands[name]
        return float(low), float(high)

    def island_cell(self):
        """This row as an island cell sees it, with the island band and the lower band that moves with it."""
        island = self.island
        bands = self.bands | {"island": island["band"], "nmos": island.get("nmos", self.bands["nmos"])}
        implant = self.implant | {"nsdm": island.get("nsdm", self.implant["nsdm"])}
        return replace(self, bands=bands, implant=implant)

    def band_of(self, bottom, top):
        """The nmos or pmos band that holds [bottom, top], or None. Island devices are known by their nwell."""
        for name in ("nmos", "pmos"):
            low, high = self.band(name)
            if bottom >= low - TOLERANCE and top <= high + TOLERANCE:
                return name
        return None

    def vddb_track(self):
        half = self.vddb["width"] / 2
        return self.vddb["y"] - half, self.vddb["y"] + half

    def li1_track(self, index):
        return self.tracks["li1_x0"] + index * self.tracks["li1_pitch"]

    def column(self, index):
        return index * self.tracks["column"]


def load(name):
    path = Path(name) if str(name).endswith(".toml") else TEMPLATES / f"{name}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"no template file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    fields = Template.__dataclass_fields__
    missing = [key for key in fields if key not in data]
    if missing:
        raise TemplateError(f"{path}: missing {', '.join(missing)}")
    template = Template(**{key: data[key] for key in fields})
    for name in ("nmos", "pmos"):
        low, high = template.band(name)
        if not 0 < low < high < template.height:
            raise TemplateError(f"{path}: band {name} [{low}, {high}] is not inside the row")
    return template


# ISLAND CLEARANCE

def island_gaps(template, island, width):
    """Gaps from an nwell island to the nwell it meets across each rail and side edge.

    island is (x0, y0, x1, y1) in the cell. A cell meets a copy of itself
    mirrored across the VSS rail and across each side edge, and across the VDD
    rail it meets the flipped row nwell of the row above, which its own row
    nwell joins.
    """
    x0, y0, x1, y1 = island
    row_low = template.nwell["row"][0]
    return {
        "VSS rail": 2 * y0,
        "VDD rail": 2 * (template.height - y1),
        "row nwell": row_low - y1,
        "left edge": 2 * x0,
        "right edge": 2 * (width - x1),
    }


def check_island(template, island, width, spacing):
    """Raise TemplateError naming every side where the island is closer than spacing to another nwell."""
    short = {side: gap for side, gap in island_gaps(template, island, width).items() if gap < spacing - TOLERANCE}
    if short:
        sides = ", ".join(f"{side} {gap:.3f} um" for side, gap in short.items())
        raise TemplateError(f"{template.name}: island {island} is closer than {spacing} um to another nwell: {sides}")
