import re
from pathlib import Path

import numpy as np
import pytest

from ebb.characterise import cells, config, liberty, reader, tables, verilog
from ebb.characterise.tables import Constraint

ROOT = Path(__file__).resolve().parent.parent
CORNER = config.Corner("tt_025C_1v80", "tt", 1.8, 25)
SLOW = config.Corner("ss_100C_1v60", "ss", 1.6, 100)
SLEWS = (0.01e-9, 0.15e-9, 1.5e-9)
LOADS = (0.0005e-12, 0.008e-12, 0.1e-12)

RETENTION = cells.Cell("RETDFF2P_X1", ("CLK", "D", "Q", "SAVE", "RESTORE"), ("CLK", "D", "SAVE", "RESTORE"), ("Q",), {"Q": "IQ"}, 1,
                       clock="CLK", next_state="D", save="SAVE", restore="RESTORE", backup=("VDDB",), retention="ret2p")
REGISTER = cells.Cell("DFF_X1", ("CLK", "D", "Q"), ("CLK", "D"), ("Q",), {"Q": "IQ"}, 1, clock="CLK", next_state="D")


def ns(*values):
    return np.array(values) * 1e-9


def square(middle):
    """A 3x3 table in seconds whose middle entry is middle ns, 10 ps more for each step of either slew."""
    return ns(*(middle + 0.01 * (i + j - 2) for i in range(3) for j in range(3))).reshape(3, 3)


def constraints():
    return [Constraint("CLK", "CLK", "min_pulse_width", SLEWS, (), {"rise": ns(0.2, 0.25, 2.5), "fall": ns(0.3, 0.35, 2.5)}),
            Constraint("CLK", "D", "setup_rising", SLEWS, SLEWS, {"rise": square(0.05), "fall": square(0.15)}),
            Constraint("CLK", "D", "hold_rising", SLEWS, SLEWS, {"rise": square(-0.03), "fall": square(-0.045)}),
            Constraint("SAVE", "SAVE", "min_pulse_width", SLEWS, (), {"rise": ns(0.11, 0.13, 0.9)}),
            Constraint("RESTORE", "RESTORE", "min_pulse_width", SLEWS, (), {"rise": ns(0.21, 0.23, 1.0)}),
            Constraint("CLK", "RESTORE", "recovery_rising", SLEWS, SLEWS, {"fall": square(-0.033)}),
            Constraint("CLK", "RESTORE", "removal_falling", SLEWS, SLEWS, {"rise": square(0.044)})]


def result(cell, found, scale=1.0):
    found = [Constraint(constraint.related, constraint.pin, constraint.kind, constraint.slews, constraint.constrained,
                        {edge: value * scale for edge, value in constraint.values.items()}) for constraint in found]
    capacitance = {pin: {"rise": 1e-15, "fall": 1e-15} for pin in cell.inputs}
    return tables.Result(cell, CORNER, SLEWS, LOADS, [], capacitance, [({"CLK": 0}, 1e-10)], found)


def write(tmp_path, order=1):
    paths = []
    for corner, scale in ((CORNER, 1), (SLOW, 2)):
        path = tmp_path / f"{corner.name}.lib"
        liberty.write(path, corner.name, corner, [result(RETENTION, constraints()[::order], scale)], {"RETDFF2P_X1": 86.3}, "a test")
        paths.append(path)
    return paths


def specify_checks(libraries):
    text = verilog.model(ROOT / "cells" / "RETDFF2P_X1.v", *libraries, 0.15, 0.008, "a test")
    return [line.strip() for line in text.splitlines() if line.strip().startswith("$")]


def groups_by_pin(library):
    cell = library.one("cell", "RETDFF2P_X1")
    return {pin.name: {(timing.attributes["related_pin"], timing.attributes["timing_type"]): [group.kind for group in timing.groups]
                       for timing in pin.all("timing")} for pin in cell.all("pin") if pin.all("timing")}


# ROUND TRIP

@pytest.mark.parametrize("order", [1, -1])
def test_controls_round_trip_to_their_own_edges(tmp_path, order):
    paths = write(tmp_path, order)
    assert groups_by_pin(reader.read(paths[0])) == {
        "CLK": {("CLK", "min_pulse_width"): ["rise_constraint", "fall_constraint"]},
        "D": {("CLK", "setup_rising"): ["rise_constraint", "fall_constraint"], ("CLK", "hold_rising"): ["rise_constraint", "fall_constraint"]},
        "SAVE": {("SAVE", "min_pulse_width"): ["rise_constraint"]},
        "RESTORE": {("RESTORE", "min_pulse_width"): ["rise_constraint"], ("CLK", "recovery_rising"): ["fall_constraint"],
                    ("CLK", "removal_falling"): ["rise_constraint"]},
    }
    text = paths[0].read_text()
    assert ('      timing () {\n        related_pin : "CLK";\n        timing_type : recovery_rising;\n'
            '        fall_constraint (constraint) {\n          index_1 ("0.01, 0.15, 1.5");\n          index_2 ("0.01, 0.15, 1.5");\n') in text
    assert ('      timing () {\n        related_pin : "SAVE";\n        timing_type : min_pulse_width;\n        rise_constraint (pulse) {\n'
            '          index_1 ("0.01, 0.15, 1.5");\n          values ("0.11, 0.13, 0.9");\n        }\n      }\n') in text
    assert specify_checks([reader.read(path) for path in paths]) == [
        "$hold(posedge CLK, negedge D, -0.0450:-0.0450:-0.0900);",
        "$hold(posedge CLK, posedge D, -0.0300:-0.0300:-0.0600);",
        "$width(negedge CLK, 0.3500:0.3500:0.7000);",
        "$width(posedge CLK, 0.2500:0.2500:0.5000);",
        "$width(posedge RESTORE, 0.2300:0.2300:0.4600);",
        "$width(posedge SAVE, 0.1300:0.1300:0.2600);",
        "$recovery(negedge RESTORE, posedge CLK, -0.0330:-0.0330:-0.0660);",
        "$removal(posedge RESTORE, negedge CLK, 0.0440:0.0440:0.0880);",
        "$setup(negedge D, posedge CLK, 0.1500:0.1500:0.3000);",
        "$setup(posedge D, posedge CLK, 0.0500:0.0500:0.1000);",
    ]


def test_both_edges_are_written_as_in_the_committed_library():
    text = (ROOT / "lib" / "ebb12_tt_025C_1v80.lib").read_text()
    committed = text[text.index("  cell (DFF_X1) {"):]
    committed = committed[:committed.index("\n  }\n")]
    found = []
    for pin in reader.parse(text).one("cell", "DFF_X1").all("pin"):
        for timing in pin.all("timing"):
            if timing.attributes["timing_type"] in verilog.CHECKS:
                first, second, _ = timing.one("rise_constraint").table()
                values = {edge: timing.one(f"{edge}_constraint").table()[2] * liberty.TIME for edge in tables.EDGES}
                found.append(Constraint(timing.attributes["related_pin"], pin.name, timing.attributes["timing_type"], tuple(first * liberty.TIME),
                                        () if second is None else tuple(second * liberty.TIME), values))
    written = "\n".join(liberty.cell_group(result(REGISTER, found), 37.5)) + "\n"
    blocks = [block for block in re.findall(r"^      timing \(\) \{\n.*?^      \}\n", committed + "\n", re.S | re.M) if "_constraint (" in block]
    assert len(blocks) == 3
    for block in blocks:
        assert block.count("_constraint (") == 2 and block in written


# MISSING AND GARBLED

def timing_of(library, pin, kind):
    return next(timing for timing in library.one("cell", "RETDFF2P_X1").one("pin", pin).all("timing") if timing.attributes["timing_type"] == kind)


def drop(edge):
    def edit(timing):
        timing.groups = [group for group in timing.groups if group.kind != f"{edge}_constraint"]
    return edit


def garble(key, value):
    def edit(timing):
        timing.groups[0].attributes[key] = value
    return edit


def unindexed(timing):
    del timing.groups[0].attributes["index_2"]


@pytest.mark.parametrize("pin, kind, edit, message", [
    ("RESTORE", "recovery_rising", drop("fall"), "recovery_rising check of RESTORE against CLK has no rise or fall constraint table"),
    ("RESTORE", "removal_falling", drop("rise"), "removal_falling check of RESTORE against CLK has no rise or fall constraint table"),
    ("SAVE", "min_pulse_width", drop("rise"), "min_pulse_width check of SAVE against SAVE has no rise or fall constraint table"),
    ("CLK", "min_pulse_width", drop("fall"), "min_pulse_width check of CLK against CLK has no fall constraint table"),
    ("D", "setup_rising", drop("rise"), "setup_rising check of D against CLK has no rise constraint table"),
    ("RESTORE", "recovery_rising", garble("values", "0.1, 0.2"), "recovery_rising check of RESTORE against CLK has an unreadable fall_constraint"),
    ("RESTORE", "removal_falling", unindexed, "removal_falling check of RESTORE against CLK has an unreadable rise_constraint"),
    ("RESTORE", "min_pulse_width", garble("values", "0.2, x, 0.3"), "min_pulse_width check of RESTORE against RESTORE has an unreadable rise"),
])
def test_missing_or_garbled_check_fails(tmp_path, pin, kind, edit, message):
    libraries = [reader.read(path) for path in write(tmp_path)]
    for library in libraries:
        edit(timing_of(library, pin, kind))
    with pytest.raises(verilog.VerilogError, match=re.escape(message)):
        specify_checks(libraries)


@pytest.mark.parametrize("values", [{}, {"high": ns(0.1, 0.2, 0.3)}, {"rise": ns(0.1, 0.2, 0.3), "low": ns(0.1, 0.2, 0.3)}])
def test_constraint_without_a_known_edge_is_not_written(tmp_path, values):
    found = [Constraint("SAVE", "SAVE", "min_pulse_width", SLEWS, (), values)]
    with pytest.raises(tables.CharacteriseError, match="min_pulse_width check of SAVE against SAVE needs rise or fall tables"):
        liberty.write(tmp_path / "x.lib", "x", CORNER, [result(RETENTION, found)], {"RETDFF2P_X1": 86.3}, "a test")
