import shutil
from pathlib import Path

import pytest

from ebb.characterise import config, reader, side

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNER = config.Corner("tt_025C_1v80", "tt", 1.8, 25)
OURS_PORTS = ".subckt DFF_X1 CLK D Q VDD VSS\n.ends\n"
KIT_PORTS = ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n"
GOOD = {"dff_x1_rise": "3.49e-10", "dff_x1_fall": "4.02e-10",
        "sky130_fd_sc_hd__dfxtp_1_rise": "3.82e-10", "sky130_fd_sc_hd__dfxtp_1_fall": "3.72e-10"}


def netlists(tmp_path, ours=OURS_PORTS, kit=KIT_PORTS):
    (tmp_path / "ours.spice").write_text(ours)
    (tmp_path / "kit.spice").write_text(kit)
    return tmp_path / "ours.spice", tmp_path / "kit.spice"


def log(tmp_path, values):
    path = tmp_path / "side.log"
    lines = [f"{name:<20}= {value} targ= 1.1e-08 trig= 1.1e-08" for name, value in values.items()]
    path.write_text("  Measurements for Transient Analysis\n" + "\n".join(lines) + "\n")
    return path


# DECK

def test_deck_ties_each_register_by_port_name(tmp_path):
    text = side.deck(CORNER, *netlists(tmp_path), options="gmin=1e-15", pdk_root=str(tmp_path))
    assert "xdff_x1 clk d q_dff_x1 vdd 0 DFF_X1" in text
    assert "xsky130_fd_sc_hd__dfxtp_1 clk d 0 0 vdd vdd q_sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxtp_1" in text
    assert text.startswith("* ") and text.count(".meas tran") == 4 and "val=0.9" in text


@pytest.mark.parametrize("models", side.MODELS)
def test_deck_reads_the_named_model_set(tmp_path, models):
    text = side.deck(CORNER, *netlists(tmp_path), options="gmin=1e-15", pdk_root=str(tmp_path), models=models)
    assert f'.lib "{tmp_path}/sky130A/libs.tech/{models}/sky130.lib.spice" tt' in text


def test_deck_on_an_unknown_model_set_fails(tmp_path):
    with pytest.raises(side.SideError, match="no model set nokit"):
        side.deck(CORNER, *netlists(tmp_path), options="gmin=1e-15", pdk_root=str(tmp_path), models="nokit")


def test_clock_ramp_has_the_full_swing_of_a_150_ps_slew():
    clock, data = side.waveforms(1.8)
    starts = [time for time, volts in clock if volts == 0 and (time + side.RAMP, 1.8) in clock]
    assert side.RAMP == pytest.approx(0.25e-9) and starts == list(side.CLOCK_RISES)
    assert [time for time, volts in data if volts == 1.8][0] == side.CLOCK_RISES[1] - side.SETUP + side.RAMP


def test_missing_netlist_fails(tmp_path):
    ours, kit = netlists(tmp_path)
    with pytest.raises(side.SideError, match="no netlist .*make side"):
        side.deck(CORNER, ours, tmp_path / "none.spice", options="gmin=1e-15", pdk_root=str(tmp_path))


def test_netlist_without_the_cell_or_with_a_stray_port_fails(tmp_path):
    with pytest.raises(side.SideError, match="no .subckt DFF_X1"):
        side.deck(CORNER, *netlists(tmp_path, ours=KIT_PORTS), options="gmin=1e-15", pdk_root=str(tmp_path))
    with pytest.raises(side.SideError, match="port SE"):
        side.deck(CORNER, *netlists(tmp_path, ours=".subckt DFF_X1 CLK D SE Q VDD VSS\n"), options="gmin=1e-15",
                  pdk_root=str(tmp_path))
    with pytest.raises(side.SideError, match="lacks one of CLK, D and Q"):
        side.deck(CORNER, *netlists(tmp_path, kit=".subckt sky130_fd_sc_hd__dfxtp_1 CLK VGND VNB VPB VPWR Q\n"),
                  options="gmin=1e-15", pdk_root=str(tmp_path))


def test_configured_option_that_the_bench_fixes_fails(tmp_path):
    with pytest.raises(side.SideError, match="reltol"):
        side.deck(CORNER, *netlists(tmp_path), options="gmin=1e-15 reltol=1e-4", pdk_root=str(tmp_path))


# LOG

def test_log_gives_the_four_measurements(tmp_path):
    found = side.measurements(log(tmp_path, GOOD))
    assert found[side.KIT, "fall"] == 3.72e-10 and found[side.OURS, "rise"] == 3.49e-10 and len(found) == 4


def test_missing_measurement_fails(tmp_path):
    values = dict(GOOD)
    del values["sky130_fd_sc_hd__dfxtp_1_rise"]
    with pytest.raises(side.SideError, match="0 results for sky130_fd_sc_hd__dfxtp_1_rise"):
        side.measurements(log(tmp_path, values))


def test_garbled_measurement_fails(tmp_path):
    with pytest.raises(side.SideError, match="dff_x1_fall reads '4.0x2e-10'"):
        side.measurements(log(tmp_path, GOOD | {"dff_x1_fall": "4.0x2e-10"}))


def test_delay_at_or_below_zero_fails(tmp_path):
    for value in ("0", "-1e-12"):
        with pytest.raises(side.SideError, match="before CLK"):
            side.measurements(log(tmp_path, GOOD | {"dff_x1_rise": value}))
    assert side.measurements(log(tmp_path, GOOD | {"dff_x1_rise": "1e-15"}))[side.OURS, "rise"] == 1e-15


def test_failed_measurement_line_fails(tmp_path):
    path = log(tmp_path, GOOD)
    path.write_text("Error: measure  dff_x1_rise  trig(TRIG) : out of interval\n" + path.read_text())
    with pytest.raises(side.SideError, match="out of interval"):
        side.measurements(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(side.SideError, match="no ngspice log"):
        side.measurements(tmp_path / "side.log")


def test_ngspice_exit_fails(tmp_path):
    with pytest.raises(side.SideError, match="exited with 1"):
        side.simulate(CORNER, *netlists(tmp_path), tmp_path / "run", ngspice="false", options="gmin=1e-15")


# LIBERTY

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(reader.LibertyError, match="no Liberty file"):
        side.liberty(CORNER.name, tmp_path, pdk_root=str(tmp_path))
    (tmp_path / "lib").mkdir()
    shutil.copy(ROOT / "lib" / f"ebb12_{CORNER.name}.lib", tmp_path / "lib")
    with pytest.raises(reader.LibertyError, match="no kit library .*nokit"):
        side.liberty(CORNER.name, tmp_path, pdk_root=str(tmp_path / "nokit"))


# COMPARISON

def test_difference_just_past_ten_percent_is_flagged_either_way():
    assert side.beyond(side.ratio(110.1e-12, 100e-12)) and side.beyond(side.ratio(89.9e-12, 100e-12))
    assert not side.beyond(side.ratio(109.9e-12, 100e-12)) and not side.beyond(side.ratio(90.1e-12, 100e-12))


def test_ratio_of_a_missing_figure_fails():
    for measured, stated in ((0.0, 100e-12), (100e-12, 0.0), (-1e-12, 100e-12)):
        with pytest.raises(side.SideError, match="cannot compare"):
            side.ratio(measured, stated)


def test_only_our_register_fails_the_run():
    rows = [("tt", side.OURS, "rise", 110.1e-12, 100e-12), ("tt", side.OURS, "fall", 109.9e-12, 100e-12),
            ("tt", side.KIT, "rise", 89.9e-12, 100e-12), ("tt", side.KIT, "fall", 90.1e-12, 100e-12)]
    assert side.failing(rows) == rows[:1] and side.noted(rows) == rows[2:3]
    assert "| tt | DFF_X1 | Q rise | 110.1 | 100.0 | +10.1 | no |" in side.table(rows)
    assert "| tt | sky130_fd_sc_hd__dfxtp_1 | Q fall | 90.1 | 100.0 | -9.9 | yes |" in side.table(rows)


# SIMULATION

def test_both_registers_side_by_side_at_tt(tmp_path):
    extracted = BUILD / "extracted"
    for path in [extracted / f"{name}.spice" for name in (side.OURS, side.KIT)] + [BUILD / "lib" / f"ebb12_{CORNER.name}.lib"]:
        assert path.exists(), f"{path} is missing: run make side"
    found = side.simulate(CORNER, extracted / f"{side.OURS}.spice", extracted / f"{side.KIT}.spice", tmp_path)
    stated = side.liberty(CORNER.name, BUILD)
    rows = [(CORNER.name, cell, edge, found[cell, edge], stated[cell, edge]) for cell in (side.OURS, side.KIT) for edge in side.EDGES]
    assert not side.failing(rows), side.table(rows)
