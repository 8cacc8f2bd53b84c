# ebb12

ebb12 is a SKY130 standard-cell library of state-retention and timing-monitor flip-flops on a 12-track row (4.08 um high, 0.46 um site), together with the Python tool that builds it. Each cell is drawn by a gdstk generator in a 2.72 um source row that abuts sky130_fd_sc_hd, then retargeted to the 12-track row. The retargeter maps rails, wells, implants and tracks to the new row and writes GDS, a Magic .mag view and LEF.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make         # installs the Python packages, draws, retargets and exports every cell into build/
make test    # runs pytest, then signoff on the source cells and on the library
```

`make views` copies rebuilt LEF and the width table into `lef/` and `doc/` for committing, and `make rules` regenerates `rules/sky130A.csv` from the kit.

The project needs these tools, which it finds on PATH: `signoff`, Magic, Netgen, KLayout and ngspice, with the sky130A kit under `$PDK_ROOT`. Python 3.11 and the packages gdstk, numpy and networkx (all from PyPI) are used. OR-Tools is not used.

## Sign-off

The library is judged by the `signoff` command, configured in `signoff/ebb12.toml` (which includes the locked `signoff/ebb12.limits.toml`) and `signoff/ebbhd.toml` for the source cells. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until every cell, specification row and fault is built, the run ends in SIGNOFF OPEN, and each open item is listed with its reason in `signoff/pending`, which CI prints.

## Status

| Cell | Drawn | drc, abutment, lvs, pex, lef, original | Liberty |
|---|---|---|---|
| INV_X1 | yes | pass (hd272 and t12) | not yet |
| TIE_X1 | yes | pass (hd272 and t12) | not yet |
| TAP_X1 | yes | pass (hd272 and t12) | none needed |
| FILL_X1 | yes | pass (hd272 and t12) | none needed |

Every other cell of the specification is still on the pending list. The retargeter keeps x unchanged (the naive stretch), and compaction in x is not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| `ebb/rules.py`, `rules/sky130A.csv` | Rule table read from the kit's Magic tech file and KLayout deck (the CSV is generated) |
| `templates/`, `ebb/template.py` | The hd272 and t12 row templates |
| `ebb/draw.py`, `ebb/recipes/` | Device primitives, derived layers and one recipe a cell |
| `ebb/retarget/` | y map, retargeter, LEF writer and Magic export |
| `ebb/build.py` | Builds every cell into `build/` |
| `cells/` | Schematics (written apart from the layout) and Verilog models |
| `lef/` | Committed LEF, compared with the rebuilt LEF by signoff |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `tests/`, `tests/faults/` | pytest tests and fault patches |
| `doc/` | Templates, cell widths and the design review |
