import itertools
import json
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ebb.characterise import cells, config, liberty, measure, reader, results, run, sequential, tables, verilog
from ebb.characterise.__main__ import drawn
from ebb.characterise.session import SPICEINIT, Pipe, SessionError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNER = config.Corner("tt_025C_1v80", "tt", 1.8, 25)
SLOW = config.Corner("ss_100C_1v60", "ss", 1.6, 100)
BUDGET = {(cell, corner.name): 10 ** 6 for cell in ("DFF_X1", "RETDFF2P_X1") for corner in (CORNER, SLOW)}


def register(tmp_path):
    grid, found = cells.load(["DFF_X1"])
    session = sequential.plan(found["DFF_X1"], CORNER, grid, tmp_path / "DFF_X1.spice", tmp_path, "gmin=1e-15")
    return session, grid


def stubbed(session, needs, abrupt=False):
    """Searches against a made-up cell: a race works from needs(clock slew, data slew, level) on, its excess falling
    1 ps for each ps of gap, or with abrupt, the output never switching short of it."""
    first = []

    def race(level, clock_slew, data_slew, gap):
        return [((clock_slew, data_slew, level, gap), level)]

    def excess(waves, stimulus, name, level, reference, probe=None):
        clock_slew, data_slew, level, gap = waves
        if not first or first[-1][0] != (clock_slew, data_slew):
            first.append(((clock_slew, data_slew), gap))
        late = needs(clock_slew, data_slew, level) - gap
        return (None if late > 0 else -1e-12) if abrupt else late

    session.setup_run = session.hold_run = race
    session.simulate = lambda pipe, stimulus, name, kind: stimulus
    session.excess = excess
    return first


def references(grid):
    return {(role, slew, level): 150e-12 for role in ("clock", "restore", "save") for slew in grid.constraint_slews for level in (0, 1)}


# SEARCH

def test_plain_bisection_finds_the_least_working_value_within_its_step():
    calls = []

    def works(value):
        calls.append(value)
        return value >= 0.3

    found = sequential.bisect(works, 0.0, 1.0, 8)
    assert len(calls) == 8 and calls[0] == 0.5
    assert 0.3 <= found < 0.3 + 1 / 256


@pytest.mark.parametrize("truth, message", [(1.0 + 1e-6, "above the window"), (-1e-6, "below the window")])
def test_plain_bisection_past_its_window_fails(truth, message):
    with pytest.raises(sequential.SearchError, match=message):
        sequential.bisect(lambda value: value >= truth, 0.0, 1.0, 8)


def test_plain_bisection_with_a_floor_takes_the_floor_only_where_it_works():
    assert sequential.bisect(lambda value: value >= 0.0, 0.0, 1.0, 8, floor=True) == 0.0
    assert 0.5 <= sequential.bisect(lambda value: value >= 0.5, 0.0, 1.0, 8, floor=True) < 0.5 + 1 / 128


def smooth(truth, calls):
    def trial(x):
        calls.append(x)
        return (truth - x) * 0.5 if x > truth - 40e-12 else None
    return trial


def abrupt(truth, calls):
    def trial(x):
        calls.append(x)
        return -1e-12 if x >= truth else None
    return trial


@pytest.mark.parametrize("shape", [smooth, abrupt])
@pytest.mark.parametrize("guess", [-200e-12, 69e-12, 70e-12, 300e-12])
def test_search_finds_the_least_working_value_within_resolution_from_either_side(shape, guess):
    calls = []
    found = sequential.search(shape(69.3e-12, calls), guess, -0.4e-9, 0.6e-9, 16, 4e-12, 1e-12)
    assert 69.3e-12 <= found <= 69.3e-12 + 1e-12
    assert calls[0] == guess and len(calls) <= 16


@pytest.mark.parametrize("flat, steep", [(0.01, 50), (50, 0.01)])
def test_search_with_one_flat_side_still_narrows(flat, steep):
    """The line through a flat passing end and a steep failing end lands hard by the passing end each time."""
    calls = []

    def trial(x):
        calls.append(x)
        return (flat if x >= 77.7e-12 else steep) * (77.7e-12 - x)

    found = sequential.search(trial, 120e-12, -0.4e-9, 0.6e-9, 14, 4e-12, 1e-12)
    assert 77.7e-12 <= found <= 78.7e-12 and len(calls) <= 14


def test_search_from_a_close_guess_takes_few_trials():
    """The guess, one reach, the root of the line through them and one trial just short of it to close the bracket."""
    calls = []
    sequential.search(smooth(69.3e-12, calls), 70e-12, -0.4e-9, 0.6e-9, 16, 4e-12, 1e-12)
    assert len(calls) == 4


@pytest.mark.parametrize("truth, message", [(0.6e-9 + 1e-13, "above the window"), (-0.4e-9 - 1e-13, "below the window")])
def test_search_just_past_its_window_fails(truth, message):
    with pytest.raises(sequential.SearchError, match=message):
        sequential.search(abrupt(truth, []), 0.0, -0.4e-9, 0.6e-9, 16, 31e-12, 1e-12)


@pytest.mark.parametrize("steps, fails", [(12, False), (11, True)])
def test_search_short_of_its_resolution_after_its_steps_fails(steps, fails):
    """An abrupt answer 100 ps from the guess needs 6 trials to bracket it and 6 halvings of the last 64 ps step."""
    calls = []
    if fails:
        with pytest.raises(sequential.SearchError, match="wider than 1 ps"):
            sequential.search(abrupt(-100.5e-12, calls), 0.0, -0.4e-9, 0.6e-9, steps, 4e-12, 1e-12)
        assert len(calls) == steps
    else:
        found = sequential.search(abrupt(-100.5e-12, calls), 0.0, -0.4e-9, 0.6e-9, steps, 4e-12, 1e-12)
        assert -100.5e-12 <= found <= -99.5e-12


def test_search_with_a_floor_takes_the_floor_only_where_it_works():
    calls = []
    assert sequential.search(abrupt(10e-12, calls), 50e-12, 10e-12, 1e-9, 16, 4e-12, 1e-12, floor=True) == 10e-12
    assert calls == [10e-12]
    found = sequential.search(abrupt(10.5e-12, []), 50e-12, 10e-12, 1e-9, 16, 4e-12, 1e-12, floor=True)
    assert 10.5e-12 <= found <= 11.5e-12


def test_setup_just_past_the_first_window_fails(tmp_path):
    session, grid = register(tmp_path)
    stubbed(session, lambda clock, data, level: grid.search.window[1] + 1e-12)
    with pytest.raises(SessionError, match="setup of D rising at clock slew 10 ps, D slew 10 ps: .*above the window"):
        session.constraint(None, "setup", 1, references(grid))


@pytest.mark.parametrize("abrupt", [False, True])
def test_setup_just_inside_the_first_window_is_found(tmp_path, abrupt):
    session, grid = register(tmp_path)
    truth = grid.search.window[1] - 2e-12
    stubbed(session, lambda clock, data, level: truth, abrupt)
    table = session.constraint(None, "setup", 1, references(grid))
    assert truth <= table[0, 0] <= truth + grid.search.resolution


def test_setup_past_a_neighbours_window_fails(tmp_path):
    """The second entry's window is centred on the first's result, and the setup jumps further than its half-width."""
    session, grid = register(tmp_path)
    slews = grid.constraint_slews
    half = grid.search.span + grid.search.ramp_share * (sequential.ramp(slews[1]) - sequential.ramp(slews[0]))
    stubbed(session, lambda clock, data, level: 50e-12 if data == slews[0] else 50e-12 + half + 5e-12, True)
    with pytest.raises(SessionError, match="D slew 150 ps: .*above the window"):
        session.constraint(None, "setup", 1, references(grid))


def test_each_search_starts_from_its_guess(tmp_path):
    session, grid = register(tmp_path)
    slews = grid.constraint_slews
    truth = {(clock, data): 40e-12 + 0.15 * sequential.ramp(data) - 0.05 * sequential.ramp(clock) for clock in slews for data in slews}
    first = stubbed(session, lambda clock, data, level: truth[clock, data])
    table = session.constraint(None, "setup", 1, references(grid))
    starts = dict(first)
    for i, j in np.ndindex(table.shape):
        resolution = max(grid.search.resolution, grid.search.resolution_share * (sequential.ramp(slews[i]) + sequential.ramp(slews[j])))
        assert truth[slews[i], slews[j]] <= table[i, j] <= truth[slews[i], slews[j]] + resolution
        if (i, j) != (0, 0):
            assert starts[slews[i], slews[j]] == pytest.approx(sequential.predict(table, (i, j)))
    assert starts[slews[0], slews[0]] == 0.0


@pytest.mark.parametrize("index, guess", [((1, 1), 3 + 2 - 1), ((0, 2), 3), ((2, 0), 2), ((1,), 10)])
def test_guess_is_the_plane_through_the_three_entries_before_it(index, guess):
    table = np.array([[1.0, 3.0, 99.0], [2.0, 4.0, 99.0], [7.0, 99.0, 99.0]])
    assert sequential.predict(table if len(index) == 2 else np.array([10.0, 99.0, 99.0]), index) == guess


@pytest.mark.parametrize("leading", [1, 0])
def test_search_over_levels_takes_the_later_answer_and_tries_the_other_once(tmp_path, leading):
    session, grid = retention(tmp_path)
    needs, calls = {1: 50.3e-12, 0: 80.3e-12}, {1: [], 0: []}

    def trial(level):
        def excess(x):
            calls[level].append(x)
            return (needs[level] - x) * 0.5
        return excess

    session.leading["recovery"] = leading
    found = session.search("recovery", {1: trial(1), 0: trial(0)}, 0.0, -0.4e-9, 0.6e-9, 4e-12, 1e-12, kind="recovery")
    assert 80.3e-12 <= found <= 81.3e-12 and session.leading["recovery"] == 0
    if leading == 0:
        assert calls[1] == [found]
    else:
        # the later level is searched only from the earlier one's answer up
        assert min(calls[0]) >= 50.3e-12


@pytest.mark.parametrize("leading", [1, 0])
def test_search_over_levels_lets_a_level_that_always_passes_go(tmp_path, leading):
    """The level that set the last answer can pass all through the next window, and the other then sets the answer."""
    session, grid = retention(tmp_path)
    needs = {1: -500e-12, 0: -200.3e-12}
    trials = {level: (lambda x, level=level: (needs[level] - x) * 0.5) for level in (1, 0)}
    session.leading["recovery"] = leading
    found = session.search("recovery", trials, -170e-12, -330e-12, -10e-12, 4e-12, 1e-12, kind="recovery")
    assert -200.3e-12 <= found <= -199.3e-12 and session.leading["recovery"] == 0
    needs[0] = -400e-12
    with pytest.raises(SessionError, match="below the window"):
        session.search("recovery", trials, -170e-12, -330e-12, -10e-12, 4e-12, 1e-12, kind="recovery")


def test_hold_guess_keeps_the_window_of_its_setup(tmp_path):
    """The sum of setup and hold, the time data must stand, guides each hold guess after the first."""
    session, grid = register(tmp_path)
    slews = grid.constraint_slews
    setup = np.array([[150e-12, 190e-12, 550e-12], [110e-12, 150e-12, 510e-12], [80e-12, 130e-12, 490e-12]])
    hold = np.full((3, 3), np.nan)
    hold[0, 0] = -35e-12
    assert session.bounds(hold, (0, 1), slews, setup)[0] == pytest.approx(115e-12 - 190e-12)
    hold[0, 1], hold[1, 0] = -76e-12, -4e-12
    assert session.bounds(hold, (1, 1), slews, setup)[0] == pytest.approx((114e-12 + 106e-12 - 115e-12) - 150e-12)
    assert session.bounds(hold, (1, 1), slews)[0] == pytest.approx(-76e-12 - 4e-12 + 35e-12)


@pytest.mark.parametrize("needs", [{1: 80e-12, 0: 120e-12}, {1: 120e-12, 0: 80e-12}])
def test_pulse_width_serves_both_levels_in_either_order(tmp_path, needs):
    session, grid = register(tmp_path)
    session.pulse_run = lambda high, slew, width, side=None: [(width, 1), (width, 0)]
    session.simulate = lambda pipe, stimulus, name, kind: stimulus
    session.excess = lambda waves, stimulus, name, level, reference, probe=None: (needs[level] - waves) * 0.5
    widths = session.pulse(None, 1, references(grid))
    assert 120e-12 <= widths[0] <= 120e-12 + grid.search.resolution
    assert list(widths[1:]) == [sequential.ramp(slew) for slew in grid.constraint_slews[1:]]


# STIMULI

def event_of(stimulus, name):
    return stimulus.windows[name][0]


@pytest.mark.parametrize("level", [1, 0])
def test_setup_and_hold_races_move_data_to_their_own_edge(tmp_path, level):
    session, grid = register(tmp_path)
    (stimulus, expected), = session.setup_run(level, 10e-12, 150e-12, 60e-12)
    data = [event for event in stimulus.events if event.pin == "D"][-1]
    clock = event_of(stimulus, "race")
    assert (clock.pin, clock.level, data.level, expected) == ("CLK", 1, level, level)
    assert clock.at - data.at == pytest.approx(60e-12)
    assert stimulus.stored == {"MB": 1 - level, "S": 1 - level} and stimulus.start["D"] == 1 - level

    (stimulus, expected), = session.hold_run(level, 10e-12, 150e-12, -30e-12)
    data = [event for event in stimulus.events if event.pin == "D"][-1]
    clock = event_of(stimulus, "race")
    assert (clock.pin, data.level, expected) == ("CLK", level, 1 - level)
    assert data.at - clock.at == pytest.approx(-30e-12)
    assert min(event.begin for event in stimulus.events) > 0
    assert stimulus.stored == {"MB": level, "S": level}


@pytest.mark.parametrize("level", [1, 0])
def test_races_start_after_a_clock_pulse_or_a_fall_from_high(tmp_path, level):
    """The nodes that float while the clock is low, and for setup also those that float while it is high, must carry
    what a clock left on them."""
    session, _ = register(tmp_path)
    (setup, _), = session.setup_run(level, 10e-12, 10e-12, 60e-12)
    rise, fall = setup.events[:2]
    assert setup.start["CLK"] == 0 and (rise.pin, rise.level, fall.pin, fall.level) == ("CLK", 1, "CLK", 0)
    assert event_of(setup, "race").begin >= fall.end + sequential.SETTLE and setup.level("D") == level
    (hold, _), = session.hold_run(level, 10e-12, 10e-12, 0.0)
    first = hold.events[0]
    assert hold.start["CLK"] == 1 and (first.pin, first.level) == ("CLK", 0)
    assert event_of(hold, "race").begin >= first.end + sequential.SETTLE


def test_preset_needs_data_at_the_stored_level(tmp_path):
    session, _ = register(tmp_path)
    stimulus = session.stimulus({"CLK": 0, "D": 1}, 1e-15, 0)
    with pytest.raises(SessionError, match="preset"):
        session.preset(stimulus)


@pytest.mark.parametrize("high", [1, 0])
def test_pulse_has_its_width_between_middles_and_stores_each_level(tmp_path, high):
    session, _ = register(tmp_path)
    for stimulus, level in session.pulse_run(high, 150e-12, 400e-12):
        measured, start, end = stimulus.windows["race"]
        pair = [event for event in stimulus.events if event.pin == "CLK" and start <= event.begin < end]
        assert [event.level for event in pair] == [high, 1 - high]
        assert pair[1].at - pair[0].at == pytest.approx(400e-12)
        assert measured.level == 1 and stimulus.start["D"] == level and stimulus.stored["S"] == 1 - level
        assert stimulus.start["CLK"] == 1 and (stimulus.events[0].level == 0)


def test_waveforms_cross_their_middles_and_overlapping_edges_fail(tmp_path):
    session, _ = register(tmp_path)
    (stimulus, _), _ = session.pulse_run(1, 150e-12, sequential.ramp(150e-12))
    points = np.array(stimulus.levels(("CLK", "D"), 1.8)["CLK"])
    assert (np.diff(points[:, 0]) > 0).all()
    for event in stimulus.events:
        if event.pin == "CLK":
            assert np.interp(event.at, points[:, 0], points[:, 1]) == pytest.approx(0.9)
    with pytest.raises(SessionError, match="overlap"):
        session.pulse_run(1, 150e-12, 0.9 * sequential.ramp(150e-12))


def replay(cell, stimulus, until):
    levels, stored = dict(stimulus.start), stimulus.stored[cell.latches[0]]
    for event in stimulus.events:
        if event.begin >= until:
            break
        levels[event.pin] = event.level
        if event.pin == cell.clock and event.level:
            stored = cell.captured(levels)
    return levels, stored


def test_leakage_walk_holds_every_state_once(tmp_path):
    session, _ = register(tmp_path)
    cell = session.cell
    stimulus = session.leakage_run()
    assert sorted(name[1] for name in stimulus.windows) == list(range(8))
    for index, state in enumerate(session.states):
        _, start, end = stimulus.windows["state", index]
        assert end - start == pytest.approx(sequential.HOLD, abs=1e-10)
        levels, stored = replay(cell, stimulus, end)
        assert levels | {"Q": cell.stored("Q", stored)} == state


# MEASUREMENT LIMITS

def race_waves(session, stimulus, name, crossing, final=None):
    """The output ramps to the window's level in 10 ps, crossing its middle at crossing."""
    vdd = session.corner.vdd
    event, start, end = stimulus.windows[name]
    time = np.linspace(0, stimulus.stop, 20001)
    rising = 1
    volts = vdd * np.clip((time - crossing) / 10e-12 + 0.5, 0, 1)
    if final is not None:
        volts = np.where(time > crossing + 20e-12, final, volts)
    return {"time": time, "v(q)": volts}


@pytest.mark.parametrize("share, works", [(0.99, True), (1.01, False)])
def test_push_out_just_past_the_limit_fails(tmp_path, share, works):
    session, grid = register(tmp_path)
    (stimulus, level), = session.setup_run(1, 10e-12, 10e-12, 100e-12)
    clock = event_of(stimulus, "race")
    reference = 150e-12
    waves = race_waves(session, stimulus, "race", clock.at + share * (1 + grid.search.pushout) * reference)
    assert session.works(waves, stimulus, "race", level, reference) is works


@pytest.mark.parametrize("share, works", [(0.95, True), (1.05, False)])
def test_output_short_of_its_rail_just_past_the_limit_fails(tmp_path, share, works):
    session, _ = register(tmp_path)
    (stimulus, level), = session.setup_run(1, 10e-12, 10e-12, 100e-12)
    clock = event_of(stimulus, "race")
    vdd = session.corner.vdd
    waves = race_waves(session, stimulus, "race", clock.at + 100e-12, final=vdd * (1 - share * measure.SETTLED))
    assert session.works(waves, stimulus, "race", level, 150e-12) is works


@pytest.mark.parametrize("share, fails", [(0.49, False), (0.51, True)])
def test_glitch_in_a_held_window_just_past_half_fails(share, fails):
    time = np.linspace(0, 1e-9, 1001)
    volts = 1.8 * share * np.exp(-(((time - 0.5e-9) / 20e-12) ** 2))
    waves = {"time": time, "v(q)": volts, "i(vvdd)": np.zeros_like(time), "i(vclk)": np.zeros_like(time)}
    if fails:
        with pytest.raises(measure.MeasureError, match="half its swing"):
            measure.held(waves, "v(q)", "i(vclk)", "i(vvdd)", 1.8, 0, 1e-9)
    else:
        assert measure.held(waves, "v(q)", "i(vclk)", "i(vvdd)", 1.8, 0, 1e-9).energy == 0


def leakage_waves(session, stimulus, watts, wrong=None):
    vdd, cell = session.corner.vdd, session.cell
    time = np.linspace(0, stimulus.stop, 40001)
    q = np.zeros_like(time)
    supply = np.zeros_like(time)
    for index, state in enumerate(session.states):
        _, start, end = stimulus.windows["state", index]
        inside = (time >= start) & (time <= end)
        q[inside] = vdd * (state["Q"] if index != wrong else 1 - state["Q"])
        supply[inside] = -watts[index] / vdd
    zero = np.zeros_like(time)
    return {"time": time, "v(clk)": zero, "v(d)": zero, "v(q)": q, "i(vvdd)": supply, "i(vclk)": zero, "i(vd)": zero}


def test_leakage_reads_each_state_and_fails_on_a_wrong_output(tmp_path):
    session, _ = register(tmp_path)
    stimulus = session.leakage_run()
    watts = [1e-10 * (index + 1) for index in range(8)]
    assert session.leakage(leakage_waves(session, stimulus, watts), stimulus) == pytest.approx(watts)
    with pytest.raises(SessionError, match="leakage state"):
        session.leakage(leakage_waves(session, stimulus, watts, wrong=3), stimulus)


@pytest.mark.parametrize("watts, fails", [(-0.9e-12 * 1.8, False), (-1.1e-12 * 1.8, True)])
def test_leakage_given_back_just_past_the_noise_floor_fails(tmp_path, watts, fails):
    session, _ = register(tmp_path)
    stimulus = session.leakage_run()
    waves = leakage_waves(session, stimulus, [watts] + [1e-10] * 7)
    if fails:
        with pytest.raises(SessionError, match="gives"):
            session.leakage(waves, stimulus)
    else:
        assert session.leakage(waves, stimulus)[0] == 0.0


class Writer:
    """Stands in for the pipe: on wrdata it writes text, or nothing."""

    def __init__(self, folder, text=None):
        self.folder, self.text, self.sent = folder, text, []

    def send(self, lines):
        self.sent.append(lines)
        for line in lines:
            if line.startswith("wrdata ") and self.text is not None:
                (self.folder / line.split()[1]).write_text(self.text)
        return "Accepted timepoints = 10\nAccepted timepoints = 60\n"


def test_garbled_step_wave_fails(tmp_path):
    session, _ = register(tmp_path)
    (stimulus, _), = session.setup_run(1, 10e-12, 10e-12, 100e-12)
    with pytest.raises(SessionError, match="cannot read"):
        session.simulate(Writer(tmp_path, "0 0 0 0 0 0 0\n1e-12 garbled\n"), stimulus, "step.txt", "setup")


def test_step_wave_left_from_an_earlier_step_is_not_read(tmp_path):
    session, _ = register(tmp_path)
    (stimulus, _), = session.setup_run(1, 10e-12, 10e-12, 100e-12)
    rows = "\n".join(f"{time:.8e} 0 0 0 0 0 0" for time in np.linspace(0, stimulus.stop, 50))
    session.simulate(Writer(tmp_path, rows), stimulus, "step.txt", "setup")
    with pytest.raises(SessionError, match="wrote no step.txt"):
        session.simulate(Writer(tmp_path), stimulus, "step.txt", "setup")


# DESCRIPTION

def test_register_states_carry_the_output():
    _, found = cells.load(["DFF_X1"])
    states = found["DFF_X1"].states()
    assert len(states) == 8 and len({tuple(state.items()) for state in states}) == 8
    assert found["DFF_X1"].arcs() == []


def test_list_leaves_out_cells_that_are_not_drawn():
    described = {"INV_X1": 1, "NOCELL_X1": 2}
    assert list(drawn(described, False)) == ["INV_X1"]
    assert list(drawn(described, True)) == ["INV_X1", "NOCELL_X1"]


# SESSION

def fake_register_results(session, grid):
    """Made-up measurements: delay 100 ps plus 1 ps per slew step and 10 ps per load step, rise twice fall."""
    cell, loads = session.cell, session.cell.loads(grid)
    found = {"clock": {}, "data": {}}
    for i, j in np.ndindex(len(grid.slews), len(loads)):
        windows = {}
        for level in (1, 0):
            delay = (100 + i + 10 * j) * 1e-12 * (2 if level else 1)
            windows["switch", level] = measure.Edge(bool(level), delay, 20e-12, 30e-15 + level * 1e-15, 2.7e-15)
            windows["fall", level] = measure.Held(11e-15, -2.7e-15)
            windows["hold", level] = measure.Held(7e-15 + level * 2e-15, 2.7e-15)
            windows["after hold", level] = measure.Held(13e-15, -2.7e-15)
        found["clock"][i, j] = windows
    for i in range(len(grid.slews)):
        found["data"][i] = {(edge, clock): measure.Held((3 if edge == "rise" else 5) * 1e-15 + clock * 1e-15, 2.4e-15 * (1 if edge == "rise" else -1))
                            for edge in ("rise", "fall") for clock in (0, 1)}
    found["leakage"] = [1e-10 * (index + 1) for index in range(len(session.states))]
    found["points"] = {"clock": (25, 50000), "setup": (40, 20000)}
    size = len(grid.constraint_slews)
    for number, key in enumerate((("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0))):
        found[key] = np.full((size, size), (number + 1) * 10e-12) + np.arange(size)[:, None] * 1e-12
    found["pulse", 1] = np.array([60e-12, 250e-12, 2500e-12])
    found["pulse", 0] = np.array([90e-12, 250e-12, 2500e-12])
    return found


def test_register_runs_one_session_per_corner(tmp_path):
    grid, found = cells.load(["INV_X1", "DFF_X1"])
    started = []

    def runner(session):
        started.append((session.cell.name, session.corner.name))
        if session.cell.sequential:
            return fake_register_results(session, grid)
        edges = [[measure.Edge((transient.arc.sense == "positive_unate") == (number == 0), 1e-11, 2e-11, 1e-15, 2e-15 * (1 - 2 * number))
                  for number in (0, 1)] for transient in session.transients]
        return {"edges": edges, "leakage": [1e-12] * len(session.states), "points": {"delay": (len(edges), 100 * len(edges))}}

    results_, _ = run.characterise(list(found.values()), [CORNER, SLOW], grid, tmp_path, tmp_path, "gmin=1e-15", 2, runner, BUDGET)
    assert sorted(started) == sorted(set(started)) and len(started) == 4 == len(results_)


@pytest.mark.parametrize("allowed, over", [(70000, False), (69999, True)])
def test_register_session_just_over_its_budget_stops_the_run(tmp_path, allowed, over):
    grid, found = cells.load(["DFF_X1"])
    budget = {("DFF_X1", CORNER.name): allowed}
    runner = lambda session: fake_register_results(session, grid)
    if over:
        with pytest.raises(tables.CharacteriseError, match="DFF_X1 at tt_025C_1v80 took 70000 time points, over its budget of 69999"):
            run.characterise(list(found.values()), [CORNER], grid, tmp_path, tmp_path, "gmin=1e-15", 1, runner, budget)
    else:
        run.characterise(list(found.values()), [CORNER], grid, tmp_path, tmp_path, "gmin=1e-15", 1, runner, budget)


@pytest.mark.parametrize("order", [1, -1])
def test_setup_and_hold_go_to_their_own_tables_in_either_order(tmp_path, order):
    session, grid = register(tmp_path)
    found = fake_register_results(session, grid)
    found = dict(list(found.items())[::order])
    result = run.assemble(session, grid, found)
    tables = {(constraint.kind, edge): values for constraint in result.constraints for edge, values in constraint.values.items()}
    assert tables["setup_rising", "rise"][0, 0] == pytest.approx(10e-12)
    assert tables["setup_rising", "fall"][0, 0] == pytest.approx(20e-12)
    assert tables["hold_rising", "rise"][0, 0] == pytest.approx(30e-12)
    assert tables["hold_rising", "fall"][0, 0] == pytest.approx(40e-12)
    assert tables["hold_rising", "fall"][2, 0] == pytest.approx(42e-12)
    assert tables["min_pulse_width", "rise"][0] == pytest.approx(60e-12)
    assert tables["min_pulse_width", "fall"][0] == pytest.approx(90e-12)


def test_register_energy_leaves_out_the_load_and_the_clock(tmp_path):
    session, grid = register(tmp_path)
    result = run.assemble(session, grid, fake_register_results(session, grid))
    (timing,) = result.timing
    loads = session.cell.loads(grid)
    assert timing.energy["rise"][0, 1] == pytest.approx(31e-15 - loads[1] * 1.8 ** 2 - 9e-15)
    assert timing.energy["fall"][0, 1] == pytest.approx(30e-15 - 7e-15)
    assert timing.delay["rise"][1, 2] == pytest.approx(2 * 121e-12)
    assert timing.delay["fall"][1, 2] == pytest.approx(121e-12)
    (clock,) = result.input_energy["CLK"]
    assert clock[1]["rise"][0] == pytest.approx(8e-15) and clock[1]["fall"][0] == pytest.approx(12e-15)
    whens = dict(result.input_energy["D"])
    assert whens["!CLK"]["rise"][0] == pytest.approx(3e-15) and whens["CLK"]["fall"][0] == pytest.approx(6e-15)
    assert result.capacitance["CLK"]["rise"] == pytest.approx(2.7e-15 / 1.8)


def test_register_edge_against_its_function_fails(tmp_path):
    session, grid = register(tmp_path)
    found = fake_register_results(session, grid)
    found["clock"][0, 0]["switch", 1] = replace(found["clock"][0, 0]["switch", 1], rising=False)
    with pytest.raises(tables.CharacteriseError, match="fell on storing 1"):
        run.assemble(session, grid, found)


# LIBERTY AND VERILOG

def register_library(tmp_path, corner, scale=1.0, swap=False, named=True):
    session, grid = register(tmp_path / corner.name)
    found = fake_register_results(session, grid)
    for key in (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)):
        found[key] = found[key] * scale
    result = run.assemble(session, grid, found)
    if swap:
        result.constraints = result.constraints[::-1]
    path = tmp_path / f"{corner.name}.lib"
    liberty.write(path, corner.name, corner, [result], {"DFF_X1": 37.5}, "a test",
                  {"DFF_X1": ("build/extracted/DFF_X1.spice", "0123456789ab")} if named else None)
    return path


def table_groups(group):
    for child in group.groups:
        if "index_1" in child.attributes:
            yield child
        yield from table_groups(child)


def test_register_liberty_round_trip(tmp_path):
    library = reader.read(register_library(tmp_path, CORNER))
    declared = {group.name for group in library.groups if group.kind.endswith("_template")}
    assert {table.name for table in table_groups(library) if not table.kind.endswith("_template")} <= declared
    cell = library.one("cell", "DFF_X1")
    ff = cell.one("ff")
    assert ff.names == ["IQ", "IQN"] and ff.attributes == {"clocked_on": "CLK", "next_state": "D"}
    clock, data, output = (cell.one("pin", name) for name in ("CLK", "D", "Q"))
    assert clock.attributes["clock"] == "true" and "clock" not in data.attributes
    assert clock.one("timing").attributes["timing_type"] == "min_pulse_width"
    assert reader.at(clock.one("timing").one("fall_constraint"), 0.01) == pytest.approx(0.09)
    kinds = {timing.attributes["timing_type"]: timing for timing in data.all("timing")}
    assert reader.at(kinds["hold_rising"].one("fall_constraint"), 1.5, 0.01) == pytest.approx(0.042)
    timing = output.one("timing")
    assert (timing.attributes["timing_type"], timing.attributes["related_pin"]) == ("rising_edge", "CLK")
    assert {group.attributes.get("when") for group in data.all("internal_power")} == {"!CLK", "CLK"}
    assert len(cell.all("leakage_power")) == 8


@pytest.mark.parametrize("swap", [False, True])
def test_register_specify_takes_each_check_from_its_table(tmp_path, swap):
    libraries = [reader.read(register_library(tmp_path, corner, scale, swap)) for corner, scale in ((CORNER, 1), (SLOW, 2))]
    text = verilog.model(ROOT / "cells" / "DFF_X1.v", *libraries, 0.15, 0.008, "a test")
    assert "(posedge CLK => (Q +: D)) = (" in text
    assert "$setup(posedge D, posedge CLK, 0.0110:0.0110:0.0220);" in text
    assert "$setup(negedge D, posedge CLK, 0.0210:0.0210:0.0420);" in text
    assert "$hold(posedge CLK, posedge D, 0.0310:0.0310:0.0620);" in text
    assert "$hold(posedge CLK, negedge D, 0.0410:0.0410:0.0820);" in text
    assert "$width(posedge CLK, 0.2500:0.2500:0.2500);" in text
    assert text.count("endmodule") == 1


def test_one_index_table_with_the_wrong_count_fails():
    top = reader.parse('library (x) { t (y) { index_1 ("1, 2, 3"); values ("1, 2"); } }')
    with pytest.raises(reader.LibertyError):
        reader.at(top.groups[0], 1.5)
    top = reader.parse('library (x) { t (y) { index_1 ("1, 2"); values ("1, 3"); } }')
    assert reader.at(top.groups[0], 1.5) == pytest.approx(2)
    with pytest.raises(reader.LibertyError, match="indexes"):
        reader.at(top.groups[0], 1.5, 1.0)


def test_kit_comparison_names_the_run_and_needs_it(tmp_path):
    path = register_library(tmp_path, CORNER)
    assert results.sources(path) == {"DFF_X1": ("build/extracted/DFF_X1.spice", "0123456789ab")}
    cell = reader.read(path).one("cell", "DFF_X1")
    area, rise, fall, *times, clock_energy, output_energy = results.register_figures(cell, "CLK", "D", "Q")
    assert area == pytest.approx(37.5) and rise > fall > 0
    assert times[2] > times[0]
    with pytest.raises(reader.LibertyError, match="expected one"):
        results.register_figures(cell, "D", "CLK", "Q")
    path.write_text(path.read_text().replace("sha256", "sha"))
    assert results.sources(path) == {}


@pytest.mark.parametrize("named", [True, False])
def test_kit_comparison_without_the_run_fails(tmp_path, monkeypatch, named):
    monkeypatch.setattr(results, "PAIRS", ())
    monkeypatch.setattr(results, "REGISTERS", ("DFF_X1",))
    for corner in (CORNER, SLOW):
        register_library(tmp_path / "lib", corner, named=named).rename(tmp_path / "lib" / f"ebb12_{corner.name}.lib")
    if named:
        text = results.table(tmp_path)
        assert text.count("| DFF_X1 | `build/extracted/DFF_X1.spice` | 0123456789ab |") == 2
        assert text.count("| sky130_fd_sc_hd__dfxtp_1 | 20.02 |") == 2
    else:
        with pytest.raises(reader.LibertyError, match="does not name the netlist of DFF_X1"):
            results.table(tmp_path)


def test_register_leakage_short_of_its_states_fails(tmp_path):
    session, grid = register(tmp_path)
    found = fake_register_results(session, grid)
    found["leakage"] = found["leakage"][:-1]
    with pytest.raises(tables.CharacteriseError, match="7 leakage figures for 8 states"):
        run.assemble(session, grid, found)


# RETENTION

def retention(tmp_path):
    grid, found = cells.load(["RETDFF2P_X1"])
    session = sequential.plan(found["RETDFF2P_X1"], CORNER, grid, tmp_path / "RETDFF2P_X1.spice", tmp_path, "gmin=1e-15")
    return session, grid


def fake_retention_results(session, grid):
    """The register's made-up figures, and RESTORE to Q at 50 ps plus 1 ps per slew step, rise twice fall."""
    found = fake_register_results(session, grid)
    # With SAVE high, Q is 10% slower and its edges cost 50 fJ more
    found["clock saving"] = {at: {key: replace(window, delay=window.delay * 1.1, energy=window.energy + 50e-15) if key[0] == "switch" else window
                                  for key, window in windows.items()} for at, windows in found["clock"].items()}
    # With the balloon at 1, Q falls 20% slower and draws 4 fJ more on each edge
    found["clock balloon 1"] = {at: {key: replace(window, delay=window.delay * (1.2 if key == ("switch", 0) else 1), energy=window.energy + 4e-15)
                                     if key[0] == "switch" else window for key, window in windows.items()} for at, windows in found["clock"].items()}
    found["restore"], found["save"] = {}, {}
    for i, j in np.ndindex(len(grid.slews), len(grid.loads)):
        windows = {}
        for level in (1, 0):
            windows["restore", level] = measure.Edge(bool(level), (50 + i) * 1e-12 * (2 if level else 1), 20e-12, 40e-15, 1.8e-15)
            windows["restore off", level] = measure.Held(4e-15, -1.8e-15)
            windows["restore held", level] = measure.Held(6e-15 + level * 2e-15, 1.8e-15)
            windows["restore held off", level] = measure.Held(2e-15, -1.8e-15)
        found["restore"][i, j] = windows
    for i in range(len(grid.slews)):
        found["save"][i] = {(name, level): measure.Held((9 if "off" in name else 3 + level) * 1e-15, 0.9e-15 * (-1 if "off" in name else 1))
                            for name in ("save", "save off", "save held", "save held off") for level in (0, 1)}
        found["save"][i] |= {("balloon", level): 200e-12 for level in (0, 1)}
    size = len(grid.constraint_slews)
    found["recovery"] = np.full((size, size), -100e-12) + np.arange(size)[:, None] * 1e-12
    found["removal"] = np.full((size, size), 30e-12) + np.arange(size)[None, :] * 1e-12
    found["pulse", "SAVE"] = np.array([240e-12, 350e-12, 2500e-12])
    found["pulse", "RESTORE"] = np.array([330e-12, 310e-12, 2500e-12])
    return found


def test_retention_controls_stay_low_in_states_and_runs(tmp_path):
    session, grid = retention(tmp_path)
    cell = session.cell
    assert cell.controls == ("SAVE", "RESTORE") and cell.data == "D" and cell.supplies == ("VDD", "VDDB")
    assert len(session.states) == 8 and all(state["SAVE"] == state["RESTORE"] == 0 for state in session.states)
    (stimulus,) = session.clock_run(1e-15)
    levels = stimulus.levels(cell.inputs, 1.8)
    assert {volts for _, volts in levels["SAVE"] + levels["RESTORE"]} == {0.0}
    deck = "\n".join(session.circuit("/nokit")).splitlines()
    assert "vvddb vddb 0 1.8" in deck and "xdut clk d q save restore vdd vss vddb RETDFF2P_X1" in deck
    for net in ("mb", "s", "bal"):
        assert f".ic v(xdut.{net})={{start_{net}}}" in deck and f".param start_{net}=0" in deck
    plain, _ = register(tmp_path / "plain")
    plain_deck = "\n".join(plain.circuit("/nokit"))
    assert ".ic v(xdut.s)" in plain_deck and "bal" not in plain_deck
    assert "i(vvddb)" in session.probes() and "v(xdut.bal)" in session.probes() and "v(xdut.bal)" not in plain.probes()


def test_runs_set_their_start_levels_by_their_parameters(tmp_path):
    session, grid = retention(tmp_path)
    (stimulus,) = session.clock_run(2e-15, {}, 1)
    assert stimulus.stored == {"MB": 0, "S": 0, "BAL": 1}
    assert session.parameters(stimulus) == {"load_q": 2e-15, "start_mb": 0.0, "start_s": 0.0, "start_bal": 1.8}
    assert not [event for event in stimulus.events if event.pin == "SAVE"]
    rows = "\n".join(f"{time:.8e}" + " 0" * len(session.probes()) for time in np.linspace(0, stimulus.stop, 50))
    pipe = Writer(tmp_path, rows)
    session.simulate(pipe, stimulus, "x.txt", "clock")
    session.simulate(pipe, stimulus, "x.txt", "clock")
    resets = [lines for lines in pipe.sent if lines[-1] == "reset"]
    assert len(resets) == 1 and "alterparam start_bal=1.8" in resets[0] and "alterparam load_q=2e-15" in resets[0]
    assert session.points == {"clock": (2, 100)}
    assert [key for key, _, _ in session.clock_grids()] == ["clock", "clock balloon 1", "clock saving"]
    plain, _ = register(tmp_path / "plain")
    assert plain.clock_grids() == [("clock", {}, None)]


@pytest.mark.parametrize("energy", [True, False])
def test_restore_run_restores_each_level_over_the_complement_with_the_clock_low(tmp_path, energy):
    session, grid = retention(tmp_path)
    runs = session.restore_run(2e-15, energy)
    assert [(stimulus.stored["BAL"], stimulus.stored["S"]) for stimulus in runs] == [(1, 0), (0, 1)]
    for stimulus in runs:
        level = stimulus.stored["BAL"]
        assert {name for name, _, _ in stimulus.windows} == {"restore", "restore off"} | ({"restore held", "restore held off"} if energy else set())
        assert {at for _, at, _ in stimulus.windows} == set(range(len(grid.slews)))
        assert {stored for _, _, stored in stimulus.windows} == {level}
        highs = [(event.begin, later.end) for event, later in zip(stimulus.events, stimulus.events[1:])
                 if event.pin == "RESTORE" and event.level == 1]
        for begin, end in highs:
            assert stimulus.start["CLK"] == 1 and all(event.end < begin or event.begin > end for event in stimulus.events if event.pin == "CLK")
        # after each restore a clock pulse stores the complement again
        last = "restore held off" if energy else "restore off"
        for at in range(len(grid.slews) - 1):
            after = [event for event in stimulus.events if event.at > stimulus.windows[last, at, level][0].at]
            assert (after[0].pin, after[0].level, after[1].pin, after[1].level) == ("CLK", 1, "CLK", 0)
            assert stimulus.level("D") == 1 - level


def test_save_run_turns_the_balloon_over_in_both_orders(tmp_path):
    session, grid = retention(tmp_path)
    stimulus = session.save_run()
    names = list(stimulus.windows)
    for at in range(len(grid.slews)):
        assert names.index(("save", at, 1)) < names.index(("save", at, 0))
    assert set(stimulus.windows) == {(kind, at, level) for kind in ("save", "save off", "save held", "save held off")
                                     for at in range(len(grid.slews)) for level in (0, 1)}


@pytest.mark.parametrize("level", [1, 0])
def test_control_runs_start_with_the_register_and_balloon_apart(tmp_path, level):
    session, grid = retention(tmp_path)
    (save, balloon), = [run_ for run_ in session.save_pulse_run(10e-12, 300e-12) if run_[1] == level]
    assert (save.stored["S"], save.stored["BAL"]) == (level, 1 - level)
    pulse = [event for event in save.events if event.pin == "SAVE"]
    assert [event.level for event in pulse] == [1, 0] and pulse[1].at - pulse[0].at == pytest.approx(300e-12)
    (restore, q), = [run_ for run_ in session.restore_pulse_run(10e-12, 300e-12) if run_[1] == level]
    assert (restore.stored["S"], restore.stored["BAL"], restore.start["CLK"]) == (1 - level, level, 0)
    (recovery, q), = [run_ for run_ in session.recovery_run(10e-12, 150e-12, -50e-12) if run_[1] == level]
    assert (recovery.start["RESTORE"], recovery.start["CLK"], recovery.start["D"], recovery.stored["S"]) == (1, 0, level, 1 - level)
    falling, rising = (event_of(recovery, "race"), [event for event in recovery.events if event.pin == "RESTORE"][0])
    assert (falling.pin, rising.level) == ("CLK", 0) and falling.at - rising.at == pytest.approx(-50e-12)
    (removal, q), = [run_ for run_ in session.removal_run(10e-12, 150e-12, 20e-12, 330e-12) if run_[1] == level]
    assert (removal.start["CLK"], removal.stored["S"], removal.stored["BAL"]) == (0, 1 - level, level)
    rise, fall, restore, release = removal.events
    assert [(event.pin, event.level) for event in removal.events] == [("CLK", 1), ("CLK", 0), ("RESTORE", 1), ("RESTORE", 0)]
    assert restore.at - fall.at == pytest.approx(20e-12) and event_of(removal, "race") is restore
    assert release.at - restore.at == pytest.approx(330e-12) and removal.windows["race"][2] > release.end


def test_restore_tables_leave_out_the_load_and_restore_edge(tmp_path):
    session, grid = retention(tmp_path)
    result = run.assemble(session, grid, fake_retention_results(session, grid))
    rise, fall = (timing for timing in result.timing if timing.related == "RESTORE")
    assert (rise.sense, rise.kind, list(rise.delay)) == ("positive_unate", "combinational_rise", ["rise"])
    assert (fall.sense, fall.kind, list(fall.delay)) == ("negative_unate", "combinational_fall", ["fall"])
    loads = session.cell.loads(grid)
    assert rise.delay["rise"][2, 1] == pytest.approx(104e-12) and fall.delay["fall"][2, 1] == pytest.approx(52e-12)
    assert rise.energy["rise"][0, 1] == pytest.approx(40e-15 - loads[1] * 1.8 ** 2 - 8e-15)
    assert fall.energy["fall"][0, 1] == pytest.approx(40e-15 - 6e-15)
    (own,) = result.input_energy["RESTORE"]
    assert own[1]["rise"][0] == pytest.approx(7e-15) and own[1]["fall"][0] == pytest.approx(3e-15)
    (save,) = result.input_energy["SAVE"]
    assert save[1]["rise"][0] == pytest.approx(3.5e-15) and save[1]["fall"][0] == pytest.approx(9e-15)
    assert result.notes == ["a save that turns the balloon over draws 12.5 fJ, rise plus fall at 150 ps, which SAVE's tables leave out"]
    assert result.capacitance["SAVE"]["rise"] == pytest.approx(0.5e-15)
    assert result.capacitance["RESTORE"]["fall"] == pytest.approx(1e-15)


def test_restore_edge_against_the_balloon_fails(tmp_path):
    session, grid = retention(tmp_path)
    found = fake_retention_results(session, grid)
    found["restore"][1, 1]["restore", 0] = replace(found["restore"][1, 1]["restore", 0], rising=True)
    with pytest.raises(tables.CharacteriseError, match="rose on restoring 0"):
        run.assemble(session, grid, found)


def test_retention_without_its_charge_fails(tmp_path):
    session, grid = retention(tmp_path)
    found = fake_retention_results(session, grid)
    point = tuple(grid.capacitance_point)
    for level in (0, 1):
        for name in ("restore off", "restore held off"):
            found["restore"][point][name, level] = measure.Held(1e-15, 0.0)
    with pytest.raises(tables.CharacteriseError, match="no fall capacitance for RESTORE"):
        run.assemble(session, grid, found)


def test_longest_sessions_start_first(tmp_path):
    grid, found = cells.load(["INV_X1", "DFF_X1", "RETDFF2P_X1"])
    started = []

    def runner(session):
        started.append(session.cell.name)
        if session.cell.controls:
            return fake_retention_results(session, grid)
        if session.cell.sequential:
            return fake_register_results(session, grid)
        edges = [[measure.Edge((transient.arc.sense == "positive_unate") == (number == 0), 1e-11, 2e-11, 1e-15, 2e-15 * (1 - 2 * number))
                  for number in (0, 1)] for transient in session.transients]
        return {"edges": edges, "leakage": [1e-12] * len(session.states), "points": {"delay": (len(edges), 100 * len(edges))}}

    run.characterise(list(found.values()), [CORNER, SLOW], grid, tmp_path, tmp_path, "gmin=1e-15", 1, runner, BUDGET)
    assert started == ["RETDFF2P_X1"] * 2 + ["DFF_X1"] * 2 + ["INV_X1"] * 2


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_width_is_the_worst_side_state_in_either_order(tmp_path, order):
    session, grid = retention(tmp_path)
    needs = {(): 100e-12, (("SAVE", 1),): 200e-12}
    sides = session.sides()[::order]
    session.sides = lambda: sides
    session.pulse_run = lambda high, slew, width, side=None: [((width, tuple((side or {}).items())), level) for level in (1, 0)]
    session.simulate = lambda pipe, stimulus, name, kind: stimulus
    session.excess = lambda waves, stimulus, name, level, reference, probe=None: needs[waves[1]] - waves[0]
    widths = session.pulse(None, 1, references(grid))
    assert 200e-12 <= widths[0] <= 201e-12
    assert list(widths[1:]) == pytest.approx([sequential.ramp(slew) for slew in grid.constraint_slews[1:]])
    plain, _ = register(tmp_path / "plain")
    assert plain.sides() == [{}]


def retention_library(tmp_path, corner, scale=1.0):
    session, grid = retention(tmp_path / corner.name)
    found = fake_retention_results(session, grid)
    for key in (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)):
        found[key] = found[key] * scale
    path = tmp_path / f"{corner.name}.lib"
    liberty.write(path, corner.name, corner, [run.assemble(session, grid, found)], {"RETDFF2P_X1": 86.3}, "a test")
    return path


def test_retention_liberty_carries_its_attributes_and_state_table(tmp_path):
    path = retention_library(tmp_path, CORNER)
    library = reader.read(path)
    assert "  voltage_map (VDDB, 1.8);" in path.read_text().splitlines()
    cell = library.one("cell", "RETDFF2P_X1")
    assert cell.attributes["retention_cell"] == "ret2p" and not cell.all("ff")
    assert cell.one("pg_pin", "VDDB").attributes["pg_type"] == "backup_power"
    save, restore, output = (cell.one("pin", name) for name in ("SAVE", "RESTORE", "Q"))
    assert save.attributes["retention_pin"] == "save, 0" and save.attributes["related_power_pin"] == "VDDB"
    assert restore.attributes["retention_pin"] == "restore, 0" and restore.attributes["related_power_pin"] == "VDD"
    assert output.attributes["power_down_function"] == "!VDD + VSS"
    table = cell.one("statetable")
    assert table.names == ["CLK D SAVE RESTORE", "IQ BAL"]
    assert verilog.state_table(cell) == ("CLK", "D", "IQ")
    kinds = {(timing.attributes["related_pin"], timing.attributes["timing_type"]): timing for timing in output.all("timing")}
    assert set(kinds) == {("CLK", "rising_edge"), ("RESTORE", "combinational_rise"), ("RESTORE", "combinational_fall")}
    clocked = {timing.attributes["when"]: timing for timing in output.all("timing") if timing.attributes["related_pin"] == "CLK"}
    assert set(clocked) == {"!SAVE", "SAVE"}
    assert reader.at(clocked["SAVE"].one("cell_rise"), 0.15, 0.008) == pytest.approx(1.1 * reader.at(clocked["!SAVE"].one("cell_rise"), 0.15, 0.008))
    powers = {group.attributes.get("when"): group for group in output.all("internal_power") if group.attributes["related_pin"] == "CLK"}
    assert reader.at(powers["SAVE"].one("rise_power"), 0.15, 0.008) == pytest.approx(reader.at(powers["!SAVE"].one("rise_power"), 0.15, 0.008) + 0.048)
    rise, fall = kinds["RESTORE", "combinational_rise"], kinds["RESTORE", "combinational_fall"]
    assert rise.attributes["timing_sense"] == "positive_unate" and fall.attributes["timing_sense"] == "negative_unate"
    assert [group.kind for group in rise.groups] == ["cell_rise", "rise_transition"]
    assert [group.kind for group in fall.groups] == ["cell_fall", "fall_transition"]


def test_retention_specify_has_the_clock_and_restore_paths(tmp_path):
    libraries = [reader.read(retention_library(tmp_path, corner, scale)) for corner, scale in ((CORNER, 1), (SLOW, 2))]
    text = verilog.model(ROOT / "cells" / "RETDFF2P_X1.v", *libraries, 0.15, 0.008, "a test")
    assert "(posedge CLK => (Q +: D)) = (" in text
    assert re.search(r"\(RESTORE => Q\) = \(0\.10\d+:0\.10\d+:0\.10\d+, 0\.05\d+:0\.05\d+:0\.05\d+\);", text)


def test_specify_path_with_one_edge_only_fails(tmp_path):
    libraries = [reader.read(retention_library(tmp_path, corner)) for corner in (CORNER, SLOW)]
    for library in libraries:
        output = library.one("cell", "RETDFF2P_X1").one("pin", "Q")
        output.groups = [group for group in output.groups if group.attributes.get("timing_type") != "combinational_fall"]
    with pytest.raises(verilog.VerilogError, match="from RESTORE to Q has a delay for one edge only"):
        verilog.model(ROOT / "cells" / "RETDFF2P_X1.v", *libraries, 0.15, 0.008, "a test")


def balloon_register(clock, data, save, restore, stored, balloon):
    """What the cell does after one step, clock being "R" for a rising edge or its level; None where it races or is not allowed."""
    if restore and clock != 0:
        return None
    if clock == "R":
        stored = data
    elif restore and save:
        return (stored, balloon) if stored == balloon else ("X", "X")
    elif restore:
        stored = balloon
    return stored, stored if save else balloon


def test_state_table_rows_agree_with_the_balloon_register(tmp_path):
    session, _ = retention(tmp_path)
    lines = liberty.state_table(session.cell)
    table = re.search(r'table : "(.*)";', "\n".join(lines), re.S)[1]
    rows = [row.replace("\\", " ").replace(":", " ").split() for row in table.split(",")]

    def fits(word, value):
        return word == "-" or {"L": 0, "H": 1, "R": "R"}.get(word) == value or word == "~R" and value != "R"

    checked = 0
    for clock, data, save, restore, stored, balloon in itertools.product(("R", 0, 1), (0, 1), (0, 1), (0, 1), (0, 1), (0, 1)):
        wanted = balloon_register(clock, data, save, restore, stored, balloon)
        matched = [row for row in rows if all(fits(word, value) for word, value in zip(row, (clock, data, save, restore, stored, balloon)))]
        if wanted is None:
            assert not matched, (clock, data, save, restore, stored, balloon)
            continue
        assert len(matched) == 1, (clock, data, save, restore, stored, balloon, matched)
        now = {"N": None, "L": 0, "H": 1, "X": "X"}
        written = tuple(stored if now[word] is None and at == 0 else balloon if now[word] is None else now[word]
                        for at, word in enumerate(matched[0][6:]))
        assert written == wanted, (clock, data, save, restore, stored, balloon, matched[0])
        checked += 1
    assert checked == 64   # of 96 steps, those with RESTORE high and CLK high or rising are left out


@pytest.mark.parametrize("rows, message", [
    ('"R H L L : - - : H N, R L L L : - - : L"', "cannot read"),
    ('"R H L L : - - : H N, L R L L : - - : L N"', "2 rising inputs"),
    ('"R H H L : - - : L N, R L L L : - - : H N"', "no single input"),
])
def test_garbled_state_table_fails(rows, message):
    cell = reader.parse('library (x) { cell (c) { statetable ("CLK D SAVE RESTORE", "IQ BAL") { table : ' + rows + '; } } }').one("cell", "c")
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.state_table(cell)


@pytest.mark.parametrize("text, picowatts", [('leakage_power_unit : "1nW";', 1e3), ('leakage_power_unit : "1pW";', 1)])
def test_leakage_unit(text, picowatts):
    assert results.leakage_unit(f"library (x) {{\n  {text}\n}}") == picowatts


@pytest.mark.parametrize("text", ['leakage_power_unit : "1kW";', "", 'leakage_power_unit : "1nW";\n leakage_power_unit : "1nW";'])
def test_leakage_unit_missing_or_garbled_fails(text):
    with pytest.raises(reader.LibertyError, match="one leakage_power_unit"):
        results.leakage_unit(f"library (x) {{\n  {text}\n}}")


# SLEEP CURRENT

def signoff_run(folder, rows, inputs=results.SLEEP_INPUTS):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist", *(",".join(row) for row in rows)]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "report.json").write_text('{"inputs": {' + ", ".join(f'"{name}": "{index:064d}"' for index, name in enumerate(inputs)) + "}}")
    return folder


GOOD = [("ret2p_sleep_current", "tt_025C_1v80", "2.28824", "pA", "layout"), ("ret2p_sleep_current", "ss_100C_1v60", "4.13879", "pA", "layout"),
        ("ret2p_restores_1", "tt_025C_1v80", "1.0", "of VDD", "layout")]


def test_kit_comparison_sets_the_retention_register_beside_the_plain_one(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "PAIRS", ())
    for corner in (CORNER, SLOW):
        plain, grid = register(tmp_path / corner.name / "plain")
        retained, _ = retention(tmp_path / corner.name / "retained")
        made = [run.assemble(plain, grid, fake_register_results(plain, grid)), run.assemble(retained, grid, fake_retention_results(retained, grid))]
        named = {name: (f"build/extracted/{name}.spice", "0123456789ab") for name in ("DFF_X1", "RETDFF2P_X1")}
        liberty.write(tmp_path / "lib" / f"ebb12_{corner.name}.lib", corner.name, corner, made, {"DFF_X1": 40.0, "RETDFF2P_X1": 60.0}, "a test", named)
    text = results.table(tmp_path)
    for corner in (CORNER, SLOW):
        assert f"| {corner.name} | RETDFF2P_X1 | 60.00 |" in text and f"| {corner.name} | DFF_X1 | 40.00 |" in text
    assert "| RETDFF2P_X1 | 60.00 | 50% | 200% |" in text
    # the arc with SAVE low, 10% faster than the one with SAVE high, its fall taken with the slower balloon
    assert "| tt_025C_1v80 | RETDFF2P_X1 | 60.00 | 244.0 | 146.4 |" in text


def write_registers(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "PAIRS", ())
    delays = {}
    for corner in (CORNER, SLOW):
        plain, grid = register(tmp_path / corner.name / "plain")
        retained, _ = retention(tmp_path / corner.name / "retained")
        made = [run.assemble(plain, grid, fake_register_results(plain, grid)), run.assemble(retained, grid, fake_retention_results(retained, grid))]
        named = {name: (f"build/extracted/{name}.spice", "0123456789ab") for name in ("DFF_X1", "RETDFF2P_X1")}
        path = tmp_path / "lib" / f"ebb12_{corner.name}.lib"
        liberty.write(path, corner.name, corner, made, {"DFF_X1": 40.0, "RETDFF2P_X1": 60.0}, "a test", named)
        for name in results.REGISTERS:
            rise, fall = results.register_figures(reader.read(path).one("cell", name), "CLK", "D", "Q")[1:3]
            delays[corner.name, name] = {"rise": rise, "fall": fall}
    return delays


def write_side(path, kit_delays):
    kit = f"{results.KIT}__{results.KIT_REGISTER}"
    rows = [{"models": "combined", "corner": corner, "cell": cell, "edge": edge, "measured_s": value * 1e-12, "liberty_s": value * 1e-12}
            for corner in results.CORNERS for cell, edges in (("DFF_X1", {"rise": 300, "fall": 300}), (kit, kit_delays[corner]))
            for edge, value in edges.items()]
    rows += [{"models": "ngspice", "corner": corner, "cell": kit, "edge": edge, "measured_s": 350e-12, "liberty_s": 360e-12}
             for corner in results.CORNERS for edge in ("rise", "fall")]
    path.write_text(json.dumps(rows))
    return rows


@pytest.mark.parametrize("over", ["rise", "fall"])
def test_clock_to_q_target_flags_an_edge_just_over_the_kit_side_by_side(tmp_path, monkeypatch, over):
    delays = write_registers(tmp_path, monkeypatch)
    plain = {corner: delays[corner, "DFF_X1"] for corner in results.CORNERS}
    # the kit's register 0.1 ps faster than ours on one edge and 0.1 ps slower on the other
    kit = {corner: {edge: plain[corner][edge] + (-0.1 if edge == over else 0.1) for edge in ("rise", "fall")} for corner in results.CORNERS}
    write_side(tmp_path / "side.json", kit)
    text = results.clock_to_q_table(tmp_path, tmp_path / "side.json")
    for corner in results.CORNERS:
        assert f"DFF_X1 at {corner}, {over}:" in text
        assert f"DFF_X1 at {corner}, {'fall' if over == 'rise' else 'rise'}:" not in text
        assert f"| {corner} | DFF_X1 | {plain[corner]['rise']:.1f} | {plain[corner]['fall']:.1f} |" in text


def test_every_clock_to_q_miss_in_the_results_has_a_pending_row():
    pending = (ROOT / "signoff" / "pending").read_text()
    text = (ROOT / "doc" / "results.md").read_text()
    for name in set(re.findall(r"(?m)^- (\w+) at \w+, (?:rise|fall):", text)):
        assert f"target:clock_to_q:{name}" in pending


@pytest.mark.parametrize("edit, message", [
    (lambda rows: None, "is missing, run make side"),
    (lambda rows: "[{", "is not JSON"),
    (lambda rows: '{"rows": []}', "is not a list of rows"),
    (lambda rows: rows[1:], "lacks combined tt_025C_1v80 DFF_X1 rise"),
    (lambda rows: rows[:-1], "lacks ngspice ss_100C_1v60 sky130_fd_sc_hd__dfxtp_1 fall"),
    (lambda rows: rows + rows[:1], "is not one pair"),
    (lambda rows: [dict(rows[0], measured_s=0)] + rows[1:], "is not one pair"),
    (lambda rows: [{key: value for key, value in rows[0].items() if key != "edge"}] + rows[1:], "without a model set"),
])
def test_side_rows_missing_garbled_or_incomplete_fail(tmp_path, edit, message):
    rows = write_side(tmp_path / "side.json", {corner: {"rise": 380, "fall": 370} for corner in results.CORNERS})
    edited = edit(rows)
    if edited is None:
        (tmp_path / "side.json").unlink()
    else:
        (tmp_path / "side.json").write_text(edited if isinstance(edited, str) else json.dumps(edited))
    with pytest.raises(reader.LibertyError, match=message):
        results.side_rows(tmp_path / "side.json")


@pytest.mark.parametrize("when, quiet", [("!SAVE", True), ("SAVE", False), ("!SAVE & !RESTORE", True), ("1", True), ("CLK | !D", True)])
def test_quiet_arc_is_the_one_with_its_pins_low(when, quiet):
    assert results.quiet(reader.Group("timing", [], {"when": when})) == quiet


def test_quiet_arc_with_a_garbled_when_fails():
    with pytest.raises(reader.LibertyError, match="cannot read"):
        results.quiet(reader.Group("timing", [], {"when": "SAVE &"}))


def test_sleep_current_comes_from_the_run_by_corner(tmp_path):
    for order in (1, -1):
        found, named = results.sleep(signoff_run(tmp_path / str(order), GOOD[::order]))
        assert found == {"tt_025C_1v80": 2.28824, "ss_100C_1v60": 4.13879}
        assert [name for name, _ in named] == list(results.SLEEP_INPUTS)
    assert "| ss_100C_1v60 | 4.14 |" in results.sleep_table(tmp_path / "1")


@pytest.mark.parametrize("rows, inputs, message", [
    (GOOD[:1], results.SLEEP_INPUTS, "no ret2p_sleep_current at ss_100C_1v60"),
    ([GOOD[0], GOOD[1][:2] + ("failed", "pA", "layout")], results.SLEEP_INPUTS, "no number"),
    ([GOOD[0], GOOD[1][:3] + ("nA", "layout")], results.SLEEP_INPUTS, "not one figure in pA"),
    (GOOD + GOOD[:1], results.SLEEP_INPUTS, "not one figure in pA"),
    (GOOD, results.SLEEP_INPUTS[1:], "does not name benches/ret2p.sp"),
])
def test_sleep_current_missing_or_garbled_fails(tmp_path, rows, inputs, message):
    with pytest.raises(reader.LibertyError, match=message):
        results.sleep(signoff_run(tmp_path, rows, inputs))


def test_sleep_current_without_a_run_fails(tmp_path):
    with pytest.raises(reader.LibertyError, match="values.csv is missing"):
        results.sleep(tmp_path)


# PIPE

def fake_ngspice(tmp_path, body):
    path = tmp_path / "ngspice"
    path.write_text("#!/bin/sh\nwhile read line; do\n  case \"$line\" in\n" + body + "\n  esac\ndone\n")
    path.chmod(0o755)
    return str(path)


def test_pipe_error_stops_the_session(tmp_path):
    ngspice = fake_ngspice(tmp_path, '    echo*) echo "${line#echo }";;\n    tran*) echo "Error: timestep too small";;')
    pipe = Pipe(tmp_path / "run", ngspice, 1, "DFF_X1 at tt")
    try:
        pipe.open("* deck\n.end\n")
        with pytest.raises(SessionError, match="timestep too small"):
            pipe.send(["tran 1p 1n"])
    finally:
        pipe.close()
    assert "tran 1p 1n" in (tmp_path / "run" / "session.commands").read_text()


def test_pipe_that_stops_fails(tmp_path):
    pipe = Pipe(tmp_path / "run", fake_ngspice(tmp_path, "    *) exit 3;;"), 1, "DFF_X1 at tt")
    try:
        with pytest.raises(SessionError, match="ngspice stopped"):
            pipe.open("* deck\n.end\n")
    finally:
        pipe.close()


def test_register_without_netlist_fails(tmp_path):
    session, _ = register(tmp_path)
    with pytest.raises(SessionError, match="no netlist"):
        session.run()


# HAND CHECK AGAINST THE SCHEMATIC

def built_cell(name, corner):
    path = BUILD / "lib" / f"ebb12_{corner}.lib"
    assert path.exists(), f"{path} is missing: run make first"
    return reader.read(path).one("cell", name)


def test_clock_to_q_against_the_schematic(tmp_path):
    """CLK to Q at 150 ps and 100 fF, where Q rises slower than it falls, from a plain deck on the schematic."""
    cell = built_cell("DFF_X1", "tt_025C_1v80")
    timing = cell.one("pin", "Q").one("timing")
    stated = {edge: reader.at(timing.one(f"cell_{edge}"), 0.15, 0.1) * 1e-9 for edge in ("rise", "fall")}
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    full = 0.15e-9 / 0.6
    clock = [(0, 0), (1e-9, 0), (1e-9 + full, 1.8), (6e-9, 1.8), (6e-9 + full, 0), (11e-9, 0), (11e-9 + full, 1.8),
             (16e-9, 1.8), (16e-9 + full, 0), (21e-9, 0), (21e-9 + full, 1.8)]
    data = [(0, 0), (8e-9, 0), (8e-9 + 10e-12, 1.8), (18e-9, 1.8), (18e-9 + 10e-12, 0)]
    pwl = lambda points: " ".join(f"{time:.6g} {volts:g}" for time, volts in points)
    deck = ["* DFF_X1 schematic, CLK to Q", f'.lib "{models}" tt', f".option {config.spice_options()}", ".temp 25",
            f'.include "{ROOT / "cells" / "DFF_X1.spice"}"', "xdut clk d q vdd 0 DFF_X1", "vvdd vdd 0 1.8",
            f"vclk clk 0 pwl({pwl(clock)})", f"vd d 0 pwl({pwl(data)})", "cq q 0 100f",
            ".tran 1p 26n",
            ".meas tran rise trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=last",
            ".meas tran fall trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 fall=last",
            ".end"]
    (tmp_path / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    hand = {edge: float(re.search(rf"(?m)^{edge}\s*=\s*(\S+)", done.stdout)[1]) for edge in ("rise", "fall")}

    # The schematic has no diffusion areas, so without their junction capacitance it runs up to 40% fast.
    # A swap shows in the order of the edges, which differ by half.
    assert hand["rise"] > 1.3 * hand["fall"] and stated["rise"] > 1.1 * stated["fall"], (stated, hand)
    for edge in ("rise", "fall"):
        assert 0.8 < stated[edge] / hand[edge] < 1.6, f"{edge}: Liberty {stated[edge] * 1e12:.1f} ps, schematic {hand[edge] * 1e12:.1f} ps"
