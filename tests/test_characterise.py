import itertools
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ebb.characterise import benchmark, cells, config, liberty, measure, reader, results, run, tables, verilog
from ebb.characterise.__main__ import main, outputs
from ebb.characterise.session import SPICEINIT, Session, SessionError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNER = config.Corner("tt_025C_1v80", "tt", 1.8, 25)
SLOW = config.Corner("ss_100C_1v60", "ss", 1.6, 100)
EPSILON_0 = 8.854e-12


def small_grid():
    grid, _ = cells.load(["INV_X1"])
    return replace(grid, slews=grid.slews[:2], loads=grid.loads[:2], capacitance_point=(1, 0), reference_point=(0, 0))


def inverter():
    return cells.load(["INV_X1"])[1]["INV_X1"]


# SYNTHETIC WAVEFORMS

def ramp(time, middle, length, low, high):
    return low + (high - low) * np.clip((time - middle) / length + 0.5, 0, 1)


def write_waves(session, index, rise_delay, fall_delay, settle_to=0.0, energy=(0.0, 0.0), input_capacitance=2e-15):
    """An ideal inverter: the output turns over at the input's middle plus the delay of its own edge.

    VDD charges the load on a rising output and gives energy[0] (rise) or energy[1] (fall) more
    in a short pulse at each edge. The input draws input_capacitance times its swing.
    """
    run_ = session.transients[index]
    vdd = session.corner.vdd
    time = np.linspace(0, run_.stop, 40001)
    levels = run_.levels(session.cell.inputs, vdd)
    points = np.array(levels["A"])
    volts_in = np.interp(time, points[:, 0], points[:, 1])
    out = np.full_like(time, vdd * (1 - run_.start_level))
    pulses = np.zeros_like(time)
    for middle, _, _ in run_.windows():
        before = float(np.interp(middle - 1e-15, time, out))
        rising = before < vdd / 2
        delay = rise_delay if rising else fall_delay
        step = ramp(time, middle + delay, 20e-12, 0, vdd) if rising else ramp(time, middle + delay, 20e-12, vdd, 0)
        out = np.where(time >= middle, step, out)
        inside = np.abs(time - (middle + delay)) <= 10e-12
        pulses += inside * energy[0 if rising else 1] / vdd / (time[inside][-1] - time[inside][0])
    final = out[-1]
    out = out + settle_to * vdd * (time >= run_.stop - 1e-13) * (1 if final < vdd / 2 else -1)
    load = run_.loads(session.cell.outputs)["Y"]
    supply = -(load * np.clip(np.gradient(out, time), 0, None) + pulses)
    source = -input_capacitance * np.gradient(volts_in, time)
    rows = np.column_stack([time, volts_in, out, supply, source])
    np.savetxt(session.folder / f"t{index}.txt", rows, fmt="%.12e")


def printed(session):
    lines = []
    for index in range(len(session.transients)):
        lines += ["Accepted timepoints = 0", f"Accepted timepoints = {100 * (index + 1)}"]
    for index, state in enumerate(session.states):
        lines.append(f"leak{index} = {1e-12 * (index + 1):e}")
        lines += [f"out{index}_{pin.lower()} = {session.cell.value(pin, state) * session.corner.vdd:e}" for pin in session.cell.outputs]
    return "\n".join(lines) + "\n"


def synthetic_session(tmp_path, start_level=0):
    cell, grid = inverter(), small_grid()
    session = run.plan(cell, CORNER, grid, tmp_path / "none.spice", tmp_path, "gmin=1e-15")
    session.transients = [replace(transient, start_level=start_level) for transient in session.transients]
    return session, grid


@pytest.mark.parametrize("after", [1e-15, 4.5e-15])
def test_integral_leaves_out_an_edge_that_starts_at_the_window_end(after):
    """A window of 1 nA standing current and a 1 fC pulse inside it, then 100 uA from the next edge just past its end.
    The last point inside lies 0.03 fs short of the end, as ngspice wrote it in a RESTORE run."""
    time = np.concatenate([np.linspace(0, 10e-9 - 3e-17, 1001), [10e-9 + after]])
    current = np.full(len(time), 1e-9)
    current[100:110] += 1e-15 / (9 * 1e-11)
    current[-1] = 100e-6
    charge = measure.integral(time, current, 0.0, 10e-9)
    assert charge == pytest.approx(1e-15, rel=0.02)


def test_integral_with_its_standing_current_in_either_direction():
    time = np.linspace(0, 10e-9, 1001)
    for standing in (1e-9, -1e-9):
        assert measure.integral(time, np.full(len(time), standing), 0.0, 10e-9) == pytest.approx(0.0, abs=1e-24)


# FUNCTIONS AND ARCS

def test_evaluate_reads_liberty_operators():
    assert cells.evaluate("!A", {"A": 0}) == 1
    assert cells.evaluate("(A & B) | C'", {"A": 1, "B": 0, "C": 0}) == 1
    assert cells.evaluate("A ^ B", {"A": 1, "B": 1}) == 0
    assert cells.evaluate("1", {}) == 1


@pytest.mark.parametrize("function, truth", [
    ("(!A&!B)", lambda v: not v["A"] and not v["B"]),                  # the kit's nor2
    ("!A & !B", lambda v: not v["A"] and not v["B"]),
    ("(!A1&!B1) | (!A2&!B1)", lambda v: not v["B1"] and not (v["A1"] and v["A2"])),
    ("A ^ B & C", lambda v: (v["A"] ^ v["B"]) and v["C"]),
    ("A | B & C", lambda v: v["A"] or (v["B"] and v["C"])),
    ("A B + C'", lambda v: (v["A"] and v["B"]) or not v["C"]),
    ("!(A ^ B)", lambda v: v["A"] == v["B"]),
])
def test_evaluate_binds_as_liberty_does(function, truth):
    names = list(dict.fromkeys(re.findall(r"[A-Z]\w*", function)))
    for levels in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, levels))
        assert cells.evaluate(function, values) == int(bool(truth(values))), (function, values)


@pytest.mark.parametrize("function", ["A &", "A $ B", "D"])
def test_evaluate_garbled_function_fails(function):
    with pytest.raises(cells.CellError):
        cells.evaluate(function, {"A": 1, "B": 0})


def test_arcs_of_inverter_and_tie():
    _, found = cells.load(["INV_X1", "TIE_X1"])
    (arc,) = found["INV_X1"].arcs()
    assert (arc.related, arc.pin, arc.sense) == ("A", "Y", "negative_unate")
    assert found["TIE_X1"].arcs() == []


def test_missing_description_fails(tmp_path):
    with pytest.raises(cells.CellError, match="no cell description"):
        cells.load(["INV_X1"], path=tmp_path / "none.toml")


def test_function_for_wrong_output_fails(tmp_path):
    text = (ROOT / "cells" / "characterise.toml").read_text().replace('function = { Y = "!A" }', 'function = { Z = "!A" }')
    (tmp_path / "characterise.toml").write_text(text)
    with pytest.raises(cells.CellError, match="outputs"):
        cells.load(["INV_X1"], path=tmp_path / "characterise.toml")


# SESSIONS

def fake_results(session):
    edges = []
    for transient in session.transients:
        rising = (transient.arc.sense == "positive_unate") != bool(transient.start_level)
        pair = []
        for _ in transient.windows():
            pair.append(measure.Edge(rising, 1e-11, 2e-11, 1e-15, 2e-15))
            rising = not rising
        edges.append(pair)
    return {"edges": edges, "leakage": [1e-12] * len(session.states), "points": {"delay": (len(edges), 100 * len(edges))} if edges else {}}


def test_one_session_per_cell_and_corner(tmp_path):
    grid, found = cells.load(["INV_X1", "TIE_X1"])
    started = []

    def runner(session):
        started.append((session.cell.name, session.corner.name))
        return fake_results(session)

    results, _ = run.characterise(list(found.values()), [CORNER, SLOW], grid, tmp_path, tmp_path, "gmin=1e-15", 2, runner, {})
    assert sorted(started) == sorted(set(started))
    assert len(started) == 4 == len(results)


def test_every_point_is_in_the_session(tmp_path):
    grid, found = cells.load(["INV_X1"])
    session = run.plan(found["INV_X1"], CORNER, grid, tmp_path / "INV_X1.spice", tmp_path, "gmin=1e-15")
    deck = session.deck(pdk_root="/pdk")
    assert deck.count("\ntran ") == len(grid.slews) * len(grid.loads)
    assert deck.count("\nop\n") == 2
    assert deck.count("\nreset\n") == len(grid.loads)
    assert deck.count("\nalterparam load_y=") == len(grid.loads)
    assert deck.count(".lib ") == 1 and ".option gmin=1e-15" in deck


@pytest.mark.parametrize("start_level", [0, 1])
def test_rise_and_fall_go_to_their_own_tables(tmp_path, start_level):
    session, grid = synthetic_session(tmp_path, start_level)
    for index in range(len(session.transients)):
        write_waves(session, index, rise_delay=40e-12, fall_delay=15e-12)
    result = run.assemble(session, grid, session.read(0, printed(session)))
    (timing,) = result.timing
    assert np.allclose(timing.delay["rise"], 40e-12, atol=0.5e-12)
    assert np.allclose(timing.delay["fall"], 15e-12, atol=0.5e-12)


def test_internal_energy_and_capacitance_from_the_waveforms(tmp_path):
    session, grid = synthetic_session(tmp_path)
    for index in range(len(session.transients)):
        write_waves(session, index, 40e-12, 15e-12, energy=(3e-15, 1e-15), input_capacitance=2e-15)
    result = run.assemble(session, grid, session.read(0, printed(session)))
    (timing,) = result.timing
    assert np.allclose(timing.energy["rise"], 3e-15, rtol=0.02)
    assert np.allclose(timing.energy["fall"], 1e-15, rtol=0.02)
    assert result.capacitance["A"] == pytest.approx({"rise": 2e-15, "fall": 2e-15}, rel=0.01)


def test_ramp_spans_the_slew_between_its_thresholds():
    transient = run.Transient(inverter().arcs()[0], 0.15e-9, 2e-15, 1)
    (start, low), (end, high), *_ = transient.levels(("A",), 1.8)["A"][1:]
    assert high - low == pytest.approx(1.8)
    assert (end - start) * (measure.SLEW_HIGH - measure.SLEW_LOW) == pytest.approx(0.15e-9)


def test_output_not_settled_just_past_the_limit_fails(tmp_path):
    session, _ = synthetic_session(tmp_path)
    write_waves(session, 0, 40e-12, 15e-12, settle_to=measure.SETTLED * 1.05)
    with pytest.raises(SessionError, match="not settled"):
        session.transients = session.transients[:1]
        session.read(0, printed(session))


def test_output_settled_just_inside_the_limit_passes(tmp_path):
    session, _ = synthetic_session(tmp_path)
    write_waves(session, 0, 40e-12, 15e-12, settle_to=measure.SETTLED * 0.95)
    session.transients = session.transients[:1]
    assert len(session.read(0, printed(session))["edges"]) == 1


def test_unparsed_waveform_line_fails(tmp_path):
    session, _ = synthetic_session(tmp_path)
    session.transients = session.transients[:1]
    write_waves(session, 0, 40e-12, 15e-12)
    path = session.folder / "t0.txt"
    path.write_text(path.read_text() + "1.0e-9 garbled\n")
    with pytest.raises(SessionError, match="cannot read"):
        session.read(0, printed(session))


def test_missing_print_fails(tmp_path):
    session, _ = synthetic_session(tmp_path)
    session.transients = []
    with pytest.raises(SessionError, match="printed no leak1"):
        session.read(0, printed(session).replace("leak1", "leakX"))


def test_wrong_state_fails(tmp_path):
    session, _ = synthetic_session(tmp_path)
    session.transients = []
    with pytest.raises(SessionError, match="is at"):
        session.read(0, printed(session).replace("out0_y = 1.8", "out0_y = 0.0"))


def test_ngspice_error_fails(tmp_path):
    session, _ = synthetic_session(tmp_path)
    with pytest.raises(SessionError, match="exited with 1"):
        session.read(1, "")
    with pytest.raises(SessionError, match="Error"):
        session.read(0, "Error: no such vector v(q)\n")


def test_gmin_stepping_note_is_no_failure(tmp_path):
    session, _ = synthetic_session(tmp_path)
    session.transients = []
    text = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n" + printed(session)
    assert len(session.read(0, text)["leakage"]) == 2


def test_missing_netlist_fails(tmp_path):
    session, _ = synthetic_session(tmp_path)
    with pytest.raises(SessionError, match="no netlist"):
        session.run()


def test_failed_ngspice_run_fails(tmp_path):
    session, _ = synthetic_session(tmp_path / "run")
    session.netlist = tmp_path / "INV_X1.spice"
    session.netlist.write_text("* empty\n")
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt'\nexit 1\n")
    fake.chmod(0o755)
    with pytest.raises(SessionError, match="exited with 1"):
        session.run(ngspice=str(fake))


def test_missing_netlist_writes_no_table(tmp_path):
    build = tmp_path / "build"
    with pytest.raises(SystemExit, match="no netlist"):
        main(["INV_X1", "--build", str(build), "--jobs", "1"])
    assert not (build / "lib").exists()


def test_slowest_side_state_wins_in_either_order(tmp_path):
    (tmp_path / "AND3.spice").write_text(".subckt AND3 A B C Y VDD VSS\n.ends\n")
    (tmp_path / "AND3.v").write_text("module AND3 (A, B, C, Y);\n  input A, B, C;\n  output Y;\nendmodule\n")
    description = (ROOT / "cells" / "characterise.toml").read_text() + '\n[cell.AND3]\nfunction = { Y = "A & (B | C)" }\n'
    (tmp_path / "characterise.toml").write_text(description)
    grid, found = cells.load(["AND3"], tmp_path / "characterise.toml", tmp_path)
    grid = replace(grid, slews=grid.slews[:1], loads=grid.loads[:1], capacitance_point=(0, 0))
    cell = found["AND3"]
    for order in (1, -1):
        session = run.plan(cell, CORNER, grid, tmp_path / "AND3.spice", tmp_path, "gmin=1e-15")
        session.transients = session.transients[::order]
        arcs = sorted({transient.arc for transient in session.transients}, key=lambda arc: (arc.related, arc.side))
        delays = {arc: 1e-11 * (number + 1) for number, arc in enumerate(arcs)}
        edges = [[measure.Edge(True, delays[transient.arc], 2e-11, 0, 1e-15),
                  measure.Edge(False, delays[transient.arc] / 2, 2e-11, 0, 1e-15)] for transient in session.transients]
        result = run.assemble(session, grid, {"edges": edges, "leakage": [1e-12] * len(session.states)})
        (timing,) = [timing for timing in result.timing if timing.related == "A"]
        slowest = max(delay for arc, delay in delays.items() if arc.related == "A")
        assert len([arc for arc in arcs if arc.related == "A"]) == 3
        assert timing.delay["rise"][0, 0] == pytest.approx(slowest)
        assert timing.delay["fall"][0, 0] == pytest.approx(slowest / 2)


def two_output_cell(tmp_path, name, function):
    inputs = sorted({word for text in function.values() for word in re.findall(r"[A-Z]\w*", text)})
    ports = " ".join(inputs + list(function))
    (tmp_path / f"{name}.spice").write_text(f".subckt {name} {ports} VDD VSS\n.ends\n")
    (tmp_path / f"{name}.v").write_text(f"module {name} ({', '.join(inputs + list(function))});\n  input {', '.join(inputs)};\n"
                                        f"  output {', '.join(function)};\nendmodule\n")
    entries = ", ".join(f'{pin} = "{text}"' for pin, text in function.items())
    description = (ROOT / "cells" / "characterise.toml").read_text() + f"\n[cell.{name}]\nfunction = {{ {entries} }}\n"
    (tmp_path / "characterise.toml").write_text(description)
    grid, found = cells.load([name], tmp_path / "characterise.toml", tmp_path)
    return replace(grid, slews=grid.slews[:1], loads=grid.loads[:2], capacitance_point=(0, 0)), found[name]


def test_other_outputs_load_is_not_internal_energy(tmp_path):
    """Y = !A and Z = A with no internal energy: VDD gives only the CV2 of whichever output rises."""
    grid, cell = two_output_cell(tmp_path, "SPLIT", {"Y": "!A", "Z": "A"})
    session = run.plan(cell, CORNER, grid, tmp_path / "SPLIT.spice", tmp_path, "gmin=1e-15")
    vdd = CORNER.vdd
    for index, transient in enumerate(session.transients):
        time = np.linspace(0, transient.stop, 20001)
        points = np.array(transient.levels(cell.inputs, vdd)["A"])
        a = np.interp(time, points[:, 0], points[:, 1])
        z = np.interp(time - 30e-12, time, a)
        y = vdd - z
        loads = transient.loads(cell.outputs)
        supply = -sum(loads[pin] * np.clip(np.gradient(volts, time), 0, None) for pin, volts in (("Y", y), ("Z", z)))
        source = -2e-15 * np.gradient(a, time)
        np.savetxt(tmp_path / f"t{index}.txt", np.column_stack([time, a, y, z, supply, source]), fmt="%.12e")
    result = run.assemble(session, grid, session.read(0, printed(session)))
    assert len(result.timing) == 2
    for timing in result.timing:
        for edge in ("rise", "fall"):
            assert np.allclose(timing.energy[edge], 0, atol=0.01 * grid.loads[-1] * vdd ** 2), (timing.pin, edge)


def test_sense_that_depends_on_the_side_state_gets_a_when(tmp_path):
    grid, cell = two_output_cell(tmp_path, "XOR2", {"X": "A ^ B"})
    session = run.plan(cell, CORNER, grid, tmp_path / "XOR2.spice", tmp_path, "gmin=1e-15")
    result = run.assemble(session, grid, fake_results(session))
    found = {(timing.related, timing.sense): timing.when for timing in result.timing}
    assert found == {("A", "positive_unate"): "!B", ("A", "negative_unate"): "B",
                     ("B", "positive_unate"): "!A", ("B", "negative_unate"): "A"}


def test_energy_is_the_mean_over_side_states_in_either_order(tmp_path):
    grid, cell = two_output_cell(tmp_path, "AND3", {"Y": "A & (B | C)"})
    for order in (1, -1):
        session = run.plan(cell, CORNER, grid, tmp_path / "AND3.spice", tmp_path, "gmin=1e-15")
        session.transients = session.transients[::order]
        sides = sorted({transient.arc.side for transient in session.transients if transient.arc.related == "A"})
        found = fake_results(session)
        found["edges"] = [[replace(edge, energy=(sides.index(transient.arc.side) + 1) * 1e-15 if transient.arc.related == "A" else 0)
                           for edge in pair] for transient, pair in zip(session.transients, found["edges"])]
        (timing,) = [timing for timing in run.assemble(session, grid, found).timing if timing.related == "A"]
        assert len(sides) == 3
        assert np.allclose(timing.energy["rise"], 2e-15)


@pytest.mark.parametrize("watts, written", [(-1e-13, 0.0), (2e-13, 2e-13)])
def test_leakage_within_the_noise_floor(tmp_path, watts, written):
    session, _ = synthetic_session(tmp_path)
    session.transients = []
    text = printed(session).replace("leak0 = 1.000000e-12", f"leak0 = {watts:e}")
    assert session.read(0, text)["leakage"][0] == written


def test_leakage_given_back_past_the_noise_floor_fails(tmp_path):
    session, _ = synthetic_session(tmp_path)
    session.transients = []
    with pytest.raises(SessionError, match="gives"):
        session.read(0, printed(session).replace("leak0 = 1.000000e-12", "leak0 = -1.000000e-11"))


@pytest.mark.parametrize("old, new, message", [
    ("loads_pf = [0.0005, 0.002,", "loads_pf = [0.002, 0.0005,", "rising order"),
    ("slews_ns = [0.01,", "slews_ns = [0.0,", "rising order"),
    ("reference_point = [2, 2]", "reference_point = [2, 5]", "outside the grid"),
    ('function = { X = "A" }\ndrive = 2', 'function = { X = "A" }\ndrive = 0.5', "whole number"),
    ('ff = { clocked_on = "CLK", next_state = "D" }', 'ff = { clocked_on = "CK", next_state = "D" }', "must be an input"),
    ('ff = { clocked_on = "CLK", next_state = "D" }', 'ff = { clocked_on = "CLK", next_state = "!D" }', "must be the data input"),
    ('ff = { clocked_on = "CLK", next_state = "D" }', 'ff = { clocked_on = "CLK" }', "needs clocked_on and next_state"),
    ('function = { Q = "IQ" }', 'function = { Q = "IQX" }', "no input"),
    ("steps = 16 ", "steps = 17 ", "steps"),
    ("reach_ns = 0.004 ", "reach_ns = 0.0009 ", "resolution_ns <= reach_ns"),
    ("reach_ns = 0.004 ", "reach_ns = 0.1 ", "reach_ns < span_ns"),
    ("resolution_share = 0.001 ", "resolution_share = 0.011 ", "resolution_share"),
    ("resolution_share = 0.001 ", "resolution_share = -0.001 ", "resolution_share"),
    ("capacitance_point = [1, 0]", "capacitance_point = [1, 1]", "lightest load"),
    ('latches = ["MB", "S"]', 'latches = ["S"]', "needs latches"),
    ('latches = ["MB", "S"]', 'latches = ["MB", "Q"]', "needs latches"),
    ('latches = ["MB", "S"]', 'latches = ["MB", "1S"]', "needs latches"),
    ("pushout = 0.1", "pushout = 1.0", "pushout"),
    ("window_ns = [-0.4, 0.6]", "window_ns = [0.6, -0.4]", "rising window_ns"),
    ("ramp_share = 0.25", "ramp_share = -0.25", "ramp_share"),
    ("constraint_slews_ns = [0.01, 0.15, 1.5]", "constraint_slews_ns = [0.01, 0.2, 1.5]", "constraint_slews_ns"),
    ("span_ns = 0.1", "", "needs 'span_ns'"),
    ('class = "ret2p"', 'class = "ret2p", keep = "X"', "must be a table of"),
    ('save = "SAVE"', 'save = "CLK"', "other than the clock"),
    ('backup = "VDDB"', 'backup = "VDDX"', "no port VDDX"),
    ('restore = "RESTORE"', 'restore = "SAVE"', "two distinct controls"),
    (', balloon = "BAL"', "", "a balloon net"),
])
def test_garbled_description_fails(tmp_path, old, new, message):
    text = (ROOT / "cells" / "characterise.toml").read_text()
    assert old in text
    (tmp_path / "characterise.toml").write_text(text.replace(old, new))
    with pytest.raises(cells.CellError, match=message):
        cells.load(None, path=tmp_path / "characterise.toml")


def test_edge_against_its_function_fails(tmp_path):
    session, grid = synthetic_session(tmp_path)
    found = fake_results(session)
    found["edges"] = [[replace(edge, rising=not edge.rising) for edge in pair] for pair in found["edges"]]
    with pytest.raises(tables.CharacteriseError, match="against its function"):
        run.assemble(session, grid, found)


# TIME POINTS AND BUDGET

def test_time_points_are_read_on_each_side_of_each_run():
    text = "tran ...\nAccepted timepoints = 0\nNo. of Data Rows : 214\nAccepted timepoints = 214\nAccepted timepoints = 214\nAccepted timepoints = 300\n"
    assert measure.time_points(text, 2) == [214, 86]


@pytest.mark.parametrize("text, message", [
    ("No. of Data Rows : 214\n", "0 time point counts for 1 transients"),
    ("Accepted timepoints = 0\n", "1 time point counts"),
    ("Accepted timepoints = 0\nAccepted timepoints = 2l4\n", "cannot read the time point count '2l4'"),
    ("Accepted timepoints = 0\nAccepted timepoints = \n", "cannot read the time point count ''"),
    ("Accepted timepoints = 214\nAccepted timepoints = 214\n", "accepted no time points"),
])
def test_time_points_missing_or_garbled_fail(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.time_points(text)


def test_batch_session_without_its_counts_fails(tmp_path):
    session, _ = synthetic_session(tmp_path)
    for index in range(len(session.transients)):
        write_waves(session, index, 40e-12, 15e-12)
    text = printed(session)
    assert session.read(0, text)["points"] == {"delay": (len(session.transients), sum(100 * (index + 1) for index in range(len(session.transients))))}
    with pytest.raises(SessionError, match="time point counts"):
        session.read(0, "\n".join(line for line in text.splitlines() if "timepoints" not in line))


def accounts(points):
    return {("DFF_X1", "tt_025C_1v80"): run.Account({"setup": (10, points)}, 1.0), ("INV_X1", "tt_025C_1v80"): run.Account({"delay": (25, 10 ** 9)}, 1.0)}


@pytest.mark.parametrize("points, over", [(1000, False), (1001, True)])
def test_register_session_just_over_its_budget_fails(points, over):
    cells_ = {name: cell for name, cell in cells.load(["DFF_X1", "INV_X1"])[1].items()}
    found = run.over_budget(accounts(points), {("DFF_X1", "tt_025C_1v80"): 1000}, cells_)
    assert found == (["DFF_X1 at tt_025C_1v80 took 1001 time points, over its budget of 1000"] if over else [])


def test_register_session_without_a_budget_row_fails():
    cells_ = cells.load(["DFF_X1", "INV_X1"])[1]
    assert run.over_budget(accounts(10), {("DFF_X1", "ss_100C_1v60"): 1000}, cells_) == ["DFF_X1 at tt_025C_1v80 has no time point budget"]


def test_session_that_ends_without_a_count_fails(tmp_path):
    grid, found = cells.load(["INV_X1"])
    with pytest.raises(tables.CharacteriseError, match="INV_X1 at tt_025C_1v80: the session gave no time point count"):
        run.characterise(list(found.values()), [CORNER], grid, tmp_path, tmp_path, "gmin=1e-15", 1,
                         lambda session: fake_results(session) | {"points": {}}, {})


def test_run_prints_each_sessions_count(tmp_path, capsys):
    grid, found = cells.load(["INV_X1"])
    run.characterise(list(found.values()), [CORNER], grid, tmp_path, tmp_path, "gmin=1e-15", 1, fake_results, {})
    assert "INV_X1 at tt_025C_1v80: 25 transients, 2500 accepted time points" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("", "no \\[budget\\]"),
    ("[budget.DFF_X1]\ntt_025C_1v80 = -5\n", "whole number"),
    ("[budget.DFF_X1]\ntt_025C_1v80 = 1.5e5\n", "whole number"),
    ("[budget.DFF_X1]\ntt_025C_1v80 = true\n", "whole number"),
    ("[budget]\nDFF_X1 = 5\n", "by corner"),
    ("[budget.DFF_X1\n", "budget"),
])
def test_garbled_budget_fails(tmp_path, text, message):
    (tmp_path / "characterise.toml").write_text(text)
    with pytest.raises(cells.CellError, match=message):
        cells.budget(tmp_path / "characterise.toml")


def test_committed_budget_covers_every_characterised_register():
    budget = cells.budget()
    for name, cell in cells.load()[1].items():
        if cell.sequential:
            assert all((name, corner.name) in budget for corner in config.corners()), name


def test_benchmark_file_round_trip_and_garbled_fails(tmp_path):
    spent = {("DFF_X1", "tt_025C_1v80"): run.Account({"setup": (10, 500), "clock": (5, 900)}, 12.5),
             ("TIE_X1", "tt_025C_1v80"): run.Account({}, 3.0)}
    benchmark.write(tmp_path / "points.toml", spent, "a test", 2, "abc1234")
    found, made = benchmark.read(tmp_path / "points.toml")
    assert found == spent and made == made | {"command": "a test", "workers": 2, "commit": "abc1234"}
    table = benchmark.table(spent, {("DFF_X1", "tt_025C_1v80"): run.Account({"setup": (100, 7000)}, 99.0)}, {("DFF_X1", "tt_025C_1v80"): 2800})
    assert "| DFF_X1 | tt_025C_1v80 | 15 | 1400 | 7000 | 20.0% | 2800 | 50.0% | 12 |" in table
    assert "| DFF_X1 | tt_025C_1v80 | clock | 5 | 900 | 0 | 0 |" in table
    text = (tmp_path / "points.toml").read_text()
    for garbled in (text.replace("[5, 900]", "[5]"), text.replace("[run]", "[walk]"), text + "\n[[session]]\ncell = \"DFF_X1\"\n"):
        (tmp_path / "garbled.toml").write_text(garbled)
        with pytest.raises(tables.CharacteriseError, match="needs a cell"):
            benchmark.read(tmp_path / "garbled.toml")
    with pytest.raises(tables.CharacteriseError, match="no benchmark file"):
        benchmark.read(tmp_path / "none.toml")


# CONFIGURATION

def test_gmin_comes_from_the_signoff_configuration():
    assert config.gmin() <= 1e-15


def test_configuration_without_gmin_fails(tmp_path):
    (tmp_path / "ebb12.toml").write_text('[spice]\noptions = "reltol=1e-4"\n')
    with pytest.raises(config.ConfigError, match="gmin"):
        config.spice_options(tmp_path / "ebb12.toml")


def test_corners_come_from_the_locked_limits():
    assert config.corners() == [CORNER, SLOW]


def test_run_takes_the_configured_options(monkeypatch, tmp_path):
    taken = {}

    def stop(cells_, corners, grid, netlists, out, options, jobs, runner, budget):
        taken["options"], taken["corners"] = options, corners
        raise tables.CharacteriseError("stopped")

    monkeypatch.setattr(run, "characterise", stop)
    with pytest.raises(SystemExit, match="stopped"):
        main(["INV_X1", "--build", str(tmp_path)])
    assert taken == {"options": config.spice_options(), "corners": config.corners()}


def test_run_on_named_cells_leaves_the_library():
    assert outputs(BUILD, True) == BUILD / "partial"
    assert outputs(BUILD, False) == BUILD


def test_option_fixed_by_the_characteriser_is_refused(tmp_path):
    session, _ = synthetic_session(tmp_path)
    session.options = "gmin=1e-15 reltol=1e-4"
    with pytest.raises(SessionError, match="reltol"):
        session.deck(pdk_root="/pdk")


# LIBERTY AND VERILOG

def test_garbled_liberty_fails():
    with pytest.raises(reader.LibertyError):
        reader.parse("library (x) { cell (a) { area : 1; }")
    with pytest.raises(reader.LibertyError):
        reader.parse("library (x) { cell (a) { area 1; } }")


def test_table_read_outside_its_index_fails():
    top = reader.parse('library (x) { t (y) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); } }')
    assert reader.at(top.groups[0], 1.5, 1.5) == pytest.approx(2.5)
    assert reader.at(top.groups[0], 1, 2) == pytest.approx(2)
    assert reader.at(top.groups[0], 2, 1) == pytest.approx(3)
    with pytest.raises(reader.LibertyError):
        reader.at(top.groups[0], 2.5, 1.5)


def test_liberty_round_trip(tmp_path):
    session, grid = synthetic_session(tmp_path)
    found = fake_results(session)
    # Delays grow ten times faster with the load than with the slew, and rise is three times fall.
    for transient, pair in zip(session.transients, found["edges"]):
        i, j = grid.slews.index(transient.slew), grid.loads.index(transient.load)
        found["edges"][session.transients.index(transient)] = [
            replace(edge, delay=(1 + i + 10 * j) * 1e-12 * (3 if edge.rising else 1)) for edge in pair]
    result = run.assemble(session, grid, found)
    path = tmp_path / "x.lib"
    liberty.write(path, "x", CORNER, [result], {"INV_X1": 5.63}, "a test")
    cell = reader.read(path).one("cell", "INV_X1")
    assert cell.number("area") == pytest.approx(5.63)
    timing = cell.one("pin", "Y").one("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    slews, loads = [value / 1e-9 for value in grid.slews], [value / 1e-12 for value in grid.loads]
    assert reader.at(timing.one("cell_rise"), slews[1], loads[0]) == pytest.approx(0.006)
    assert reader.at(timing.one("cell_rise"), slews[0], loads[1]) == pytest.approx(0.033)
    assert reader.at(timing.one("cell_fall"), slews[1], loads[1]) == pytest.approx(0.012)
    leakage = {group.attributes["when"]: group.number("value") for group in cell.all("leakage_power")}
    assert leakage == pytest.approx({"!A": 0.001, "A": 0.001})


def test_specify_takes_typical_and_slow(tmp_path):
    libraries = []
    for scale, corner in ((1, CORNER), (2, SLOW)):
        session, grid = synthetic_session(tmp_path / corner.name)
        found = fake_results(session)
        found["edges"] = [[replace(edge, delay=edge.delay * scale * (3 if edge.rising else 1)) for edge in pair] for pair in found["edges"]]
        path = tmp_path / f"{corner.name}.lib"
        liberty.write(path, corner.name, corner, [run.assemble(session, grid, found)], {"INV_X1": 5.63}, "a test")
        libraries.append(reader.read(path))
    text = verilog.model(ROOT / "cells" / "INV_X1.v", *libraries, 0.01, 0.0005, "a test")
    assert "(A => Y) = (0.0300:0.0300:0.0600, 0.0100:0.0100:0.0200);" in text
    assert text.count("endmodule") == 1
    with pytest.raises(verilog.VerilogError):
        verilog.model(tmp_path / "none.v", *libraries, 0.01, 0.0005, "a test")


# FIGURES AGAINST HAND CALCULATIONS

def built_cell(name, corner):
    path = BUILD / "lib" / f"ebb12_{corner}.lib"
    assert path.exists(), f"{path} is missing: run make first"
    return reader.read(path).one("cell", name)


def oxide_capacitance(model):
    """F/um2 from the kit's continuous model of the device."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
    start = re.search(rf"(?m)^\.subckt\s+sky130_fd_pr__{model}\s", text)
    assert start, f"no model {model} in the kit"
    toxe = float(re.search(r"toxe\s*=\s*(\S+)", text[start.end():])[1])
    epsrox = float(re.search(r"epsrox\s*=\s*(\S+)", text[start.end():])[1])
    return epsrox * EPSILON_0 / toxe * 1e-12


def gate_capacitance(name, pin):
    """Oxide capacitance of every gate on pin, from the schematic, plus the extracted wiring on the pin."""
    total = 0.0
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5 and words[2] == pin:
            size = dict(word.split("=") for word in words[6:])
            total += float(size["w"]) * float(size["l"]) * oxide_capacitance(words[5].removeprefix("sky130_fd_pr__"))
    wiring = 0.0
    for line in (BUILD / "extracted" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and pin in words[1:3]:
            wiring += float(words[3])
    assert total > 0
    return total + wiring


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.parametrize("name", ["INV_X1", "BUF_X2"])
def test_input_capacitance_against_gate_area(name, corner):
    hand = gate_capacitance(name, "A")
    pin = built_cell(name, corner).one("pin", "A")
    for key in ("rise_capacitance", "fall_capacitance"):
        stated = pin.number(key) * 1e-12
        assert 0.8 < stated / hand < 1.25, f"{name} A {key}: Liberty {stated * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF"


def spice_run(tmp_path, lines):
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (tmp_path / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = [f"* single devices", f'.lib "{models}" tt', f".option {config.spice_options()}", ".temp 25", *lines, ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_leakage_against_single_devices(tmp_path):
    """A low leaks through the off nfet, a high through the off pfet, each alone with VDD across it."""
    text = spice_run(tmp_path, [
        "xn dn 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15", "vdn dn 0 1.8",
        "xp 0 vp vp vp sky130_fd_pr__pfet_01v8 w=0.78 l=0.15", "vvp vp 0 1.8",
        ".control", "op", "let nfet = -1.8 * i(vdn)", "let pfet = -1.8 * i(vvp)", "print nfet", "print pfet", ".endc"])
    single = measure.read_prints(text, ["nfet", "pfet"])
    cell = built_cell("INV_X1", "tt_025C_1v80")
    stated = {group.attributes["when"]: group.number("value") * 1e-9 for group in cell.all("leakage_power")}
    assert 0.9 < stated["!A"] / single["nfet"] < 1.1
    assert 0.9 < stated["A"] / single["pfet"] < 1.1


def test_leakage_settles_at_the_configured_gmin(tmp_path):
    figures = []
    for gmin in (config.gmin(), config.gmin() / 100):
        grid, found = cells.load(["INV_X1"])
        options = re.sub(r"(?i)gmin\s*=\s*\S+", f"gmin={gmin:g}", config.spice_options())
        session = Session(found["INV_X1"], CORNER, BUILD / "extracted" / "INV_X1.spice", tmp_path / f"{gmin:g}", options)
        session.states = [{"A": 0}]
        figures.append(session.run()["leakage"][0])
    assert abs(figures[1] / figures[0] - 1) < 0.05, figures


# KIT COMPARISON

def test_kit_cell_missing_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text('library (kit) {\n  cell ("a") {\n    area : 1;\n  }\n}\n')
    assert results.kit_cell(path, "a").number("area") == 1
    with pytest.raises(reader.LibertyError, match="no cell b"):
        results.kit_cell(path, "b")
    path.write_text('library (kit) {\n  cell ("a") {\n    area : 1;\n')
    with pytest.raises(reader.LibertyError, match="does not end"):
        results.kit_cell(path, "a")


def test_kit_table_read_at_a_grid_point():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    cell = results.kit_cell(kit, "sky130_fd_sc_hd__inv_1")
    timing = cell.one("pin", "Y").one("timing")
    assert reader.at(timing.one("cell_rise"), 0.01, 0.0005) == pytest.approx(0.0203433)
    assert reader.at(timing.one("cell_fall"), 0.01, 0.0005) == pytest.approx(0.0143656)
    assert reader.at(timing.one("cell_rise"), 0.0230506, 0.0005) == pytest.approx(0.0255253)
    assert reader.at(timing.one("cell_rise"), 0.01, 0.00133517) == pytest.approx(0.0255806)


def test_figures_need_the_arc(tmp_path):
    grid, found = cells.load(["INV_X1"])
    session = run.plan(found["INV_X1"], CORNER, grid, tmp_path / "INV_X1.spice", tmp_path, "gmin=1e-15")
    path = tmp_path / "x.lib"
    liberty.write(path, "x", CORNER, [run.assemble(session, grid, fake_results(session))], {"INV_X1": 5.63}, "a test")
    cell = reader.read(path).one("cell", "INV_X1")
    assert results.figures(cell, "A", "Y")[0] == pytest.approx(5.63)
    with pytest.raises(reader.LibertyError, match="expected one timing"):
        results.figures(cell, "B", "Y")
