# Row templates

Every ebb12 cell is drawn in the hd272 source row and mapped to the t12 target row. Both rows use the kit's layer names, a 0.005 um grid and a 0.46 um site. The values below are read by the generator and the retargeter from `templates/hd272.toml` and `templates/t12.toml`, which hold the same numbers.

## Edges

All values are in um, with y measured from the VSS rail centre at the bottom edge of the cell.

| Item | hd272 | t12 |
|---|---|---|
| Row height | 2.72 | 4.08 (12 tracks of 0.34) |
| Site | unithd (kit) | ebb12, 0.46 by 4.08, SYMMETRY Y |
| met1 rails | 0.48 wide, centred on 0 and 2.72 | 0.48 wide, centred on 0 and 4.08 |
| li1 rails | 0.17 wide, centred on 0 and 2.72 | 0.17 wide, centred on 0 and 4.08 |
| mcon on rails | x = 0.23 + 0.46 k | same |
| li1 pin tracks | x = 0.23 + 0.46 k | same |
| nmos band | 0.37 to 0.885 (W up to 0.515) | 0.37 to 0.885 (W up to 0.515) |
| pmos band | 1.565 to 2.35 (W up to 0.785) | 2.925 to 3.845 (W up to 0.92) |
| Poly contact row | centred on 1.16 | centred on 1.71, the map of 1.16 |
| Two poly contact rows, where every device is 0.42 wide | centred on 1.065 (n gates) and 1.61 (p gates) | centred on 1.425 and 2.97 |
| Row nwell | 1.305 to 2.91, 0.19 past each side | 2.745 to 4.27, 0.19 past each side |
| nsdm | -0.19 to 1.015 | -0.19 to 1.015 |
| psdm | 1.355 to 2.91 | 2.795 to 4.27 |
| hvtp strip | 2.53 to 2.91 over the whole width | none |
| VDDB track | met2, 0.28 wide, centred on 1.36 | met2, 0.28 wide, centred on 2.04 |
| Island (nwell) | 0.42 to 1.26 in the upper row of a two-row cell, 1.92 inside each side edge | 0.635 to 1.475, 0.635 inside each side edge |
| Island devices | 0.60 to 1.08 | 0.815 to 1.295 |
| nmos band of an island cell | 0.37 to 0.885 | 0.585 to 1.1 |
| nsdm of an island cell | -0.19 to 1.015 | -0.19 to 1.225 |
| areaid.standardc, prBoundary | the cell outline | the cell outline |

## Why the edges lie where they do

- The hd272 nwell and implant edges copy the kit's, so hd272 cells abut sky130_fd_sc_hd cells on unithd.
- Kit cells carry hvtp from 1.25 up to the top edge over their whole width. A cell without hvtp there leaves a kit cell's hvtp corner touching a diagonal kit neighbour's, which fails hvtp.1 and hvtp.2. Every hd272 cell therefore carries an hvtp strip across its top edge, 0.38 tall and centred on the edge like the nwell overhang, and the pmos band ends 0.18 under it (half of Magic's 0.36 rule between a marked and an unmarked pfet).
- lvtn round the lvt nfets is grown by 0.18 and must stay 0.19 off the VSS edge, or the markers of two cells flipped across that rail meet corner to corner. The nmos band of both rows therefore starts at 0.37.
- The t12 pmos band keeps its distance from the VDD rail, and the hd272 pmos band keeps the same distance, so a pfet moves rigidly by 1.36 and never changes W. The nmos bands share their top edge, so an nfet keeps its y.
- E_nw is the pmos band bottom less the 0.18 nwell enclosure of pdiff (difftap.8). An island from 0.635 to 1.475 then clears the row nwell by exactly the 1.27 of nwell.2a.
- A drain contact column keeps its li1 0.17 (li.3) from a rail of another net, so a drain near a rail may hold fewer contacts than its diffusion could.
- Implants are full-width stripes. Round a tap they are turned over across the tap grown by 0.125 (nsd.5a) on every side, pushed to a side edge when within 0.38 of it. A piece left under 0.38 wide or tall (nsdm.2, psdm.2) is dropped, and the build stops if such a piece covers diffusion.
- lvtn and hvtp are drawn round each marked gate, grown by 0.18 (half of Magic's 0.36 rule between a marked and an unmarked FET), and merged where two markers come closer than 0.38. A marker is pushed to a side edge when it comes within 0.38 of it, because a neighbour's marker may reach that edge. The build stops when an unmarked gate lies within 0.18 of a marker, or an lvt gate within 0.74 (lvtn.9) of an hvt gate.
- With every device 0.42 wide, an n gate can be contacted at 1.065, licon.14 (0.19) over the nfet, and a p gate at 1.61, 0.235 under the pfet (pc to pdiff in Magic). Both contacts then fit in one column, with poly pads 0.215 apart. DFF_X1 uses both rows.
- npc is each poly contact grown by 0.1, the grow that Magic applies when it writes GDS. Pieces closer than 0.27 (npc.2) are merged into one, and a piece is pushed to a side edge when it comes within 0.27 of it, because the kit's npc reaches its cells' edges.

## Islands

An island is the VDDB nwell that holds the shadow pfets and their VDDB tap. It must clear every other nwell by 1.27 (nwell.2a), including those of a copy of its own cell mirrored across either rail or side edge. In t12 the island lies 0.635 inside every edge of its cell, so two islands across a shared edge are 1.27 apart, and its top at 1.475 is 1.27 under E_nw, so the row nwell runs unbroken over it. The template test mirrors the island across both rails and both side edges and fails when any gap drops below 1.27, as it does for the island of the first plan at 0.20 to 1.04.

An hd272 island in a single row cannot abut kit cells. A kit cell flipped across the VDD rail brings its nwell down to 2 x 2.72 - 2.91 = 2.53, while the island top must be at least 0.635 + 0.84 = 1.475, which leaves 1.055 against the 1.27 that nwell.2a needs. hd272 island cells are therefore two rows high about their VSS rail:

- The lower row is an empty flipped row, with its rails, row nwell, hvtp strip and implant stripes, so its corners meet kit cells as the kit's own rows do and no other island comes within 1.27 across the shared VSS rail.
- The upper row holds every device. The island sits at 0.42 to 1.26, 1.27 under the nwell of a kit cell flipped across the VDD rail.
- The row nwell is cut over the island's x range and 1.27 beyond it. A piece left beside the cut that holds no pfet or tap is dropped, because it would carry no tap. The inset of 1.92 keeps a neighbour's 0.19 overhang, and a 0.84 piece of the cell's own row nwell where there is one, 1.27 from the island.
- The island psdm is joined to the row psdm at 1.355 over the pfets' x range, and the nsdm stripe is cut round it.
- The generator stops on an island narrower than nwell.1 or closer to a side edge than the inset.

The retargeter maps the upper row and drops the lower one, which holds only its rails and wells. In an island cell the lower band, from the nmos band to the island top (0.37 to 1.26 in hd272), moves up by 0.215 as one rigid group, so the island lands on 0.635 to 1.475 and the nfets on 0.585 to 1.1. The map keeps the rails in place and stretches from the rail to the nmos band and from the island top to the pmos band. The island cell's poly contact rows then map to 1.28 and 1.375 against 1.425 and 1.71 in other cells, so the compactor keeps every poly contact of an island cell npc.2 and its npc grow from the side edges, and its npc never reaches a neighbour's at another height.

Within a cell, island actives are known by the island nwell, not by their y, because the nmos band of an island cell overlaps the island's height. The compactor holds each island active the inset and its nwell enclosure from the side edges, every other active difftap.9 from the well, and the island at least nwell.1 wide.

A cell with an island carries the VDDB line on met2 over its full width on the VDDB track, with the VDDB pin on it. Met1 that lands only vias follows the met2 map. Met1 that joins an mcon to a via stretches with the device map, and the retargeter stops if the via's enclosure shrinks.

## Known faults of the two-row hd272 form

Two placements of hd272 island cells fail DRC, and both are kept in `ISLAND_MISSES` of `signoff/ebbhd_rows.toml` as listed misses. t12 has neither, because its island needs no cut and its cells are narrower.

- Two island rows that meet across a VDD rail, with their nwell cuts less than 1.27 apart in x, leave nwell of the two rows facing each other across the gap (nwell.2a, hvi.5). Island rows meet so only where a flipped island cell stands right above an unflipped one.
- RETDFF2P_X1 is 30.36 um wide in hd272. Its row taps at 18.51 keep every device right of about 3.5 um within 15 um of a tap, so a tap must stand within about 11 um of its register side, which the kit's dfxtp_1 between them leaves. A second island cell meeting it at that side leaves register devices more than 15 um from any tap (LU.2, LU.3).

## Runs that prove the edges

The edges above are proven by these runs on the cells built so far (INV_X1, BUF_X2, TIE_X1, TAP_X1, FILL_X1, DFF_X1 and RETDFF2P_X1):

- `signoff run signoff/ebbhd.toml --only drc,abutment,lvs,lef` passes drc and abutment for the one-row hd272 cells with the kit's nand2_1, dfxtp_1 and fill_1 in every flip, and lvs and lef for all of them. It cannot lay the two-row island cell (see `signoff/pending`).
- `signoff run signoff/ebbhd_rows.toml --only drc` passes on `ISLAND_ROWS`, where `python3 -m ebb.rows` lays RETDFF2P_X1 in all four turns directly beside nand2_1, dfxtp_1, fill_1, INV_X1 and FILL_X1, and beside itself where their cuts meet, with taps beyond its neighbours and one-row cells across both VDD rails.
- `signoff run signoff/ebb12.toml` passes drc and abutment for every t12 cell, RETDFF2P_X1 included.
