import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from ..retarget import lef
from .config import read_toml

ROOT = Path(__file__).resolve().parents[2]
DESCRIPTION = ROOT / "cells" / "characterise.toml"
SUPPLIES = ("VDD", "VSS")
STORED = ("IQ", "IQN")     # the ff group's variables, which output functions may read


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Search:
    """Searches of setup, hold, recovery, removal and pulse width."""
    steps: int         # most trials of one search
    window: tuple      # seconds, of the first search of each table
    span: float        # half-width of a window about a guess from earlier results
    ramp_share: float  # widening of that window per second of change in each ramp
    pushout: float     # CLK to Q push-out at the limit, as a share of the delay
    reach: float       # seconds, first step from a guess from earlier results
    resolution: float  # seconds, widest bracket that ends a search
    resolution_share: float   # of the sum of the search's ramps, where that is wider


@dataclass(frozen=True)
class Grid:
    slews: tuple      # seconds
    loads: tuple      # farads at drive 1
    capacitance_point: tuple
    reference_point: tuple
    constraint_slews: tuple = ()   # seconds, a subset of slews
    search: Search = None


@dataclass(frozen=True)
class Arc:
    """One input edge that moves one output, with the other inputs held."""
    related: str
    pin: str
    sense: str        # positive_unate or negative_unate
    side: tuple       # ((input, level), ...) of the other inputs


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict   # {output: Liberty function}
    drive: int
    clock: str = ""   # clocked_on of the ff group, rising edge
    next_state: str = ""
    save: str = ""    # retention controls, active high
    restore: str = ""
    backup: tuple = ()   # supplies that stay up while VDD is off
    retention: str = ""  # the Liberty retention_cell class
    balloon: str = ""    # the labelled net that holds Q's value
    latches: tuple = ()  # the schematic's nets of the master and slave latches that stand at IQ's level while the clock is high

    @property
    def sequential(self):
        return bool(self.clock)

    @property
    def controls(self):
        """The retention inputs, which stay low through every table but their own."""
        return tuple(pin for pin in (self.save, self.restore) if pin)

    @property
    def supplies(self):
        return ("VDD", *self.backup)

    @property
    def data(self):
        """The input that next_state reads."""
        return next(pin for pin in self.inputs if pin != self.clock and pin not in self.controls)

    def loads(self, grid):
        return tuple(load * self.drive for load in grid.loads)

    def value(self, output, levels):
        return evaluate(self.functions[output], levels)

    def stored(self, output, stored):
        """The output's level with stored in IQ."""
        return self.value(output, {"IQ": stored, "IQN": 1 - stored})

    def captured(self, levels):
        """What the ff stores at a clock edge with these input levels."""
        return evaluate(self.next_state, levels)

    def states(self):
        """Every input vector, as {input: level}, and for a register each stored level too, as {..., output: level}.

        Retention controls stay low, since these are the states of a cell in use with VDD up.
        """
        moving = [pin for pin in self.inputs if pin not in self.controls]
        vectors = [dict(zip(moving, levels)) | dict.fromkeys(self.controls, 0) for levels in itertools.product((0, 1), repeat=len(moving))]
        if not self.sequential:
            return vectors
        return [vector | {pin: self.stored(pin, stored) for pin in self.outputs} for vector in vectors for stored in (0, 1)]

    def arcs(self):
        """Combinational arcs; a register's are planned apart."""
        if self.sequential:
            return []
        found = []
        for pin, related in itertools.product(self.outputs, self.inputs):
            others = [name for name in self.inputs if name != related]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = (self.value(pin, side | {related: level}) for level in (0, 1))
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    found.append(Arc(related, pin, sense, tuple(side.items())))
        return found


def evaluate(function, levels):
    """The value of a Liberty function at {pin: 0 or 1}.

    Inversion (! and a trailing ') binds first, then ^, then & * and a space, then | and +.
    """
    tokens = re.findall(r"[A-Za-z_]\w*|\S", function)
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take(expected=None):
        nonlocal at
        token = peek()
        if token is None or (expected and token != expected):
            raise CellError(f"cannot read function {function!r}")
        at += 1
        return token

    def primary():
        token = take()
        if token == "(":
            value = either()
            take(")")
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise CellError(f"function {function!r} names {token}, which is no input")
            value = int(levels[token])
        else:
            raise CellError(f"cannot read {token!r} in function {function!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def inverted():
        if peek() == "!":
            take()
            return 1 - inverted()
        return primary()

    def exclusive():
        value = inverted()
        while peek() == "^":
            take()
            value ^= inverted()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*") or (peek() is not None and (peek() in "!(" or re.fullmatch(r"\w+", peek()))):
            if peek() in ("&", "*"):
                take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    value = either()
    if at != len(tokens):
        raise CellError(f"cannot read {tokens[at]!r} in function {function!r}")
    return value


def load(names=None, path=DESCRIPTION, cells_folder=ROOT / "cells"):
    """(grid, {name: Cell}) from the description and the cells' schematics and Verilog."""
    description = read_toml(path, CellError, "cell description")
    try:
        raw = description["grid"]
        grid = Grid(tuple(value * 1e-9 for value in raw["slews_ns"]), tuple(value * 1e-12 for value in raw["loads_pf"]),
                    tuple(raw["capacitance_point"]), tuple(raw["reference_point"]),
                    tuple(value * 1e-9 for value in raw.get("constraint_slews_ns", ())), search(description, path))
    except KeyError as error:
        raise CellError(f"{path}: [grid] needs {error}") from None
    for axis, values in (("slews_ns", grid.slews), ("loads_pf", grid.loads)):
        if len(values) < 2 or values[0] <= 0 or any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise CellError(f"{path}: {axis} must hold two or more positive values in rising order")
    for key in ("capacitance_point", "reference_point"):
        point = getattr(grid, key)
        if len(point) != 2 or not (0 <= point[0] < len(grid.slews) and 0 <= point[1] < len(grid.loads)):
            raise CellError(f"{path}: {key} {list(point)} lies outside the grid")
    if grid.capacitance_point[1] != 0:
        raise CellError(f"{path}: capacitance_point must be at the lightest load")
    if any(slew not in grid.slews for slew in grid.constraint_slews) or list(grid.constraint_slews) != sorted(set(grid.constraint_slews)):
        raise CellError(f"{path}: constraint_slews_ns must be slews of slews_ns, in rising order")
    entries = description.get("cell", {})
    found = {}
    for name in names or entries:
        if name not in entries:
            raise CellError(f"{path} does not describe {name}")
        try:
            ports = lef.subckt_ports(Path(cells_folder) / f"{name}.spice", name)
            directions = {port: way.lower() for port, way in lef.verilog_directions(Path(cells_folder) / f"{name}.v").items()}
        except (OSError, lef.LefError) as error:
            raise CellError(f"{name}: {error}") from None
        retention = entries[name].get("retention", {})
        if not isinstance(retention, dict) or set(retention) - {"save", "restore", "backup", "class", "balloon"}:
            raise CellError(f"{name}: retention must be a table of save, restore, backup, class and balloon")
        backup = tuple(retention.get("backup", "").split())
        signals = [port for port in ports if port not in SUPPLIES + backup]
        if missing := [port for port in SUPPLIES + backup if port not in ports]:
            raise CellError(f"{name} has no port {', '.join(missing)}")
        inputs = tuple(port for port in signals if directions.get(port) == "input")
        outputs = tuple(port for port in signals if directions.get(port) == "output")
        functions = dict(entries[name].get("function", {}))
        if set(functions) != set(outputs):
            raise CellError(f"{name}: functions are given for {sorted(functions)}, and the outputs are {list(outputs)}")
        if len(inputs) + len(outputs) != len(signals):
            raise CellError(f"{name}: every signal port must be an input or an output")
        drive = entries[name].get("drive", 1)
        if not isinstance(drive, int) or drive < 1:
            raise CellError(f"{name}: drive must be a whole number from 1, not {drive!r}")
        register = entries[name].get("ff", {})
        if not isinstance(register, dict):
            raise CellError(f"{name}: ff must be a table of clocked_on and next_state")
        cell = Cell(name, tuple(ports), inputs, outputs, functions, drive, register.get("clocked_on", ""), register.get("next_state", ""),
                    retention.get("save", ""), retention.get("restore", ""), backup, retention.get("class", ""),
                    retention.get("balloon", ""), tuple(entries[name].get("latches", ())))
        if register:
            check_register(cell, grid, path)
        if retention:
            check_retention(cell)
        for output in outputs:
            cell.value(output, dict.fromkeys(inputs, 0) | (dict(zip(STORED, (0, 1))) if cell.sequential else {}))
        found[name] = cell
    return grid, found


def budget(path=DESCRIPTION):
    """{(cell, corner): accepted time points} that each register session may take."""
    rows = read_toml(path, CellError, "cell description").get("budget")
    if not isinstance(rows, dict) or not rows:
        raise CellError(f"{path} has no [budget] of time points")
    found = {}
    for cell, corners in rows.items():
        if not isinstance(corners, dict) or not corners:
            raise CellError(f"{path}: [budget.{cell}] must give time points by corner")
        for corner, points in corners.items():
            if not isinstance(points, int) or isinstance(points, bool) or points <= 0:
                raise CellError(f"{path}: the budget of {cell} at {corner} must be a whole number of time points, not {points!r}")
            found[cell, corner] = points
    return found


def search(description, path):
    """The [search] settings, or None where no register needs them."""
    if "search" not in description:
        return None
    raw = description["search"]
    try:
        found = Search(raw["steps"], tuple(value * 1e-9 for value in raw["window_ns"]), raw["span_ns"] * 1e-9, raw["ramp_share"],
                       raw["pushout"], raw["reach_ns"] * 1e-9, raw["resolution_ns"] * 1e-9, raw["resolution_share"])
    except KeyError as error:
        raise CellError(f"{path}: [search] needs {error}") from None
    except TypeError:
        raise CellError(f"{path}: [search] window_ns must be a list of two numbers") from None
    if not isinstance(found.steps, int) or not 2 <= found.steps <= 16:
        raise CellError(f"{path}: [search] steps must be a whole number from 2 to 16")
    if len(found.window) != 2 or found.window[0] >= found.window[1] or found.span <= 0 or found.ramp_share < 0 or not 0 < found.pushout < 1:
        raise CellError(f"{path}: [search] needs a rising window_ns, a positive span_ns, a ramp_share of 0 or more "
                        "and a pushout between 0 and 1")
    if not 0 < found.resolution <= found.reach < found.span or not 0 <= found.resolution_share < 0.01:
        raise CellError(f"{path}: [search] needs 0 < resolution_ns <= reach_ns < span_ns and a resolution_share from 0 to 0.01")
    return found


def check_register(cell, grid, path):
    """A register has one clock, one data input that next_state reads, and one output of IQ or IQN."""
    name = cell.name
    if not (cell.clock and cell.next_state):
        raise CellError(f"{name}: ff needs clocked_on and next_state")
    if len(cell.latches) != 2 or not all(isinstance(net, str) and re.fullmatch(r"[A-Za-z_]\w*", net) and net not in cell.ports
                                         for net in cell.latches):
        raise CellError(f"{name}: a register needs latches, its inner nets of the master and the slave at IQ's level while the clock is high")
    if cell.clock not in cell.inputs:
        raise CellError(f"{name}: clocked_on {cell.clock!r} must be an input, on its rising edge")
    if len(cell.inputs) - len(cell.controls) != 2 or len(cell.outputs) != 1:
        raise CellError(f"{name}: a register needs exactly a clock, one data input and one output, besides its retention controls")
    for level in (0, 1):
        if cell.captured({cell.data: level}) != level:
            raise CellError(f"{name}: next_state {cell.next_state!r} must be the data input {cell.data}")
    (output,) = cell.outputs
    if {cell.stored(output, 0), cell.stored(output, 1)} != {0, 1}:
        raise CellError(f"{name}: {output} must follow IQ or IQN")
    if len(grid.constraint_slews) < 2 or grid.search is None:
        raise CellError(f"{path}: a register needs [grid] constraint_slews_ns and [search]")


def check_retention(cell):
    """A retention register has a save and a restore input, a backup supply and a class name."""
    name = cell.name
    if not cell.sequential:
        raise CellError(f"{name}: retention needs an ff")
    for role in ("save", "restore"):
        pin = getattr(cell, role)
        if pin not in cell.inputs or pin == cell.clock:
            raise CellError(f"{name}: retention {role} {pin!r} must be an input other than the clock")
    if cell.save == cell.restore or not cell.backup or not cell.retention or not cell.balloon:
        raise CellError(f"{name}: retention needs two distinct controls, a backup supply, a class and a balloon net")
