# Level shifter layout

The level shifter is drawn by `layout/level_shifter.py` in two rows with a routing channel between them. The nmos devices hang from one line at the top of the lower row and the pmos devices stand on one line at the bottom of the upper row. The channel holds every gate contact and one Metal2 track for each inner signal (`in`, `inb`, `xa`, `xb`, `xc`, and `xd` at the height of `xb` right of MLP), and the drains cross it on Metal1. Sources run down to the `vss` rail or up to the `vddh` rail.

`out_h` is driven from `xa` through three HV inverters (MB1 and MB2 to `xd`, MC1 and MC2 to `xc`, MB3 and MB4 to `out_h`). On the rising edge `out_h` then waits only for MN1 to pull `xa` down, and no longer for MP2 to lift `xb`. From left to right the block holds the LV inverter MI1 and MI2, MK, the cross-coupled pair, MLP and the three driver stages. Every device is drawn with `ng = 1`, as in the schematic.

The pair sits mirror-symmetric about its centre line. MN1 faces MN2 and MP1 faces MP2, with the drains (`xa`, `xb`) on the outer strips and the sources on the inner ones. MP1 and MP2 are both 0.8 um now, so the pmos pair mirrors in width as well as in position and wiring. The power-up state comes from MLP and MK, which take `xb` up and `xa` down whenever VDD is absent. MK sits left of MN1 with its drain joined to MN1's drain over the top of the row. MN1 and MN2 are single 10 um fingers, as tall as MB4.

MLP is placed upright (the PCell turned by 90 degrees) between the pair and the driver. Its drain at the foot joins the `xb` track, its source at the head joins the `vddh` rail, and its gate is tied down to the `vss` rail on Metal1.

The LV inverter has its own NWell on `vdd` with a tap above MI1, outside the thick oxide, which covers everything from MK to the right edge and reaches 0.6 um below the 10 um fingers. The `vddh` well has a tie along its head and a second one at its foot, 0.6 um above the pmos line so that its strap clears the drains of MP1 and MP2 (see "Level shifter well tie out of latch-up reach").

The block is 18.3 um by 39.2 um (717 um2). Most of the height comes from the single 20 um finger of MB3 and the 10 um fingers of MN1, MN2 and MB4.

| port | where it is labelled |
|---|---|
| `in` | Metal2 track in the channel, at the LV inverter's gate |
| `out_h` | Metal1 drain wire of MB3 and MB4, in the channel |
| `vdd` | Metal1 on the LV well tap, above MI1 |
| `vddh` | Metal1 rail and ntap along the top edge |
| `vss` | Metal1 rail and ptap along the bottom edge |

## Delay

Two rows judge the block, one for each edge, from the testbench `benches/level_shifter_delay.sp`. A kit `sg13g2_buf_4` on VDD drives `in`, and `out_h` carries the `nrech_h` gates of sixteen pixels and 67 fF for the pixel array's track (57 fF of extracted wiring and the 10 fF route estimate of the column). Each edge is measured from `in` at VDD/2.

| row | edge | limit |
|---|---|---|
| `shift_fall` | `out_h` falling to 10% of VDDH | 1.5 ns |
| `shift_rise` | `out_h` rising to 90% of VDDH | 0.75 ns |

The figures come from `signoff run signoff/level_shifter.toml` on the extracted layout. The two-stage driver (MB1 and MB2 on `xb`) is the one of the earlier column runs, and the single row of the clean-clone run of 6161813 judged the worse edge against 2.0 ns.

| corner | fall, two-stage driver (ns) | rise, two-stage driver (ns) | fall, three stages (ns) | rise, three stages (ns) |
|---|---|---|---|---|
| typ | 0.511 | 0.885 | 1.035 | 0.429 |
| slow | 0.876 | 1.071 | 1.307 | 0.631 |
| fast | 0.400 | 0.810 | 0.919 | 0.358 |

With the two-stage driver the rising edge at slow was mostly MP2 lifting `xb` (about 0.48 ns of 1.14 ns on the schematic), so `out_h` now follows `xa`, which MN1 pulls down from the VDD side. The falling edge pays for it, because `xa` rises through MP1 only after `xb` has fallen. In the column the dead time at slow is set by the rising edge, since the lines come back before the pulse and the rise are over, so the fall was given up for the rise (see "Level shifter misses the falling budget"). MP2 went from 1 um to 0.8 um, MB1 and MB2 to 3 um and 1 um on `xa`, the new stage MC1 and MC2 is 3 um and 4 um, and the output stage stays at 20 um and 10 um.

The static current is unchanged. MLP alone draws current from `vddh`, about 1.4 uA at slow and 1.6 uA at fast while `out_h` is low.

## Column with the three-stage shifter

The column's edge run (`model_timing`) at slow gives `nrech_fall_ns` 2.41 ns and `nrech_rise_ns` 1.80 ns from the clock edge (1 ns of it the co-simulation's output delay), against 1.99 and 2.24 ns with the two-stage driver and 2.58 and 2.32 ns with the shifter of the clean-clone run of 2357136. The column figures with it are in the README.
