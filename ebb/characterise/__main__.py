import argparse
import hashlib
import os
import sys
from pathlib import Path

from . import benchmark, cells, config, liberty, reader, run, tables, verilog
from .session import SessionError
from ..build import CELLS as DRAWN
from ..geometry import LayoutError, read_gds

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "python3 -m ebb.characterise"
BASELINE = ROOT / "doc" / "time_points_baseline.toml"


def areas(names, gds):
    found = {}
    for name in names:
        layout = read_gds(gds / f"{name}.gds", name)
        found[name] = layout.width * layout.height
    return found


def drawn(described, named):
    """The described cells that the build draws; cells named on the command line are taken as they are."""
    return described if named else {name: cell for name, cell in described.items() if name in DRAWN}


def sources(names, netlists):
    """{cell: (netlist as shown, first 12 digits of its sha256)}."""
    found = {}
    for name in names:
        path = Path(netlists) / f"{name}.spice"
        try:
            digest = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
        except FileNotFoundError:
            raise SessionError(f"{name}: no netlist {path}") from None
        found[name] = (path.relative_to(ROOT) if path.is_relative_to(ROOT) else path, digest)
    return found


def outputs(build, named):
    """Where Liberty and Verilog go: a run on some cells only must not replace the library."""
    return build / "partial" if named else build


def report(options, build, argv, accounts, budget, revision):
    """The benchmark file and table of a run."""
    target = options.benchmark or build / "characterise" / "time_points.toml"
    command = " ".join([GENERATOR, *(argv if argv is not None else sys.argv[1:])])
    benchmark.write(target, accounts, command, min(options.jobs or len(os.sched_getaffinity(0)), len(accounts)), revision)
    print(benchmark.table(accounts, benchmark.read(BASELINE)[0], budget))
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Characterise the ebb12 cells and write Liberty and Verilog.")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--list", action="store_true", help="print the names of the characterised cells and stop")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice sessions at once (default: every core)")
    parser.add_argument("--benchmark", type=Path, nargs="?", const=None, default=False, metavar="FILE",
                        help="write each session's time points to FILE (default: under the build folder) and print them "
                             "against the baseline")
    options = parser.parse_args(argv)
    build = options.build

    try:
        grid, described = cells.load(options.cells or None)
        described = drawn(described, bool(options.cells))
        if options.list:
            print(" ".join(described))
            return
        corners = config.corners()
        spice = config.spice_options()
        budget = cells.budget()
        # The commit is read before the run, since the tree may change while it runs.
        revision = benchmark.commit() if options.benchmark is not False else None
        try:
            results, accounts = run.characterise(list(described.values()), corners, grid, build / "extracted", build / "characterise",
                                                 spice, options.jobs, None, budget)
        except tables.BudgetError as error:
            # A run over its budget still writes its benchmark, which shows where the points went.
            if options.benchmark is not False:
                report(options, build, argv, error.accounts, budget, revision)
            raise
        if options.benchmark is not False:
            report(options, build, argv, accounts, budget, revision)
        area = areas(described, build / "gds")
        out = outputs(build, bool(options.cells))

        # LIBERTY
        libraries = {}
        for corner in corners:
            path = out / "lib" / f"ebb12_{corner.name}.lib"
            liberty.write(path, f"ebb12_{corner.name}", corner, [results[name, corner.name] for name in described], area, GENERATOR,
                          sources(described, build / "extracted"))
            libraries.setdefault(corner.process, []).append(reader.read(path))
            print(f"wrote {path}")

        # VERILOG
        if len(libraries.get("tt", [])) != 1 or len(libraries.get("ss", [])) != 1:
            raise verilog.VerilogError("the specify delays need exactly one tt and one ss corner")
        slew, load = (grid.slews[grid.reference_point[0]], grid.loads[grid.reference_point[1]])
        for source in sorted((ROOT / "cells").glob("*.v")):
            target = out / "verilog" / source.name
            target.parent.mkdir(parents=True, exist_ok=True)
            drive = described[source.stem].drive if source.stem in described else 1
            target.write_text(verilog.model(source, libraries["tt"][0], libraries["ss"][0], slew / liberty.TIME,
                                            load * drive / liberty.CAPACITANCE, GENERATOR, source.relative_to(ROOT)))
    except (cells.CellError, config.ConfigError, SessionError, tables.CharacteriseError, reader.LibertyError,
            verilog.VerilogError, LayoutError) as error:
        sys.exit(f"ebb.characterise: {error}")


if __name__ == "__main__":
    main()
