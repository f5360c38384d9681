# Column macro

`layout/column.py` reads the seven drawn blocks' GDS files and places them as one cell, `column`, 149.43 by 596.5 um. Every wire between the blocks is a path written out in the script. The array sits at the top, the pull-up under it, the nine receivers in one row, then the two level shifters, and the bias along the bottom edge. The bias is bare above its ground rail right of its capacitors, so the delay line sits in that corner instead of a row of its own, which saves about 20 um of height.

## Route

Each line leaves its array track on Metal2, crosses on Metal4 at a level of its own and drops on Metal3 through its pull-up source (a via2 on the source's drain strip) into the channel above the receivers. There it crosses once more on Metal4 to its receiver's input. The levels are 2.4 um apart and the two rails of a pair take neighbouring levels. In the lower channel the line that goes farthest takes the top level, so no two lines cross there. In the upper channel the pull-up's order (na1 nab1 na0 nab0 nout nab2 na2 nab3 na3) differs from the array's, and the left-going lines cross the spine and each other at right angles.

The array's `vq_h`, `vddh`, `nrech_h` and `vss` tracks run straight down on Metal2 through the gap in the middle of the pull-up and the gap in the receiver row. `ipu` and `pd_h` come up beside them on Metal4 to the pull-up's bars, `ipu` between two `vss` tracks. `nrech_h` ends on the `nrech` level shifter, which is mirrored so that its output faces the track. Under the receivers each output drops to a Metal5 track of its own and crosses to its pin column, so no output runs beside a line or `nrech_h`. Over the bias `ipu` and `idl` run on Metal5 between `vss` tracks, and `vq_h` and `pd_h` reach their bias tracks on Metal3.

The supplies come in on three 2 um Metal5 rails along the bottom edge. `vddh` climbs the spine to the pull-up and the array, `vss` climbs on the two tracks beside `ipu` and on the array's own track, and `vdd` reaches the receivers over one receiver. The receivers share Metal5 rails across the row. Each receiver keeps 1.8 um between its `vdd` well and the next one's `vddh` well.

Every pin is a shape on the metal's pin purpose with its label, in the top cell: the bottom-edge pins on Metal4 and `spad0` to `spad15` on Metal1 over each tile's `spad` bar. Magic makes a port only from those, so the LEF has all 33 pins.

## What each deck simulates

signoff simulates a listed cell from its extraction wherever a deck places it, and does not look inside it. With `column` listed with its layout, a deck that places the column gets the macro's flat extraction and no leaf of it, while a deck that places a leaf alone gets that leaf's own extraction. Read from the `cells.spice` that signoff writes into each run folder:

| bench | cells in the run's netlist |
|---|---|
| `pattern`, `setup`, `wake`, `idle`, `power`, `modes` | `column` (macro) and the kit's standard cells of the logic interface |
| `noise` | `column` (macro) and a lone `receiver` |
| `startup` | `column` (macro) and the lone `level_shifter`, `bias`, `pullup` and `delay_line` of its bias and load branches |
| `model`, `model_timing` | `column` (macro) and every leaf, because a command bench gets every cell it names; its decks place the macro, and the noise deck a lone receiver |

The model decks no longer include the column's schematic, because the netlist already holds the macro, and the model bench drops that include from the noise deck it reuses. The macro's extraction has its parallel fingers merged like the leaves' (`make merged`): 656 transistors, 598 fingers written as 401 devices.

## Figures

In the clean-clone run of 2b30698 the macro passed the kit's DRC, LVS (384 devices after merging, 33 ports) and the LEF check (33 pins, 149.43 by 596.5 um). Its own row, the lowest level of a quiet line at its receiver while both lines beside it fall, was 0.902, 0.896 and 0.908 VDDH at typ, slow and fast against 0.8. The array's own bench, with the pull-ups and receivers from their schematics and a 10 fF route estimate on each line, gives 0.893 to 0.895. The plan's estimate of about 0.83 at slow for the whole route did not come true, and the two benches differ in too much to say which part of the route makes up for its length. Every row of the column held at every corner on the macro, and the figures that moved are in the README.
