import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ebb.characterise import config, measure
from ebb.characterise.session import FAILED, SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
READER = ROOT / "benches" / "ret2p.py"
DECK = ROOT / "benches" / "ret2p.sp"
NETLIST = ROOT / "build" / "extracted" / "RETDFF2P_X1.spice"
TYPICAL = next(corner for corner in config.corners() if corner.process == "tt")
PRINTED = {"sleep0_pa": 2.5, "sleep1_pa": 3.5, "hold0_frac": 0.99, "hold1_frac": 0.95}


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
    figures = {"sleep0_pa": pairs[0][0], "sleep1_pa": pairs[0][1], "hold0_frac": pairs[1][0], "hold1_frac": pairs[1][1]}
    done = read_figures(tmp_path, ["ret2p run", *printed_lines(figures), "Total elapsed time (seconds) = 0.6"])
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["vddb_sleep_pa = 3.5", "bal_hold_frac = 0.95"]


# NGSPICE AT THE TYPICAL CORNER

def header(title, options):
    assert NETLIST.exists(), f"no extracted netlist {NETLIST}; run signoff extract first"
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return [f"* {title}", f'.lib "{models}" {TYPICAL.process}', f".option {options}", f".temp {TYPICAL.temp:g}"]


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


def bench_figures(folder, gmin, hold=None):
    options = re.sub(r"(?i)gmin\s*=\s*\S+", f"gmin={gmin:g}", config.spice_options())
    body = DECK.read_text().splitlines()[1:]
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


def test_sleep_current_against_single_devices(tmp_path):
    """The cell's VDDB current at its operating point with VDD off, against the sum of its balloon and write devices,
    each alone at its sleep levels. A write stack's middle node is left free, as in the cell."""
    vdd = TYPICAL.vdd
    devices, stacks = balloon_devices()

    # CELL
    cell = header("RETDFF2P_X1 asleep", config.spice_options()) + [f'.include "{NETLIST}"']
    for saved in (0, 1):
        cell += [f"xsave{saved} 0 0 q{saved} 0 0 0 0 vddb{saved} RETDFF2P_X1", f"vvddb{saved} vddb{saved} 0 {vdd:g}",
                 f".nodeset v(xsave{saved}.bal)={saved * vdd:g} v(xsave{saved}.bal_n)={(1 - saved) * vdd:g}"]
    cell += [".control", "op"]
    for saved in (0, 1):
        cell += [f"let cell{saved} = -1e12 * i(vvddb{saved})", f"print cell{saved}",
                 f"let bal{saved} = v(xsave{saved}.bal)", f"print bal{saved}"]
    cell.append(".endc")

    # SINGLE DEVICES
    single, fed = header("balloon devices alone", config.spice_options()), []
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

    runs = [start_spice(tmp_path / "cell", cell), start_spice(tmp_path / "single", single)]
    cell_text, single_text = (finish_spice(run) for run in runs)
    asleep = measure.read_prints(cell_text, ["cell0", "cell1", "bal0", "bal1"])
    parts = measure.read_prints(single_text, [f"i{high}" for _, _, high in fed])
    assert asleep["bal0"] < 0.1 * vdd and asleep["bal1"] > 0.9 * vdd, asleep
    for saved in (0, 1):
        alone = {name: parts[f"i{high}"] for value, name, high in fed if value == saved}
        ratio = asleep[f"cell{saved}"] / sum(alone.values())
        assert 0.9 < ratio < 1.1, f"saved {saved}: cell {asleep[f'cell{saved}']:.4g} pA, devices alone {alone}"
