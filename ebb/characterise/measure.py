import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DELAY, SLEW_LOW, SLEW_HIGH = 0.5, 0.2, 0.8
SETTLED = 0.02                       # of the swing, at the end of each window
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ACCEPTED = re.compile(r"(?m)^Accepted timepoints\s*=(.*)$")


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Held:
    """An input edge that the output rides out."""
    energy: float
    input_charge: float


@dataclass(frozen=True)
class Edge:
    rising: bool
    delay: float       # from the input's 50% point to the output's
    slew: float        # 20% to 80%
    energy: float      # from VDD, beyond its standing current
    input_charge: float


def read_waves(path, names, stop):
    """{name: array} from a wrdata file with one time column; it must run to stop."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"ngspice wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: cannot read {line.strip()!r}") from None
        if len(values) != len(names) + 1 or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path.name} line {number}: expected {len(names) + 1} numbers, read {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds no waveform")
    data = np.array(rows).T
    if data[0, -1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path.name} ends at {data[0, -1]:.4g} s, before {stop:.4g} s")
    return {"time": data[0]} | {name: column for name, column in zip(names, data[1:])}


def read_prints(text, names):
    """{name: value} of ngspice 'print' lines; every name must be there exactly once."""
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text):
        if name in names:
            if name in found:
                raise MeasureError(f"ngspice printed {name} twice")
            found[name] = float(value)
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"ngspice printed no {', '.join(missing[:3])}" + " and more" * (len(missing) > 3))
    return found


def time_points(text, runs=1):
    """Accepted time points of each of runs transients, from ngspice's readings just before and after each."""
    readings = []
    for value in ACCEPTED.findall(text):
        if not re.fullmatch(r"\s*\d+\s*", value):
            raise MeasureError(f"cannot read the time point count {value.strip()!r}")
        readings.append(int(value))
    if len(readings) != 2 * runs:
        raise MeasureError(f"ngspice gave {len(readings)} time point counts for {runs} transients, not {2 * runs}")
    counts = [after - before for before, after in zip(readings[::2], readings[1::2])]
    if any(count <= 0 for count in counts):
        raise MeasureError("a transient accepted no time points")
    return counts


def crossing(time, volts, level, rising, start, end):
    """The last time in [start, end] at which volts crosses level in the given sense, or None."""
    inside = (time >= start) & (time <= end)
    index = np.flatnonzero(inside)
    if len(index) < 2:
        return None
    t, v = time[index], volts[index] - level
    if not rising:
        v = -v
    hits = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if not len(hits):
        return None
    at = hits[-1]
    return float(t[at] + (t[at + 1] - t[at]) * (-v[at]) / (v[at + 1] - v[at]))


def integral(time, current, start, end):
    """The charge of current over [start, end], less the current that stands at its end.

    The standing current is the mean over the window's last tenth, short of its last hundredth, because the
    next edge may begin at end itself and the point after it already carries that edge's current.
    """
    inside = (time >= start) & (time <= end)
    t, i = time[inside], current[inside]
    if len(t) < 2:
        raise MeasureError(f"no time points between {start:.4g} and {end:.4g} s")
    span = end - start
    tail = np.linspace(end - span / 10, end - span / 100, 91)
    standing = float(np.mean(np.interp(tail, time, current)))
    return float(np.trapezoid(i - standing, t))


def names(supply):
    """A supply's current probe, or several whose sum is taken."""
    return (supply,) if isinstance(supply, str) else tuple(supply)


def rose(waves, output, vdd, start, end):
    """Whether output went from low to high between start and end."""
    volts = waves[output]
    return float(np.interp(start, waves["time"], volts)) < vdd / 2 < float(np.interp(end, waves["time"], volts))


def edge(waves, output, source, supply, vdd, middle, start, end):
    """The output edge in the window [start, end] after the input crossed 50% at middle.

    The sense is read from the waveform, so a table is picked by what the output did.
    """
    volts = waves[output]
    first, last = (float(np.interp(at, waves["time"], volts)) for at in (start, end))
    for level in (first, last):
        if min(level, vdd - level) > SETTLED * vdd:
            raise MeasureError(f"{output} stands at {level:.3g} V at a window edge, so it has not settled")
    if abs(last - first) < 0.5 * vdd:
        raise MeasureError(f"{output} did not switch between {start:.4g} and {end:.4g} s")
    rising = last > first
    times = [crossing(waves["time"], volts, share * vdd, rising, start, end) for share in (DELAY, SLEW_LOW, SLEW_HIGH)]
    if None in times:
        raise MeasureError(f"{output} does not cross every threshold between {start:.4g} and {end:.4g} s")
    half, low, high = times
    delivered = -sum(integral(waves["time"], waves[name], start, end) for name in names(supply))
    taken = -integral(waves["time"], waves[source], start, end)
    return Edge(rising, half - middle, abs(high - low), vdd * delivered, taken)


def held(waves, output, source, supply, vdd, start, end):
    """Energy and input charge over [start, end], in which output must stand at a rail and never reach the other half."""
    time, volts = waves["time"], waves[output]
    first, last = (float(np.interp(at, time, volts)) for at in (start, end))
    for level in (first, last):
        if min(level, vdd - level) > SETTLED * vdd:
            raise MeasureError(f"{output} stands at {level:.3g} V at a window edge, so it has not settled")
    inside = (time >= start) & (time <= end)
    if np.abs(volts[inside] - first).max(initial=abs(last - first)) >= 0.5 * vdd:
        raise MeasureError(f"{output} moved by half its swing or more between {start:.4g} and {end:.4g} s, where it must hold")
    delivered = -sum(integral(time, waves[name], start, end) for name in names(supply))
    taken = -integral(time, waves[source], start, end)
    return Held(vdd * delivered, taken)
