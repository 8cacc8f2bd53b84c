import argparse
import sys
from pathlib import Path
from typing import NamedTuple

from . import draw, rules, template
from .geometry import LayoutError, read_gds, write_gds
from .retarget import RetargetError, retarget
from .retarget import lef, mag
from .retarget.compact import CompactionError, compact

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("INV_X1", "BUF_X2", "TIE_X1", "TAP_X1", "FILL_X1", "DFF_X1", "RETDFF2P_X1")

# Register core study: each candidate is DFF_X1 drawn on another register,
# with its recipe under ebb/recipes/study and its netlist under cells/study.
STUDY = ROOT / "cells" / "study"
CANDIDATES = (
    ("DFF_X1", "one poly line for each clocked pair, li1 risers beside the two columns that take CKP on the "
               "nfet, a clocked inverter at the input, and one diffusion from the CLK inverter through the "
               "register and keeper to the CKN inverter"),
    ("DFF_TG", "as DFF_X1, with an inverter and a transmission gate at the input"),
    ("DFF_SPLIT", "the first drawing of this study, with both clock inverters in a diffusion of their own at the "
                  "left edge and the SB inverter and output after the keeper"),
    ("DFF_OFFSET", "the first topology, with the pfet of each transmission gate one column off its nfet"),
)
KEPT = "DFF_X1"
TARGET_SITES = 17


class Views(NamedTuple):
    ports: list
    directions: dict
    kind: str
    probes: set
    island: bool


def views(name, folder=ROOT / "cells", recipe=None, model=None):
    ports = lef.subckt_ports(folder / f"{name}.spice", name)
    directions = lef.verilog_directions(model or folder / f"{name}.v")
    recipe = recipe or draw.load_recipe(name)
    probes = {probe["net"] for probe in recipe.get("probe", [])}
    return Views(ports, directions, recipe.get("class", "CORE"), probes, recipe.get("island", False))


def build_cell(name, out, source, target, table, folder=ROOT / "cells", recipe=None, model=None):
    ports, directions, kind, probes, island = views(name, folder, recipe, model)

    # Source cell in hd272
    drawn = draw.render(name, source, table, recipe)
    source_gds = out / "hd272" / "gds" / f"{name}.gds"
    write_gds(drawn, source_gds)
    lef.write(out / "hd272" / "lef" / f"{name}.lef", drawn, source.site, ports, directions, kind, probes)

    # Target cell in t12, read back from the source GDS and compacted
    stretched = retarget(read_gds(source_gds, name), source, target, table, island)
    result = compact(stretched, target, table, pins=[port for port in ports if port not in lef.SUPPLIES], island=island)
    moved = result.layout
    write_gds(moved, out / "gds" / f"{name}.gds")
    lef.write(out / "lef" / f"{name}.lef", moved, target.site, ports, directions, kind, probes)
    return drawn, stretched, result


def build_candidate(name, out, source, target, table):
    """A register candidate through the same flow as a cell, into out."""
    if name == KEPT:
        return build_cell(name, out, source, target, table)
    # Every candidate has the kept cell's ports, so its pin directions come from the kept cell's model
    recipe = draw.load_recipe(f"study/{name}")
    return build_cell(name, out, source, target, table, STUDY, recipe, ROOT / "cells" / f"{KEPT}.v")


def wider_than_stretch(rows):
    """Names of the cells whose compacted width exceeds their naive stretch."""
    return [drawn.name for drawn, stretched, result in rows if result.layout.width > stretched.width + 1e-6]


def path_rules(result):
    """The rules on the longest path, in path order, with repeats and zero-weight arcs left out."""
    path = []
    for arc in result.critical:
        if arc.weight > 0 and (not path or path[-1] != arc.rule):
            path.append(arc.rule)
    return path


def rule_counts(result):
    """How often each rule adds width on the longest path, most often first."""
    counts = {}
    for arc in result.critical:
        if arc.weight > 0:
            counts[arc.rule] = counts.get(arc.rule, 0) + 1
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))


def candidate_table(rows, site):
    by_name = {drawn.name: (drawn, result) for drawn, stretched, result in rows}
    about = dict(CANDIDATES)
    lines = [
        "## Register candidates",
        "",
        "Each candidate is DFF_X1 drawn on another register core and taken through the same retargeting and",
        "compaction. The narrowest that passes drc and lvs is kept as the shared register part, and",
        "`signoff run signoff/study.toml --only drc,lvs,lef` checks the others.",
        "",
        "| Candidate | Topology | Source width (um) | Least width (um) | Compacted width (um) | Sites |",
        "|---|---|---|---|---|---|",
    ]
    for name, _ in CANDIDATES:
        drawn, result = by_name[name]
        lines.append(f"| {name} | {about[name]} | {drawn.width:.2f} | {result.least_width:.3f} "
                     f"| {result.layout.width:.2f} | {round(result.layout.width / site)} |")
    drawn, result = by_name[KEPT]
    if narrower := [name for name, _ in CANDIDATES if by_name[name][1].layout.width < result.layout.width - 1e-6]:
        raise CompactionError(f"{', '.join(narrower)} compacts narrower than the kept {KEPT}: keep the narrowest")
    sites = round(result.layout.width / site)
    lines.append("")
    lines.append(f"{KEPT} is kept. Its longest path is the last column of its row in the table above.")
    if sites > TARGET_SITES:
        counts = ", ".join(f"{rule} ({count})" for rule, count in rule_counts(result))
        lines.append(f"The study aimed at {TARGET_SITES} sites or fewer and {KEPT} takes {sites}, a miss. "
                     f"By the number of arcs that add width, the rules on its longest path are {counts}.")
    return lines


def compaction_table(rows, candidates=(), site_width=0.46):
    lines = [
        "# Cell widths",
        "",
        "Generated by `python3 -m ebb.build` and copied here by `make views`; do not edit by hand.",
        "",
        "Each cell is drawn in the hd272 source row (2.72 um) and mapped to the t12 row (4.08 um).",
        "The naive stretch keeps every x coordinate of the source, so its width is the source width.",
        "The least width is that of the least placement of the constraint graph, with the pins on li1 tracks.",
        "The compacted width rounds it up to whole sites, and the shapes are then made as narrow as that width",
        "allows and centred in it. The last column gives the rules on the longest path from the left edge to the",
        "right edge of the least placement, in path order, with repeats and zero-weight arcs left out.",
        "",
        "| Cell | Source width (um) | Source area (um2) | Naive stretch width (um) | Naive stretch area (um2) "
        "| Least width (um) | Compacted width (um) | Compacted area (um2) | Longest path |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for drawn, stretched, result in rows:
        moved = result.layout
        path = path_rules(result)
        lines.append(f"| {drawn.name} | {drawn.width:.2f} | {drawn.width * drawn.height:.4f} "
                     f"| {stretched.width:.2f} | {stretched.width * stretched.height:.4f} "
                     f"| {result.least_width:.3f} | {moved.width:.2f} | {moved.width * moved.height:.4f} | {', '.join(path)} |")
    lines.append("")
    if misses := wider_than_stretch(rows):
        lines.append(f"Misses (compacted wider than the naive stretch): {', '.join(misses)}.")
    else:
        lines.append("No compacted cell is wider than its naive stretch.")
    if candidates:
        lines += [""] + candidate_table(candidates, site_width)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebb.build", description="Draw, retarget and export the ebb12 cells.")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    parser.add_argument("--no-mag", action="store_true", help="skip the Magic export")
    options = parser.parse_args(argv)

    source, target = template.load("hd272"), template.load("t12")
    table = rules.load()
    rows = []
    try:
        for name in options.cells:
            rows.append(build_cell(name, options.out, source, target, table))
            drawn, stretched, result = rows[-1]
            miss = " (a miss: wider than the naive stretch)" if result.layout.width > stretched.width + 1e-6 else ""
            print(f"{name}: {drawn.width:.2f} um in the source, {result.layout.width:.2f} um compacted{miss}")
        candidates = [next(row for row in rows if row[0].name == KEPT) if name == KEPT and KEPT in options.cells
                      else build_candidate(name, options.out / "study", source, target, table)
                      for name, _ in CANDIDATES]
        lef.write_site(options.out / "lef" / "ebb12_site.lef", target)
        if not options.no_mag:
            mag.export([options.out / "gds" / f"{name}.gds" for name in options.cells], options.out / "mag")
        text = compaction_table(rows, candidates, target.site_width)
    except (draw.RecipeError, LayoutError, RetargetError, CompactionError, lef.LefError, mag.MagicError,
            rules.RuleError) as error:
        sys.exit(f"ebb.build: {error}")
    (options.out / "compaction.md").write_text(text)


if __name__ == "__main__":
    main()
