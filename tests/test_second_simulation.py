import os
from pathlib import Path

import numpy as np
import pytest

from ebb.characterise import cells, config, reader, sequential
from ebb.characterise.session import Pipe

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNER = config.Corner("tt_025C_1v80", "tt", 1.8, 25)
FINE = 1e-12                 # the maximum step of the plain runs


def built_cell(name):
    path = BUILD / "lib" / f"ebb12_{CORNER.name}.lib"
    assert path.exists(), f"{path} is missing: run make first"
    return reader.read(path).one("cell", name)


@pytest.fixture
def open_session(tmp_path):
    """A register session with its ngspice open, closed after the test."""
    pipes = []

    def start(name):
        grid, found = cells.load([name])
        netlist = BUILD / "extracted" / f"{name}.spice"
        assert netlist.exists(), f"{netlist} is missing: run make first"
        session = sequential.plan(found[name], CORNER, grid, netlist, tmp_path / name, config.spice_options())
        pipe = Pipe(session.folder, "ngspice", 10, session.where)
        pipes.append(pipe)
        session.loaded, session.points, session.leading = None, {}, {}
        pipe.open("\n".join(session.circuit() + [".end"]) + "\n")
        pipe.send(["save " + " ".join(session.probes())])
        return session, pipe, grid

    yield start
    for pipe in pipes:
        pipe.close()


def fine(runs):
    for stimulus, _ in runs:
        stimulus.step = FINE
    return runs


def worst(session, pipe, runs, kind, reference):
    """The largest excess of the runs, each (stimulus, level), or None where one misses its level."""
    excesses = []
    for stimulus, level in runs:
        waves = session.simulate(pipe, stimulus, "step.txt", kind)
        excesses.append(session.excess(waves, stimulus, "race", level, reference(level)))
    return None if None in excesses else max(excesses)


def light_delays(cell, slew):
    """CLK to Q at slew and the lightest load, from the built Liberty, by Q's level, with SAVE low where the cell has it."""
    (timing,) = [timing for timing in cell.one("pin", "Q").all("timing")
                 if timing.attributes["related_pin"] == "CLK" and timing.attributes.get("when", "!SAVE") == "!SAVE"]
    return {level: reader.at(timing.one(f"cell_{edge}"), slew / 1e-9, 0.0005) * 1e-9 for level, edge in ((1, "rise"), (0, "fall"))}


# CONSTRAINTS AGAINST A PLAIN BISECTION

@pytest.mark.parametrize("kind, level", [("setup", 0), ("hold", 1)])
def test_constraint_agrees_with_a_plain_fine_bisection(open_session, kind, level):
    """The first entry of a table (10 ps on both pins) by the characteriser's search, and by 8 halvings of a 256 ps
    window about it with a 1 ps maximum step."""
    session, pipe, grid = open_session("DFF_X1")
    slew = grid.constraint_slews[0]
    delays = light_delays(built_cell("DFF_X1"), slew)
    references = {("clock", slew, stored): delay for stored, delay in delays.items()}
    table = np.full((len(grid.constraint_slews),) * 2, np.nan)
    build = session.setup_run if kind == "setup" else session.hold_run

    def trial(gap):
        return worst(session, pipe, build(level, slew, slew, gap), kind, lambda stored: references["clock", slew, stored])

    found = session.search(kind, {level: trial}, *session.bounds(table, (0, 0), grid.constraint_slews))

    def works(gap):
        excess = worst(session, pipe, fine(build(level, slew, slew, gap)), kind, lambda stored: references["clock", slew, stored])
        return excess is not None and excess <= 0

    plain = sequential.bisect(works, found - 128e-12, found + 128e-12, 8)
    assert abs(found - plain) <= 2e-12, f"{kind}: search {found * 1e12:.2f} ps, plain bisection {plain * 1e12:.2f} ps"


# CLOCK TO OUTPUT AGAINST ONE FINE TRANSIENT

def test_clock_to_q_at_the_reference_point_agrees_with_a_fine_transient(open_session):
    session, pipe, grid = open_session("DFF_X1")
    cell = session.cell
    slew, load = (grid.slews[grid.reference_point[0]], grid.loads[grid.reference_point[1]])
    stimulus = session.stimulus({cell.clock: 1, cell.data: 0}, load)
    stimulus.step = FINE
    for level in (1, 0):
        stimulus.edge(cell.data, level, grid.slews[0], sequential.SETTLE)
        stimulus.edge(cell.clock, 1, slew, session.switch_settle(load), ("switch", level))
        stimulus.edge(cell.clock, 0, slew, sequential.SETTLE)
    waves = session.simulate(pipe, stimulus, "fine.txt", "clock")
    timing = built_cell("DFF_X1").one("pin", "Q").one("timing")
    for level, edge in ((1, "rise"), (0, "fall")):
        measured = session.switched(waves, stimulus, ("switch", level), level).delay
        stated = reader.at(timing.one(f"cell_{edge}"), slew / 1e-9, load / 1e-12) * 1e-9
        assert abs(stated / measured - 1) <= 0.01, f"{edge}: Liberty {stated * 1e12:.2f} ps, fine transient {measured * 1e12:.2f} ps"


# RETENTION CONTROL PULSES

def control_width(cell, pin, slew):
    timing = next(timing for timing in cell.one("pin", pin).all("timing") if timing.attributes["timing_type"] == "min_pulse_width")
    return reader.at(timing.one("rise_constraint"), slew / 1e-9) * 1e-9


@pytest.mark.parametrize("pin", ["SAVE", "RESTORE"])
def test_control_pulse_at_its_width_works_and_a_tenth_under_does_not(open_session, pin):
    """A SAVE pulse at the Liberty's width turns the balloon over to either level, and a RESTORE pulse brings it back
    to the output, while a pulse 10% shorter leaves one level where it was."""
    session, pipe, grid = open_session("RETDFF2P_X1")
    slew = grid.constraint_slews[0]
    width = control_width(built_cell("RETDFF2P_X1"), pin, slew)
    runs, probe = (session.save_pulse_run, session.balloon) if pin == "SAVE" else (session.restore_pulse_run, "v(q)")

    def ends(width):
        """Whether every level ends where the pulse should put it."""
        done = []
        for stimulus, level in fine(runs(slew, width)):
            waves = session.simulate(pipe, stimulus, "pulse.txt", "pulse")
            end = stimulus.windows["race"][2]
            done.append(abs(float(np.interp(end, waves["time"], waves[probe])) - level * CORNER.vdd) < 0.1 * CORNER.vdd)
        return all(done)

    assert ends(width), f"a {pin} pulse of {width * 1e12:.1f} ps does not work"
    assert not ends(0.9 * width), f"a {pin} pulse of {0.9 * width * 1e12:.1f} ps still works"


# RESTORE AGAINST CLK, WHICH SIGNOFF DOES NOT SIMULATE

def restore_delays(cell, slew):
    """RESTORE to Q at slew and the lightest load, from the built Liberty, by Q's level."""
    timings = {timing.attributes["timing_type"]: timing for timing in cell.one("pin", "Q").all("timing")
               if timing.attributes["related_pin"] == "RESTORE"}
    return {level: reader.at(timings[f"combinational_{edge}"].one(f"cell_{edge}"), slew / 1e-9, 0.0005) * 1e-9
            for level, edge in ((1, "rise"), (0, "fall"))}


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_restore_check_works_at_its_limit_and_not_short_of_it(open_session, kind):
    """At 10 ps on both pins, with a 1 ps maximum step: Q takes its level within the push-out 2 ps past the Liberty's
    limit, and misses it 5 ps short, at one level or the other. The removal's RESTORE pulse is as short as its own
    check allows."""
    session, pipe, grid = open_session("RETDFF2P_X1")
    slew = grid.constraint_slews[0]
    cell = built_cell("RETDFF2P_X1")
    timing_type, edge = ("recovery_rising", "fall") if kind == "recovery" else ("removal_falling", "rise")
    timing = next(timing for timing in cell.one("pin", "RESTORE").all("timing") if timing.attributes["timing_type"] == timing_type)
    limit = reader.at(timing.one(f"{edge}_constraint"), slew / 1e-9, slew / 1e-9) * 1e-9
    delays = light_delays(cell, slew) if kind == "recovery" else restore_delays(cell, slew)
    width = control_width(cell, "RESTORE", slew)
    build = session.recovery_run if kind == "recovery" else (lambda *race: session.removal_run(*race, width))

    def excess(gap):
        return worst(session, pipe, fine(build(slew, slew, gap)), kind, lambda stored: delays[stored])

    passing, short = excess(limit + 2e-12), excess(limit - 5e-12)
    assert passing is not None and passing <= 0, f"{kind} of {limit * 1e12:.1f} ps: fails 2 ps past it"
    assert short is None or short > 0, f"{kind} of {limit * 1e12:.1f} ps: still works 5 ps short of it"
