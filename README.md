# ebb12

ebb12 is a SKY130 standard-cell library of state-retention and timing-monitor flip-flops on a 12-track row (4.08 um high, 0.46 um site), together with the Python tool that builds it. Each cell is drawn by a gdstk generator in a 2.72 um source row that abuts sky130_fd_sc_hd, then retargeted to the 12-track row. The retargeter maps rails, wells, implants and tracks to the new row, compacts the cell in x and writes GDS, a Magic .mag view and LEF.

## Compaction

The y map keeps x, so the mapped cell (the naive stretch) is as wide as its source. The compactor in `ebb/retarget/compact.py` then builds a constraint graph whose nodes are the x of every vertical shape edge, every label and the two cell edges. Lower bounds come from the rule table: width and area (taps included), spacing of one layer (with Euclidean corners where the y ranges are offset), diffusion to tap, contact to gate, poly and poly contacts to diffusion and taps, the npc round poly contacts, threshold markers between gates, island inset and half a spacing at each cell edge. Upper bounds hold cut sizes and gate lengths, and the overlaps and aligned edges of every pair of shapes that touch in the source. The least placement is found by Bellman-Ford (networkx), pins are put on li1 tracks (x = 0.23 + 0.46 k) in their source order, and the width is rounded up to whole sites. A min-cost-flow pass then makes the shapes as narrow as that width allows, so no pad or wire runs on past what it joins, and centres the placement in the room left over. A positive cycle stops the build with every rule on it.

`doc/compaction.md` gives each cell's widths and the rules on its longest path. A cell that compacts wider than its naive stretch is a miss, listed there and in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make         # installs the Python packages, draws, retargets, extracts and characterises every cell into build/
make test    # routes the counter block, runs pytest, then signoff on the source cells and on the library
```

`make views` copies rebuilt LEF, Liberty, Verilog and the width and results tables into `lef/`, `lib/`, `verilog/` and `doc/` for committing, and `make rules` regenerates `rules/sky130A.csv` from the kit.

The project needs these tools, which it finds on PATH: `signoff`, Magic, Netgen, KLayout, ngspice and OpenROAD, with the sky130A kit under `$PDK_ROOT`. Python 3.11 and the packages gdstk, numpy (2.0 or later), networkx and klayout (all from PyPI) are used. OR-Tools is not used.

## Characterisation

`signoff extract` writes each cell's extracted netlist to `build/extracted/`, and `python3 -m ebb.characterise` runs ngspice on it at the two corners of the specification (tt_025C_1v80 and ss_100C_1v60). It takes the cells of `cells/characterise.toml` that `python3 -m ebb.build` draws, and `--list` prints them for the extraction step. Each cell and corner gets one ngspice session, which loads the kit's models once and steps through its points with `alterparam` (the load) and `alter` (the input ramps). Sessions run in parallel, one for each core that the process may use, each in its own folder under `build/characterise/`.

A combinational cell's session is one batch deck. A register's session is fed through a pipe (`ngspice -p`), because each step of a setup, hold or pulse width search needs the answer of the step before. Its commands are kept in `session.commands` for replay. DFF_X1 takes about 350 transients and 2.5 minutes of one core per corner.

| Setting | Value |
|---|---|
| Input | straight ramp, slew measured from 20% to 80% |
| Delay | 50% of the input to 50% of the output. A register's is CLK rising to Q (`rising_edge`), with D settled |
| Tables | 5 slews (10 ps to 1.5 ns) by 5 loads (0.5 fF to 100 fF, times the drive) |
| Setup | least time from D to CLK rising at which Q takes D no more than 10% later than with D settled, at the lightest load |
| Hold | least time from CLK rising to the next change of D at which Q takes the old D no more than 10% later than with D held |
| Pulse width | least CLK pulse, high or low, after which Q takes either level no more than 10% later than after a long pulse. It is never shorter than the CLK ramp (slew / 0.6), so that the pulse reaches the rails |
| Constraint tables | setup and hold by CLK slew and D slew, pulse width by CLK slew, each of 10 ps, 150 ps and 1.5 ns. Times run from 50% to 50% |
| Search | bisection of 8 steps. The first entry of each table is searched in -0.4 to 0.6 ns (pulse width, 1 ns above its floor), and every other entry about its neighbour's result, within 0.1 ns plus a quarter of the change of each ramp. The passing end of the last step is written, and an answer outside its window stops the run |
| Capacitance | charge that the input's source gives over its edges at 40 ps and the lightest load, over the swing, averaged over the edges |
| Energy | from VDD over each edge, less the standing current, with the load's CV2 taken off the rising edge |
| Register energy | CLK: its edges with Q held, averaged over D. Q from CLK: the edge that moves Q, less the same CLK edge with Q held. D: its edges while CLK is low and while it is high, each with its `when` |
| Leakage | operating point in every input state, power from every source |
| Register leakage | power from every source in each of the 8 states of CLK, D and Q, reached by a transient and held for 1 ms, so that the nodes between stacked off devices reach their DC levels |
| GMIN | `[spice] options` of `signoff/ebb12.toml` (1e-15) |

The grid, the search settings and each cell's Liberty function (with an `ff` group for a register) are in `cells/characterise.toml`. The characteriser writes `build/lib/ebb12_CORNER.lib`, which names each cell's netlist and its sha256 at the top, and `build/verilog/CELL.v`, whose `specify` delays, `$setup`, `$hold` and `$width` limits it reads back from the Liberty tables at 150 ps and 8 fF. `python3 -m ebb.characterise.results` writes the comparison with the kit in `doc/results.md`, where the register figures name the netlist that they come from.

## Counter block

`block/ripple8.v` is an 8-bit ripple counter in DFF_X1 with INV_X1 feedback, BUF_X2 on the clock input and TIE_X1 driving a two-bit revision code. `block/flow.tcl` places and routes it in OpenROAD with the kit's sky130_fd_sc_hd technology LEF and our site and cell LEFs, and `block/merge.py` (KLayout) puts our cell GDS into the routed layout. `make block` runs both and writes `build/block/ripple8.def`, `.odb` and `.gds`, and signoff's routed check runs DRC and LVS on the merged GDS.

| Step | Setting |
|---|---|
| Floorplan | die 40.48 by 32.64 um, core 32.2 by 24.48 um, 6 rows of 70 ebb12 sites, about 50% used |
| VDDB track | met2 blocked over each row's track (0.28 wide at mid-height), so a later block can draw its VDDB line there |
| Taps | TAP_X1, at most 14 um apart |
| Power | met1 rails along the rows, met4 and met5 straps |
| Placement and fill | global and detailed placement, then FILL_X1 in every gap |
| Routing | met1 to met5, one seed, stops if any violation or antenna fault is left |

No Liberty is read, because no step is timing-driven, so the block's timing is not checked. Each cell LEF gives the gate area under its input pins and the drain area of its outputs, and the flow stops if `check_antennas` finds a violation on the routed wires.

## Sign-off

The library is judged by the `signoff` command, configured in `signoff/ebb12.toml` (which includes the locked `signoff/ebb12.limits.toml`) and `signoff/ebbhd.toml` for the source cells. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until every cell, specification row and fault is built, the run ends in SIGNOFF OPEN, and each open item is listed with its reason in `signoff/pending`, which CI prints.

The dropped-constraint fault (`tests/faults/drop_poly_spacing.patch`) makes signoff's drc fail on BUF_X2 in the fault's own run. signoff does not yet count it as caught, because its drc holds errors for the cells that are not drawn, so the item stays open with a reason that starts with "tool:". A second fault entry with the same patch runs our own spacing test of the built cells, which stands in until then.

## Status

| Cell | Drawn | drc, abutment, lvs, pex, lef, original | Liberty |
|---|---|---|---|
| INV_X1 | yes | pass (hd272 and t12) | logic, liberty and arcs pass at both corners |
| BUF_X2 | yes | pass (hd272 and t12) | logic, liberty and arcs pass at both corners |
| TIE_X1 | yes | pass (hd272 and t12) | logic and liberty pass at both corners (no arcs) |
| TAP_X1 | yes | pass (hd272 and t12) | none needed |
| FILL_X1 | yes | pass (hd272 and t12) | none needed |
| DFF_X1 | yes | pass (hd272 and t12) | logic, liberty and arcs pass at both corners |

The counter block passes signoff's routed check (DRC in KLayout and Magic, and LVS of the merged GDS). Every other cell of the specification is still on the pending list, and so are the block's uses of them. All built cells are compacted. TIE_X1 comes down from 5 to 4 sites and DFF_X1 from 46 source sites to 22 (41.29 um2, 2.06 times sky130_fd_sc_hd__dfxtp_1), and the others keep the width of their source.

## Layout of the repository

| Path | Contents |
|---|---|
| `ebb/rules.py`, `rules/sky130A.csv` | Rule table read from the kit's Magic tech file and KLayout deck (the CSV is generated) |
| `templates/`, `ebb/template.py` | The hd272 and t12 row templates |
| `ebb/draw.py`, `ebb/recipes/` | Device primitives, derived layers and one recipe a cell |
| `ebb/retarget/` | y map, retargeter, compactor, LEF writer and Magic export |
| `ebb/build.py` | Builds every cell into `build/` |
| `ebb/characterise/` | ngspice sessions, measurement, and the Liberty, Verilog and results writers |
| `cells/` | Schematics (written apart from the layout), Verilog models, and the Liberty functions and table grid |
| `lef/`, `lib/`, `verilog/` | Committed LEF, Liberty and timed Verilog (generated), compared with the rebuilt views by signoff |
| `block/` | The counter block, its OpenROAD script and the GDS merge |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `tests/`, `tests/faults/` | pytest tests and fault patches (each patch says in its first lines that it is a deliberate test bug) |
| `doc/` | Templates, cell widths, results against the kit and the design review |
