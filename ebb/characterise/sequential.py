import itertools
from collections import defaultdict, deque
from dataclasses import dataclass, field

import numpy as np

from . import measure, tables
from .session import ABSTOL, START, SETTLE_OHMS, STEP_LEAST, STEP_MOST, Pipe, Session, SessionError

SETTLE = 1e-9          # after each edge, with the output's RC added where it switches
HOLD = 1e-3            # per leakage state
HOLD_STEP = 1e-4
TOUCH = 1e-15          # edges of one input closer than this meet


class SearchError(ValueError):
    pass


def ramp(slew):
    return slew / (measure.SLEW_HIGH - measure.SLEW_LOW)


def step_for(slews):
    return min(max(ramp(min(slews)) / 25, STEP_LEAST), STEP_MOST)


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
        """Hold the inputs, and measure the time held as a window of the last edge."""
        self.windows[name] = (self.events[-1], self.time, self.time + settle)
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

    The first call is at the middle, where the caller puts its neighbour's result. The answer is the
    passing end of the last bracket. Where no call failed or none passed, the answer lies outside the
    window (or within one step of its edge), and that is an error. With floor, low itself is a valid
    answer, and it is tried first.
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
    loaded: dict = None    # the loads in the circuit now
    points: dict = field(default_factory=dict)   # {kind of run: (transients, accepted time points)}

    @property
    def where(self):
        return f"{self.cell.name} at {self.corner.name}"

    @property
    def output(self):
        return self.cell.outputs[0]

    # STIMULI

    def switch_settle(self, load):
        return SETTLE + SETTLE_OHMS * load / self.cell.drive

    def stimulus(self, start, load, slews):
        return Stimulus(self.quiet(start), load, step_for(slews))

    def quiet(self, start):
        """Start levels with the retention controls low."""
        return dict.fromkeys(self.cell.controls, 0) | dict(start)

    def preset(self, stimulus, store):
        """A fast clock pulse that stores a level; data must stand at it already."""
        cell, fast = self.cell, self.grid.slews[0]
        if cell.captured(stimulus.start) != store:
            raise SessionError(f"{self.where}: a preset of {store} needs {cell.data} at {store}")
        stimulus.edge(cell.clock, 1, fast, self.switch_settle(stimulus.load))
        stimulus.edge(cell.clock, 0, fast, SETTLE)

    def clock_run(self, slew, load, side=None, balloon=None):
        """The output takes each level on a clock edge, and then the clock rises again with nothing to change.

        A retention register's balloon starts at 0, and is saved at 1 first where balloon is 1, since the restore stage
        loads the slave through a device that the balloon turns on.
        """
        cell, fast = self.cell, self.grid.slews[0]
        stimulus = self.stimulus({cell.clock: 0, cell.data: 0} | (side or {}), load, [slew])
        self.preset(stimulus, 0)
        if balloon:
            self.store(stimulus, balloon)
            self.strobe(stimulus, cell.save)
            self.store(stimulus, 0)
        for level in (1, 0):
            stimulus.edge(cell.data, level, fast, SETTLE)
            stimulus.edge(cell.clock, 1, slew, self.switch_settle(load), ("switch", level))
            stimulus.edge(cell.clock, 0, slew, SETTLE, ("fall", level))
            stimulus.edge(cell.clock, 1, slew, SETTLE, ("hold", level))
            stimulus.edge(cell.clock, 0, slew, SETTLE, ("after hold", level))
        return stimulus

    def data_run(self, slew):
        """Data rises and falls with the clock low, then high."""
        cell, fast, light = self.cell, self.grid.slews[0], self.cell.loads(self.grid)[0]
        stimulus = self.stimulus({cell.clock: 0, cell.data: 0}, light, [slew])
        self.preset(stimulus, 0)
        for clock in (0, 1):
            if clock:
                stimulus.edge(cell.clock, 1, fast, SETTLE)
            stimulus.edge(cell.data, 1, slew, SETTLE, ("rise", clock))
            stimulus.edge(cell.data, 0, slew, SETTLE, ("fall", clock))
        return stimulus

    def leakage_run(self):
        """Every state of self.states in turn, each held for HOLD, by the shortest walk of single input edges."""
        cell, fast, light = self.cell, self.grid.slews[0], self.cell.loads(self.grid)[0]
        stimulus = Stimulus(self.quiet({cell.clock: 0, cell.data: 0}), light, HOLD_STEP)
        self.preset(stimulus, 0)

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

    def setup_run(self, level, clock_slew, data_slew, gap):
        """Data takes level gap before the clock rises, and the output must take it."""
        cell = self.cell
        stimulus = self.stimulus({cell.clock: 0, cell.data: 1 - level}, self.cell.loads(self.grid)[0], [clock_slew, data_slew])
        self.preset(stimulus, 1 - level)
        stimulus.race((cell.data, level, data_slew), (cell.clock, 1, clock_slew), gap,
                      self.switch_settle(stimulus.load), "race", measured=1)
        return stimulus, cell.stored(self.output, level)

    def hold_run(self, level, clock_slew, data_slew, gap):
        """Data takes level gap after the clock rises, and the output must take the level before."""
        cell, fast = self.cell, self.grid.slews[0]
        stimulus = self.stimulus({cell.clock: 0, cell.data: level}, self.cell.loads(self.grid)[0], [clock_slew, data_slew])
        self.preset(stimulus, level)
        stimulus.edge(cell.data, 1 - level, fast, SETTLE)
        stimulus.race((cell.clock, 1, clock_slew), (cell.data, level, data_slew), gap,
                      self.switch_settle(stimulus.load), "race", measured=0)
        return stimulus, cell.stored(self.output, 1 - level)

    def pulse_run(self, high, slew, width, side=None):
        """A clock pulse of width (high, or low) that must store each level in turn, with side levels on other inputs."""
        cell, fast = self.cell, self.grid.slews[0]
        stimulus = self.stimulus({cell.clock: 0, cell.data: 0} | (side or {}), self.cell.loads(self.grid)[0], [slew])
        self.preset(stimulus, 0)
        if not high:
            stimulus.edge(cell.clock, 1, fast, SETTLE)
        expected = {}
        for level in (1, 0):
            stimulus.edge(cell.data, level, fast, SETTLE)
            first, second = (cell.clock, high, slew), (cell.clock, 1 - high, slew)
            stimulus.race(first, second, width, self.switch_settle(stimulus.load), ("pulse", level), measured=0 if high else 1)
            expected[("pulse", level)] = cell.stored(self.output, level)
        return stimulus, expected

    def strobe(self, stimulus, pin, settle=SETTLE):
        fast = self.grid.slews[0]
        stimulus.edge(pin, 1, fast, settle)
        stimulus.edge(pin, 0, fast, SETTLE)

    def store(self, stimulus, level):
        """Data takes level where it is not there yet, and a fast clock pulse stores it."""
        cell = self.cell
        if stimulus.level(cell.data) != level:
            stimulus.edge(cell.data, level, self.grid.slews[0], SETTLE)
        self.strobe(stimulus, cell.clock, self.switch_settle(stimulus.load))

    def restore_run(self, slew, load):
        """For each level the balloon saves it, the register takes the other, and RESTORE brings it back. RESTORE then
        rises once more with nothing to change."""
        cell = self.cell
        stimulus = self.stimulus({cell.clock: 0, cell.data: 0}, load, [slew])
        for level in (1, 0):
            self.store(stimulus, level)
            self.strobe(stimulus, cell.save)
            self.store(stimulus, 1 - level)
            stimulus.edge(cell.restore, 1, slew, self.switch_settle(load), ("restore", level))
            stimulus.edge(cell.restore, 0, slew, SETTLE, ("restore off", level))
            stimulus.edge(cell.restore, 1, slew, SETTLE, ("restore held", level))
            stimulus.edge(cell.restore, 0, slew, SETTLE, ("restore held off", level))
        return stimulus

    def save_run(self, slew):
        """SAVE edges that turn the balloon over, and the same edges once more with the balloon already at the level."""
        cell = self.cell
        stimulus = self.stimulus({cell.clock: 0, cell.data: 0}, self.cell.loads(self.grid)[0], [slew])
        self.store(stimulus, 0)
        self.strobe(stimulus, cell.save)
        for level in (1, 0):
            self.store(stimulus, level)
            stimulus.edge(cell.save, 1, slew, SETTLE, ("save", level))
            stimulus.edge(cell.save, 0, slew, SETTLE, ("save off", level))
            stimulus.edge(cell.save, 1, slew, SETTLE, ("save held", level))
            stimulus.edge(cell.save, 0, slew, SETTLE, ("save held off", level))
        return stimulus

    # SIMULATION

    def simulate(self, pipe, stimulus, name, kind):
        """The waves of one transient, whose time points count under kind."""
        # A file left from an earlier step must not stand in for one that ngspice failed to write.
        (self.folder / name).unlink(missing_ok=True)
        loads = stimulus.loads(self.cell.outputs)
        if loads != self.loaded:
            pipe.send(self.load_lines(loads))
            self.loaded = loads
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

    def works(self, waves, stimulus, name, level, reference):
        """Whether the output ends at level, no later than the push-out allows after the window's measured edge."""
        event, start, end = stimulus.windows[name]
        time, volts, vdd = waves["time"], waves[f"v({self.node(self.output)})"], self.corner.vdd
        if abs(float(np.interp(end, time, volts)) - level * vdd) > measure.SETTLED * vdd:
            return False
        crossed = measure.crossing(time, volts, measure.DELAY * vdd, bool(level), start, end)
        return crossed is not None and crossed - event.at <= (1 + self.grid.search.pushout) * reference

    # SEARCHES

    def search(self, what, works, low, high, floor=False):
        try:
            return bisect(works, low, high, self.grid.search.steps, floor)
        except SearchError as error:
            raise SessionError(f"{self.where}: {what}: {error}") from None

    def constraint(self, pipe, kind, level, references):
        """A table [clock slew][data slew] of setup or hold for data taking level."""
        slews, search = self.grid.constraint_slews, self.grid.search
        table = np.full((len(slews), len(slews)), np.nan)
        for index in itertools.product(range(len(slews)), repeat=2):
            clock_slew, data_slew = (slews[at] for at in index)
            if index == (0, 0):
                low, high = search.window
            else:
                before = neighbour(index)
                half = search.span + search.ramp_share * sum(abs(ramp(slews[now]) - ramp(slews[then])) for now, then in zip(index, before))
                low, high = table[before] - half, table[before] + half
            build = self.setup_run if kind == "setup" else self.hold_run

            def works(gap):
                stimulus, expected = build(level, clock_slew, data_slew, gap)
                waves = self.simulate(pipe, stimulus, "step.txt", kind)
                return self.works(waves, stimulus, "race", expected, references[clock_slew, expected])

            what = (f"{kind} of {self.cell.data} {'rising' if level else 'falling'} at clock slew {clock_slew * 1e12:.4g} ps, "
                    f"data slew {data_slew * 1e12:.4g} ps")
            table[index] = self.search(what, works, low, high)
        return table

    def clock_grids(self):
        """(found key, side levels, balloon level) of each grid of clock runs."""
        if not self.cell.save:
            return [("clock", {}, None)]
        return [("clock", {}, 0), ("clock balloon 1", {}, 1), ("clock saving", {self.cell.save: 1}, None)]

    def sides(self):
        """Side levels under which a pulse width is searched. SAVE high loads the slave with the balloon's write stage."""
        return [{}] + [{self.cell.save: 1}] * bool(self.cell.save)

    def pulse(self, pipe, high, references):
        """The least clock pulse (high, or low) that stores either level, by clock slew, in the worst side state; never shorter than its ramp."""
        return np.max([self.pulse_under(pipe, high, references, side) for side in self.sides()], axis=0)

    def pulse_under(self, pipe, high, references, side):
        slews, search = self.grid.constraint_slews, self.grid.search
        widths = []
        for at, slew in enumerate(slews):
            floor = ramp(slew)
            if at == 0:
                low, top = floor, floor + search.window[1] - search.window[0]
            else:
                half = search.span + search.ramp_share * abs(ramp(slew) - ramp(slews[at - 1]))
                low, top = widths[-1] - half, max(widths[-1], floor) + half

            def works(width):
                stimulus, expected = self.pulse_run(high, slew, width, side)
                waves = self.simulate(pipe, stimulus, "step.txt", "pulse")
                return all(self.works(waves, stimulus, name, level, references[slew, level]) for name, level in expected.items())

            held = "".join(f", {pin} at {level}" for pin, level in side.items())
            what = f"{'high' if high else 'low'} pulse width at clock slew {slew * 1e12:.4g} ps{held}"
            widths.append(self.search(what, works, max(low, floor), top, floor=low <= floor))
        return np.array(widths)

    # SESSION

    def run(self, ngspice=None, minutes=None):
        if not self.netlist.exists():
            raise SessionError(f"{self.cell.name}: no netlist {self.netlist}")
        pipe = Pipe(self.folder, ngspice or self.ngspice, minutes or self.minutes, self.where)
        self.loaded, self.points = None, {}
        try:
            pipe.open("\n".join(self.circuit() + [".end"]) + "\n")
            pipe.send(["save " + " ".join(self.probes())])
            return self.measure_all(pipe) | {"points": dict(self.points)}
        finally:
            pipe.close()

    def grid_runs(self, pipe, build, prefix, switch, quiet, kind):
        """{(slew index, load index): windows} of runs over the table grid, in which the output switches in the windows
        named switch and holds in those named quiet, for each level."""
        cell, grid = self.cell, self.grid
        found = {}
        for (i, slew), (j, load) in itertools.product(enumerate(grid.slews), enumerate(cell.loads(grid))):
            stimulus = build(slew, load)
            waves = self.simulate(pipe, stimulus, f"{prefix}{i}{j}.txt", kind)
            windows = {}
            for level in (1, 0):
                windows[switch, level] = self.switched(waves, stimulus, (switch, level), cell.stored(self.output, level))
                for name in quiet:
                    windows[name, level] = self.held(waves, stimulus, (name, level))
            found[i, j] = windows
        return found

    def measure_all(self, pipe):
        cell, grid = self.cell, self.grid
        found = {"data": {}}

        # CLOCK TO OUTPUT
        for number, (key, side, balloon) in enumerate(self.clock_grids()):
            found[key] = self.grid_runs(pipe, lambda slew, load: self.clock_run(slew, load, side, balloon), f"clock{number or ''}",
                                        "switch", ("fall", "hold", "after hold"), "clock")

        # DATA
        for i, slew in enumerate(grid.slews):
            stimulus = self.data_run(slew)
            waves = self.simulate(pipe, stimulus, f"data{i}.txt", "data")
            found["data"][i] = {name: self.held(waves, stimulus, name) for name in stimulus.windows}

        # RETENTION
        if cell.restore:
            found["restore"] = self.grid_runs(pipe, self.restore_run, "restore", "restore", ("restore off", "restore held", "restore held off"),
                                              "restore")
        if cell.save:
            found["save"] = {}
            for i, slew in enumerate(grid.slews):
                stimulus = self.save_run(slew)
                waves = self.simulate(pipe, stimulus, f"save{i}.txt", "save")
                found["save"][i] = {name: self.held(waves, stimulus, name) for name in stimulus.windows}

        # LEAKAGE
        stimulus = self.leakage_run()
        waves = self.simulate(pipe, stimulus, "leakage.txt", "leakage")
        found["leakage"] = self.leakage(waves, stimulus)

        # CONSTRAINTS
        references = {}
        for slew in grid.constraint_slews:
            for level in (0, 1):
                edge = found["clock"][grid.slews.index(slew), 0]["switch", level]
                references[slew, cell.stored(self.output, level)] = edge.delay
        for kind in ("setup", "hold"):
            for level in (1, 0):
                found[kind, level] = self.constraint(pipe, kind, level, references)
        for high in (1, 0):
            found["pulse", high] = self.pulse(pipe, high, references)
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
                    # The clock's own energy is in its pin's tables, so the same edge with nothing to store is taken off.
                    energies[name, i, j].append(edge.energy - loads[j] * vdd ** 2 * edge.rising - windows["hold", level].energy)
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
    at = found["clock"][tuple(grid.capacitance_point)]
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
                arcs[name].energy[name][i, j] = edge.energy - loads[j] * vdd ** 2 * edge.rising - windows["restore held", level].energy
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
        at = found["restore"][tuple(grid.capacitance_point)]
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
    for constraint in constraints:
        for edge, values in constraint.values.items():
            if np.shape(values) != (len(slews),) * (2 if constraint.constrained else 1) or np.isnan(values).any():
                raise tables.CharacteriseError(f"{cell.name}: the {constraint.kind} {edge} table of {constraint.pin} has holes")
    return tables.Result(cell, session.corner, grid.slews, loads, timings, capacitance,
                      list(zip(session.states, found["leakage"])), constraints, inputs, notes)
