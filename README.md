# ebb12

ebb12 is a SKY130 standard-cell library of state-retention and timing-monitor flip-flops on a 12-track row (4.08 um high, 0.46 um site), together with the Python tool that builds it. Each cell is drawn by a gdstk generator in a 2.72 um source row that abuts sky130_fd_sc_hd, then retargeted to the 12-track row. The retargeter maps rails, wells, implants and tracks to the new row, compacts the cell in x and writes GDS, a Magic .mag view and LEF.

## Compaction

The y map keeps x, so the mapped cell (the naive stretch) is as wide as its source. The compactor in `ebb/retarget/compact.py` then builds a constraint graph whose nodes are the x of every vertical shape edge, every label and the two cell edges. Lower bounds come from the rule table: width and area (taps included), spacing of one layer (with Euclidean corners where the y ranges are offset), diffusion to tap, contact to gate, poly and poly contacts to diffusion and taps, the npc round poly contacts, threshold markers between gates, island inset and half a spacing at each cell edge. Upper bounds hold cut sizes and gate lengths, and the overlaps and aligned edges of every pair of shapes that touch in the source. The least placement is found by Bellman-Ford (networkx), pins are put on li1 tracks (x = 0.23 + 0.46 k) in their source order, and the width is rounded up to whole sites. A min-cost-flow pass then makes the shapes as narrow as that width allows, so no pad or wire runs on past what it joins, and centres the placement in the room left over. A positive cycle stops the build with every rule on it.

`doc/compaction.md` gives each cell's widths and the rules on its longest path. A cell that compacts wider than its naive stretch is a miss, listed there and in `signoff/pending`.

Recipes may share parts. A cell names a part in `parts` by its file name, or by a table such as `{ name = "register", columns = 5 }`, which moves the part right by that many gate columns (half sites). Chains that end on one contact at one x are drawn as one diffusion. Where two devices of different widths share a contact column, the cuts drawn first are kept, and a cut of the second set that would come closer than licon.2 to one of them is left out, so every cut stays square.

## Register core

`ebb/recipes/parts/register.toml` holds the master-slave register from CLK and D to the slave's S contact, and every flip-flop names it and draws its own keeper, CKN inverter, SB inverter and output. The n and p gates of each clocked column share one poly line. CKN runs on met1 along the lower gate row and CKP along the upper one. The master's feedback and the slave pass gate take CKP on the nfet and CKN on the pfet, so each reaches its two tracks through two li1 risers beside its pads. The input is a clocked inverter, and the CLK inverter shares its rail contacts with it, so in DFF_X1 one diffusion runs from CKN through the master, the slave pass gate and the keeper to the CKN inverter. RETDFF2P_X1 moves the part five columns right and draws its CKN inverter at the left edge, because RN and RESTORE take the gate rows right of its keeper.

| Device | W (um) | Why |
|---|---|---|
| MN1 (CLK inverter) | 0.515 | CKN falls sooner, which opens the slave's pfet |
| MP7 (master inverter) | 0.785 | drives S high through the slave pass gate |
| MP11 (SB inverter) | 0.785 | SB rises sooner for CLK to Q fall |
| MN12, MP12 (output) | 0.515, 0.785 | the widest single fingers of the bands |
| every other device | 0.42 | |

`doc/compaction.md` lists the candidates of the register core study, each DFF_X1 drawn on another core under `ebb/recipes/study` with its netlist under `cells/study`, and `python3 -m ebb.build` builds them beside the cells. The narrowest is kept, and the build stops if another compacts narrower. `signoff run signoff/study.toml --only drc,lvs,lef` (in `make test`) checks the others.

`make side` runs `python3 -m ebb.characterise.side`, which clocks the extracted DFF_X1 and the kit's sky130_fd_sc_hd__dfxtp_1, extracted by `signoff extract` in the same way, from one CLK and one D source in one ngspice run per corner. It fails when DFF_X1's CLK to Q lies more than 10% from our Liberty, and notes such a difference for the kit's cell, whose Liberty comes from another characterisation. `doc/results.md` compares every register with dfxtp_1 on these terms.

## Island cells

A cell with VDDB has an nwell island for its hvt pfets, tied to VDDB by its own tap, and a met2 VDDB line over its full width on the VDDB track, which carries the VDDB pin. In hd272 such a cell is two rows high about its VSS rail, an empty flipped row under the row that holds the devices, and the retargeter keeps the upper row only. The island cell's lower band moves up 0.215 with its island in t12. `doc/templates.md` gives the edges and the two placements that the hd272 form does not pass.

RETDFF2P_X1 is DFF_X1's register with a balloon latch, the Dual Control Balloon of Low Power System-On-Chip Design, Chapter 13 (Retention Register Design).

| Pin | Function |
|---|---|
| CLK, D, Q | as DFF_X1 |
| SAVE | while high, the balloon takes the slave's value. Related to VDDB |
| RESTORE | while high, the restore stage drives the slave from the balloon, and the slave keeper lets go. Related to VDD |
| VDDB | supply of the balloon, its write stage and its island, which stays up while VDD is off |

The write stage is two nfet stacks on VDDB, each with its SAVE device next to the balloon, so that S and SB moving on every clock edge reach BAL and BAL_N only through an off gate. The balloon latch has its hvt pfets in the island and nfet_01v8 beneath. The restore stage is a three-state inverter on VDD from BAL_N onto S, so no VDDB stage drives a VDD node, and BAL_N reaches the VDD domain only at gates. BAL and BAL_N are labelled in the top cell for benches, and are obstructions in the LEF.

These rules hold for the cell, and the cell is not checked outside them:

- CLK must be low while RESTORE is high, because the restore stage and the slave pass gate would fight. signoff's logic check leaves that state out (`legal = "!(CLK & RESTORE)"` in `signoff/ebb12.toml`), and nothing else drives it. The Liberty tells static timing so in part, with a recovery of RESTORE falling before CLK rises and a removal of RESTORE rising after CLK falls (see Characterisation). SAVE with CLK high only lets the balloon follow the slave, and the logic check takes it.
- SAVE must be held low from the always-on domain while VDD is off and while it ramps, because the SAVE devices alone guard the balloon while S and SB are undefined.
- SAVE and RESTORE pulses must be at least as wide as the `min_pulse_width` of each pin in the Liberty (about 0.25 ns for SAVE and 0.33 ns for RESTORE at tt with 10 ps edges). The ret2p bench drives them 5 ns wide.
- SAVE and RESTORE must not rise together. Raised one after the other they leave the register and the balloon as they are, but together they race, and the Liberty state table gives both as unknown.
- The logic check holds VDDB at VDD and never powers VDD down. The power-down sequence is the ret2p bench's.

The ret2p bench (`benches/ret2p.sp`) runs that sequence on the extracted netlist at both corners, with VDDB held at VDD. For a 0 and then a 1 it clocks the value in, pulses SAVE, ramps VDD to 0 in 1 us, holds, ramps VDD back, clocks in the complement, pulses RESTORE with CLK low and reads Q. CLK, D, SAVE and RESTORE are low while VDD is off. The VDDB current is averaged over the last fifth of the hold, and the balloon node that holds the saved value high (BAL_N for a 0, BAL for a 1) is read at its end, so a balloon that turned over in its sleep fails. `benches/ret2p.py` gives the specification the worse of the two saved values, and stops the run unless Q held the complement just before RESTORE.

The hold is 5 ms, because the nodes inside the write stacks, which the VDD ramp leaves off their DC levels, move only by leakage. `tests/test_ret2p.py` runs the bench at tt with a 2 ms hold, which must read within 0.1% of the 5 ms figure, and with trapezoidal steps in place of Gear, which must agree within 1%. The VDD ramps are drawn in ten steps, whose corners bound the time step while the register wakes. The same file holds the sleep current to the sum of the balloon and write devices, each alone, at both corners, and to a GMIN a hundred times lower.

The sleep current is set by the junctions of the balloon and write devices' diffusions, whose areas the extraction gives and a schematic lacks. The kit's combined models have no diode from an nwell to the substrate, and the extraction gives none, so the island's own junction is not in the figure. The kit's ps2nw parasitic model puts it under 1 pA at ss (`tests/test_ret2p.py`).

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make         # installs the Python packages, draws, retargets, extracts and characterises every cell into build/
make test    # routes the counter block, lays the hd272 island rows, runs the side-by-side CLK to Q deck and pytest, then signoff on the register candidates, the source cells, the rows and the library
```

`make views` copies rebuilt LEF, Liberty, Verilog and the width and results tables into `lef/`, `lib/`, `verilog/` and `doc/` for committing. It comes after `make test`, because the results table reads the sleep current of that signoff run, and `make rules` regenerates `rules/sky130A.csv` from the kit.

The project needs these tools, which it finds on PATH: `signoff`, Magic, Netgen, KLayout, ngspice and OpenROAD, with the sky130A kit under `$PDK_ROOT`. Python 3.11 and the packages gdstk, numpy (2.0 or later), networkx and klayout (all from PyPI) are used. OR-Tools is not used.

## Characterisation

`signoff extract` writes each cell's extracted netlist to `build/extracted/`, and `python3 -m ebb.characterise` runs ngspice on it at the two corners of the specification (tt_025C_1v80 and ss_100C_1v60). Each Liberty file holds at its own corner only. At 1.6 V the slow transistors are slower cold than at 100 C, so ss_100C_1v60 does not bound timing or the SAVE and RESTORE pulse widths below 100 C, and no fast corner is characterised for hold. The characteriser takes the cells of `cells/characterise.toml` that `python3 -m ebb.build` draws, and `--list` prints them for the extraction step. Each cell and corner gets one ngspice session, which loads the kit's models once and steps through its runs with `alterparam` (the load and the start levels, each change followed by `reset`) and `alter` (the input waveforms). Sessions run in parallel, one for each core that the process may use, each in its own folder under `build/characterise/`. The sessions start longest first.

A combinational cell's session is one batch deck. A register's session is fed through a pipe (`ngspice -p`), because each trial of a setup, hold, recovery, removal or pulse width search needs the answer of the trial before. Its commands are kept in `session.commands` for replay.

### Work and budget

The characteriser counts its work in ngspice's accepted time points, which it reads with `rusage accept` on each side of every transient, so the count does not depend on the machine. It prints each session's transients, time points and seconds, and a session that ends without a count stops the run. Each register session has a budget of time points for each corner in the `[budget]` of `cells/characterise.toml`, and a session over its budget, or a register without a budget row, stops the run too.

The budgets share 1,800 s of core time among the registers of the 16-cell library, once 200 s are set aside for the combinational sessions. Each register gets the share of design review F3 (DFF_X1 193, RETDFF2P_X1 592, RETDFF2P_X2 592, RETDFF1P_X1 and RETDFF1P_X2 475 each, EDFF_X1 270 and TDMON_X1 100, out of 2,697), halved between the corners and divided by its cost per time point. That cost is the time of a session in the clean-clone CI run of 3ac2735 (about 390 s for DFF_X1 and 1,190 s for RETDFF2P_X1) over the time points of the same session in the baseline below. The budgets come to about a seventh of the baseline, rounded down to thousands. The table below is the benchmark mode's, for the cells drawn today. The counts do not depend on the machine. They are those of the last change, which gave the setup run's clock pulse the settle of the other storing pulses. The clean-clone runs before it counted 955,666 in all, 80 to 421 fewer for each register session.

| Cell | Corner | Transients | Time points | Baseline transients | Baseline time points | Of baseline | Budget | Of budget |
|---|---|---|---|---|---|---|---|---|
| INV_X1 | tt_025C_1v80 | 25 | 6,447 | 25 | 57,783 | 11.2% | | |
| INV_X1 | ss_100C_1v60 | 25 | 6,138 | 25 | 57,527 | 10.7% | | |
| BUF_X2 | tt_025C_1v80 | 25 | 8,019 | 25 | 58,652 | 13.7% | | |
| BUF_X2 | ss_100C_1v60 | 25 | 7,643 | 25 | 58,218 | 13.1% | | |
| TIE_X1 | tt_025C_1v80 | 0 | 0 | 0 | 0 | | | |
| TIE_X1 | ss_100C_1v60 | 0 | 0 | 0 | 0 | | | |
| DFF_X1 | tt_025C_1v80 | 245 | 145,965 | 346 | 1,262,325 | 11.6% | 185,000 | 79% |
| DFF_X1 | ss_100C_1v60 | 261 | 146,797 | 353 | 1,264,424 | 11.6% | 185,000 | 79% |
| RETDFF2P_X1 | tt_025C_1v80 | 457 | 318,388 | 453 | 2,317,589 | 13.7% | 341,000 | 93% |
| RETDFF2P_X1 | ss_100C_1v60 | 499 | 317,210 | 467 | 2,295,884 | 13.8% | 338,000 | 94% |
| All | both | 1,562 | 956,607 | 1,719 | 7,372,402 | 13.0% | | |

`python3 -m ebb.characterise --benchmark [FILE]` writes each session's transients and time points by kind of run, and its seconds, to FILE (by default `build/characterise/time_points.toml`), and prints them against the baseline and the budget. The baseline, `doc/time_points_baseline.toml`, was written once by that mode on commit b35940c, whose characteriser is that of 3ac2735 with the count added, on two cores. It holds 7,372,402 time points in 1,719 transients for the five cells at both corners. Setup and hold searches took 72% of DFF_X1's points and 40% of RETDFF2P_X1's, and RETDFF2P_X1's three grids of CLK runs another 30%. Every transient kept the maximum step of its fastest ramp over its whole length, and 812 of them did so at 1 ps.

The work was cut in these ways:

- The time step is bounded by ngspice's truncation error control, which takes short steps at every edge, and by a maximum step of 100 ps where nothing moves. signoff's own arcs runs step at about 100 ps too. One transient carries a table's five slews at one load, and the clock's own energy, with nothing to store, is taken at the lightest load only, from the grid with the balloon at 0.
- Runs start from their stored levels, set by `.ic` on the master and slave nets that `latches` names in `cells/characterise.toml` and on the balloon, in place of storing clock pulses and saves. Stacked devices leave nodes that float while CLK is high or while it is low, and their charge sets a setup or a hold by several ps, so a run is given the clock history that the check needs. A setup or removal run starts at rest with CLK low and has a fast clock pulse before its race. A hold, CLK pulse width or delay run starts with CLK high and has CLK fall first. Recovery and the SAVE and RESTORE pulse widths start at rest, as after a power-down. With no history at all, setup and hold came out up to 10 ps smaller, and the removal up to 47 ps smaller.
- Each search starts from a guess. The first entry of a table starts at 0 (a pulse width at its output's delay), the others at the plane through the three entries above and to the left, or the nearest entry where there are fewer. A hold table guesses from the sum of setup and hold, the time that data must stand, which changes little across the table. Until a pass and a failure bracket the answer, each trial steps on from the last by a reach that doubles, or just past the root of the line through the last two trials. After that, each trial is at the root of the line through the bracket's ends, or at its middle where the output never switched at one end or where the same end has moved twice running. The search stops once the bracket is no wider than 2 ps, or 0.1% of the sum of its ramps where that is more, and writes the passing end. The baseline's bisection stopped at 0.8 ps or more about a neighbour's result and at 3.9 ps in the first entry of a table. A search that leaves its window, or that has not narrowed its bracket in 16 trials, stops the run.
- A retention check holds for both stored levels. The search runs on the level that set the last answer of its kind, and the other level is tried once at that answer and searched from there up only where it fails there. A level that passes all through the window leaves the answer to the other.

One setup and one hold point of DFF_X1 at tt, found by the search and by a plain 8-step bisection of a 256 ps window with a 1 ps maximum step, agree within 2 ps, and CLK to Q at the reference point of the Liberty agrees with one transient with a 1 ps maximum step within 1% (`tests/test_second_simulation.py`).

The budgets bound the work and not the time. The new runs take longer steps, which need more Newton iterations and more rejected steps, so each time point costs more, and the machine's speed varied by a third between runs. In the two clean-clone `.ci/run`s of this change held to two cores (`taskset -c 0,1`), of 58d0696 and f3eeb70, a point took 0.53 and 0.58 ms in DFF_X1 and 0.65 and 0.88 ms in RETDFF2P_X1, against 0.27 and 0.42 ms in the baseline on the same two cores. At those costs the budgets stand for about 100 s and 220 to 300 s of core time a corner, not the 57 s and 176 s they were derived from, and the 16-cell library at its budgets would take about 2,800 to 3,600 s of core time against 1,800 s (`target:characterise_core_seconds` in `signoff/pending`). The characterise stage of those runs took 5 min 14 s and 6 min 40 s, against 26.7 minutes for 3ac2735 and the 5 minutes asked (`target:characterise_stage_minutes`). The whole run of f3eeb70 took 16 min 47 s.

### Settings

| Setting | Value |
|---|---|
| Input | straight ramp, slew measured from 20% to 80% |
| Delay | 50% of the input to 50% of the output. A register's is CLK rising to Q (`rising_edge`), with D settled |
| Tables | 5 slews (10 ps to 1.5 ns) by 5 loads (0.5 fF to 100 fF, times the drive) |
| Setup | least time from D to CLK rising at which Q takes D no more than 10% later than with D settled, at the lightest load |
| Hold | least time from CLK rising to the next change of D at which Q takes the old D no more than 10% later than with D held |
| Pulse width | least CLK pulse, high or low, after which Q takes either level no more than 10% later than after a long pulse. It is never shorter than the CLK ramp (slew / 0.6), so that the pulse reaches the rails |
| Constraint tables | setup and hold by CLK slew and D slew, pulse width by CLK slew, each of 10 ps, 150 ps and 1.5 ns. Times run from 50% to 50% |
| Search | as above, in -0.4 to 0.6 ns for the first entry of each table (pulse width, 1 ns above its floor), and for every other entry within 0.1 ns plus a quarter of the change of each ramp of its guess |
| Capacitance | charge that the input's source gives over its edges at 40 ps and the lightest load, over the swing, averaged over the edges |
| Energy | from VDD (and VDDB, where the cell has it) over each edge, less the standing current over the last tenth of its window, with the load's CV2 taken off the rising edge. The tables sum the supplies and give no `related_pg_pin` |
| Register energy | CLK: its edges with Q held, averaged over D. Q from CLK: the edge that moves Q, less the same CLK edge with Q held at the lightest load. D: its edges while CLK is low and while it is high, each with its `when` |
| Leakage | operating point in every input state, power from every source |
| Register leakage | power from every source in each of the 8 states of CLK, D and Q, reached by a transient and held for 1 ms, so that the nodes between stacked off devices reach their DC levels |
| Retention controls | SAVE and RESTORE are low in every table but their own, and in the leakage states. VDDB is held at VDD. Each run sets the balloon's start level (an `.ic` on BAL, named by `balloon` in `cells/characterise.toml`), at 0 unless the run needs it saved |
| RESTORE to Q | with CLK low, the balloon holds a level and the register its complement, and RESTORE rises and brings the level back. Q rising is a `combinational_rise` arc and Q falling a `combinational_fall` arc, so that a falling RESTORE times no path. Its energy is less the same RESTORE edge with nothing to restore |
| SAVE and RESTORE pulse width | least high pulse of SAVE after which the balloon takes either level, and of RESTORE after which Q takes the balloon's level, no more than 10% later than after a long pulse, by the pin's slew. The balloon is probed on BAL. Both start from rest with CLK low, as after a power-down |
| RESTORE recovery | least time from RESTORE falling to CLK rising at which Q takes D no more than 10% later than CLK to Q alone (`recovery_rising`, by CLK slew and RESTORE slew). The run starts from rest with RESTORE high |
| RESTORE removal | least time from CLK falling to RESTORE rising at which Q takes the balloon's level no more than 10% later than RESTORE to Q alone, and keeps it (`removal_falling`, by CLK slew and RESTORE slew). The RESTORE pulse is as short as RESTORE's own pulse width, so that a pulse that meets both checks restores |
| SAVE and RESTORE energy | their edges with Q held and the balloon at Q's level already, as signoff's arcs check measures them. A save that turns the balloon over draws more, which no `when` can name, and the characteriser prints that energy for each corner |
| Retention CLK tables | CLK to Q and its energy twice, with `when` SAVE low and SAVE high, since the balloon follows Q while SAVE is high. With SAVE low, the clock runs are made with the balloon at 0 and at 1, because the balloon turns on a restore device that loads the slave. The slower sets delay and slew, and energy is the mean. The CLK pulse width is the larger of the searches at the two levels of SAVE |
| GMIN | `[spice] options` of `signoff/ebb12.toml` (1e-15) |

The recovery of RESTORE is negative at every entry. Q takes D even when RESTORE falls up to 116 ps after CLK rises at tt with 10 ps edges, because the master overdrives the restore stage through the slave pass gate. The removal is positive at every entry at tt (183 ps with 10 ps edges), and at ss negative only with a 1.5 ns RESTORE edge and a CLK edge of 150 ps or less, so RESTORE must rise well after CLK has fallen. The rule that CLK is low while RESTORE is high stands, and the two checks give static timing what each pair of edges can carry. `doc/opensta_attributes.md` says what OpenSTA makes of them. signoff's arcs check simulates the pulse width of RESTORE, but notes that no allowed input sequence shows the recovery, the removal or the pulse width of SAVE, and leaves them out. `tests/test_second_simulation.py` stands in at tt with a 1 ps maximum step: a SAVE or RESTORE pulse of the Liberty's width works and one 10% shorter does not, and Q takes its level 2 ps past the recovery and the removal and misses it 5 ps short of each.

The grid, the search settings, the budgets and each cell's Liberty function (with an `ff` group for a register, and a `retention` table for a retention register) are in `cells/characterise.toml`. A retention register's Liberty holds its state in a `statetable` of IQ and the balloon BAL, with `retention_cell`, a VDDB `pg_pin` of `pg_type : backup_power`, `retention_pin` on SAVE and RESTORE and `power_down_function` on Q. `doc/opensta_attributes.md` says why that form, and what OpenSTA and Yosys make of each attribute. The characteriser writes `build/lib/ebb12_CORNER.lib`, which names each cell's netlist and its sha256 at the top, and `build/verilog/CELL.v`, whose `specify` delays, `$setup`, `$hold`, `$recovery`, `$removal` and `$width` limits it reads back from the Liberty tables at 150 ps and 8 fF times the cell's drive (16 fF for BUF_X2). `python3 -m ebb.characterise.results` writes the comparison with the kit in `doc/results.md`, where the register figures name the netlist that they come from.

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

signoff's drc and abutment lay a cell two rows high with VSS on its bottom edge, where an hd272 island cell has VDD, so those items of the hd272 island cells are open with reasons that start with "tool:". `python3 -m ebb.rows` (`make rows`) lays the island cells in rows as a placer lays them, and `signoff run signoff/ebbhd_rows.toml --only drc` stands in: `ISLAND_ROWS` holds each island cell in all four turns directly beside kit and own cells and itself, with one-row cells above and below, and must pass. `ISLAND_MISSES` holds the placements that the hd272 form fails, which stay on the pending list.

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
| RETDFF2P_X1 | yes | pass in t12. In hd272 lvs and lef pass, and `ISLAND_ROWS` stands in for drc and abutment | logic, liberty and arcs pass at both corners, and the four ret2p rows pass. `tests/test_second_simulation.py` stands in for the recovery, removal and SAVE pulse width that the arcs check leaves out |

The counter block passes signoff's routed check (DRC in KLayout and Magic, and LVS of the merged GDS). It does not use RETDFF2P_X1 yet. Every other cell of the specification is still on the pending list, and so are the block's uses of them. All built cells are compacted, and `doc/compaction.md`, which `python3 -m ebb.build` writes, gives their widths. TIE_X1 comes down from 5 to 4 sites, DFF_X1 from 24 source sites to 19 (35.66 um2, 1.78 times sky130_fd_sc_hd__dfxtp_1) and RETDFF2P_X1 from 66 to 45 (84.46 um2), and the others keep the width of their source. The register core study aimed at 17 sites for DFF_X1, and the miss is a row in `signoff/pending`. RETDFF2P_X1 is 26 sites over DFF_X1, against the plan's budget of about 9. Its devices stand in one line in x, and the pmos band over its write stage and island is empty.

## Layout of the repository

| Path | Contents |
|---|---|
| `ebb/rules.py`, `rules/sky130A.csv` | Rule table read from the kit's Magic tech file and KLayout deck (the CSV is generated) |
| `templates/`, `ebb/template.py` | The hd272 and t12 row templates |
| `ebb/draw.py`, `ebb/recipes/` | Device primitives, derived layers, one recipe a cell, the parts they share (`ebb/recipes/parts/`) and the register core candidates (`ebb/recipes/study/`) |
| `ebb/retarget/` | y map, retargeter, compactor, LEF writer and Magic export |
| `ebb/build.py` | Builds every cell into `build/` |
| `ebb/rows.py` | Rows of hd272 island cells beside kit cells, for `signoff/ebbhd_rows.toml` |
| `ebb/characterise/` | ngspice sessions, measurement, and the Liberty, Verilog and results writers |
| `cells/` | Schematics (written apart from the layout), Verilog models, and the Liberty functions and table grid. `cells/study/` holds the netlists of the register core candidates |
| `lef/`, `lib/`, `verilog/` | Committed LEF, Liberty and timed Verilog (generated), compared with the rebuilt views by signoff |
| `block/` | The counter block, its OpenROAD script and the GDS merge |
| `signoff/` | signoff configurations (`ebb12.toml` for the library, `ebbhd.toml` for the source cells, `ebbhd_rows.toml` for the hd272 island rows, `study.toml` for the register core candidates), the locked limits and the pending list |
| `tests/`, `tests/faults/` | pytest tests and fault patches (each patch says in its first lines that it is a deliberate test bug) |
| `doc/` | Templates, cell widths, results against the kit and the design review |
