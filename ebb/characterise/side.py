import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from . import config, reader, results
from .session import FAILED, OPTIONS, SPICEINIT

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "python3 -m ebb.characterise.side"
OURS, KIT = "DFF_X1", f"{results.KIT}__{results.KIT_REGISTER}"
CLOCK, DATA, OUTPUT = results.CLOCK, results.DATA, results.OUTPUT
EDGES = ("rise", "fall")          # of Q, both from CLK rising
SLEW = results.SLEW * 1e-9        # 20% to 80%
LOAD = results.LOAD * 1e-12       # on each Q
RAMP = SLEW / 0.6
LIMIT = 0.10
# The combined set characterises our library. The kit's earlier set, which
# its own Liberty appears to come from, is run for the kit's register only.
MODELS = ("combined", "ngspice")

# STIMULUS
CLOCK_RISES = (1e-9, 11e-9, 21e-9)   # start of each ramp; the first stores a 0
HIGH = 3e-9
SETUP = 5e-9                         # D moves this long before the second and third edges
STOP = CLOCK_RISES[-1] + 4e-9
STEP, STEP_MOST = 1e-12, 5e-12

# Ports are tied by name, which keeps a netlist with another port order on the right nodes.
TIES = {CLOCK: "clk", DATA: "d", "VDD": "vdd", "VPWR": "vdd", "VPB": "vdd", "VSS": "0", "VGND": "0", "VNB": "0"}


class SideError(RuntimeError):
    pass


def node(cell):
    return f"q_{cell.lower()}"


def measure_name(cell, edge):
    return f"{cell.lower()}_{edge}"


def ports(netlist, cell):
    """The ports of cell's .subckt line in netlist, in order."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise SideError(f"no netlist {netlist} for {cell}: run make side") from None
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not found:
        raise SideError(f"{netlist} has no .subckt {cell}")
    return found[1].split()


def instance(netlist, cell):
    nodes = []
    for port in ports(netlist, cell):
        if port.upper() == OUTPUT:
            nodes.append(node(cell))
        elif port.upper() in TIES:
            nodes.append(TIES[port.upper()])
        else:
            raise SideError(f"{cell} in {netlist} has a port {port} that the bench cannot tie")
    if node(cell) not in nodes or not {"clk", "d"} <= set(nodes):
        raise SideError(f"{cell} in {netlist} lacks one of {CLOCK}, {DATA} and {OUTPUT}")
    return f"x{cell.lower()} {' '.join(nodes)} {cell}"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def waveforms(vdd):
    """(CLK, D) as PWL points."""
    clock = [(0, 0)]
    for rise in CLOCK_RISES:
        clock += [(rise, 0), (rise + RAMP, vdd), (rise + HIGH, vdd), (rise + HIGH + RAMP, 0)]
    data = [(0, 0)]
    for rise, level in zip(CLOCK_RISES[1:], (vdd, 0)):
        data += [(rise - SETUP, vdd - level), (rise - SETUP + RAMP, level)]
    return clock, data


def deck(corner, ours, kit, options=None, pdk_root=None, models=MODELS[0]):
    """The deck of both registers at one corner, from their two netlists, on one of the kit's model sets."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SideError("PDK_ROOT is not set")
    options = config.spice_options() if options is None else options

    # The fixed solver options are the characteriser's and come last, so a configured one would be lost.
    fixed = {word.split("=")[0].lower() for word in OPTIONS.split()}
    if clash := sorted(fixed & {word.split("=")[0].lower() for word in options.split()}):
        raise SideError(f"[spice] options set {', '.join(clash)}, which the bench fixes")

    if models not in MODELS:
        raise SideError(f"no model set {models}; the kit has {', '.join(MODELS)}")
    library = Path(root) / "sky130A" / "libs.tech" / models / "sky130.lib.spice"
    vdd, half = corner.vdd, corner.vdd / 2
    clock, data = waveforms(vdd)
    lines = [f"* {OURS} and {KIT} side by side at {corner.name}",
             f'.lib "{library}" {corner.process}',
             f".option {options}",
             f".option {OPTIONS}",
             f".temp {corner.temp:g}",
             f'.include "{Path(ours).resolve()}"',
             f'.include "{Path(kit).resolve()}"',
             f"vvdd vdd 0 {vdd:g}",
             f"vclk clk 0 {pwl(clock)}",
             f"vd d 0 {pwl(data)}"]
    for netlist, cell in ((ours, OURS), (kit, KIT)):
        lines += [instance(netlist, cell), f"c{node(cell)} {node(cell)} 0 {LOAD:.6g}"]
    lines.append(f".tran {STEP:.6g} {STOP:.6g} 0 {STEP_MOST:.6g}")

    # MEASUREMENTS
    for cell in (OURS, KIT):
        for edge, start in zip(EDGES, CLOCK_RISES[1:]):
            lines.append(f".meas tran {measure_name(cell, edge)} trig v(clk) val={half:g} td={start:.6g} rise=1 "
                         f"targ v({node(cell)}) val={half:g} td={start:.6g} {edge}=1")
    return "\n".join(lines + [".end"]) + "\n"


def measurements(log):
    """{(cell, edge): seconds} from an ngspice log."""
    try:
        text = Path(log).read_text()
    except FileNotFoundError:
        raise SideError(f"no ngspice log {log}") from None
    if failed := FAILED.search(text):
        raise SideError(f"ngspice says {failed[0].strip()!r}; see {log}")
    found = {}
    for cell in (OURS, KIT):
        for edge in EDGES:
            name = measure_name(cell, edge)
            lines = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S*)", text)
            if len(lines) != 1:
                raise SideError(f"{log} has {len(lines)} results for {name}, not one")
            try:
                seconds = float(lines[0])
            except ValueError:
                raise SideError(f"{name} reads {lines[0]!r} in {log}, which is no number") from None
            if not seconds > 0:
                raise SideError(f"{name} is {seconds:g} s in {log}: Q moved before CLK")
            found[cell, edge] = seconds
    return found


def simulate(corner, ours, kit, folder, ngspice="ngspice", minutes=10, options=None, models=MODELS[0]):
    """Run the deck in folder and return its measurements."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "side.log"
    log.unlink(missing_ok=True)
    (folder / "side.sp").write_text(deck(corner, ours, kit, options, models=models))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve())}
    try:
        done = subprocess.run([ngspice, "-b", "side.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise SideError(f"{ngspice} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SideError(f"{corner.name}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SideError(f"{corner.name}: ngspice exited with {done.returncode}; see {log}")
    return measurements(log)


def liberty(corner, build, pdk_root=None):
    """{(cell, edge): seconds} of CLK to Q at SLEW and LOAD, ours from build/lib and the kit's from the kit's library."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SideError("PDK_ROOT is not set")
    ours = reader.read(Path(build) / "lib" / f"ebb12_{corner}.lib").one("cell", OURS)
    kit = results.kit_cell(Path(root) / "sky130A" / "libs.ref" / results.KIT / "lib" / f"{results.KIT}__{corner}.lib", KIT)
    found = {}
    for name, cell in ((OURS, ours), (KIT, kit)):
        rise, fall = results.register_figures(cell, CLOCK, DATA, OUTPUT)[1:3]
        found[name, "rise"], found[name, "fall"] = rise * 1e-12, fall * 1e-12
    return found


def ratio(measured, stated):
    if not (measured > 0 and stated > 0):
        raise SideError(f"cannot compare {measured:g} s with {stated:g} s")
    return measured / stated


def beyond(found):
    """Whether a ratio lies more than LIMIT from 1, either way."""
    return abs(found - 1) > LIMIT


def failing(rows):
    """Rows of our register beyond LIMIT, which fail the run."""
    return [row for row in rows if row[1] == OURS and beyond(ratio(*row[3:]))]


def noted(rows):
    """Rows of the kit's register beyond LIMIT."""
    return [row for row in rows if row[1] != OURS and beyond(ratio(*row[3:]))]


def table(rows):
    """Markdown of (corner, cell, edge, measured s, Liberty s) rows."""
    lines = ["# CLK to Q side by side", "",
             f"{OURS} and {KIT} are clocked from one CLK and one D source in one ngspice run per corner, each",
             "as the netlist that `signoff extract` wrote. The ramps have a slew of "
             f"{SLEW * 1e12:g} ps (20% to 80%) and each Q carries {LOAD * 1e15:g} fF.",
             "Delays run from CLK rising to Q at 50% of VDD. The Liberty figures are from our library for",
             f"{OURS} and from the kit's library for {KIT}, at the same slew and load.",
             f"A difference beyond {LIMIT:.0%} is marked in the last column. It fails the run for {OURS}, whose Liberty",
             "comes from the same netlist and models. The kit's library comes from the kit's characterisation, with",
             f"its extraction and model set, and a difference in the rows of {KIT} is only noted and must be explained.", "",
             f"| Corner | Cell | Edge | Side by side (ps) | Liberty (ps) | Difference (%) | Within {LIMIT:.0%} |",
             "|---|---|---|---|---|---|---|"]
    for corner, cell, edge, measured, stated in rows:
        found = ratio(measured, stated)
        lines.append(f"| {corner} | {cell} | Q {edge} | {measured * 1e12:.1f} | {stated * 1e12:.1f} "
                     f"| {100 * (found - 1):+.1f} | {'no' if beyond(found) else 'yes'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=f"Time CLK to Q of {OURS} and {KIT} in one deck.")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    options = parser.parse_args(argv)
    build = options.build
    extracted = build / "extracted"

    rows, rows_earlier = [], []
    try:
        corners = {corner.name: corner for corner in config.corners()}
        for name in results.CORNERS:
            if name not in corners:
                raise SideError(f"signoff/ebb12.toml has no corner {name}")
            found = simulate(corners[name], extracted / f"{OURS}.spice", extracted / f"{KIT}.spice", build / "side" / name)
            stated = liberty(name, build)
            rows += [(name, cell, edge, found[cell, edge], stated[cell, edge]) for cell in (OURS, KIT) for edge in EDGES]
            earlier = simulate(corners[name], extracted / f"{OURS}.spice", extracted / f"{KIT}.spice",
                               build / "side" / f"{name}_{MODELS[1]}", models=MODELS[1])
            rows_earlier += [(name, KIT, edge, earlier[KIT, edge], stated[KIT, edge]) for edge in EDGES]
        text = table(rows)
    except (SideError, reader.LibertyError, config.ConfigError) as error:
        sys.exit(f"{GENERATOR}: {error}")

    out = build / "side" / "side.md"
    out.write_text(text)
    (build / "side" / "side.json").write_text(json.dumps(
        [{"models": models, "corner": corner, "cell": cell, "edge": edge, "measured_s": measured, "liberty_s": stated}
         for models, found in zip(MODELS, (rows, rows_earlier)) for corner, cell, edge, measured, stated in found], indent=1) + "\n")
    print(text, end="")
    for corner, cell, edge, measured, stated in noted(rows):
        print(f"note: {corner} {cell} Q {edge} lies beyond {LIMIT:.0%} of the kit's Liberty", file=sys.stderr)
    if failed := failing(rows):
        sys.exit(f"{GENERATOR}: beyond {LIMIT:.0%} of our Liberty: "
                 + ", ".join(f"{corner} {cell} Q {edge}" for corner, cell, edge, measured, stated in failed))


if __name__ == "__main__":
    main()
