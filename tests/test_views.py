import pytest

from ebb import build, draw, rules, template
from ebb.geometry import Label, Layout, Rect, write_gds
from ebb.retarget import lef, mag

TABLE = rules.load()
HD272 = template.load("hd272")


def inverter():
    return draw.render("INV_X1", HD272, TABLE)


def text_of(layout, ports=("A", "Y", "VDD", "VSS")):
    return lef.macro(layout, "unithd", list(ports), {"A": "INPUT", "Y": "OUTPUT"})


def test_pins_follow_the_schematic_order_and_inner_metal_is_obstruction():
    layout = inverter()
    layout.rects.append(Rect("li1", 0.1, 0.3, 0.2, 0.4))
    text = text_of(layout)
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN")] == ["A", "Y", "VDD", "VSS"]
    assert "  OBS" in text and "RECT 0.1 0.3 0.2 0.4 ;" in text


def test_label_off_its_metal_fails():
    layout = inverter()
    layout.labels.append(Label("A", "li1", 0.05, 1.6))
    with pytest.raises(lef.LefError, match="lies on no li1"):
        text_of(layout)


def test_two_ports_on_one_net_fail():
    layout = inverter()
    layout.labels.append(Label("Y", "li1", 0.23, 1.16))
    with pytest.raises(lef.LefError, match="labels A and Y are on one net"):
        text_of(layout)


def test_port_without_metal_fails():
    layout = inverter()
    layout.labels = [label for label in layout.labels if label.text != "A"]
    with pytest.raises(lef.LefError, match="port A has no labelled metal"):
        text_of(layout)


def test_label_that_is_no_port_fails():
    with pytest.raises(lef.LefError, match="name no port"):
        text_of(inverter(), ports=("Y", "VDD", "VSS"))


def test_signal_port_without_direction_fails():
    with pytest.raises(lef.LefError, match="no direction for A"):
        lef.macro(inverter(), "unithd", ["A", "Y", "VDD", "VSS"], {"Y": "OUTPUT"})


def test_ansi_port_list_directions(tmp_path):
    verilog = tmp_path / "ansi.v"
    verilog.write_text("module CELL (input A, input wire [1:0] B, output Y);\nendmodule\n")
    assert lef.verilog_directions(verilog) == {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}


def test_verilog_directions_and_subckt_ports(tmp_path):
    verilog = tmp_path / "cell.v"
    verilog.write_text("// Cell.\nmodule CELL (A, B, Y);\n  input A, B; // inputs\n  output Y;\nendmodule\n")
    assert lef.verilog_directions(verilog) == {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}
    spice = tmp_path / "cell.spice"
    spice.write_text("* cell\n.subckt CELL A B Y VDD VSS\n.ends CELL\n")
    assert lef.subckt_ports(spice, "CELL") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(lef.LefError, match="no .subckt OTHER"):
        lef.subckt_ports(spice, "OTHER")


def test_magic_export_writes_a_mag_with_lvt_devices(tmp_path):
    path = tmp_path / "INV_X1.gds"
    write_gds(inverter(), path)
    mag.export([path], tmp_path / "mag")
    text = (tmp_path / "mag" / "INV_X1.mag").read_text()
    assert "<< nmoslvt >>" in text and "tech sky130A" in text


def test_magic_export_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(mag.MagicError, match="start-up file"):
        mag.export([tmp_path / "INV_X1.gds"], tmp_path / "mag")


def test_magic_export_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(mag.MagicError, match="missing GDS: .*ABSENT.gds"):
        mag.export([tmp_path / "ABSENT.gds"], tmp_path / "mag")


# ANTENNA AREAS

def test_inverter_antenna_areas_are_the_hand_sums():
    # A drives both gates (L = 0.15, W = 0.5 and 0.78). Each drain runs from
    # its gate past licon.11, the contact and its diffusion enclosure.
    layout = inverter()
    found, _ = lef.nets(layout)
    drain = TABLE.um("licon.11", where="nfet") + TABLE.um("licon.1") + TABLE.um("licon.5a")
    assert lef.antenna_areas(layout, found["A"]) == (pytest.approx(0.15 * (0.5 + 0.78)), 0.0)
    assert lef.antenna_areas(layout, found["Y"]) == (0.0, pytest.approx((0.5 + 0.78) * drain))
    text = text_of(layout)
    assert "ANTENNAGATEAREA 0.1920 ;" in text and f"ANTENNADIFFAREA {(0.5 + 0.78) * drain:.4f} ;" in text


def test_pin_without_contacts_has_no_antenna_area():
    layout = inverter()
    pad = Rect("li1", 0.1, 0.3, 0.3, 0.5)
    assert lef.antenna_areas(layout, [pad]) == (0.0, 0.0)


def test_contacted_poly_off_diffusion_has_no_gate_area():
    poly, cut, pad = Rect("poly", 0.0, 1.0, 0.4, 1.3), Rect("licon1", 0.1, 1.05, 0.27, 1.22), Rect("li1", 0.05, 1.05, 0.35, 1.22)
    layout = Layout("CASE", 1.38, 2.72, [poly, cut, pad], [])
    assert lef.antenna_areas(layout, [pad]) == (0.0, 0.0)


# PIN ACCESS

T12 = template.load("t12")
TRACKS = (T12.tracks["li1_x0"], T12.tracks["li1_pitch"])


def pin_with_met1(gap):
    """A pin of li1 on the track at 0.69, 0.17 wide and 0.33 tall, and met1 of another net gap um to the right of
    the narrower landing, which runs m1.4 past the mcon in x."""
    rects = [Rect("li1", 0.605, 1.0, 0.775, 1.33, "A"), Rect("met1", 0.69 + 0.085 + 0.03 + gap, 0.8, 1.5, 1.6, "B"),
             Rect("li1", 1.2, 0.8, 1.37, 1.6, "B"), Rect("mcon", 1.2, 1.1, 1.37, 1.27, "B")]
    return Layout("PIN", 1.84, 4.08, rects, [Label("A", "li1", 0.69, 1.1), Label("B", "li1", 1.285, 1.2)])


@pytest.mark.parametrize("gap, reached", [(0.14, True), (0.135, False)])
def test_via_spot_keeps_m1_2_to_other_metal(gap, reached):
    spots = lef.via_spots(pin_with_met1(gap), TABLE, TRACKS, ["A"])["A"]
    assert bool(spots) == reached
    assert all(x == pytest.approx(0.69) for x, _ in spots)


def test_via_spot_on_a_port_without_li1_fails():
    layout = pin_with_met1(0.2)
    layout.rects.append(Rect("met1", 1.6, 3.0, 1.8, 3.3, "C"))
    layout.labels.append(Label("C", "met1", 1.7, 3.1))
    with pytest.raises(lef.LefError, match="port C has no li1"):
        lef.via_spots(layout, TABLE, TRACKS, ["C"])


@pytest.mark.parametrize("name", build.CELLS)
def test_every_signal_pin_has_room_for_a_via(tmp_path, name):
    """A router can land an mcon and its met1 on every signal pin of the t12 cell, on an li1 track."""
    _, _, result = build.build_cell(name, tmp_path, HD272, T12, TABLE)
    ports = [port for port in build.views(name).ports if port not in lef.SUPPLIES]
    spots = lef.via_spots(result.layout, TABLE, TRACKS, ports)
    assert not [port for port in ports if not spots[port]], spots
