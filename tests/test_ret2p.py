import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ebb.characterise import config, measure
from ebb.characterise.session import FAILED, SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
READER = ROOT / "benches" / "ret2p.py"
DECK = ROOT / "benches" / "ret2p.sp"
NETLIST = ROOT / "build" / "extracted" / "RETDFF2P_X1.spice"
LAYOUT = ROOT / "build" / "gds" / "RETDFF2P_X1.gds"
NWELL = (64, 20)
TYPICAL = next(corner for corner in config.corners() if corner.process == "tt")
PRINTED = {"sleep0_pa": 2.5, "sleep1_pa": 3.5, "hold0_frac": 0.99, "hold1_frac": 0.95, "before0_frac": 1.0, "before1_frac": 1e-6}


# FIGURE READER

def run_reader(folder):
    return subprocess.run([sys.executable, READER], env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=60)


def read_figures(tmp_path, lines):
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return run_reader(tmp_path)


def printed_lines(figures):
    return [f"{name:<20}=  {value:.6e}" for name, value in figures.items()]


@pytest.mark.parametrize("missing", list(PRINTED))
def test_missing_figure_fails(tmp_path, missing):
    done = read_figures(tmp_path, printed_lines({name: value for name, value in PRINTED.items() if name != missing}))
    assert done.returncode != 0 and f"printed no {missing}" in done.stderr and not done.stdout


@pytest.mark.parametrize("line", ["sleep1_pa = 3.5x", "hold0_frac = failed", "sleep0_pa =", "hold1_frac = nan"])
def test_garbled_figure_fails(tmp_path, line):
    name = line.split()[0]
    lines = printed_lines({key: value for key, value in PRINTED.items() if key != name}) + [line]
    done = read_figures(tmp_path, lines)
    assert done.returncode != 0 and name in done.stderr and not done.stdout


def test_missing_log_fails(tmp_path):
    done = run_reader(tmp_path)
    assert done.returncode != 0 and "run.log" in done.stderr


@pytest.mark.parametrize("order", [0, 1])
def test_worse_saved_value_wins_in_either_order(tmp_path, order):
    pairs = [(2.5, 3.5), (0.99, 0.95)]
    if order:
        pairs = [pair[::-1] for pair in pairs]
    figures = PRINTED | {"sleep0_pa": pairs[0][0], "sleep1_pa": pairs[0][1], "hold0_frac": pairs[1][0], "hold1_frac": pairs[1][1]}
    done = read_figures(tmp_path, ["ret2p run", *printed_lines(figures), "Total elapsed time (seconds) = 0.6"])
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["vddb_sleep_pa = 3.5", "bal_hold_frac = 0.95"]


@pytest.mark.parametrize("name, value, passes", [("before0_frac", 0.9, True), ("before0_frac", 0.8999, False),
                                                  ("before1_frac", 0.1, True), ("before1_frac", 0.1001, False)])
def test_complement_must_reach_q_before_restore(tmp_path, name, value, passes):
    done = read_figures(tmp_path, printed_lines(PRINTED | {name: value}))
    assert (done.returncode == 0) == passes, done.stderr
    assert passes or f"({name}), so the complement never reached it" in done.stderr and not done.stdout


# NGSPICE AT THE TYPICAL CORNER

def header(title, options, corner=TYPICAL):
    assert NETLIST.exists(), f"no extracted netlist {NETLIST}; run signoff extract first"
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return [f"* {title}", f'.lib "{models}" {corner.process}', f".option {options}", f".temp {corner.temp:g}"]


def start_spice(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n.end\n")
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})


def finish_spice(process):
    text = process.communicate(timeout=300)[0]
    assert process.returncode == 0, text
    assert not FAILED.search(text), text
    return text


def bench_figures(folder, gmin, hold=None, method=None):
    options = re.sub(r"(?i)gmin\s*=\s*\S+", f"gmin={gmin:g}", config.spice_options())
    body = DECK.read_text().splitlines()[1:]
    if method:
        body = [re.sub(r"(?i)^\.option method=\w+$", f".option method={method}", line) for line in body]
    lines = header("ret2p", options) + [f".param vdd={TYPICAL.vdd:g}", f'.include "{NETLIST}"', *body]
    # The last .param wins, as in signoff's own runs.
    lines += [f".param hold={hold}"] * bool(hold)
    return start_spice(folder, [line for line in lines if line.strip().lower() != ".end"])


def sleep_figure(folder, process):
    (folder / "run.log").write_text(finish_spice(process))
    done = run_reader(folder)
    assert done.returncode == 0, done.stderr
    return float(re.search(r"(?m)^vddb_sleep_pa = (\S+)$", done.stdout)[1])


def test_hold_is_long_enough_for_the_sleep_figure_to_settle(tmp_path):
    holds = ("5m", "2m")
    runs = [bench_figures(tmp_path / hold, config.gmin(), hold) for hold in holds]
    figures = [sleep_figure(tmp_path / hold, process) for hold, process in zip(holds, runs)]
    assert re.search(r"(?m)^\.param hold=5m ", DECK.read_text())
    assert abs(figures[1] / figures[0] - 1) < 0.001, figures


def printed_figures(process):
    found = dict(re.findall(r"(?m)^(\w+_(?:frac|pa))\s+=\s+(\S+)\s*$", finish_spice(process)))
    names = ["q0_frac", "q1_frac", "hold0_frac", "hold1_frac", "before0_frac", "before1_frac", "sleep0_pa", "sleep1_pa"]
    assert sorted(found) == sorted(names), found
    return {name: float(found[name]) for name in names}


def test_gear_and_trapezoidal_steps_agree(tmp_path):
    assert re.search(r"(?m)^\.option method=gear$", DECK.read_text())
    methods = ("gear", "trap")
    runs = [bench_figures(tmp_path / method, config.gmin(), method=method) for method in methods]
    gear, trap = (printed_figures(process) for process in runs)
    for name in gear:
        assert gear[name] == pytest.approx(trap[name], rel=0.01, abs=1e-3), (name, gear, trap)


def test_sleep_figure_settles_at_the_configured_gmin(tmp_path):
    gmins = (config.gmin(), config.gmin() / 100)
    runs = [bench_figures(tmp_path / f"{gmin:g}", gmin) for gmin in gmins]
    figures = [sleep_figure(tmp_path / f"{gmin:g}", process) for gmin, process in zip(gmins, runs)]
    assert abs(figures[1] / figures[0] - 1) < 0.05, figures


def balloon_devices():
    """The balloon's devices and its write stacks' (name, [drain, gate, source, bulk], model and sizes), and the stack nodes."""
    devices = []
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 6:
            devices.append((words[0], [word.lower() for word in words[1:5]], " ".join(words[5:])))
    balloon = [device for device in devices if {device[1][0], device[1][2]} & {"bal", "bal_n"}]
    stacks = {net for _, nets, _ in balloon if nets[1] == "save" for net in (nets[0], nets[2])} - {"bal", "bal_n"}
    below = [device for device in devices if {device[1][0], device[1][2]} & stacks and device not in balloon]
    assert len(balloon) == 6 and len(stacks) == 2 and len(below) == 2, balloon + below
    return balloon + below, stacks


@pytest.mark.parametrize("corner", config.corners(), ids=lambda corner: corner.name)
def test_sleep_current_against_single_devices(tmp_path, corner):
    """The cell's VDDB current at its operating point with VDD off, against the sum of its balloon and write devices,
    each alone at its sleep levels. A write stack's middle node is left free, as in the cell."""
    vdd = corner.vdd
    devices, stacks = balloon_devices()

    # CELL, ONE DECK FOR EACH SAVED VALUE
    # With both cells in one deck the operating point can settle both balloons half way, whatever their nodesets say.
    cells = []
    for saved in (0, 1):
        cell = header(f"RETDFF2P_X1 asleep with {saved} saved", config.spice_options(), corner) + [f'.include "{NETLIST}"']
        cell += [f"xsave{saved} 0 0 q{saved} 0 0 0 0 vddb{saved} RETDFF2P_X1", f"vvddb{saved} vddb{saved} 0 {vdd:g}",
                 f".nodeset v(xsave{saved}.bal)={saved * vdd:g} v(xsave{saved}.bal_n)={(1 - saved) * vdd:g}"]
        cell += [".control", "op", f"let cell{saved} = -1e12 * i(vvddb{saved})", f"print cell{saved}",
                 f"let bal{saved} = v(xsave{saved}.bal)", f"print bal{saved}", ".endc"]
        cells.append(cell)

    # SINGLE DEVICES
    single, fed = header("balloon devices alone", config.spice_options(), corner), []
    for saved in (0, 1):
        levels = {"vddb": vdd, "vss": 0.0, "save": 0.0, "s": 0.0, "sb": 0.0, "bal": saved * vdd, "bal_n": (1 - saved) * vdd}
        for index, (name, nets, model) in enumerate(devices):
            high = f"h{saved}_{index}"
            nodes = [f"w{saved}_{net}" if net in stacks else high if levels[net] else "0" for net in nets]
            single.append(f"x{saved}_{index} {' '.join(nodes)} {model}")
            if high in nodes:
                single.append(f"v{high} {high} 0 {vdd:g}")
                fed.append((saved, name, high))
    single += [".control", "op"]
    single += [line for _, _, high in fed for line in (f"let i{high} = -1e12 * i(v{high})", f"print i{high}")]
    single.append(".endc")

    runs = [start_spice(tmp_path / f"cell{saved}", cell) for saved, cell in enumerate(cells)]
    runs.append(start_spice(tmp_path / "single", single))
    *cell_texts, single_text = (finish_spice(run) for run in runs)
    asleep = {}
    for saved, text in enumerate(cell_texts):
        asleep |= measure.read_prints(text, [f"cell{saved}", f"bal{saved}"])
    parts = measure.read_prints(single_text, [f"i{high}" for _, _, high in fed])
    assert asleep["bal0"] < 0.1 * vdd and asleep["bal1"] > 0.9 * vdd, asleep
    for saved in (0, 1):
        alone = {name: parts[f"i{high}"] for value, name, high in fed if value == saved}
        ratio = asleep[f"cell{saved}"] / sum(alone.values())
        assert 0.9 < ratio < 1.1, f"saved {saved}: cell {asleep[f'cell{saved}']:.4g} pA, devices alone {alone}"


def island():
    """(area um2, perimeter um) of the VDDB island: the nwell that touches neither rail's edge of the cell."""
    assert LAYOUT.exists(), f"no layout {LAYOUT}; run python3 -m ebb.build first"
    cell = next(cell for cell in gdstk.read_gds(LAYOUT).cells if cell.name == "RETDFF2P_X1")
    (_, bottom), (_, top) = cell.bounding_box()
    inside = [polygon for polygon in cell.get_polygons(layer=NWELL[0], datatype=NWELL[1])
              if bottom < polygon.bounding_box()[0][1] and polygon.bounding_box()[1][1] < top - 1.0]
    assert len(inside) == 1, [polygon.bounding_box() for polygon in inside]
    return inside[0].area(), inside[0].perimeter()


def test_island_junction_is_small_beside_the_sleep_current(tmp_path):
    """The combined models and the extraction give no diode from the VDDB island to the substrate, so the kit's own
    ps2nw parasitic model stands in, read with its area once in square metres and once in square microns."""
    area, perimeter = island()
    assert 1.5 < area < 3 and 5 < perimeter < 8
    parasitics = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/parasitics"
    model = parasitics / "sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
    assert model.exists(), model
    slow = next(corner for corner in config.corners() if corner.process == "ss")
    lines = ["* island junction", ".param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1"
             " sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1", f'.include "{model}"',
             ".option gmin=1e-20", f".temp {slow.temp:g}",
             f"d1 0 n1 sky130_fd_pr__model__parasitic__diode_ps2nw area={area * 1e-12:g} pj={perimeter * 1e-6:g}",
             f"d2 0 n2 sky130_fd_pr__model__parasitic__diode_ps2nw area={area:g} pj={perimeter:g}",
             f"v1 n1 0 {slow.vdd:g}", f"v2 n2 0 {slow.vdd:g}",
             ".control", "op", "let metres = -1e12 * i(v1)", "print metres", "let microns = -1e12 * i(v2)", "print microns", ".endc"]
    found = measure.read_prints(finish_spice(start_spice(tmp_path, lines)), ["metres", "microns"])
    assert 0 <= found["metres"] <= found["microns"] < 1.0, found
