import argparse
import csv
import json
import os
import re
import sys
from pathlib import Path

from . import reader
from .cells import CellError, evaluate

ROOT = Path(__file__).resolve().parents[2]
KIT = "sky130_fd_sc_hd"
PAIRS = (("INV_X1", "inv_1", "A", "Y"), ("BUF_X2", "buf_2", "A", "X"))
REGISTERS = ("DFF_X1", "RETDFF2P_X1")
KIT_REGISTER = "dfxtp_1"
CLOCK, DATA, OUTPUT = "CLK", "D", "Q"
SOURCE = re.compile(r"(?m)^/\* (\S+) from (\S+), sha256 (\w+) \*/$")
SLEW, LOAD = 0.15, 0.008          # ns, pF
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
GENERATOR = "python3 -m ebb.characterise.results"
SLEEP_ROW, SLEEP_CELL = "ret2p_sleep_current", "RETDFF2P_X1"
SLEEP_INPUTS = ("benches/ret2p.sp", "build/gds/RETDFF2P_X1.gds", "cells/RETDFF2P_X1.spice")


def kit_cell(path, name):
    """One cell group cut from the kit's library, which is too large to parse whole."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise reader.LibertyError(f"no kit library {path}") from None
    start = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*{{', text)
    if not start:
        raise reader.LibertyError(f"{path} has no cell {name}")
    depth, at = 0, start.end() - 1
    for at in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            break
    if depth:
        raise reader.LibertyError(f"cell {name} in {path} does not end")
    return reader.parse("library (kit) {\n" + text[start.start():at + 1] + "\n}").one("cell", name)


def figures(cell, input_pin, output_pin):
    """(area um2, rise delay ps, fall delay ps, rise plus fall internal energy fJ) at SLEW and LOAD."""
    pin = cell.one("pin", output_pin)
    timing = [group for group in pin.all("timing") if group.attributes.get("related_pin") == input_pin]
    power = [group for group in pin.all("internal_power") if group.attributes.get("related_pin") == input_pin]
    if len(timing) != 1 or len(power) != 1:
        raise reader.LibertyError(f"{cell.name}: expected one timing and one internal_power group from {input_pin}")
    rise, fall = (1000 * reader.at(timing[0].one(kind), SLEW, LOAD) for kind in ("cell_rise", "cell_fall"))
    energy = 1000 * sum(reader.at(power[0].one(kind), SLEW, LOAD) for kind in ("rise_power", "fall_power"))
    return cell.number("area"), rise, fall, energy


def only(groups, what):
    if len(groups) != 1:
        raise reader.LibertyError(f"expected one {what}, found {len(groups)}")
    return groups[0]


def leakage_unit(text):
    """pW in one leakage_power_unit of a Liberty text."""
    found = re.findall(r'(?m)^\s*leakage_power_unit\s*:\s*"?(\d+)(m|u|n|p)W"?\s*;', text)
    if len(found) != 1:
        raise reader.LibertyError("expected one leakage_power_unit in mW, uW, nW or pW")
    return int(found[0][0]) * {"m": 1e9, "u": 1e6, "n": 1e3, "p": 1}[found[0][1]]


def quiet(group):
    """Whether a group's when holds with every pin it names low, as a retention register's SAVE is in use."""
    when = group.attributes.get("when", "1")
    try:
        return bool(evaluate(when, dict.fromkeys(re.findall(r"[A-Za-z_]\w*", when), 0)))
    except CellError as error:
        raise reader.LibertyError(str(error)) from None


def register_figures(cell, clock, data, output):
    """(area um2, CLK to Q rise and fall ps, setup and hold for data rising and falling ps, CLK and Q energy fJ) at SLEW and LOAD.

    CLK energy is the clock pin's rise_power plus fall_power, and Q energy is Q's rise_power plus fall_power from CLK.
    Where an arc is split by its when, the figures are those with every pin it names low.
    """
    pin = cell.one("pin", output)
    where = f"{cell.name}: "
    timing = only([group for group in pin.all("timing") if group.attributes.get("related_pin") == clock
                   and group.attributes.get("timing_type") == "rising_edge" and quiet(group)], where + f"rising_edge timing from {clock}")
    rise, fall = (1000 * reader.at(timing.one(kind), SLEW, LOAD) for kind in ("cell_rise", "cell_fall"))
    constraints = []
    for kind in ("setup_rising", "hold_rising"):
        group = only([group for group in cell.one("pin", data).all("timing") if group.attributes.get("timing_type") == kind
                      and group.attributes.get("related_pin") == clock], where + f"{kind} timing of {data}")
        constraints += [1000 * reader.at(group.one(f"{edge}_constraint"), SLEW, SLEW) for edge in ("rise", "fall")]
    clock_power = only(cell.one("pin", clock).all("internal_power"), where + f"internal_power of {clock}")
    clock_energy = 1000 * sum(reader.at(clock_power.one(kind), SLEW) for kind in ("rise_power", "fall_power"))
    output_power = only([group for group in pin.all("internal_power") if group.attributes.get("related_pin") == clock and quiet(group)],
                        where + f"internal_power of {output} from {clock}")
    output_energy = 1000 * sum(reader.at(output_power.one(kind), SLEW, LOAD) for kind in ("rise_power", "fall_power"))
    return (cell.number("area"), rise, fall, *constraints, clock_energy, output_energy)


def sources(path):
    """{cell: (netlist, sha256 digits)} from the comments that the characteriser writes at the top of a library."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise reader.LibertyError(f"no Liberty file {path}") from None
    return {cell: (netlist, digest) for cell, netlist, digest in SOURCE.findall(text)}


def table(build):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / KIT / "lib"
    lines = [
        "# Results against the kit",
        "",
        f"Written by `{GENERATOR}` from `build/lib`, which `python3 -m ebb.characterise` (run by `make`) wrote from",
        "ngspice on the netlists that `signoff extract` gave. The kit's figures are read from its own Liberty files.",
        "Do not edit this file by hand.",
        "",
        f"Every figure is taken at an input slew of {SLEW * 1000:g} ps (20% to 80%) and a load of {LOAD * 1000:g} fF,",
        "interpolated where the point lies between table entries. Energy is rise_power plus fall_power,",
        "which leaves out the load's CV2 in both libraries, however each splits it between the two edges.",
        "",
        "| Corner | Cell | Area (um2) | Rise delay (ps) | Fall delay (ps) | Energy (fJ) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        ours = reader.read(Path(build) / "lib" / f"ebb12_{corner}.lib")
        for name, kit_name, input_pin, output_pin in PAIRS:
            theirs = kit_cell(kit / f"{KIT}__{corner}.lib", f"{KIT}__{kit_name}")
            for shown, cell in ((name, ours.one("cell", name)), (f"{KIT}__{kit_name}", theirs)):
                area, rise, fall, energy = figures(cell, input_pin, output_pin)
                lines.append(f"| {corner} | {shown} | {area:.2f} | {rise:.1f} | {fall:.1f} | {energy:.2f} |")

    # REGISTERS
    lines += [
        "",
        "## Registers",
        "",
        f"Setup and hold are read at a clock and a data slew of {SLEW * 1000:g} ps. CLK energy is the clock pin's rise_power",
        "plus fall_power, and Q energy is rise_power plus fall_power of Q from CLK. Each library splits the",
        "energy of an edge that moves Q between the two tables in its own way. Leakage is cell_leakage_power, the mean",
        "over the listed states, with VDD up and, for RETDFF2P_X1, SAVE and RESTORE low. The kit's figures come from",
        "its own characterisation, not from our extraction, so they are a guide and not a like-for-like comparison.",
        "",
        "| Corner | Cell | Area (um2) | CLK to Q rise (ps) | CLK to Q fall (ps) | Setup, D rising (ps) | Setup, D falling (ps) "
        "| Hold, D rising (ps) | Hold, D falling (ps) | CLK energy (fJ) | Q energy (fJ) | Leakage (pW) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    runs, areas = [], {}
    for corner in CORNERS:
        path, kit_path = Path(build) / "lib" / f"ebb12_{corner}.lib", kit / f"{KIT}__{corner}.lib"
        ours, made = reader.read(path), sources(path)
        shown = []
        for name in REGISTERS:
            if name not in made:
                raise reader.LibertyError(f"{path} does not name the netlist of {name}")
            runs.append(f"| {corner} | {name} | `{made[name][0]}` | {made[name][1]} |")
            shown.append((name, ours.one("cell", name), leakage_unit(path.read_text())))
        try:
            kit_unit = leakage_unit(kit_path.read_text())
        except FileNotFoundError:
            raise reader.LibertyError(f"no kit library {kit_path}") from None
        shown.append((f"{KIT}__{KIT_REGISTER}", kit_cell(kit_path, f"{KIT}__{KIT_REGISTER}"), kit_unit))
        for name, cell, unit in shown:
            area, *times, clock_energy, output_energy = register_figures(cell, CLOCK, DATA, OUTPUT)
            leakage = cell.number("cell_leakage_power") * unit
            areas[name] = area
            lines.append(f"| {corner} | {name} | {area:.2f} | " + " | ".join(f"{time:.1f}" for time in times)
                         + f" | {clock_energy:.2f} | {output_energy:.2f} | {leakage:.1f} |")
    # AREA OVERHEAD
    plain, kit_name = REGISTERS[0], f"{KIT}__{KIT_REGISTER}"
    if retained := REGISTERS[1:]:
        lines += ["", "## Area of retention", "",
                  "The retention registers against the plain register and the kit's. The reference on retention registers puts",
                  "the overhead at about 20% to 50%, and that figure is only compared here, never a pass mark.", "",
                  f"| Cell | Area (um2) | Over {plain} | Over {kit_name} |", "|---|---|---|---|"]
        lines += [f"| {name} | {areas[name]:.2f} | {100 * (areas[name] / areas[plain] - 1):.0f}% | {100 * (areas[name] / areas[kit_name] - 1):.0f}% |"
                  for name in retained]
    lines += ["", "The ebb12 register figures come from these characterisation runs, each named by its netlist",
              "and the first digits of the netlist's sha256, as the Liberty file records them.", "",
              "| Corner | Cell | Netlist | sha256 |", "|---|---|---|---|", *runs]
    return "\n".join(lines) + "\n"


def sleep(folder):
    """({corner: pA} of the sleep row, [(input, sha256 digits)]) from a signoff run's spec/values.csv and report.json."""
    folder = Path(folder)
    try:
        with open(folder / "spec" / "values.csv", newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == SLEEP_ROW]
        inputs = json.loads((folder / "report.json").read_text())["inputs"]
    except FileNotFoundError as error:
        raise reader.LibertyError(f"no signoff run with the ret2p bench: {error.filename} is missing") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise reader.LibertyError(f"{folder / 'report.json'} has no inputs") from None
    found = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise reader.LibertyError(f"{SLEEP_ROW} at {row.get('where')} reads {row.get('value')!r}, which is no number") from None
        if row.get("unit") != "pA" or row.get("where") in found:
            raise reader.LibertyError(f"{SLEEP_ROW} at {row.get('where')} is not one figure in pA")
        found[row["where"]] = value
    if missing := [corner for corner in CORNERS if corner not in found]:
        raise reader.LibertyError(f"the signoff run has no {SLEEP_ROW} at {', '.join(missing)}")
    if absent := [name for name in SLEEP_INPUTS if name not in inputs]:
        raise reader.LibertyError(f"the signoff run does not name {', '.join(absent)}")
    return found, [(name, inputs[name][:12]) for name in SLEEP_INPUTS]


def sleep_table(folder):
    found, named = sleep(folder)
    lines = ["", "## Sleep current", "",
             f"VDDB current of {SLEEP_CELL} while VDD is off, the worse of a saved 0 and a saved 1, from the ret2p bench of",
             f"`signoff run signoff/ebb12.toml` (row {SLEEP_ROW}) on the extracted netlist. The limit is 100 pA.", "",
             "| Corner | VDDB sleep current (pA) |", "|---|---|", *(f"| {corner} | {found[corner]:.3g} |" for corner in CORNERS),
             "", "That run read these inputs, named by the first digits of their sha256.", "",
             "| Input | sha256 |", "|---|---|", *(f"| `{name}` | {digest} |" for name, digest in named)]
    return "\n".join(lines) + "\n"


SIDE_MODELS = ("combined", "ngspice")     # the set that characterises our library, and the kit's earlier one


def side_rows(path):
    """{(models, corner, cell, edge): (side-by-side s, Liberty s)} from the side-by-side run's side.json."""
    try:
        rows = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise reader.LibertyError(f"no side-by-side run: {path} is missing, run make side") from None
    except json.JSONDecodeError:
        raise reader.LibertyError(f"{path} is not JSON") from None
    if not isinstance(rows, list):
        raise reader.LibertyError(f"{path} is not a list of rows")
    found = {}
    for row in rows:
        try:
            key = (row["models"], row["corner"], row["cell"], row["edge"])
            measured, stated = float(row["measured_s"]), float(row["liberty_s"])
        except (KeyError, TypeError, ValueError):
            raise reader.LibertyError(f"{path} has a row without a model set, corner, cell, edge and two delays") from None
        if key in found or not (measured > 0 and stated > 0):
            raise reader.LibertyError(f"{path}: {key} is not one pair of positive delays")
        found[key] = (measured, stated)
    kit = f"{KIT}__{KIT_REGISTER}"
    wanted = [(SIDE_MODELS[0], corner, cell, edge) for corner in CORNERS for cell in (REGISTERS[0], kit) for edge in ("rise", "fall")]
    wanted += [(SIDE_MODELS[1], corner, kit, edge) for corner in CORNERS for edge in ("rise", "fall")]
    if missing := [key for key in wanted if key not in found]:
        raise reader.LibertyError(f"{path} lacks {', '.join(' '.join(key) for key in missing)}")
    return found


def clock_to_q_table(build, side):
    """CLK to Q of every register against dfxtp_1, from our Liberty and the side-by-side run, which also holds the kit's Liberty figures."""
    found = side_rows(side)
    kit = f"{KIT}__{KIT_REGISTER}"
    lines = ["", f"## CLK to Q against {kit}", "",
             f"`python3 -m ebb.characterise.side` (run by `make side`) clocks {REGISTERS[0]} and {kit} from one CLK and one D",
             "source in one ngspice run per corner, both as the netlists that `signoff extract` wrote and on the models",
             "that characterise our library. Its figures put the kit's cell on the same terms as ours. The kit's own",
             "Liberty comes from another characterisation, and where the two differ for the kit's cell the side-by-side",
             "figure is the one compared. Each register of ours is given from its Liberty.", "",
             f"| Corner | Cell | Rise (ps) | Fall (ps) | {kit} side by side, rise / fall (ps) | {kit} Liberty, rise / fall (ps) "
             "| At or under side by side | At or under the kit's Liberty |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner in CORNERS:
        ours = reader.read(Path(build) / "lib" / f"ebb12_{corner}.lib")
        measured, stated = ({edge: found[SIDE_MODELS[0], corner, kit, edge][which] * 1e12 for edge in ("rise", "fall")}
                            for which in (0, 1))
        for name in REGISTERS:
            delay = dict(zip(("rise", "fall"), register_figures(ours.one("cell", name), CLOCK, DATA, OUTPUT)[1:3]))
            against_side = [edge for edge in ("rise", "fall") if delay[edge] > measured[edge]]
            against_liberty = [edge for edge in ("rise", "fall") if delay[edge] > stated[edge]]
            misses += [f"{name} at {corner}, {edge}: {delay[edge]:.1f} ps against {measured[edge]:.1f} ps side by side"
                       for edge in against_side]
            lines.append(f"| {corner} | {name} | {delay['rise']:.1f} | {delay['fall']:.1f} "
                         f"| {measured['rise']:.1f} / {measured['fall']:.1f} | {stated['rise']:.1f} / {stated['fall']:.1f} "
                         f"| {'yes' if not against_side else 'no, ' + ' and '.join(against_side)} "
                         f"| {'yes' if not against_liberty else 'no, ' + ' and '.join(against_liberty)} |")
    lines += ["", "The side-by-side run against each Liberty, as `make side` wrote it. Our register's figures must lie within",
              f"10% of our Liberty. The kit's register is also run on the kit's earlier model set (`libs.tech/{SIDE_MODELS[1]}`), from",
              "which its own Liberty appears to come, and where the combined set puts it further than 10% from that Liberty",
              "the earlier set gives the explanation.", "",
              "| Model set | Corner | Cell | Edge | Side by side (ps) | Liberty (ps) | Difference (%) |", "|---|---|---|---|---|---|---|"]
    for (models, corner, cell, edge), (measured, stated) in found.items():
        lines.append(f"| {models} | {corner} | {cell} | Q {edge} | {measured * 1e12:.1f} | {stated * 1e12:.1f} "
                     f"| {100 * (measured / stated - 1):+.1f} |")
    if misses:
        lines += ["", "Misses of the target, CLK to Q at or under the kit's register side by side:", "", *(f"- {miss}" for miss in misses)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Tabulate ebb12 cells against the kit's.")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "results.md")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "ebb12",
                        help="the folder of a whole signoff run, for the ret2p bench's sleep current")
    parser.add_argument("--side", type=Path, default=ROOT / "build" / "side" / "side.json",
                        help="the rows of the side-by-side CLK to Q run")
    options = parser.parse_args(argv)
    try:
        text = table(options.build) + clock_to_q_table(options.build, options.side) + sleep_table(options.signoff)
    except reader.LibertyError as error:
        sys.exit(f"ebb.characterise.results: {error}")
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)


if __name__ == "__main__":
    main()
