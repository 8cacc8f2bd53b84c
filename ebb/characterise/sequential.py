import itertools
from collections import defaultdict, deque
from dataclasses import dataclass, field

import numpy as np

from . import measure, tables
from .session import ABSTOL, START, SETTLE_OHMS, STEP_MOST, Pipe, Session, SessionError

SETTLE = 1e-9          # after each edge, with the output's RC added where it switches
HOLD = 1e-3            # per leakage state
HOLD_STEP = 1e-4
TOUCH = 1e-15          # edges of one input closer than this meet


class SearchError(ValueError):
    pass


class BelowWindow(SearchError):
    """The trial passed everywhere it was tried, down to the bottom of its window."""


def ramp(slew):
    return slew / (measure.SLEW_HIGH - measure.SLEW_LOW)


@dataclass(frozen=True)
class Event:
    pin: str
    level: int         # after the edge
    slew: float
    at: float          # where the ramp crosses 50%

    @property
    def begin(self):
        return self.at - ramp(self.slew) / 2

    @property
    def end(self):
        return self.at + ramp(self.slew) / 2


@dataclass
class Stimulus:
    """Input edges from a start state, one after another, with named windows to measure."""
    start: dict        # {input: level}
    load: float        # on the output
    stored: dict = field(default_factory=dict)     # {held net: level} at the start
    step: float = STEP_MOST
    events: list = field(default_factory=list)
    windows: dict = field(default_factory=dict)   # {name: (measured event, window start, window end)}
    time: float = START                            # where the next edge may begin

    def edge(self, pin, level, slew, settle, name=None):
        return self.place([Event(pin, level, slew, self.time + ramp(slew) / 2)], settle, name)

    def race(self, first, second, gap, settle, name=None, measured=0):
        """Two edges, each (pin, level, slew), the second's middle gap after the first's; gap may be negative."""
        lead = max(ramp(first[2]) / 2, ramp(second[2]) / 2 - gap)
        one = Event(*first, self.time + lead)
        return self.place([one, Event(*second, one.at + gap)], settle, name, measured)

    def place(self, events, settle, name, measured=0):
        for event in events:
            earlier = [other for other in self.events if other.pin == event.pin]
            if earlier and earlier[-1].end > event.begin + TOUCH:
                raise SessionError(f"edges of {event.pin} overlap at {event.at:.4g} s")
            self.events.append(event)
        self.time = max(event.end for event in events) + settle
        if name is not None:
            self.windows[name] = (events[measured], min(event.begin for event in events), self.time)
        return events[measured]

    def wait(self, settle, name):
        """Hold the inputs, and measure the time held as a window of the last edge, if any."""
        self.windows[name] = (self.events[-1] if self.events else None, self.time, self.time + settle)
        self.time += settle

    @property
    def stop(self):
        return self.time

    def level(self, pin):
        """The pin's level after its last edge so far."""
        edges = [event for event in self.events if event.pin == pin]
        return max(edges, key=lambda event: event.at).level if edges else self.start[pin]

    def loads(self, outputs):
        return dict.fromkeys(outputs, self.load)

    def levels(self, inputs, vdd):
        """{input: PWL points}."""
        found = {}
        for pin in inputs:
            level = self.start[pin]
            points = [(0.0, level * vdd)]
            for event in sorted((event for event in self.events if event.pin == pin), key=lambda event: event.at):
                if event.begin > points[-1][0] + TOUCH:
                    points.append((event.begin, level * vdd))
                points.append((event.end, event.level * vdd))
                level = event.level
            found[pin] = points + [(max(1.0, 2 * self.stop), level * vdd)]
        return found


def bisect(works, low, high, steps, floor=False):
    """The least x in [low, high] at which works(x) holds, to (high - low) / 2**steps, by at most steps calls.

    A plain halving of the window from its middle, against which the searches of search() are checked. The answer
    is the passing end of the last bracket. Where no call failed or none passed, the answer lies outside the window
    (or within one step of its edge), and that is an error. With floor, low itself is a valid answer, and it is tried
    first.
    """
    passed = failed = None
    if floor:
        if works(low):
            return low
        failed, steps = low, steps - 1
    for _ in range(steps):
        middle = ((low if failed is None else failed) + (high if passed is None else passed)) / 2
        if works(middle):
            passed = middle
        else:
            failed = middle
    if passed is None:
        raise SearchError(f"it still fails at {failed * 1e12:.4g} ps, so it lies above the window "
                          f"{low * 1e12:.4g} to {high * 1e12:.4g} ps")
    if failed is None:
        raise SearchError(f"it already works at {passed * 1e12:.4g} ps, so it lies below the window "
                          f"{low * 1e12:.4g} to {high * 1e12:.4g} ps")
    return passed


def search(trial, guess, low, high, steps, reach, resolution, floor=False):
    """The least x in [low, high] at which trial(x) passes, to resolution, by at most steps trials.

    trial(x) is the excess of the output's delay over its limit, negative where the trial passes, or None where
    the output never took its level. The first trial is at guess. Until a pass and a failure bracket the answer,
    each trial steps on from the last by a reach that doubles, or goes a tenth past the root of the line through
    the last two trials where both have an excess and that root lies within the reach. After that each trial is at
    the root of the line through the bracket's ends where both have an excess, and at the bracket's middle where
    they do not or where the same end has moved twice running. The search stops once the bracket is no wider than
    resolution, and its answer is the passing end. A search that does not bracket its answer within the window, or
    does not narrow it to resolution in steps trials, fails. With floor, low itself is a valid answer, and it is
    tried first.
    """
    passed = failed = None        # [x, excess] of the least pass and of the greatest failure
    moved = None                  # the end that the last trial replaced
    tried, trials = 0, []

    def take(x):
        nonlocal passed, failed, tried
        tried += 1
        excess = trial(x)
        trials.append((x, excess))
        if excess is not None and excess <= 0:
            passed = [x, excess]
            return "passed"
        failed = [x, excess]
        return "failed"

    def onward(end, way):
        """The next trial past end, way being -1 below a pass and +1 above a failure."""
        nonlocal reach
        step = reach
        reach *= 2
        (before, early), (last, late) = trials[-2:] if len(trials) > 1 else (trials[-1], trials[-1])
        if early is not None and late is not None and late != early and before != last:
            root = last - late * (last - before) / (late - early)
            beyond = (root - end) * way + max(resolution, abs(root - end) / 10)
            if resolution <= beyond <= step:
                step = beyond
        return min(max(end + way * step, low), high)

    x = min(max(guess, low), high)
    if floor:
        if take(low) == "passed":
            return low
        x = min(max(guess, low + reach), high)
    while tried < steps:
        side = take(x)
        if passed and failed and abs(passed[0] - failed[0]) <= resolution * (1 + 1e-9):
            return passed[0]
        if passed is None:
            x = onward(failed[0], 1)
        elif failed is None:
            x = onward(passed[0], -1)
        else:
            # A line through a flat end and a steep one lands hard by the same end each time, so where that end has
            # moved twice running the bracket is halved instead.
            twice, moved = side == moved, side
            x = (passed[0] + failed[0]) / 2
            if not twice and failed[1] is not None and failed[1] > passed[1]:
                root = passed[0] + (failed[0] - passed[0]) * passed[1] / (passed[1] - failed[1])
                # A root hard by one end moves a little inside, so that a trial can close the bracket from either side.
                margin = min(resolution / 2, abs(passed[0] - failed[0]) / 2)
                x = min(max(root, min(passed[0], failed[0]) + margin), max(passed[0], failed[0]) - margin)
        if x in {end[0] for end in (passed, failed) if end}:
            break
    window = f"the window {low * 1e12:.4g} to {high * 1e12:.4g} ps"
    if passed is None:
        raise SearchError(f"it still fails at {failed[0] * 1e12:.4g} ps, so it lies above {window}")
    if failed is None:
        raise BelowWindow(f"it already works at {passed[0] * 1e12:.4g} ps, so it lies below {window}")
    raise SearchError(f"after {tried} trials it lies between {failed[0] * 1e12:.4g} and {passed[0] * 1e12:.4g} ps, "
                      f"wider than {resolution * 1e12:.4g} ps")


def predict(table, index):
    """A first guess at table[index] from the entries found before it: the plane through the three entries above
    and to the left where they exist, or the nearest one found."""
    if len(index) == 2 and all(index):
        i, j = index
        return table[i - 1, j] + table[i, j - 1] - table[i - 1, j - 1]
    return table[neighbour(index) if len(index) == 2 else (index[0] - 1,)]


def neighbour(index):
    """The table entry whose result centres the search at index: the left one, or the one above in the first column."""
    i, j = index
    return (i, j - 1) if j else (i - 1, 0)


@dataclass
class Register(Session):
    """One ngspice process for a register at one corner, fed through a pipe, since each search step needs the last answer."""
    grid: object = None
    ngspice: str = "ngspice"
    minutes: int = 30
    simulated: int = 0     # transients so far
    loaded: dict = None    # the parameters of the circuit now
    points: dict = field(default_factory=dict)   # {kind of run: (transients, accepted time points)}
    leading: dict = field(default_factory=dict)  # {kind of search: the level that set its last answer}

    @property
    def where(self):
        return f"{self.cell.name} at {self.corner.name}"

    @property
    def output(self):
        return self.cell.outputs[0]

    @property
    def light(self):
        return self.cell.loads(self.grid)[0]

    @property
    def balloon(self):
        """The balloon's probe."""
        return f"v(xdut.{self.node(self.cell.balloon)})"

    # CIRCUIT

    def held_nets(self):
        """The nets whose start levels each run sets: the latches, and a retention register's balloon."""
        return (*self.cell.latches, *([self.cell.balloon] if self.cell.balloon else []))

    def initial_lines(self):
        # Each run starts with its stored levels set as initial conditions, which stand in for a clock pulse or a save.
        lines = []
        for net in self.held_nets():
            lines += [f".param start_{self.node(net)}=0", f".ic v(xdut.{self.node(net)})={{start_{self.node(net)}}}"]
        return lines

    def probes(self):
        return super().probes() + [self.balloon] * bool(self.cell.balloon)

    def parameters(self, stimulus):
        """{parameter: value} of a run's loads and start levels."""
        loads = {f"load_{self.node(pin)}": load for pin, load in stimulus.loads(self.cell.outputs).items()}
        return loads | {f"start_{self.node(net)}": level * self.corner.vdd for net, level in stimulus.stored.items()}

    # STIMULI

    def switch_settle(self, load):
        return SETTLE + SETTLE_OHMS * load / self.cell.drive

    def stimulus(self, start, load, stored=0, balloon=None, fall=True):
        """A run from start levels with the controls low unless start says, IQ at stored and the balloon at balloon (or at stored).

        Where the clock starts high, it first falls unless fall is false, so that the nodes that float while it is low
        carry the charge that a high clock leaves on them, as after a clock pulse.
        """
        cell = self.cell
        held = dict.fromkeys(cell.latches, stored) | ({cell.balloon: stored if balloon is None else balloon} if cell.balloon else {})
        stimulus = Stimulus(dict.fromkeys(cell.controls, 0) | dict(start), load, held)
        if stimulus.start[cell.clock] and fall:
            stimulus.edge(cell.clock, 0, self.grid.slews[0], SETTLE)
        return stimulus

    def store(self, stimulus, level):
        """Data takes level where it is not there yet, and a fast clock pulse stores it."""
        cell, fast = self.cell, self.grid.slews[0]
        if stimulus.level(cell.data) != level:
            stimulus.edge(cell.data, level, fast, SETTLE)
        stimulus.edge(cell.clock, 1, fast, self.switch_settle(stimulus.load))
        stimulus.edge(cell.clock, 0, fast, SETTLE)

    def clock_run(self, load, side=None, balloon=None, energy=False):
        """At each slew the output takes each level on a clock edge. With energy, the clock then rises and falls again
        with nothing to store."""
        cell, fast = self.cell, self.grid.slews[0]
        stimulus = self.stimulus({cell.clock: 1, cell.data: 0} | (side or {}), load, 0, balloon)
        for at, slew in enumerate(self.grid.slews):
            for level in (1, 0):
                stimulus.edge(cell.data, level, fast, SETTLE)
                stimulus.edge(cell.clock, 1, slew, self.switch_settle(load), ("switch", at, level))
                stimulus.edge(cell.clock, 0, slew, SETTLE, ("fall", at, level))
                if energy:
                    stimulus.edge(cell.clock, 1, slew, SETTLE, ("hold", at, level))
                    stimulus.edge(cell.clock, 0, slew, SETTLE, ("after hold", at, level))
        return [stimulus]

    def data_run(self):
        """At each slew data rises and falls with the clock low, then high."""
        cell, fast = self.cell, self.grid.slews[0]
        stimulus = self.stimulus({cell.clock: 1, cell.data: 0}, self.light)
        for at, slew in enumerate(self.grid.slews):
            for clock in (0, 1):
                if clock:
                    stimulus.edge(cell.clock, 1, fast, SETTLE)
                stimulus.edge(cell.data, 1, slew, SETTLE, ("rise", at, clock))
                stimulus.edge(cell.data, 0, slew, SETTLE, ("fall", at, clock))
            stimulus.edge(cell.clock, 0, fast, SETTLE)
        return stimulus

    def leakage_run(self):
        """Every state of self.states in turn, each held for HOLD, by the shortest walk of single input edges."""
        cell, fast = self.cell, self.grid.slews[0]
        stimulus = self.stimulus({cell.clock: 0, cell.data: 0}, self.light)
        stimulus.step = HOLD_STEP

        def key(levels, stored):
            return (levels[cell.clock], levels[cell.data], stored)

        wanted = {}
        for index, state in enumerate(self.states):
            stored = next(level for level in (0, 1) if cell.stored(self.output, level) == state[self.output])
            wanted[key(state, stored)] = index
        levels, stored = dict(stimulus.start), 0
        while wanted:
            path = self.walk(levels, stored, wanted)
            if not path:
                stimulus.wait(HOLD, ("state", wanted.pop(key(levels, stored))))
            for number, pin in enumerate(path):
                levels[pin] = 1 - levels[pin]
                if pin == cell.clock and levels[pin]:
                    stored = cell.captured(levels)
                last = number == len(path) - 1
                name = ("state", wanted.pop(key(levels, stored))) if last else None
                stimulus.edge(pin, levels[pin], fast, HOLD if last else SETTLE, name)
        return stimulus

    def walk(self, levels, stored, wanted):
        """The input edges from (levels, stored) to the nearest wanted state; the start itself counts."""
        cell = self.cell
        start = (levels[cell.clock], levels[cell.data], stored)
        queue, seen = deque([(start, [])]), {start}
        while queue:
            (clock, data, held), path = queue.popleft()
            if (clock, data, held) in wanted:
                return path
            for pin in (cell.clock, cell.data):
                after = {cell.clock: clock, cell.data: data}
                after[pin] = 1 - after[pin]
                kept = cell.captured(after) if pin == cell.clock and after[pin] else held
                state = (after[cell.clock], after[cell.data], kept)
                if state not in seen:
                    seen.add(state)
                    queue.append((state, path + [pin]))
        raise SessionError(f"{self.where}: no input sequence reaches the leakage states {sorted(wanted)}")

    def preset(self, stimulus):
        """A fast clock pulse from rest that stores what the register holds already, so that the nodes that float while
        the clock is high, and those that float while it is low, carry the charge that a clock leaves on them."""
        cell = self.cell
        if stimulus.start[cell.clock] or cell.captured(stimulus.start) != stimulus.stored[cell.latches[-1]]:
            raise SessionError(f"{self.where}: a preset starts with {cell.clock} low and {cell.data} at the stored level")
        self.store(stimulus, stimulus.start[cell.data])

    def setup_run(self, level, clock_slew, data_slew, gap):
        """Data takes level gap before the clock rises, and the output must take it."""
        cell = self.cell
        stimulus = self.stimulus({cell.clock: 0, cell.data: 1 - level}, self.light, 1 - level)
        self.preset(stimulus)
        stimulus.race((cell.data, level, data_slew), (cell.clock, 1, clock_slew), gap,
                      self.switch_settle(stimulus.load), "race", measured=1)
        return [(stimulus, cell.stored(self.output, level))]

    def hold_run(self, level, clock_slew, data_slew, gap):
        """Data takes level gap after the clock rises, and the output must take the level before, which data held from
        before the clock last fell."""
        cell = self.cell
        stimulus = self.stimulus({cell.clock: 1, cell.data: 1 - level}, self.light, level)
        stimulus.race((cell.clock, 1, clock_slew), (cell.data, level, data_slew), gap,
                      self.switch_settle(stimulus.load), "race", measured=0)
        return [(stimulus, cell.stored(self.output, 1 - level))]

    def recovery_run(self, clock_slew, restore_slew, gap):
        """For each level, RESTORE falls gap before the clock rises, and the output must take data at that level."""
        cell, runs = self.cell, []
        for level in (1, 0):
            stimulus = self.stimulus({cell.clock: 0, cell.data: level, cell.restore: 1}, self.light, 1 - level)
            stimulus.race((cell.restore, 0, restore_slew), (cell.clock, 1, clock_slew), gap,
                          self.switch_settle(stimulus.load), "race", measured=1)
            runs.append((stimulus, cell.stored(self.output, level)))
        return runs

    def removal_run(self, clock_slew, restore_slew, gap, width):
        """For each level the balloon holds it and the register the other. After a clock pulse from rest, a RESTORE
        pulse of width rises gap after the clock falls, and the output must take the balloon's level and keep it.

        The RESTORE pulse is as short as its own check allows, since a restore that starts late and ends early must
        still work when both checks are met.
        """
        cell, fast, runs = self.cell, self.grid.slews[0], []
        for level in (1, 0):
            stimulus = self.stimulus({cell.clock: 0, cell.data: 1 - level}, self.light, 1 - level, level)
            stimulus.edge(cell.clock, 1, fast, SETTLE)
            falling = Event(cell.clock, 0, clock_slew, stimulus.time + max(ramp(clock_slew) / 2, ramp(restore_slew) / 2 - gap))
            rising = Event(cell.restore, 1, restore_slew, falling.at + gap)
            stimulus.place([falling, rising, Event(cell.restore, 0, restore_slew, rising.at + width)],
                           self.switch_settle(stimulus.load), "race", measured=1)
            runs.append((stimulus, cell.stored(self.output, level)))
        return runs

    def pulse_run(self, high, slew, width, side=None):
        """For each level, a clock pulse of width (high, or low) that must store it over its complement, with side levels
        on other inputs."""
        cell, runs = self.cell, []
        for level in (1, 0):
            stimulus = self.stimulus({cell.clock: 1, cell.data: level} | (side or {}), self.light, 1 - level, fall=high)
            stimulus.race((cell.clock, high, slew), (cell.clock, 1 - high, slew), width, self.switch_settle(stimulus.load), "race",
                          measured=0 if high else 1)
            runs.append((stimulus, cell.stored(self.output, level)))
        return runs

    def save_pulse_run(self, slew, width):
        """For each level the register holds it and the balloon the other, and a SAVE pulse of width must turn the balloon over."""
        cell, runs = self.cell, []
        for level in (1, 0):
            stimulus = self.stimulus({cell.clock: 0, cell.data: level}, self.light, level, 1 - level)
            stimulus.race((cell.save, 1, slew), (cell.save, 0, slew), width, self.switch_settle(stimulus.load), "race", measured=0)
            runs.append((stimulus, level))
        return runs

    def restore_pulse_run(self, slew, width):
        """For each level the balloon holds it and the register the other, and a RESTORE pulse of width must bring it back."""
        cell, runs = self.cell, []
        for level in (1, 0):
            stimulus = self.stimulus({cell.clock: 0, cell.data: 1 - level}, self.light, 1 - level, level)
            stimulus.race((cell.restore, 1, slew), (cell.restore, 0, slew), width, self.switch_settle(stimulus.load), "race",
                          measured=0)
            runs.append((stimulus, cell.stored(self.output, level)))
        return runs

    def restore_run(self, load, energy=False):
        """For each level the balloon holds it and the register the other. At each slew RESTORE brings it back, and a fast
        clock pulse stores the other level again. With energy, RESTORE first rises once more with nothing to change."""
        cell, fast, runs = self.cell, self.grid.slews[0], []
        for level in (1, 0):
            stimulus = self.stimulus({cell.clock: 1, cell.data: 1 - level}, load, 1 - level, level)
            for at, slew in enumerate(self.grid.slews):
                stimulus.edge(cell.restore, 1, slew, self.switch_settle(load), ("restore", at, level))
                stimulus.edge(cell.restore, 0, slew, SETTLE, ("restore off", at, level))
                if energy:
                    stimulus.edge(cell.restore, 1, slew, SETTLE, ("restore held", at, level))
                    stimulus.edge(cell.restore, 0, slew, SETTLE, ("restore held off", at, level))
                if at < len(self.grid.slews) - 1:
                    stimulus.edge(cell.clock, 1, fast, self.switch_settle(load))
                    stimulus.edge(cell.clock, 0, fast, SETTLE)
            runs.append(stimulus)
        return runs

    def save_run(self):
        """At each slew, for each level, the register takes the level and SAVE turns the balloon over to it, and then SAVE
        rises once more with the balloon at the level already."""
        cell = self.cell
        stimulus = self.stimulus({cell.clock: 1, cell.data: 0}, self.light)
        for at, slew in enumerate(self.grid.slews):
            for level in (1, 0):
                self.store(stimulus, level)
                stimulus.edge(cell.save, 1, slew, SETTLE, ("save", at, level))
                stimulus.edge(cell.save, 0, slew, SETTLE, ("save off", at, level))
                stimulus.edge(cell.save, 1, slew, SETTLE, ("save held", at, level))
                stimulus.edge(cell.save, 0, slew, SETTLE, ("save held off", at, level))
        return stimulus

    # SIMULATION

    def simulate(self, pipe, stimulus, name, kind):
        """The waves of one transient, whose time points count under kind."""
        # A file left from an earlier step must not stand in for one that ngspice failed to write.
        (self.folder / name).unlink(missing_ok=True)
        wanted = self.parameters(stimulus)
        if wanted != self.loaded:
            # A reset drops earlier alters, so the sources are altered after it.
            pipe.send([f"alterparam {key}={value:.6g}" for key, value in wanted.items()] + ["reset"])
            self.loaded = wanted
        answer = pipe.send(self.transient_lines(stimulus, name))
        self.simulated += 1
        try:
            (points,) = measure.time_points(answer)
            runs, total = self.points.get(kind, (0, 0))
            self.points[kind] = (runs + 1, total + points)
            return measure.read_waves(self.folder / name, self.probes(), stimulus.stop)
        except measure.MeasureError as error:
            raise SessionError(f"{self.where}: {error}") from None

    def switched(self, waves, stimulus, name, level):
        """The output edge in a window, which must take the output to level."""
        event, start, end = stimulus.windows[name]
        source = f"i(v{self.node(event.pin)})"
        try:
            edge = measure.edge(waves, f"v({self.node(self.output)})", source, self.supply, self.corner.vdd, event.at, start, end)
        except measure.MeasureError as error:
            raise SessionError(f"{self.where}: {name}: {error}") from None
        if edge.rising != bool(level):
            raise SessionError(f"{self.where}: {name}: {self.output} {'rose' if edge.rising else 'fell'}, against its function")
        return edge

    def held(self, waves, stimulus, name):
        event, start, end = stimulus.windows[name]
        try:
            return measure.held(waves, f"v({self.node(self.output)})", f"i(v{self.node(event.pin)})", self.supply,
                                self.corner.vdd, start, end)
        except measure.MeasureError as error:
            raise SessionError(f"{self.where}: {name}: {error}") from None

    def delay(self, waves, stimulus, name, level, probe):
        """From the window's measured edge to where probe crosses its middle on the way to level, or None where it does
        not end the window at level."""
        event, start, end = stimulus.windows[name]
        time, volts, vdd = waves["time"], waves[probe], self.corner.vdd
        if abs(float(np.interp(end, time, volts)) - level * vdd) > measure.SETTLED * vdd:
            return None
        crossed = measure.crossing(time, volts, measure.DELAY * vdd, bool(level), start, end)
        return None if crossed is None else crossed - event.at

    def excess(self, waves, stimulus, name, level, reference, probe=None):
        """How far past the push-out limit the output (or probe) crosses its middle on the way to level, after the
        window's measured edge, or None where it does not end at level."""
        delay = self.delay(waves, stimulus, name, level, probe or f"v({self.node(self.output)})")
        return None if delay is None else delay - (1 + self.grid.search.pushout) * reference

    def works(self, waves, stimulus, name, level, reference):
        """Whether the output ends at level, no later than the push-out allows after the window's measured edge."""
        excess = self.excess(waves, stimulus, name, level, reference)
        return excess is not None and excess <= 0

    # SEARCHES

    def search(self, what, trials, guess, low, high, reach, resolution, floor=False, kind=None):
        """The least x in [low, high] at which every trial of {level: trial} passes.

        The level that set the last answer of this kind is searched first. Each other level is tried at that answer,
        and searched from there up only where it fails there, so a level that never sets the answer costs one run.
        """
        steps = self.grid.search.steps
        order = sorted(trials, key=lambda level: level != self.leading.get(kind))
        found, below = None, None      # the least x at which the levels so far pass, and why none was found
        try:
            for level in order:
                if found is None:
                    start, bottom = guess, low
                else:
                    excess = trials[level](found)
                    if excess is not None and excess <= 0:
                        continue
                    start, bottom = min(found + reach, high), found
                try:
                    found = search(trials[level], start, bottom, high, steps, reach, resolution, floor and found is None)
                    self.leading[kind] = level
                except BelowWindow as error:
                    # A level that passes all through the window leaves the answer to the others.
                    below = error
            if found is None:
                raise below
        except SearchError as error:
            raise SessionError(f"{self.where}: {what}: {error}") from None
        return found

    def bounds(self, table, index, slews, mirror=None):
        """(guess, low, high, reach, resolution) of the search at index of a table over slews.

        With a mirror table, such as the setup of a hold, the guess is made from the sum of the two, the width of the
        window in which data must stand, which changes less from entry to entry than either.
        """
        settings = self.grid.search
        resolution = max(settings.resolution, settings.resolution_share * sum(ramp(slews[at]) for at in index))
        if not any(index):
            low, high = settings.window
            return min(max(0.0, low), high), low, high, (high - low) / 32, resolution
        before = neighbour(index) if len(index) == 2 else (index[0] - 1,)
        widening = settings.ramp_share * sum(abs(ramp(slews[now]) - ramp(slews[then])) for now, then in zip(index, before))
        # A guess from one neighbour alone can miss by much of the change in ramp, so its first step grows with it.
        reach = settings.reach if all(index) and len(index) == 2 else settings.reach + widening / 16
        guess = predict(table, index) if mirror is None else predict(table + mirror, index) - mirror[index]
        return guess, guess - settings.span - widening, guess + settings.span + widening, reach, resolution

    def trials(self, pipe, runs, levels, kind, reference, probe=None):
        """{level: trial(x)} for runs(x), which gives a (stimulus, level) for each of levels, each trial the excess of
        its level's run or None where it misses its level."""
        def trial(level):
            def excess(x):
                (stimulus, _), = [run for run in runs(x) if run[1] == level]
                waves = self.simulate(pipe, stimulus, "step.txt", kind)
                return self.excess(waves, stimulus, "race", level, reference(level), probe)
            return excess
        return {level: trial(level) for level in levels}

    def constraint(self, pipe, kind, level, references, mirror=None):
        """A table [related slew][constrained slew] of setup or hold for data taking level, or of recovery or removal of
        RESTORE; mirror is a table whose sum with this one guides the guesses."""
        slews = self.grid.constraint_slews
        table = np.full((len(slews), len(slews)), np.nan)
        runs = {"setup": lambda *race: self.setup_run(level, *race), "hold": lambda *race: self.hold_run(level, *race),
                "recovery": self.recovery_run,
                "removal": lambda clock_slew, restore_slew, gap: self.removal_run(clock_slew, restore_slew, gap,
                                                                                  references["restore width", restore_slew])}[kind]
        pin = self.cell.data if kind in ("setup", "hold") else self.cell.restore
        # The output's levels that the runs must reach: data's for setup, the level before for hold, both for RESTORE.
        outputs = (level,) if kind == "setup" else (1 - level,) if kind == "hold" else (1, 0)
        levels = tuple(self.cell.stored(self.output, stored) for stored in outputs)
        for index in itertools.product(range(len(slews)), repeat=2):
            clock_slew, pin_slew = (slews[at] for at in index)
            # The removal's output edge follows RESTORE rising; every other follows the clock rising.
            delay = (lambda stored: references["restore", pin_slew, stored]) if kind == "removal" else \
                (lambda stored: references["clock", clock_slew, stored])

            trials = self.trials(pipe, lambda gap: runs(clock_slew, pin_slew, gap), levels, kind, delay)
            edge = f" {'rising' if level else 'falling'}" if kind in ("setup", "hold") else ""
            what = f"{kind} of {pin}{edge} at clock slew {clock_slew * 1e12:.4g} ps, {pin} slew {pin_slew * 1e12:.4g} ps"
            table[index] = self.search(what, trials, *self.bounds(table, index, slews, mirror), kind=kind)
        return table

    def clock_grids(self):
        """(found key, side levels, balloon level) of each grid of clock runs; the first also gives the clock's own energy."""
        if not self.cell.save:
            return [("clock", {}, None)]
        return [("clock", {}, 0), ("clock balloon 1", {}, 1), ("clock saving", {self.cell.save: 1}, None)]

    def sides(self):
        """Side levels under which a pulse width is searched. SAVE high loads the slave with the balloon's write stage."""
        return [{}] + [{self.cell.save: 1}] * bool(self.cell.save)

    def pulse(self, pipe, high, references):
        """The least clock pulse (high, or low) that stores either level, by clock slew, in the worst side state; never shorter than its ramp."""
        cell, found = self.cell, []
        levels = (cell.stored(self.output, 1), cell.stored(self.output, 0))
        # A first guess of the pulse is the output's delay, which a pulse must outlast in the master or the slave.
        first = max(references["clock", self.grid.constraint_slews[0], level] for level in levels)
        for side in self.sides():

            def trials(slew):
                return self.trials(pipe, lambda width: self.pulse_run(high, slew, width, side), levels, "pulse",
                                   lambda level: references["clock", slew, level])

            held = "".join(f", {pin} at {level}" for pin, level in side.items())
            found.append(self.widths(f"{'high' if high else 'low'} pulse width of {cell.clock}{held}", trials, first,
                                     found[0] if found else None, kind="pulse"))
        return np.max(found, axis=0)

    def control_pulse(self, pipe, pin, references):
        """The least high pulse of SAVE, after which the balloon takes either level, or of RESTORE, after which the output
        takes the balloon's level, no more than the push-out later than after a long pulse; never shorter than its ramp."""
        cell = self.cell
        if pin == cell.save:
            runs, kind, role, probe, levels = self.save_pulse_run, "save pulse", "save", self.balloon, (1, 0)
        else:
            runs, kind, role, probe = self.restore_pulse_run, "restore pulse", "restore", None
            levels = (cell.stored(self.output, 1), cell.stored(self.output, 0))

        def trials(slew):
            return self.trials(pipe, lambda width: runs(slew, width), levels, kind, lambda level: references[role, slew, level], probe)

        first = max(references[role, self.grid.constraint_slews[0], level] for level in levels)
        return self.widths(f"high pulse width of {pin}", trials, first, kind=kind)

    def widths(self, what, trials, first, earlier=None, kind=None):
        """The least pulse by constraint slew, never shorter than its ramp, where trials(slew) gives {level: trial(width)}.
        The first search starts from first, each other from the one before it, or all from earlier widths of the same
        pulse in another side state."""
        slews, settings = self.grid.constraint_slews, self.grid.search
        widths = np.full(len(slews), np.nan)
        for at, slew in enumerate(slews):
            floor = ramp(slew)
            guess, low, top, reach, resolution = self.bounds(widths, (at,), slews)
            if earlier is not None:
                guess, low, top, reach = earlier[at], earlier[at] - settings.span, earlier[at] + settings.span, settings.reach
            elif at == 0:
                guess, low, top = floor + first, floor, floor + top - low
            if guess < floor:
                guess, top = floor, floor + (top - guess)
            widths[at] = self.search(f"{what} at slew {slew * 1e12:.4g} ps", trials(slew), guess, max(low, floor), top, reach,
                                     resolution, floor=low <= floor, kind=kind)
        return widths

    # SESSION

    def run(self, ngspice=None, minutes=None):
        if not self.netlist.exists():
            raise SessionError(f"{self.cell.name}: no netlist {self.netlist}")
        pipe = Pipe(self.folder, ngspice or self.ngspice, minutes or self.minutes, self.where)
        self.loaded, self.points, self.leading = None, {}, {}
        try:
            pipe.open("\n".join(self.circuit() + [".end"]) + "\n")
            pipe.send(["save " + " ".join(self.probes())])
            return self.measure_all(pipe) | {"points": dict(self.points)}
        finally:
            pipe.close()

    def grid_runs(self, pipe, build, prefix, switch, quiet, kind):
        """{(slew index, load index): {(window, level): edge}} of the runs that build(load, energy) gives for each load, in
        which the output switches in the windows named switch and holds in those named quiet. Energy is asked at the
        lightest load only."""
        cell, grid = self.cell, self.grid
        found = {}
        for j, load in enumerate(cell.loads(grid)):
            for number, stimulus in enumerate(build(load, energy=j == 0)):
                waves = self.simulate(pipe, stimulus, f"{prefix}{j}{number}.txt", kind)
                for (name, at, level) in stimulus.windows:
                    windows = found.setdefault((at, j), {})
                    if name == switch:
                        windows[name, level] = self.switched(waves, stimulus, (name, at, level), cell.stored(self.output, level))
                    elif name in quiet:
                        windows[name, level] = self.held(waves, stimulus, (name, at, level))
        return found

    def measure_all(self, pipe):
        cell, grid = self.cell, self.grid
        found = {}

        # CLOCK TO OUTPUT
        # The clock's own energy with nothing to store does not depend on the balloon or on SAVE, so only the first grid
        # takes it.
        for number, (key, side, balloon) in enumerate(self.clock_grids()):
            found[key] = self.grid_runs(pipe, lambda load, energy: self.clock_run(load, side, balloon, energy and not number),
                                        key.replace(" ", "_"), "switch", ("fall", "hold", "after hold"), "clock")

        # DATA
        stimulus = self.data_run()
        waves = self.simulate(pipe, stimulus, "data.txt", "data")
        found["data"] = {}
        for name, at, clock in stimulus.windows:
            found["data"].setdefault(at, {})[name, clock] = self.held(waves, stimulus, (name, at, clock))

        # RETENTION
        if cell.restore:
            found["restore"] = self.grid_runs(pipe, self.restore_run, "restore", "restore",
                                              ("restore off", "restore held", "restore held off"), "restore")
        if cell.save:
            stimulus = self.save_run()
            waves = self.simulate(pipe, stimulus, "save.txt", "save")
            found["save"] = {}
            for name, at, level in stimulus.windows:
                windows = found["save"].setdefault(at, {})
                windows[name, level] = self.held(waves, stimulus, (name, at, level))
                if name == "save":
                    windows["balloon", level] = self.delay(waves, stimulus, (name, at, level), level, self.balloon)
                    if windows["balloon", level] is None:
                        raise SessionError(f"{self.where}: SAVE at slew {grid.slews[at] * 1e12:.4g} ps left the balloon short of {level}")

        # LEAKAGE
        stimulus = self.leakage_run()
        waves = self.simulate(pipe, stimulus, "leakage.txt", "leakage")
        found["leakage"] = self.leakage(waves, stimulus)

        # CONSTRAINTS
        references = {}
        for slew in grid.constraint_slews:
            at = grid.slews.index(slew)
            for level in (0, 1):
                edge = found["clock"][at, 0]["switch", level]
                references["clock", slew, cell.stored(self.output, level)] = edge.delay
                if cell.restore:
                    references["restore", slew, cell.stored(self.output, level)] = found["restore"][at, 0]["restore", level].delay
                if cell.save:
                    references["save", slew, level] = found["save"][at]["balloon", level]
        for kind in ("setup", "hold"):
            for level in (1, 0):
                found[kind, level] = self.constraint(pipe, kind, level, references, found.get(("setup", level)) if kind == "hold" else None)
        for high in (1, 0):
            found["pulse", high] = self.pulse(pipe, high, references)
        if cell.restore:
            found["pulse", cell.restore] = self.control_pulse(pipe, cell.restore, references)
            references |= {("restore width", slew): width for slew, width in zip(grid.constraint_slews, found["pulse", cell.restore])}
            for kind in ("recovery", "removal"):
                found[kind] = self.constraint(pipe, kind, None, references)
        if cell.save:
            found["pulse", cell.save] = self.control_pulse(pipe, cell.save, references)
        return found

    def leakage(self, waves, stimulus):
        """Watts from every source near the end of each state's hold."""
        cell, vdd, time = self.cell, self.corner.vdd, waves["time"]
        watts = []
        for index, state in enumerate(self.states):
            # wrdata keeps 9 digits, which at a hold's end no longer resolve the next fast edge, so the sample stays clear of it.
            end = stimulus.windows["state", index][2] - HOLD / 10
            level = float(np.interp(end, time, waves[f"v({self.node(self.output)})"]))
            if abs(level - state[self.output] * vdd) > measure.SETTLED * vdd:
                raise SessionError(f"{self.where}: {self.output} is at {level:.3g} V in the leakage state {state}")
            power = -vdd * sum(waves[probe] for probe in self.supply) - sum(state[pin] * vdd * waves[f"i(v{self.node(pin)})"] for pin in cell.inputs)
            value = float(np.interp(end, time, power))
            if value < -ABSTOL * vdd:
                raise SessionError(f"{self.where}: the cell gives {value:.3g} W back in the leakage state {state}")
            watts.append(max(value, 0.0))
        return watts


def plan(cell, corner, grid, netlist, folder, options):
    session = Register(cell, corner, netlist, folder, options, grid=grid)
    session.states = cell.states()
    return session


def assemble(session, grid, found):
    """Liberty tables from one register session."""
    cell, vdd = session.cell, session.corner.vdd
    if len(found["leakage"]) != len(session.states):
        raise tables.CharacteriseError(f"{cell.name}: {len(found['leakage'])} leakage figures for {len(session.states)} states")
    loads, output = cell.loads(grid), cell.outputs[0]
    shape = (len(grid.slews), len(loads))
    # With SAVE high the balloon follows Q, which slows Q and costs energy, so a retention register has an arc for each
    # level of SAVE. With SAVE low the slower balloon level sets delay and slew, and energy is the mean over the two.
    grids = ([("", [found["clock"]])] if not cell.save else
             [(f"!{cell.save}", [found["clock"], found["clock balloon 1"]]), (cell.save, [found["clock saving"]])])
    timings = []
    for when, variants in grids:
        timing = tables.Timing(cell.clock, output, "non_unate", when, kind="rising_edge")
        for table in (timing.delay, timing.transition, timing.energy):
            table.update({edge: np.full(shape, np.nan) for edge in tables.EDGES})
        energies = defaultdict(list)
        for windows_at in variants:
            for (i, j), windows in windows_at.items():
                for level in (0, 1):
                    edge = windows["switch", level]
                    name = "rise" if cell.stored(output, level) else "fall"
                    if edge.rising != (name == "rise"):
                        raise tables.CharacteriseError(f"{cell.name}: {output} {'rose' if edge.rising else 'fell'} on storing {level}")
                    timing.delay[name][i, j] = np.fmax(timing.delay[name][i, j], edge.delay)
                    timing.transition[name][i, j] = np.fmax(timing.transition[name][i, j], edge.slew)
                    # The clock's own energy is in its pin's tables, so the same edge with nothing to store, at the lightest
                    # load, is taken off.
                    held = found["clock"][i, 0]["hold", level].energy
                    energies[name, i, j].append(edge.energy - loads[j] * vdd ** 2 * edge.rising - held)
        for (name, i, j), values in energies.items():
            timing.energy[name][i, j] = np.mean(values)
        for table in (*timing.delay.values(), *timing.transition.values(), *timing.energy.values()):
            if np.isnan(table).any():
                raise tables.CharacteriseError(f"{cell.name}: the tables of {cell.clock} to {output}{' when ' * bool(when)}{when} have holes")
        timings.append(timing)

    # INPUT ENERGY AND CAPACITANCE
    light = [found["clock"][i, 0] for i in range(len(grid.slews))]
    clock = {"rise": np.array([np.mean([windows["hold", level].energy for level in (0, 1)]) for windows in light]),
             "fall": np.array([np.mean([windows[name, level].energy for name in ("fall", "after hold") for level in (0, 1)])
                               for windows in light])}
    data = [(when, {edge: np.array([found["data"][i][edge, level].energy for i in range(len(grid.slews))])
                    for edge in tables.EDGES}) for level, when in ((0, f"!{cell.clock}"), (1, cell.clock))]
    at = found["clock"][grid.capacitance_point[0], 0]
    rises = [at["switch", level].input_charge for level in (0, 1)] + [at["hold", level].input_charge for level in (0, 1)]
    falls = [at[name, level].input_charge for name in ("fall", "after hold") for level in (0, 1)]
    steps = found["data"][grid.capacitance_point[0]]
    capacitance = {cell.clock: {"rise": np.mean(np.abs(rises)) / vdd, "fall": np.mean(np.abs(falls)) / vdd},
                   cell.data: {edge: np.mean([abs(steps[edge, level].input_charge) for level in (0, 1)]) / vdd for edge in tables.EDGES}}
    for pin, pair in capacitance.items():
        for edge, farads in pair.items():
            if not farads > 0:
                raise tables.CharacteriseError(f"{cell.name}: no {edge} capacitance for {pin}")

    inputs, notes = {cell.clock: [("", clock)], cell.data: data}, []
    if cell.restore:
        # One arc for each edge of Q, so that a falling RESTORE, which never moves Q, times no path.
        arcs = {"rise": tables.Timing(cell.restore, output, "positive_unate", kind="combinational_rise"),
                "fall": tables.Timing(cell.restore, output, "negative_unate", kind="combinational_fall")}
        for name, arc in arcs.items():
            for table in (arc.delay, arc.transition, arc.energy):
                table[name] = np.full(shape, np.nan)
        for (i, j), windows in found["restore"].items():
            for level in (0, 1):
                edge, name = windows["restore", level], "rise" if cell.stored(output, level) else "fall"
                if edge.rising != (name == "rise"):
                    raise tables.CharacteriseError(f"{cell.name}: {output} {'rose' if edge.rising else 'fell'} on restoring {level}")
                arcs[name].delay[name][i, j] = edge.delay
                arcs[name].transition[name][i, j] = edge.slew
                # RESTORE's own energy is in its pin's tables, so the same edge with nothing to restore is taken off.
                held = found["restore"][i, 0]["restore held", level].energy
                arcs[name].energy[name][i, j] = edge.energy - loads[j] * vdd ** 2 * edge.rising - held
        for arc in arcs.values():
            for table in (*arc.delay.values(), *arc.transition.values(), *arc.energy.values()):
                if np.isnan(table).any():
                    raise tables.CharacteriseError(f"{cell.name}: the tables of {cell.restore} to {output} have holes")
        timings += arcs.values()
        light = [found["restore"][i, 0] for i in range(len(grid.slews))]
        falls = ("restore off", "restore held off")
        inputs[cell.restore] = [("", {"rise": np.array([np.mean([windows["restore held", level].energy for level in (0, 1)]) for windows in light]),
                                      "fall": np.array([np.mean([windows[name, level].energy for name in falls for level in (0, 1)])
                                                        for windows in light])})]
        at = found["restore"][grid.capacitance_point[0], 0]
        capacitance[cell.restore] = {
            "rise": np.mean([abs(at[name, level].input_charge) for name in ("restore", "restore held") for level in (0, 1)]) / vdd,
            "fall": np.mean([abs(at[name, level].input_charge) for name in falls for level in (0, 1)]) / vdd}
    if cell.save:
        # A save that turns the balloon over draws more than these edges, which have the balloon at Q's level already.
        held = {"rise": "save held", "fall": "save held off"}
        inputs[cell.save] = [("", {edge: np.array([np.mean([found["save"][i][name, level].energy for level in (0, 1)])
                                                   for i in range(len(grid.slews))]) for edge, name in held.items()})]
        rises, falls = ("save", "save held"), ("save off", "save held off")
        at = grid.reference_point[0]
        turned = np.mean([sum(found["save"][at][name, level].energy for name in ("save", "save off")) for level in (0, 1)])
        notes.append(f"a save that turns the balloon over draws {turned * 1e15:.3g} fJ, rise plus fall at "
                     f"{grid.slews[at] * 1e12:.4g} ps, which SAVE's tables leave out")
        at = found["save"][grid.capacitance_point[0]]
        capacitance[cell.save] = {edge: np.mean([abs(at[name, level].input_charge) for name in names for level in (0, 1)]) / vdd
                                  for edge, names in (("rise", rises), ("fall", falls))}
    for pin in cell.controls:
        for edge, farads in capacitance[pin].items():
            if not farads > 0:
                raise tables.CharacteriseError(f"{cell.name}: no {edge} capacitance for {pin}")

    # CONSTRAINTS
    slews = grid.constraint_slews
    constraints = [tables.Constraint(cell.clock, cell.data, f"{kind}_rising", slews, slews,
                                  {edge: found[kind, level] for edge, level in zip(tables.EDGES, (1, 0))})
                   for kind in ("setup", "hold")]
    constraints.append(tables.Constraint(cell.clock, cell.clock, "min_pulse_width", slews, (),
                                      {"rise": found["pulse", 1], "fall": found["pulse", 0]}))
    if cell.restore:
        # RESTORE must fall before the clock rises and rise after it falls, which tells static timing that the clock is
        # low while RESTORE is high.
        constraints += [tables.Constraint(cell.clock, cell.restore, "recovery_rising", slews, slews, {"fall": found["recovery"]}),
                        tables.Constraint(cell.clock, cell.restore, "removal_falling", slews, slews, {"rise": found["removal"]})]
    constraints += [tables.Constraint(pin, pin, "min_pulse_width", slews, (), {"rise": found["pulse", pin]}) for pin in cell.controls]
    for constraint in constraints:
        for edge, values in constraint.values.items():
            if np.shape(values) != (len(slews),) * (2 if constraint.constrained else 1) or np.isnan(values).any():
                raise tables.CharacteriseError(f"{cell.name}: the {constraint.kind} {edge} table of {constraint.pin} has holes")
    return tables.Result(cell, session.corner, grid.slews, loads, timings, capacitance,
                      list(zip(session.states, found["leakage"])), constraints, inputs, notes)
