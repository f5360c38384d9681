# Pixel tile and array layout

The pixel tile is drawn by `layout/pixel.py`. It is 27.4 um wide and exactly 25 um tall, the column pitch, and holds the nine HV devices of the pixel schematic at their schematic sizes. The column's tracks run up the tile on Metal2 and continue across its top and bottom edges. Everything inside the tile is wired in Metal1 and poly, so a track only meets the tile where a via is drawn.

From left to right the tracks are:

    vq_h  vddh  nrech_h  vss  nout  na0 nab0  na1 nab1  na2 nab2  na3 nab3

The two rails of each pair sit side by side. `nrech_h` has `vddh` on one side and `vss` on the other, so no line runs beside it, and `vq_h` sits at the edge behind `vddh`, away from both the lines and `nrech_h`. The lines are 0.3 um wide on a 2.4 um pitch. The static tracks sit closer, and `vddh` and `vss` are 0.8 um wide.

The five open drains (MP and MA0 to MA3) form one row near the bottom of the tile, MP under `nout` and each MA centred between the two rails of its pair. Their gates are joined by one poly bar underneath, which the sense inverter drives from the left. Each MA drain rises to a short Metal1 stub that runs under both rails of its pair with no via. The array puts the via, so the same tile serves every position. The sense inverter, MR and MQ sit above the row, with MQ standing upright so that its 10 um gate fits the tile's height. The PMOS devices share one NWell, tied by an ntap under the `vddh` via, and a ptap along the bottom edge carries `vss`.

`layout/pixel_array.py` runs the tile's drawing code once, places sixteen copies in one orientation, draws the thirteen tracks over the whole 400 um and adds the address vias. Pixel k gets its bit j via on `na[j]` when bit j of k is 1 and on `nab[j]` otherwise, as in `column/pixel_array.spice`. Every track is 400 um long. Each address rail gets eight vias and `nout` gets sixteen.

| port | tile | array |
|---|---|---|
| `spad` | Metal1 bar joining MQ, MR and the sense gates | `spad0` to `spad15`, one on each tile's bar |
| `bit0` to `bit3` | Metal1 stub of each address drain | none, strapped to `na[j]` or `nab[j]` |
| `nout`, `nrech_h`, `vq_h` | Metal2 track | Metal2 track, bottom end |
| `na0` to `na3`, `nab0` to `nab3` | none | Metal2 track, bottom end |
| `vddh`, `vss` | Metal2 track | Metal2 track, bottom end |

The array script imports `layout/pixel.py`, so the array must be rebuilt when the tile changes. Nothing else has to be built first.

## Results

Both configurations were run with `signoff run`, and each passed DRC and LVS. Extraction is capacitance only.

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| `recharge` (`signoff/pixel.toml`), ns | 2 or less | 1.11 | 1.38 | 0.92 |
| `crosstalk` (`signoff/pixel_array.toml`), share of VDDH | 0.8 or more | 0.856 | 0.854 | 0.860 |

The recharge bench (`benches/pixel_recharge.sp`) fires pixel 1111 on the bench SPAD with its lines on the pull-up and 120 fF each, then drives `nrech_h` with a 0.3 ns edge through 1 kOhm into 80 fF, which stands for the rest of the extracted `nrech_h`. The figure runs from `nrech_h` at VDDH/2 to the cathode at VDDH - 0.25 V.

The crosstalk bench (`benches/pixel_array_crosstalk.sp`) holds the extracted array, the pull-up, nine receivers and the 10 fF route estimate on each line. Pixel 0 fires, which leaves `na0` to `na3` quiet with a falling line on each side, and the figure is the lowest of the four. The same run first pulses `nrech_h` with no pixel fired, which is when `nout` is quiet next to it behind the `vss` track. `nout` stayed above 0.9999 VDDH there.

The line pitch sets the crosstalk. A copy of the array at a 2.0 um pitch gave 0.824 VDDH at slow, against 0.854 at 2.4 um.

## Extracted wiring

Magic's wiring capacitance on each net of the array, from `signoff extract signoff/pixel_array.toml pixel_array`. The drain junctions and the gates are in the device models and are not included.

| net | wiring (fF) | largest parts |
|---|---|---|
| `nout` | 39.0 | 28.1 to `vss`, 8.0 to `na0` |
| `na0` | 36.8 | 18.6 to `vss`, 8.6 to `nab0`, 8.0 to `nout` |
| `na1`, `na2`, `na3` | 36.6 | 18.6 to `vss`, 8.6 to the own complement, 8.0 to the rail of the pair below |
| `nab0`, `nab1`, `nab2` | 36.6 | 18.6 to `vss`, 8.6 to the own true rail, 8.0 to the rail of the pair above |
| `nab3` | 36.6 | 26.8 to `vss`, 8.6 to `na3` |
| `nrech_h` | 57.3 | 30.8 to `vddh`, 23.1 to `vss` |
| `vq_h` | 68.1 | 46.9 to `vddh`, 20.4 to `vss` |

With the sixteen MR gates, `nrech_h` draws the charge of about 85 fF over a full swing (83 fF at slow, 87 fF at fast), measured by driving it in the extracted array.
