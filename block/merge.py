import glob
import os
import sys

import klayout.db as db

TECH_LEF = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
LAYER_MAP = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map")
SITE_LEF = "build/lef/ebb12_site.lef"

# READER
config = db.LEFDEFReaderConfiguration()
config.paths_relative_to_cwd = True
config.map_file = LAYER_MAP
config.lef_files = [TECH_LEF, SITE_LEF, *sorted(set(glob.glob("build/lef/*.lef")) - {SITE_LEF})]
config.macro_layout_files = sorted(glob.glob("build/gds/*.gds"))
config.macro_resolution_mode = 2  # every cell from its GDS, none from its abstract
config.produce_cell_outlines = False
config.produce_placement_blockages = False
config.produce_regions = False
config.produce_blockages = False
config.produce_obstructions = False

options = db.LoadLayoutOptions()
options.lefdef_config = config
layout = db.Layout()
layout.read("build/block/ripple8.def", options)

# CHECK AND WRITE
missing = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
if missing:
    sys.exit(f"merge.py: no GDS in build/gds for {', '.join(missing)}")
layout.write("build/block/ripple8.gds")
