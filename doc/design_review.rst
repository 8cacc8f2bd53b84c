Design review
=============

The plan was put through a design review before any design work, from the requirements and the plan alone. Each finding below comes with a worked case. The first table holds the findings of that review, the second the cases of a second reading of the plan, the third the second round on islands in the source row, the fourth the plan's third round on the block, the clamp, the EDFF and the characterisation budget (whose cases keep the plan's names), the fifth the faults found while the first cells were built, the sixth a fresh review of the changes that the first cells made to the row templates, the derived layers and the y map, the seventh a fresh review of the characteriser, the eighth a fresh review of the compactor, the ninth a fresh review of the changes that DFF_X1 and the counter block brought, the tenth the faults found while the first island cell was built, the eleventh a fresh review of the island-cell changes, the twelfth a fresh review of the retention characterisation, Liberty and bench, the thirteenth the faults found while building the register core, the fourteenth a fresh review of the register core study, and the fifteenth a fresh review of the characteriser's cut in work.

A row whose part does not exist yet says "not yet run" and has a row in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An island at y 0.20 to 1.04 is 0.40 from its mirror across a shared VSS rail, against 1.27 for nwell.2a.
     - high
     - Every island stays 0.635 inside each edge of its cell (t12 y 0.635 to 1.475), and E_nw is 2.745.
     - ``tests/test_templates.py`` mirrors the island across both rails and side edges and fails at 0.40 and just past each limit. signoff abutment on RETDFF2P_X1 in t12 passes (``rows_4.08um``), and ``ISLAND_ROWS`` of ``signoff/ebbhd_rows.toml`` passes drc in hd272. ISOCLAMP_X1 is not drawn yet.
   * - R2
     - RETDFF1P_X1 with its write stage open while NRET is low takes the dying slave's value, so Q returns the complement.
     - high
     - The write stage is open while NRET is high and closes on its falling edge; restore runs while NRET is low and VDD is up.
     - ret1p bench at tt and ss: not yet run.
   * - R3
     - The restore stage fights the slave keeper and pulls the node only to 0.11 V.
     - high
     - The slave keeper is disabled while the restore stage drives.
     - The ret2p bench clocks the complement in before RESTORE, and ret2p_restores_0 and ret2p_restores_1 pass at tt and ss in ``signoff run signoff/ebb12.toml``. The fault save_restore_swapped fails ret2p_restores_0 in the same run.
   * - R4
     - A restore stage on VDDB forward-biases the pfet drains of a dead VDD domain.
     - high
     - The restore stage is on VDD, and no VDDB stage drives a VDD node.
     - ret2p_sleep_current passes at tt and ss (``doc/results.md`` gives the figures and names the run). ``tests/test_ret2p.py`` holds the cell's VDDB current with VDD off to the sum of its balloon and write devices, each alone, within 10% at tt.
   * - R5
     - A gate contact at y 1.325 to 1.495 anchored to two different band edges comes out inverted.
     - high
     - One monotone y map for each layer class, devices moved rigidly, cuts moved by their centre, and an error on an inverted shape, a changed cut or a lost enclosure.
     - ``tests/test_retarget.py`` maps that contact stack and keeps its order and enclosures, and stops on a via whose landing also holds an mcon and loses its enclosure. signoff drc and lvs pass on DFF_X1 and RETDFF2P_X1 in both rows.
   * - R6
     - A balloon whose pfet sources moved to VDD can re-form the saved value, so Q passes.
     - high
     - BAL and BAL_N are labelled, and BAL at the end of the hold is held to 0.9 of VDDB.
     - ret2p_balloon_holds passes at tt and ss, and the fault shadow_source_to_vdd fails it in ``signoff run signoff/ebb12.toml`` (the balloon holds 0.20 of VDDB at tt and 0.016 at ss). In a ``signoff sim`` of the fault's copy at tt, both restores still passed, as this case predicted.
   * - R7
     - A longest path with only lower bounds stretches a rigid gate, and networkx's topological sort fails on the first cycle.
     - high
     - Lower and upper bounds solved by Bellman-Ford or CP-SAT, pins on fixed tracks, a positive cycle reported with its rules.
     - ``tests/test_compact.py`` (a gate beside a pushed landing pad keeps its length, a rigid shape solves, a three-arc positive cycle names its rules, pins on tracks in source order).
   * - R8
     - Characterisation with a process per point takes hours.
     - high
     - One ngspice session per cell and corner, 3 by 3 constraint tables, counts printed and tested.
     - ``tests/test_characterise.py`` counts the sessions of two cells at two corners and the points in one session, and fails a session that ends without a count of time points. ``tests/test_sequential.py`` holds each search to its window and its resolution and starts each from its guess. Each register session is held to its budget of time points (F3 below). In the clean-clone CI runs of 58d0696 and f3eeb70, held to two cores, the characterise stage took 5 min 14 s and 6 min 40 s against 26.7 minutes for 3ac2735, and the five cells took 955,666 time points at both corners, 13.0% of the baseline in ``doc/time_points_baseline.toml`` (956,607 once the setup run's clock pulse took the settle of the other storing pulses).
   * - R9
     - D changing 150 ps before the edge is inside the setup window at ss.
     - medium
     - The early edge lies at the Liberty setup time plus 100 ps.
     - edff rows: not yet run.
   * - R10
     - The default GMIN sets the VDDB leakage figure.
     - medium
     - GMIN of 1e-15 or lower, set once in ``[spice]``, and a sensitivity test.
     - ``tests/test_characterise.py``: INV_X1 leakage with A low moves 0.2% when GMIN drops from 1e-15 to 1e-17, and matches a single off nfet_01v8_lvt (and A high a single off pfet_01v8) within 10%. ``tests/test_ret2p.py``: the ret2p sleep figure moves under 5% when GMIN drops from 1e-15 to 1e-17, and a 2 ms hold reads within 0.1% of the bench's 5 ms hold.
   * - R11
     - A source nfet taller than its t12 band breaks diffusion-to-nwell spacing or silently changes W.
     - medium
     - Both templates give every band, the generator draws within them, and the retargeter stops on a device that does not fit.
     - ``tests/test_retarget.py`` (a pdiff and an ndiff 0.005 over the band stop with their names, one at the band passes) and ``tests/test_draw.py`` (a pfet 0.005 over the hd272 band stops).
   * - R12
     - The 12-track row makes a retention cell larger than its hd272 source.
     - medium
     - The area budget is stated, and hd272 and t12 areas are shown side by side.
     - ``doc/compaction.md`` gives source and naive stretch areas. ``tests/test_compact.py`` sets RETDFF2P_X1's compacted width against its gate columns at DFF_X1's pitch plus its island's clearances, and must agree within 15%. In the build of the register core study the hand count gave 19.54 um against 20.70 um, and an overhead over DFF_X1 of 124% against 137%.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A kit cell flipped across the VDD rail brings its nwell down to 2.53 in an hd272 row, while an island must reach at least 1.475, so the gap is at most 1.055 against 1.27. No single-row hd272 island cell can abut kit cells.
     - high
     - hd272 island cells are two rows high about their VSS rail, with the island at 0.42 to 1.26 in the upper row and no devices in the lower one. Written into ``templates/hd272.toml`` and ``doc/templates.md``.
     - ``tests/test_templates.py`` shows the shortfall from the template's own numbers. RETDFF2P_X1 is drawn two rows high in hd272, and ``ISLAND_ROWS`` of ``signoff/ebbhd_rows.toml`` passes drc.
   * - S2
     - EDFF_X1's shadow latch is open for the whole high phase, so a counter bit that changes a few ns after the CLK rise raises ERR although it is on time for the next edge.
     - high
     - A D hold check to the falling CLK edge in Liberty and Verilog, and the block clocks EDFF_X1 from the inverted counter clock.
     - Not yet run. EDFF_X1 is not built.
   * - S3
     - With the restore stage dead and the slave keeper on, a short sleep lets the slave regenerate its old value, so the ret1p bench passes for both saved values.
     - high
     - The slave's storage nodes are labelled, and the bench biases them a few hundred mV towards the complement while VDD is 0, releases them as VDD rises, then checks Q.
     - Not yet run. RETDFF1P_X1 is not built.

Second round: islands in the source row
---------------------------------------

A second reading of the plan against the built templates found four faults in the two-row hd272 island cell. All four were accepted before the first island cell was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - A neighbour's nwell, 0.19 into the cell from y = 1.305, lies 0.447 from an island at an inset of 0.635, against 1.27 for nwell.2a. At an inset of 1.46 the cell's own row nwell beside the island is a 0.38 finger.
     - high
     - The hd272 island stays 1.92 inside each side edge, so each side keeps a 0.84 piece of row nwell 1.27 from the island. A piece that holds no pfet is dropped, which leaves the neighbour's overhang 1.73 away.
     - ``tests/test_island.py`` (the least inset at each edge clears the overhang and the own piece, 0.005 under it stops), and ``ISLAND_ROWS`` drc.
   * - I2
     - A lower row of rails alone lets a kit cell beside it and one in the row below meet at the corner with touching hvtp and a 0.537 nwell neck.
     - high
     - The lower row is an empty flipped row with its row nwell, hvtp strip and implant stripes.
     - ``tests/test_island.py`` (the lower row's nwell and psdm are the kit's flipped edges, its hvtp strip and nwell span the cell), and ``ISLAND_ROWS`` drc with kit cells beside and below.
   * - I3
     - An island cell's gate rows map 0.335 lower than other cells', so an npc piece pushed to a side edge meets a neighbour's in a 0.035 overlap (npc.1).
     - medium
     - In island cells the compactor keeps every poly contact npc.2 and its npc grow from both side edges, so no npc piece is pushed there.
     - ``tests/test_island.py`` (an island cell's npc against a neighbour's pushed npc in each contact row, and RETDFF2P_X1's npc off both edges), and signoff abutment of RETDFF2P_X1 in t12.
   * - I4
     - The island psdm under the row psdm at 1.355 leaves a gap of 0.21 (0.15 at W 0.48) against psdm.1, and the nsdm stripe covers the island pfet.
     - medium
     - The island psdm is joined to the row psdm over the pfets' x range, and the nsdm stripe is cut round it.
     - ``tests/test_island.py`` at W 0.42 and 0.48 in hd272, and the t12 island psdm kept psdm.1 from the row psdm.

Third round: the block, the clamp, the EDFF and the characterisation budget
---------------------------------------------------------------------------

The plan's third round came with a synchronous counter in place of the ripple counter, ISOCLAMP_X1 and EDFF_X1 in detail, three logic cells beyond the specification and a cut in characterisation work. Its cases keep the plan's names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - In a ripple counter the clock of each bit is the bit before it, so it can be high or rise during a restore, and it rises once more when ISO falls after the wake.
     - high
     - A synchronous counter on one clock, clamped by ISOCLAMP_X1, with NAND2_X1, NOR2_X1 and XOR2_X1 for its next-state logic.
     - Not yet run. The counter block is still the ripple counter of DFF_X1, and ``ebb12:routed:uses/RETDFF2P_X1`` and the ISOCLAMP_X1 rows are in ``signoff/pending``.
   * - F1
     - Static timing checks a hold against CLK falling against the fall before the launching rise, so a late EDFF_X1 input passes with +8.25 ns in OpenSTA 3.1.0.
     - high
     - The block's constraints move the check with ``set_multicycle_path -hold -1 -fall_to`` on the clock.
     - Not yet run. EDFF_X1 is not built (``review:edff_hold_on_falling_clk`` in ``signoff/pending``).
   * - F2
     - ISOCLAMP_X1's series hvt pull-up drives 35 fF with a 1.56 ns slew at tt, past the 1.5 ns limit of every CLK pin.
     - high
     - ISOCLAMP_X1 drives the clock net through a BUF_X2 on VDD, and its Liberty gives X a max_capacitance.
     - Not yet run. ISOCLAMP_X1 is not built (its rows are in ``signoff/pending``).
   * - F3
     - A quarter of the baseline's time points leaves the 16-cell library at about 24 minutes of two cores for characterisation, against 15.
     - high
     - Each register session has a budget of accepted time points at each corner, from 1,800 s of core time for the library at the cost per point of the baseline, about a seventh of the baseline. The characteriser counts the points of every transient and stops a session over its budget or without one.
     - ``tests/test_characterise.py`` and ``tests/test_sequential.py`` (a session at its budget passes, one point over stops the run, a register without a row stops it, a garbled budget or count fails). In the clean-clone CI run of f3eeb70 DFF_X1 took 79% of its budget at each corner, and RETDFF2P_X1 93% at tt and 94% at ss. Before the levels of a retention check were searched one after the other and CLK pulse widths were run a level at a time, RETDFF2P_X1 took 107% and 106% of its budgets, and that run stopped.
   * - F4
     - A counter of retention registers, the EDFF and the clamp places no DFF_X1, BUF_X2 or TIE_X1, so signoff's routed check would fail on cells that pass today.
     - medium
     - The block uses BUF_X2 as the clock driver, DFF_X1 on ERR and TIE_X1 for a revision code, and every second-ring cell as it is drawn.
     - Not yet run. The counter block is still the ripple counter (its ``routed`` rows are in ``signoff/pending``).

Faults found while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - hd272 cells without hvtp beside kit cells, whose hvtp runs from 1.25 to the top edge: a kit cell's hvtp corner touches a diagonal kit neighbour's across the VDD rail, and abutment fails hvtp.1 and hvtp.2 at (0.46, 2.72).
     - high
     - Every hd272 cell carries a full-width hvtp strip at 2.53 to 2.91, and its pfets end 0.18 below it.
     - signoff abutment on ebbhd, and the template test of the strip.
   * - B2
     - lvtn grown round TIE_X1's nfet reached the VSS edge over part of the width, and met a flipped copy corner to corner (lvtn.1a in abutment).
     - medium
     - The nmos band starts at 0.37 in both rows, so lvtn stays 0.19 off the VSS edge.
     - signoff abutment on both rows, and the template test of the nmos band.
   * - B3
     - A drain contact column in the nmos band drawn from 0.06 above the diffusion puts its li1 0.14 from the VSS li1 rail (li.3 is 0.17).
     - medium
     - Contact columns of any net but the rail's keep their li1 0.17 from the rail, with fewer contacts where needed.
     - ``tests/test_draw.py`` and signoff drc.
   * - B4
     - The rule key licon.11 also holds the SONOS gate rule of 0.075, so the largest value would widen every contacted pitch by 0.04.
     - medium
     - ``Table.um`` takes the device layer that a row must name, and the generator asks for its own device.
     - ``tests/test_rules.py``.
   * - B5
     - Neither source gives the lvtn and hvtp enclosure of a gate or the npc enclosure of a poly contact as a plain value.
     - low
     - The marker enclosure is half of Magic's 0.36 rule between a marked and an unmarked FET, and the npc enclosure is the grow under ``layer NPC pc`` in Magic's GDS output, which the rule table reads.
     - ``tests/test_rules.py`` reparses that line.
   * - B6
     - DFF_X1 needs poly contacts of n gates and p gates in one column. In the single gate row at 1.16 the two gate lines of such a column overlap, and the npc pieces of contacts in the two rows that DFF_X1 uses instead are 0.175 um apart in y (npc.2 is 0.27).
     - high
     - Where every device is 0.42 wide, hd272 has a second contact row: n gates contact at 1.065 (licon.14 over the nfet) and p gates at 1.61 (0.235 under the pfet). Where the two gates of a column take opposite clock phases the p gate is set 0.46 off the n gate. npc pieces closer than npc.2 are merged into one.
     - ``tests/test_draw.py`` (npc of the two rows, merged and apart), signoff drc and lvs on DFF_X1 in both rows.
   * - B7
     - The compactor held npc.2 between poly contacts of one row, although the merged npc of that row is legal. DFF_X1 compacted to 23 sites where 22 suffice.
     - low
     - Contacts whose npc has the same y range may come closer than npc.2, and their pieces merge.
     - ``tests/test_compact.py`` (contacts of one row, and of two rows 0.005 um apart), signoff drc on DFF_X1.

Review of the template changes
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The planned two-row hd272 island at 0.42 to 1.26 lies 0.045 under its own row nwell (from 1.305), and the y map would carry it to 0.42 to 2.01 in t12, not to the t12 island at 0.635 to 1.475.
     - high
     - In hd272 the row nwell is cut over the island's x range and 1.27 beyond it. The whole lower band of an island cell, its nfets included, moves up with the island, so the y map stays a function of y alone.
     - ``tests/test_island.py`` maps a shape in the rigid lower band and one that crosses into the upper band, in both orders, and RETDFF2P_X1 passes drc and lvs in both rows. The y map stays a function of y alone, because the whole lower band of an island cell moves with the island.
   * - F2
     - Implants turned over across the whole cell width round a tap take nsdm away from an nfet beside the tap.
     - high
     - The turn-over covers the tap grown by 0.125 on every side, pushed to a side edge only when within 0.38 of it, and a sliver that covers diffusion stops the build.
     - ``tests/test_draw.py`` (an lvt nfet beside a VSS tap keeps nsdm and gets no psdm).
   * - F3
     - One lvtn rectangle round all lvt gates of a cell covers a standard gate between them, which then extracts as lvt.
     - high
     - One marker a gate, merged only where closer than 0.38, and the build stops when an unmarked gate lies within 0.18 of a marker.
     - ``tests/test_draw.py`` (a standard gate between two lvt gates stays unmarked, and one 0.13 from a marker stops the build).
   * - F4
     - npc or hvtp pushed to a side edge only within half its spacing leaves 0.265 to the kit's npc and hvtp, which reach the kit cell's edge (npc.2, hvtp.2 in abutment).
     - high
     - Markers are pushed to a side edge when closer than their full spacing (0.27 for npc, 0.38 for lvtn and hvtp).
     - ``tests/test_draw.py`` (npc at 0.265 goes to the edge, at 0.27 it stays), and signoff abutment.
   * - F5
     - The hd272 gap from the nmos band top to the pmos band bottom is 0.68, under the 0.74 of lvtn.9, so an lvt nfet and an hvt pfet in one column fail Magic's DRC.
     - medium
     - hvt pfets belong in the island, and the generator stops when an lvt gate comes within 0.74 of an hvt gate.
     - ``tests/test_draw.py`` (a pfet 0.68 from the nfet stops, one 0.745 away draws).
   * - F6
     - A via on the VDDB track follows the met2 map while its met1 landing follows the device map, so its enclosure shrinks from 0.055 to 0.045 and the retargeter passed it.
     - medium
     - The retargeter stops when any enclosure in y shrinks, and met1 that lands only vias moves with them in the met2 map.
     - Met1 that lands only vias now follows the met2 map. ``tests/test_retarget.py`` (a landing low in the row and one on the VDDB track follow their via, a landing that also holds an mcon still stops with its enclosure named, and a strip from an mcon to a via on the track keeps both).
   * - F7
     - 4.08 - (3.71 + 0.18) evaluates under 0.19 in floating point, so an hvtp marker 0.19 from the VDD edge was pushed to it.
     - low
     - Edge comparisons allow 1e-6 um.
     - The marker tests above run through the same comparison.

Review of the characteriser
---------------------------

The characteriser, its tests and the Liberty it wrote were reviewed afresh, and each case below was shown with a fake ngspice, synthetic waveforms or a short script. None of the cases changed a figure of INV_X1 or BUF_X2, whose every item signoff passes. TIE_X1 had a leakage of -25 fW.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``!A & !B`` was read as XNOR, because ``!`` became ``1 ^`` under Python's precedence. Fifty of the kit's 108 functions were misread.
     - high
     - A parser with Liberty's precedence (inversion, then ``^``, then ``&``, then ``|``), with a space read as AND.
     - ``tests/test_characterise.py`` (truth tables of the kit's nor2 and a21oi forms and mixed operators).
   * - C2
     - In a cell with two outputs, the load of the output that is not timed was swept with the timed one, and its CV2 was booked as internal energy (0.32 pJ where 0 is right).
     - high
     - Each output has its own load. Outputs that are not timed stay at the first load, and the CV2 of every output that rose is taken off.
     - ``tests/test_characterise.py`` (an ideal cell with Y = !A and Z = A gives no internal energy).
   * - C3
     - Energy over side states was a running mean of pairs, so it depended on their order (2.25 or 1.75 fJ for a mean of 2).
     - medium
     - The mean of every side state.
     - ``tests/test_characterise.py`` (three side states in both orders).
   * - C4
     - An arc whose sense depends on the other inputs (XOR, a MUX select) stopped the run.
     - medium
     - Such an arc gets one timing group for each sense, with a ``when`` of its side states.
     - ``tests/test_characterise.py`` (XOR2). No such cell is built yet, so signoff has not judged one.
   * - C5
     - A run on named cells replaced both libraries and every Verilog model with ones that held only those cells.
     - medium
     - A run on named cells writes under ``build/partial``.
     - ``tests/test_characterise.py``.
   * - C6
     - A negative leakage was written (TIE_X1, -25 fW), and the sign of an input's charge was dropped.
     - low
     - A figure below -1e-12 A times VDD stops the run, one above it down to zero is written as zero, and an input that takes charge against its edge stops the run.
     - ``tests/test_characterise.py`` (just inside and past the floor).
   * - C7
     - The fixed transient options came after ``[spice] options``, so a configured reltol or method was silently lost.
     - low
     - A configured option that the characteriser fixes stops the run. The order is the one that signoff's own runs use.
     - ``tests/test_characterise.py``.
   * - C8
     - Unsorted loads, a reference point outside the grid and a drive of 0.5 were accepted.
     - low
     - The grid must rise, points must lie inside it and a drive is a whole number from 1.
     - ``tests/test_characterise.py`` (one garbled entry of each).
   * - C9
     - An input with no combinational arc (a clock) gets no capacitance, and every arc is combinational.
     - low
     - None yet. Sequential characterisation comes with DFF_X1.
     - Not yet run. The DFF_X1 rows of ``signoff/pending`` hold it.
   * - C10
     - The Verilog min:typ:max took the corners in file order, so a fast corner added last would become max.
     - low
     - The typical and slow libraries are picked by process.
     - ``tests/test_characterise.py`` (rise and fall differ, and slow is twice typical).
   * - C11
     - ``doc/results.md`` said every figure of ours lies on a grid point, but BUF_X2's loads are doubled.
     - low
     - Reworded.
     - Read in the generated file.
   * - C12
     - "Dynamic gmin stepping failed", which ngspice prints before a true gmin stepping that can still succeed, stopped the run.
     - low
     - Only an error, an abort or a too small timestep stops it, and every expected waveform and print must be there.
     - ``tests/test_characterise.py``.

The review also named tests that would have passed with the thing they test broken. The round trip, table reader, kit table and specify tests used equal rise and fall or symmetric tables, the side-state test had no energy, and no test checked the ramp length or the energy accounting. Each now has unequal values or a case of its own. The hand checks of capacitance and leakage still read ``build/lib``, so a plain pytest judges the last build, and ``make test`` builds first.

Review of the compactor
-----------------------

One fresh reviewer read the compactor (``ebb/retarget/compact.py``) and its call in ``ebb/build.py`` and tried to make a clean source compact into a DRC error. Each case was a small recipe or a synthetic t12 layout, and both the naive stretch and the compacted cell were run through Magic (full rules, Euclidean) and the kit's KLayout deck. No built cell was affected: all five passed drc, abutment and lvs before and after the fixes. The reviewer also compared the min-cost-flow pass with an exhaustive search on 300 small random graphs and found no mismatch, and compacted wider forms of the real recipes and a cell beside its own mirror without a DRC marker. The reviewer did not read the LEF writer, the Magic export, the characteriser or the documents, and island compaction was not exercised because no island cell is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Taps had no arc to poly, poly contacts or npc. A poly route and a poly contact slid over a VSS tap (poly.5, licon.5 and licon.4 in Magic), shorting A to VSS.
     - high
     - poly.5 between poly and taps, licon.14 between a poly contact and an n+ tap and licon.9 + psdm.5a to a p+ tap or p+ diffusion, and licon.4 between npc and contacts on diffusion or taps.
     - ``tests/test_compact.py`` (poly and poly contact beside a tap, and the licon.4 arc, which licon.14 and the tap's enclosure already imply).
   * - K2
     - poly.4 held only poly that crosses no diffusion. A gate line that runs on to its contact in the other band came 0.015 um from the pfet it passes.
     - high
     - poly.4 between every poly shape and every diffusion it does not touch, gates included.
     - ``tests/test_compact.py`` (a gate line past a pfet).
   * - K3
     - npc spacing applied the Euclidean corner twice, so two diagonal poly contacts whose npc was 0.335 um apart compacted into an npc.2 error.
     - medium
     - npc.2 is measured once, between the grown npc squares.
     - ``tests/test_compact.py`` (diagonal poly contacts).
   * - K4
     - Tap area (psd.10b, nsd.10b) was not held, so the narrowing pass cut a one-contact tap to 0.0697 um2. The rule table also held the area as 0.0701, because it kept four decimals.
     - medium
     - Taps keep the area of their implant, and the table keeps six decimals (0.07011).
     - ``tests/test_compact.py`` (a one-contact tap) and ``tests/test_rules.py`` (the fifth decimal).
   * - K5
     - lvtn.3b (0.415 um along the source and drain) was not held. An lvt and a standard gate on one diffusion compacted to 0.36 um.
     - medium
     - Side by side on a diffusion, gates under different markers keep lvtn.3b.
     - ``tests/test_compact.py`` (an lvt gate beside a standard gate).
   * - K6
     - Each pin took its own track, so four pins stacked diagonally in 3 sites compacted to 4, wider than the naive stretch.
     - medium
     - A pin shares the track of the pins before it where its shape keeps li.3 from theirs in y. A wider cell is still written and listed as a miss.
     - ``tests/test_compact.py`` (four diagonal pins, and two pins just under and at li.3 apart).
   * - K7
     - The lvtn.9 arc was never made, because the key of its two markers was looked up in one order only.
     - low
     - The key no longer depends on the order.
     - ``tests/test_compact.py`` (an lvt gate beside an hvt gate).
   * - K8
     - Shapes of one polygon keep the order of all their edges, so two gates on a diffusion drawn in three pieces stay 0.54 um apart where poly.2 allows 0.21. Such arcs were named after a width rule.
     - low
     - Not fixed: the generator draws each diffusion as one rectangle, so no cell has it. The arcs are now named as overlaps kept from the source.
     - ``tests/test_compact.py`` (a listed miss, marked xfail).

Review of the DFF_X1 changes
----------------------------

One fresh reviewer read the changes that came with DFF_X1 and the counter block: met1 no taller than one mcon landing moving with its centre in the y map, the two extra contact rows of hd272, the merging of npc in the derived layers, the compactor letting contacts of one row share their npc, and the block's OpenROAD script and GDS merge. Each case was a small recipe, judged in both rows by Magic (full rules, Euclidean) and the kit's KLayout deck through signoff. None affected a built cell or the block: all six cells passed drc and lvs in both rows, and the block passed the routed check, also when shrunk to 4 rows at 87% use. The reviewer did not look at abutment, pex, the lef and original checks, characterisation, island cells or tap spacing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A met1 wire standing on the top edge of a 0.23 um landing stretched while the landing moved rigidly, so the two parted in t12 without a word. LVS lost the gates of the pin, and the lone landing failed met1.6 and m1.6.
     - high
     - Rigid or stretched is chosen for each joined group of met1, not for each rectangle, and the retargeter stops when two shapes of one conducting layer that touch in the source part in the map.
     - ``tests/test_retarget.py`` (a wire on a landing, and two shapes that part).
   * - M2
     - Two 0.23 um met1 pieces of one polygon at heights 0.08 um apart took different shifts and ended 0.01 um apart, with the same failures as M1. Overlapping in x, they stopped the compactor with a message that blamed the source.
     - high
     - As M1.
     - ``tests/test_retarget.py`` (the jog, overlapping and abutting).
   * - M3
     - A met1 label off the centre of a rigid landing followed the stretching map off its shape, and the compactor stopped.
     - low
     - A label on rigid met1 moves with that met1.
     - ``tests/test_retarget.py`` (a label 0.1 um above the centre).
   * - N1
     - A p_gate_row and an n_gate_row contact beside a 0.78 um pfet merged into one npc box whose corner covered the pfet's first contact, which KLayout reports as licon.4 in hd272. Nothing in the code held the rows to devices 0.42 wide.
     - medium
     - After merging, the build stops when an npc piece comes within licon.4 of a contact on diffusion or tap.
     - ``tests/test_draw.py`` (this recipe stops on licon.4).
   * - N2
     - Two npc pieces that overlapped by 0.275 um in y in hd272 were left apart, and the map cut the overlap to 0.085 um in t12 (npc.1 in KLayout).
     - low
     - npc pieces that touch or overlap are merged too, under the licon.4 stop of N1.
     - ``tests/test_compact.py`` (one input contacted in n_gate_row and gate_row).


Faults found while building the first island cell
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - An island tap turned over 0.03 um lower than the island pfet's psdm split the nsdm stripe into a 0.03 um rectangle between the two cuts. The build stopped on it as a sliver over the nfets, although the nsdm there is 0.7 um high.
     - medium
     - Implants are worked as regions, and a sliver is what an opening at nsdm.2 or psdm.2 takes away. The earlier cells give the same implant regions as before.
     - ``tests/test_island.py`` (that case passes, a neck over diffusion stops, a neck over no diffusion is dropped).
   * - H2
     - RETDFF2P_X1 is 36.8 um wide in hd272, so register and restore devices in its middle lie more than 15 um from the taps of its neighbours (LU.2 and LU.3 in Magic).
     - high
     - A VSS tap and a VDD tap between the restore and write stages.
     - ``ISLAND_ROWS`` drc. The lone t12 cell is clean of LU.2 and LU.3 in Magic.
   * - H3
     - A flipped island cell right above an unflipped one puts both island rows against one VDD rail. Where their nwell cuts lie 0.22 um apart in x, the two rows' nwell faces itself across the gap (nwell.2a, hvi.5).
     - medium
     - None in hd272. A strip of row nwell over the cut can be 0.38 high at most, 1.27 over the island, and two such strips across the rail make 0.76 against nwell.1. t12 needs no cut.
     - ``ISLAND_MISSES`` of ``signoff/ebbhd_rows.toml``, a listed miss in ``signoff/pending``.
   * - H4
     - Two RETDFF2P_X1 that meet at their left edges in hd272 leave register devices more than 15 um from any tap.
     - low
     - None. A second tap pair in the shared register would be paid for in t12 area, where the cell is 21.6 um wide and its own taps reach every device.
     - ``ISLAND_MISSES``, a listed miss in ``signoff/pending``.
   * - H5
     - signoff's drc and abutment lay a cell two rows high with VSS on its bottom edge, where the hd272 island cell has VDD, so rails and wells fail at every edge.
     - high
     - A ``tool:`` row in ``signoff/pending`` for each, and ``ISLAND_ROWS``, laid as a placer lays it, stands in.
     - ``signoff run signoff/ebbhd_rows.toml --only drc``.
   * - H6
     - With the data device of each write stack next to the balloon, S and SB moving on every clock edge coupled 30 to 40 mV into BAL and BAL_N in a schematic simulation.
     - low
     - The SAVE device of each stack sits next to the balloon.
     - The ret2p bench clocks the complement in while the balloon holds the saved value, and both restores pass at tt and ss.
   * - H7
     - The register part's chains are drawn before a cell's keeper. The keeper joined the master chain, but the SB inverter's piece stayed a second rectangle over it, a diffusion in two pieces whose edges the compactor keeps in order (K8).
     - low
     - Joining repeats in drawing order until no two diffusions of one band overlap.
     - ``tests/test_island.py`` (a chain drawn last joins the two it bridges). Every built cell draws one rectangle a diffusion.
   * - H8
     - With SAVE low, CLK to Q rise of RETDFF2P_X1 depends on the balloon's level, because BAL_N turns on the restore stage's device on S and so loads the slave. At tt, 10 ps and 8 fF it is 457.7 ps with a 0 saved and 435.2 ps with a 1, and the clock runs had left the balloon as it powered up. signoff's arcs check failed the table by 5.1% at tt and 5.9% at ss.
     - medium
     - Every run starts with the balloon at 0 by an ``.ic``, the clock runs with SAVE low are made once more with the balloon saved at 1, and the slower sets delay and slew.
     - ``tests/test_sequential.py`` (the slower balloon in either order, and the save before the clock runs). signoff arcs on RETDFF2P_X1.

Review of the island-cell changes
---------------------------------

One fresh reviewer read the changes that came with RETDFF2P_X1: the island templates and the island cell's bands, the two-row hd272 cell, the island map and the reading of its upper row, met1 landings that follow the met2 map, the island arcs of the compactor, implants worked as regions, recipe parts and joined diffusions, the relaid DFF_X1 and the hd272 rows of ``ebb/rows.py``. Each case was a small recipe or layout judged by the kit's KLayout deck, or a run of signoff. The reviewer also simulated the schematic through a save, a power-down and a restore of both values at tt and ss, and read R3 and R4 against it. The reviewer did not look at pex, characterisation, the ret2p bench, the fault patches, Magic DRC of the t12 variants, the routed block or OpenROAD placement of the two-row LEF.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A via landing without an mcon, 0.14 um under met1 of another net, moves up with the met2 map while the other met1 follows the device map, so the two touch and the retargeter says nothing.
     - medium
     - The retargeter stops when met1 of two groups comes closer than m1.2, and closer than in the source.
     - ``tests/test_retarget.py`` (that case stops).
   * - V2
     - A VSS tap beside an island pfet compacts to 0.52 um from it, where only difftap.9 holds it, and their turned-over psdm comes 0.27 apart (psdm.1). Two p-taps 0.36 apart gave psdm 0.11 apart with no error.
     - medium
     - The compactor holds psdm.1 between the turned-over implants of an island pfet and a p-tap, and of two taps of one band. The generator stops on parts of one implant closer than its spacing.
     - ``tests/test_island.py`` (that case keeps psdm.1 after compaction and fails without the arc, and the two p-taps stop).
   * - V3
     - The committed LEF, Liberty, Verilog and width table were those of the 22-site DFF_X1, and RETDFF2P_X1's LEF was not committed, so the rebuilt check and a pytest test failed.
     - high
     - The views were rebuilt and copied with ``make views``.
     - signoff rebuilt, and ``tests/test_draw.py`` (the width table is current).
   * - V4
     - ``ISLAND_ROWS`` put only taps or the island cell itself beside the island cell. A kit dfxtp_1 between a tap and its register side leaves register devices more than 15 um from a tap (LU.2 in Magic).
     - low
     - Kit and own cells now stand right against the island cell in ``ISLAND_ROWS``, a narrow one on its register side, and the dfxtp_1 case joins ``ISLAND_MISSES``.
     - ``tests/test_island.py`` (which cells stand beside it), ``signoff run signoff/ebbhd_rows.toml --only drc``.
   * - V5
     - README, ``doc/templates.md`` and this table still spoke of DFF_X1's 46 source sites and of island cells not drawn yet.
     - low
     - All three were brought up to date with the runs of this change.
     - Read in the documents.

Review of the retention characterisation and bench
--------------------------------------------------

One fresh reviewer read the changes that characterise RETDFF2P_X1 and describe it in Liberty, the ret2p bench with its figure reader, the two fault patches and their tests, and ``doc/opensta_attributes.md``. Each case was an ngspice run of the extracted cell with the kit's models at the configured GMIN, a run of OpenSTA on the written Liberty, or a run of the bench on a patched copy. The reviewer did not look at layout or extraction, the hd272 form, setup and hold with SAVE high, CLK falling to RESTORE rising, VDDB at another voltage than VDD, mismatch, other corners or the counter block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - SAVE and RESTORE rising at one instant race in the extracted cell. At tt a saved 1 was lost against a 0 clocked in, while a saved 0 won, and the state table said that IQ takes the balloon.
     - medium
     - The state table keeps IQ and BAL where they agree and gives both as unknown where they differ, and the README forbids the two rising together.
     - ``tests/test_sequential.py`` checks every row of the written table against a behavioural model of the cell, over 64 steps.
   * - E2
     - A single ``combinational`` ``non_unate`` arc from RESTORE let OpenSTA time a falling RESTORE to Q (0.504 and 0.335 ns at tt), which never moves Q.
     - medium
     - A ``combinational_rise`` arc of sense ``positive_unate`` for Q rising and a ``combinational_fall`` arc of sense ``negative_unate`` for Q falling, and the Verilog path joins the two.
     - ``tests/test_sequential.py`` (the two arcs and their tables, the specify path, and a path with one edge only, which fails). signoff liberty and arcs on RETDFF2P_X1.
   * - E3
     - SAVE may be high while the register is clocked, and then the balloon follows Q. CLK to Q rise was 5.1% slower (476.1 to 500.5 ps at tt) and each rise and fall cost 97 fJ more, and the tables had SAVE low only.
     - medium
     - CLK to Q and its energy are characterised at both levels of SAVE, as two arcs with ``when`` SAVE and ``when`` !SAVE. The kit comparison takes the arc with SAVE low.
     - ``tests/test_sequential.py`` (two arcs of their own tables and energies, and the comparison's choice). signoff arcs on RETDFF2P_X1.
   * - E4
     - The library has no pulse width check on SAVE or RESTORE and no recovery from RESTORE to CLK. At 150 ps edges SAVE needed 345 ps at tt and 626 ps at ss, longer than CLK's own least pulse, so a 400 ps SAVE at ss loses the save unseen.
     - medium
     - None yet. The README asks for pulses of 5 ns, as the ret2p bench drives them, and the missing checks are a row in ``signoff/pending``.
     - The ret2p bench, with 5 ns pulses at tt and ss.
   * - E5
     - The standing current of an energy window was read at its end, where the next edge begins. The point after it already carried 106 uA, so the 10 ps row of RESTORE to Q fall energy read 17.0 fJ against 31 to 33.5 fJ elsewhere.
     - medium
     - The standing current is the mean over the window's last tenth, short of its last hundredth. Every cell's energy tables change with it.
     - ``tests/test_characterise.py`` (a window whose last point lies 0.03 fs short of its end, with the next edge's current just past it).
   * - E6
     - SAVE's tables give about 0 fJ, while a save that turns the balloon over draws 43.7 fJ at tt and 37.3 fJ at ss (150 ps edges).
     - medium
     - signoff's arcs check measures SAVE with the balloon at Q's level, so the tables keep that definition. The characteriser prints the energy of a turning save for each corner, and the README says that the tables leave it out.
     - ``tests/test_sequential.py`` (the printed figure from made-up windows). In the characterisation of this change the characteriser printed 44.9 fJ at tt and 35 fJ at ss, within 7% of the reviewer's own runs.
   * - E7
     - The ss sleep current reads 4.1 pA extracted against 0.8 pA in the schematic study, unexplained, and the VDDB island's junction to the substrate is in no netlist.
     - medium
     - The difference is the junctions of the balloon and write devices, whose areas the extraction gives. The combined models have no nwell diode, so the kit's ps2nw parasitic model bounds the island's junction.
     - ``tests/test_ret2p.py`` holds the sleep current to single devices at tt and ss, and puts the island's junction under 1 pA at ss.
   * - E8
     - Leakage and energy sum VDD and VDDB with no ``related_pg_pin``, so a tool cannot split them.
     - low
     - Said in the README and in ``doc/opensta_attributes.md``. The VDDB current with VDD off is in ``doc/results.md``.
     - Read in the documents.
   * - E9
     - The bench never checked that the complement reached Q before RESTORE. With the wake-up clock pulses removed, all four rows still passed.
     - low
     - The bench reads Q 1 ns before each RESTORE, and its figure reader stops the run unless Q holds the complement.
     - ``tests/test_ret2p.py`` (Q at 0.9 and 0.8999 of VDD, and at 0.1 and 0.1001).
   * - E10
     - The balloon figure was the higher of BAL and BAL_N, so a balloon that turned over in its sleep still read 1.0.
     - low
     - The bench reads the node that holds the saved value high, BAL_N for a 0 and BAL for a 1.
     - The fault shadow_source_to_vdd still fails ret2p_balloon_holds in ``signoff run signoff/ebb12.toml``.
   * - E11
     - The 1 us VDD up-ramp got about six time points, and S read 0.767 V at its end. Gear integration hid the unresolved wake-up.
     - low
     - The ramps are drawn in ten steps, whose corners bound the time step.
     - ``tests/test_ret2p.py`` runs the bench with trapezoidal steps and with Gear, whose figures must agree within 1%.
   * - E12
     - The save_restore_swapped fault judged ret2p_restores_0 only, though both restore rows fail.
     - low
     - A second entry, save_restore_swapped_saved_1, judges ret2p_restores_1.
     - ``signoff run signoff/ebb12.toml``, faults.

Faults found while building the register core
---------------------------------------------

These came up while the candidates of the register core study were drawn and compacted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Two devices of different widths that share a contact column drew two sets of cuts, which overlapped into one cut 0.185 um tall at the keeper's VDD contact of DFF_X1. signoff's drc passed it.
     - medium
     - A cut that would come closer than licon.2 to one drawn before is left out, so the cuts of the column drawn first stand.
     - ``tests/test_draw.py`` draws every pair of widths of 0.42, 0.515, 0.65 and 0.785 um in both orders.
   * - G2
     - A wire or diffusion that covers part of a cut keeps its whole source length in the target, because the compactor holds the order of the edges of shapes that only touch. A CKN met1 of DFF_X1 kept 2.07 um and a pmos diffusion of the register 3.07 um.
     - low
     - None in the compactor. The recipes draw wires and diffusions that cover a cut whole or stay clear of it, and the longest paths in ``doc/compaction.md`` hold no such arc.
     - Read in the longest paths of the build of this change.
   * - G3
     - A poly pad drawn 0.21 um or more from its own gate line is held poly.2 from it after compaction, as a shape of another net would be, and a contact that touches the gate line keeps its offset from it.
     - low
     - The pads are drawn overlapping their gate lines or less than poly.2 from them, with their cuts clear of the lines.
     - Read in the longest paths of the build of this change.

Review of the register core study
---------------------------------

One fresh reviewer read the changes of the register core study: the new register part and both netlists, the redrawn DFF_X1 and RETDFF2P_X1, parts moved by whole columns, contact columns shared by two widths, the candidate table and its tests, the side-by-side bench and the two regenerated fault patches. Each case was a run of the build, of signoff's drc, lvs, lef and abutment, of ngspice on the extracted cells, or of OpenROAD's router on a one-flop design. The extracted DFF_X1 held its state at both corners for CLK falling in 0.01 to 5 ns, and its hold at ss with a 1.5 ns CLK edge was +75 ps for D falling and 0 ps for D rising, against +175 and +75 ps for the kit's flip-flop. Both patches planted exactly their faults in the extracted netlist. The reviewer did not run the characterisation, the side-by-side bench, setup time, the ret2p bench on the redrawn cell, the other pytest files or hd272 abutment.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - RETDFF2P_X1's CLK pin could not be reached. Its CKP met1 dropped to p_gate_row just past the pin in hd272, and the compactor moved that met1 over the pin in t12. OpenROAD's router stopped on a one-flop design with DRT-0073, no access point for CLK.
     - high
     - CKP runs over the pmos band to the master pass gate's pad and drops straight onto it, so no CKP met1 runs along p_gate_row over the pin. A pin access check looks for an mcon and its met1 landing on each signal pin on an li1 track, m1.2 from other metal and ct.2 from other cuts.
     - ``tests/test_views.py`` checks every signal pin of every t12 cell, and landings 0.14 and 0.135 um from other metal. The old route leaves CLK no landing.
   * - P2
     - A contact column shared by pfets of two widths could keep cuts closer than licon.2, 0.135 um apart for 0.515 and 0.785 um and 0.065 um for 0.515 and 0.65 um. No cell drawn so far has such a pair.
     - medium
     - As G1, a cut closer than licon.2 to one drawn before is left out.
     - ``tests/test_draw.py`` (G1).
   * - P3
     - A part table with a misspelt key, such as ``column = 5``, drew the part where it stands, and a negative number of columns drew shapes left of the cell.
     - low
     - A part table holds only ``name`` and a whole number of columns that is not negative, or the recipe stops.
     - ``tests/test_draw.py``.
   * - P4
     - The candidate table said that the narrowest candidate is kept, and nothing checked it. With DFF_TG at 16 sites it still named DFF_X1.
     - low
     - The build stops when a candidate compacts narrower than the kept one.
     - ``tests/test_compact.py``, with the narrower candidate in either order.
   * - P5
     - The 17-site target of the study was missed with no row in ``signoff/pending``, and ``doc/compaction.md`` had not been regenerated.
     - low
     - The views are regenerated, and each missed target of the study, in sites and in CLK to Q, has a row in ``signoff/pending``.
     - ``tests/test_compact.py`` and ``tests/test_sequential.py`` ask for a row for every miss that ``doc/compaction.md`` and ``doc/results.md`` list.

Review of the characteriser's cut in work
-----------------------------------------

One fresh reviewer read the reworked characteriser, its tests and the Characterisation section of the README against the requirements, and tried to make it write a wrong or optimistic figure. Each case was an ngspice run of the extracted DFF_X1 or RETDFF2P_X1 with the characteriser's own classes, set against a plain bisection with a 1 ps maximum step and 0.25 to 1 ps resolution, or a short script. The reviewer found the 100 ps maximum step within 0.74 ps (0.06%) of a 1 ps step on every CLK to Q delay of DFF_X1 at both corners, and within 3 ps (0.69%) on slews, and the energy shortcuts within 0.6 fJ. Hold, CLK pulse widths and the SAVE pulse agreed with a clock-pulse start within 1.25 ps. The reviewer did not look at signoff's checks, OpenSTA or Yosys, the Verilog checks beyond the lines written, leakage, capacitance or the recovery at ss. W7 and W8 were found while building, and W9 after the change landed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A removal run started from an operating point with CLK high, where the slave keeper's stacked nodes float at 1.736 V, against 0.40 to 0.43 V after any real low phase. At tt the least removal was 50.2 ps against 24.4 ps in the Liberty at the 10 ps edges, and at ss 67.3 ps against 23.3 ps.
     - high
     - A removal run starts at rest with CLK low and has a fast clock pulse before its race.
     - ``tests/test_sequential.py`` (the removal run's edges). In the clean-clone CI run of f3eeb70 the removal at 10 ps edges is 183.4 ps at tt and 333.5 ps at ss, with the short pulse of W2, against the reviewer's 50.2 and 67.3 ps from a clock pulse with RESTORE held high.
   * - W2
     - A RESTORE pulse of its least width (332 ps at tt) that rises at the removal limit (24.4 ps after CLK falls) leaves Q at the register's old level, though each check passes alone. The removal run held RESTORE high to its end.
     - high
     - The removal run's RESTORE pulse is as short as RESTORE's own pulse width, which is searched first, and Q must keep the balloon's level after RESTORE falls.
     - ``tests/test_second_simulation.py`` (at tt with a 1 ps maximum step, Q restores 2 ps past the Liberty's removal with a pulse of the Liberty's width, and misses 5 ps short of it).
   * - W3
     - A setup run from CLK high leaves the input stage's stacked node at 0.998 V, against 1.377 V after clock pulses from rest. DFF_X1's setup of D rising at ss came out 2.0 to 3.5 ps small at every entry.
     - medium
     - A setup run starts at rest with CLK low and has a fast clock pulse before its race.
     - ``tests/test_sequential.py`` (the setup run's edges). In the clean-clone CI run of f3eeb70 DFF_X1's setup of D rising at ss lies within 4 ps of the baseline's table at every entry, which the baseline searched after a clock pulse to within 0.8 to 5 ps.
   * - W4
     - The budgets turn seconds into time points at the baseline's cost per point, but the new runs take longer steps and cost more per point (0.56 against 0.27 ms for DFF_X1 and 0.96 against 0.42 ms for RETDFF2P_X1 on two cores, in the reviewer's reading of two benchmark files), so the budgets do not hold the library to 1,800 s.
     - medium
     - None in the budgets, which the issue sets in time points at the baseline's cost. The README gives the cost per point of the new runs and what the budgets stand for in seconds, and ``target:characterise_core_seconds`` in ``signoff/pending`` holds the shortfall.
     - The clean-clone CI run of f3eeb70 (the README gives the cost per point of each register).
   * - W5
     - Where the excess is flat on the passing side and steep on the failing one (slopes 0.01 and 50), the line through the bracket lands hard by the passing end each time, and the search crept 0.5 ps a trial to its limit.
     - low
     - Where the same end has moved twice running, the next trial halves the bracket.
     - ``tests/test_sequential.py`` (that curve in both orders of slope).
   * - W6
     - The README said that the removal is positive at the 10 ps CLK edge, but the Liberty held -9.0 ps at tt and -33.4 ps at ss with a 150 ps RESTORE edge.
     - low
     - The README gives the measured signs.
     - Read against the Liberty of the clean-clone CI run of f3eeb70.
   * - W7
     - The removal at a 1.5 ns CLK edge and a 10 ps RESTORE edge lies 540 ps from the entry above it, and after 14 trials its bracket was 6.5 ps wide against 2.5 ps, which stopped the run.
     - low
     - A search may take 16 trials.
     - The characterisation of the clean-clone CI run of f3eeb70.
   * - W8
     - The benchmark file named the commit as it stood when the run ended, so edits made while the baseline ran marked it dirty.
     - low
     - The commit is read when the run starts. The baseline was run again from a clean checkout of b35940c.
     - ``tests/test_characterise.py`` (the file names the commit it is given), and ``doc/time_points_baseline.toml``.
   * - W9
     - The README read BUF_X2's Verilog delays at 8 fF, not 16 fF, and let ss_100C_1v60 pass for the slow bound below 100 C.
     - low
     - The README states both.
     - Read against the Verilog writer. The cold runs were not repeated.

