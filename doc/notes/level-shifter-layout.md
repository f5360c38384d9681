# Level shifter layout

The level shifter is drawn by `layout/level_shifter.py` in two rows with a routing channel between them. The nmos devices hang from one line at the top of the lower row and the pmos devices stand on one line at the bottom of the upper row. The channel holds every gate contact and one Metal2 track for each inner signal (`in`, `inb`, `xa`, `xb`, `xc`), and the drains cross it on Metal1. Sources run down to the `vss` rail or up to the `vddh` rail.

From left to right the block holds the LV inverter MI1 and MI2, MK, the cross-coupled pair, the first driver stage MB1 and MB2, MLP and the output stage MB3 and MB4. Every device is drawn with `ng = 1`, as in the schematic.

The pair sits mirror-symmetric about its centre line. MN1 faces MN2 and MP1 faces MP2, with the drains (`xa`, `xb`) on the outer strips and the sources on the inner ones. MP2 is a little wider than MP1 in the schematic, because that sets the power-up state, so the pmos pair mirrors in position and wiring but not in width. MK sits left of MN1 with its drain joined to MN1's drain over the top of the row.

MLP is placed upright (the PCell turned by 90 degrees) beside MB3. Its 20 um gate then runs alongside MB3's 20 um finger and costs no extra area. Its drain at the foot joins the `xb` track, its source at the head joins the `vddh` rail, and its gate is tied down to the `vss` rail on Metal1.

The LV inverter has its own NWell on `vdd` with a tap above MI1, outside the thick oxide, which covers everything from MK to the right edge. The `vddh` well has a tie along its head and a second one at its foot (see "Level shifter well tie out of latch-up reach").

The block is 15.4 um by 39.1 um (604 um2). Most of the height comes from the single 20 um finger of MB3 and the 10 um finger of MB4. Folding these two into fingers would roughly halve the height, but it changes `ng` in the schematic, so the sheet has to change first.

| port | where it is labelled |
|---|---|
| `in` | Metal2 track in the channel, at the LV inverter's gate |
| `out_h` | Metal1 drain wire of MB3 and MB4, in the channel |
| `vdd` | Metal1 on the LV well tap, above MI1 |
| `vddh` | Metal1 rail and ntap along the top edge |
| `vss` | Metal1 rail and ptap along the bottom edge |

## Delay

The figure is the row `shift_delay` (limit 2.0 ns), from the testbench `benches/level_shifter_delay.sp`. A kit `sg13g2_buf_4` on VDD drives `in`, and `out_h` carries the `nrech_h` gates of sixteen pixels and 67 fF for the pixel array's track (57 fF of extracted wiring and the 10 fF route estimate of the column). Each edge is measured from `in` at VDD/2, to `out_h` at 10% of VDDH falling and at 90% rising.

The first figures below were taken with 90 fF on the track, the column's estimate before the array was drawn: the extracted ones from `signoff run signoff/level_shifter.toml` and the schematic ones from `signoff sim signoff/level_shifter.toml delay --corner CORNER --schematic`. The last two columns come from the clean-clone CI run of commit 6161813, with 67 fF.

| corner | schematic fall, 90 fF (ns) | schematic rise, 90 fF (ns) | extracted fall, 90 fF (ns) | extracted rise, 90 fF (ns) | extracted fall, 67 fF (ns) | extracted rise, 67 fF (ns) |
|---|---|---|---|---|---|---|
| typ | 0.889 | 0.990 | 0.884 | 0.980 | 0.867 | 0.957 |
| slow | 1.474 | 1.160 | 1.513 | 1.185 | 1.495 | 1.157 |
| fast | 0.695 | 0.927 | 0.675 | 0.904 | 0.660 | 0.884 |

Extraction finds 20 fF of wiring capacitance over all nets. As in the pull-up, the extracted block is slightly faster at typ and fast, because the schematic carries the models' pre-layout overlap estimate.

The falling edge at slow is the worse one. On the extracted netlist it splits as follows, each step taken at the half swing of its node: 0.09 ns through the LV inverter to `inb`, 0.79 ns for MN2, with 1.08 V on its gate, to pull `xb` down against MP2 and MLP, 0.44 ns for MB1 and MB2 to turn `xc` round, and 0.19 ns for MB4 to take `out_h` to 10%. The rising edge at slow splits into 0.16 ns to `xa`, 0.56 ns to `xb`, 0.20 ns to `xc` and 0.27 ns to `out_h` at 90%. The pair's flip from the VDD side is therefore the largest share of the falling edge that the dead-time work wants to shorten.
