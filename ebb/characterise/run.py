import itertools
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sequential
from .session import Session, Transient
from .tables import EDGES, BudgetError, CharacteriseError, Constraint, Result, Timing


def plan(cell, corner, grid, netlist, folder, options):
    if cell.sequential:
        return sequential.plan(cell, corner, grid, Path(netlist), Path(folder), options)
    session = Session(cell, corner, Path(netlist), Path(folder), options)
    loads = cell.loads(grid)
    for arc in cell.arcs():
        for load, slew in itertools.product(loads, grid.slews):
            session.transients.append(Transient(arc, slew, load, cell.drive, light=loads[0]))
    session.states = cell.states()
    return session


def condition(sides):
    """A Liberty when of side states, each a tuple of (input, level)."""
    terms = [" & ".join(pin if level else f"!{pin}" for pin, level in side) or "1" for side in sorted(sides)]
    return " | ".join(f"({term})" if len(sides) > 1 and " & " in term else term for term in terms)


def assemble(session, grid, found):
    """Tables from one session's edges, each edge filed by the way the output moved.

    Where an output's sense in an input depends on the other inputs, each sense gets its own
    tables with a when. Otherwise the slowest side state sets delay and slew, and energy is
    the mean over side states.
    """
    cell = session.cell
    if cell.sequential:
        return sequential.assemble(session, grid, found)
    loads = cell.loads(grid)
    shape = (len(grid.slews), len(loads))
    senses = {}
    for run in session.transients:
        senses.setdefault((run.arc.related, run.arc.pin), {}).setdefault(run.arc.sense, set()).add(run.arc.side)
    timings, energies, charges = {}, {}, {}
    for run, edges in zip(session.transients, found["edges"]):
        arc = run.arc
        i, j = grid.slews.index(run.slew), loads.index(run.load)
        key = (arc.related, arc.pin, arc.sense)
        if key not in timings:
            split = senses[arc.related, arc.pin]
            timing = timings[key] = Timing(arc.related, arc.pin, arc.sense, condition(split[arc.sense]) if len(split) > 1 else "")
            for table in (timing.delay, timing.transition, timing.energy):
                table.update({edge: np.full(shape, np.nan) for edge in EDGES})
        timing = timings[key]
        input_levels = (1 - run.start_level, run.start_level)
        for edge, level in zip(edges, input_levels):
            expected = (level == 1) == (arc.sense == "positive_unate")
            if edge.rising != expected:
                raise CharacteriseError(f"{cell.name}: {arc.pin} {'rose' if edge.rising else 'fell'} as {arc.related} "
                                        f"{'rose' if level else 'fell'}, against its function")
            name = "rise" if edge.rising else "fall"
            for table, value in ((timing.delay, edge.delay), (timing.transition, edge.slew)):
                table[name][i, j] = np.fmax(table[name][i, j], value)
            energies.setdefault((key, name, i, j), []).append(edge.energy)
            if (i, j) == tuple(grid.capacitance_point):
                charges.setdefault(arc.related, {}).setdefault("rise" if level else "fall", []).append(abs(edge.input_charge) / session.corner.vdd)
    for (key, name, i, j), values in energies.items():
        timings[key].energy[name][i, j] = np.mean(values)
    for timing in timings.values():
        for table in (*timing.delay.values(), *timing.transition.values(), *timing.energy.values()):
            if np.isnan(table).any():
                raise CharacteriseError(f"{cell.name}: the tables of {timing.related} to {timing.pin} have holes")
    capacitance = {pin: {edge: float(np.mean(values)) for edge, values in charges.get(pin, {}).items()} for pin in cell.inputs}
    if missing := [pin for pin in cell.inputs if set(capacitance[pin]) != set(EDGES)]:
        raise CharacteriseError(f"{cell.name}: no capacitance for {', '.join(missing)}")
    return Result(cell, session.corner, grid.slews, loads, list(timings.values()), capacitance,
                  list(zip(session.states, found["leakage"])))


@dataclass(frozen=True)
class Account:
    """What one session cost: {kind of run: (transients, accepted time points)} and its seconds."""
    kinds: dict
    seconds: float

    @property
    def transients(self):
        return sum(runs for runs, _ in self.kinds.values())

    @property
    def points(self):
        return sum(points for _, points in self.kinds.values())


def account(session, found, seconds):
    kinds = found.get("points")
    where = f"{session.cell.name} at {session.corner.name}"
    if not isinstance(kinds, dict) or (session.transients or session.cell.sequential) and not kinds:
        raise CharacteriseError(f"{where}: the session gave no time point count")
    for kind, pair in kinds.items():
        if not (isinstance(pair, tuple) and len(pair) == 2 and all(isinstance(value, int) and value > 0 for value in pair)):
            raise CharacteriseError(f"{where}: the count of its {kind} runs is not a number of transients and time points")
    return Account(dict(kinds), seconds)


def over_budget(accounts, budget, cells):
    """Lines for each register session with no budget row, or more time points than its row allows."""
    found = []
    for (name, corner), spent in sorted(accounts.items()):
        if not cells[name].sequential:
            continue
        allowed = budget.get((name, corner))
        if allowed is None:
            found.append(f"{name} at {corner} has no time point budget")
        elif spent.points > allowed:
            found.append(f"{name} at {corner} took {spent.points} time points, over its budget of {allowed}")
    return found


def characterise(cells, corners, grid, netlists, out, options, jobs, runner, budget):
    """({(cell name, corner name): Result}, {(cell name, corner name): Account}), with one session per cell and corner.

    budget gives {(cell name, corner name): time points}, and a register session over its row, or with none, stops the run.
    """
    # The longest sessions start first, so that none is left running alone at the end.
    ordered = sorted(cells, key=lambda cell: (not cell.controls, not cell.sequential))
    sessions = [plan(cell, corner, grid, netlists / f"{cell.name}.spice", Path(out) / corner.name / cell.name, options)
                for cell in ordered for corner in corners]
    runner = runner or (lambda session: session.run())
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(sessions)))
    seconds = {}

    def timed(session):
        start = time.monotonic()
        found = runner(session)
        seconds[session.cell.name, session.corner.name] = time.monotonic() - start
        return found

    with ThreadPoolExecutor(jobs) as pool:
        found = list(pool.map(timed, sessions))
    accounts = {(session.cell.name, session.corner.name): account(session, data, seconds[session.cell.name, session.corner.name])
                for session, data in zip(sessions, found)}
    results = {(session.cell.name, session.corner.name): assemble(session, grid, data) for session, data in zip(sessions, found)}
    points = sum(len(session.states) for session in sessions if not session.cell.sequential)
    print(f"characterise: {len(sessions)} ngspice sessions, {sum(spent.transients for spent in accounts.values())} transients, "
          f"{sum(spent.points for spent in accounts.values())} accepted time points, {points} operating points, {jobs} workers")
    for (cell, corner), result in results.items():
        for note in result.notes:
            print(f"characterise: {cell} at {corner}: {note}")
    for (cell, corner), spent in sorted(accounts.items(), key=lambda item: -item[1].seconds):
        print(f"characterise: {cell} at {corner}: {spent.transients} transients, {spent.points} accepted time points, "
              f"{spent.seconds:.0f} s")
    if faults := over_budget(accounts, budget, {cell.name: cell for cell in cells}):
        raise BudgetError("; ".join(faults), accounts)
    return results, accounts
