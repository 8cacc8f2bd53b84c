from dataclasses import dataclass

from ..geometry import TOLERANCE
from ..template import Template


@dataclass(frozen=True)
class YMap:
    """A monotone piecewise-linear map of y, with slope 1 beyond its first and last points."""
    points: tuple

    def __post_init__(self):
        for (s0, t0), (s1, t1) in zip(self.points, self.points[1:]):
            if not (s1 > s0 and t1 - t0 >= s1 - s0 - TOLERANCE):
                raise ValueError(f"y map is not monotone and stretching between {s0} and {s1}")

    def __call__(self, y):
        points = self.points
        if y <= points[0][0]:
            return y + points[0][1] - points[0][0]
        for (s0, t0), (s1, t1) in zip(points, points[1:]):
            if y <= s1:
                return t0 + (y - s0) * (t1 - t0) / (s1 - s0)
        return y + points[-1][1] - points[-1][0]

    def shift(self, y):
        return self(y) - y


def device_map(source: Template, target: Template):
    """Rails and device bands move rigidly; only the gap between the bands stretches."""
    nmos_s, nmos_t = source.band("nmos"), target.band("nmos")
    pmos_s, pmos_t = source.band("pmos"), target.band("pmos")
    if abs(nmos_t[1] - nmos_s[1]) > TOLERANCE:
        raise ValueError("the nmos band must keep its distance from the VSS rail")
    if abs((pmos_t[0] - pmos_s[0]) - (target.height - source.height)) > TOLERANCE:
        raise ValueError("the pmos band must keep its distance from the VDD rail")
    return YMap(((nmos_s[1], nmos_t[1]), (pmos_s[0], pmos_t[0])))


def island_map(source: Template, target: Template):
    """The device map of an island cell. Its lower band, from the nmos band to
    the island top, moves up with the island as one rigid group, and the rails
    keep their place."""
    shift = target.island["y"][0] - source.island["y"][0]
    nmos_s, nmos_t = source.band("nmos"), target.island_cell().band("nmos")
    if abs(target.island["y"][1] - source.island["y"][1] - shift) > TOLERANCE:
        raise ValueError("the island must keep its height")
    if abs(nmos_t[0] - nmos_s[0] - shift) > TOLERANCE or abs(nmos_t[1] - nmos_s[1] - shift) > TOLERANCE:
        raise ValueError("the nmos band of an island cell must move with its island")
    pmos_s, pmos_t = source.band("pmos"), target.band("pmos")
    if abs((pmos_t[0] - pmos_s[0]) - (target.height - source.height)) > TOLERANCE:
        raise ValueError("the pmos band must keep its distance from the VDD rail")
    rail = source.rails["met1_width"] / 2
    low = min(nmos_s[0], source.island["y"][0])
    high = max(nmos_s[1], source.island["y"][1])
    return YMap(((rail, rail), (low, low + shift), (high, high + shift), (pmos_s[0], pmos_t[0])))


def metal2_map(source: Template, target: Template):
    """Met2 and via follow the rails and the VDDB track."""
    rail_s, rail_t = source.rails["met1_width"] / 2, target.rails["met1_width"] / 2
    low_s, high_s = source.vddb_track()
    low_t, high_t = target.vddb_track()
    return YMap(((rail_s, rail_t), (low_s, low_t), (high_s, high_t),
                 (source.height - rail_s, target.height - rail_t)))
