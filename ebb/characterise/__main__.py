import argparse
import sys
from pathlib import Path

from . import cells, config, liberty, reader, run, verilog
from .session import SessionError
from ..geometry import LayoutError, read_gds

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "python3 -m ebb.characterise"


def areas(names, gds):
    found = {}
    for name in names:
        layout = read_gds(gds / f"{name}.gds", name)
        found[name] = layout.width * layout.height
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Characterise the ebb12 cells and write Liberty and Verilog.")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--list", action="store_true", help="print the names of the characterised cells and stop")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice sessions at once (default: every core)")
    options = parser.parse_args(argv)
    build = options.build

    try:
        grid, described = cells.load(options.cells or None)
        if options.list:
            print(" ".join(described))
            return
        corners = config.corners()
        spice = config.spice_options()
        results = run.characterise(list(described.values()), corners, grid, build / "extracted", build / "characterise", spice, options.jobs)
        area = areas(described, build / "gds")

        # LIBERTY
        libraries = []
        for corner in corners:
            path = build / "lib" / f"ebb12_{corner.name}.lib"
            liberty.write(path, f"ebb12_{corner.name}", corner, [results[name, corner.name] for name in described], area, GENERATOR)
            libraries.append(reader.read(path))
            print(f"wrote {path.relative_to(build.parent) if path.is_relative_to(build.parent) else path}")

        # VERILOG
        slew, load = (grid.slews[grid.reference_point[0]], grid.loads[grid.reference_point[1]])
        for source in sorted((ROOT / "cells").glob("*.v")):
            target = build / "verilog" / source.name
            target.parent.mkdir(parents=True, exist_ok=True)
            drive = described[source.stem].drive if source.stem in described else 1
            target.write_text(verilog.model(source, libraries, slew / liberty.TIME, load * drive / liberty.CAPACITANCE,
                                            GENERATOR, source.relative_to(ROOT)))
    except (cells.CellError, config.ConfigError, SessionError, run.CharacteriseError, reader.LibertyError,
            verilog.VerilogError, LayoutError) as error:
        sys.exit(f"ebb.characterise: {error}")


if __name__ == "__main__":
    main()
