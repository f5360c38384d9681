# Level shifter layout

The level shifter is drawn by `layout/level_shifter.py` in two rows with a routing channel between them. The nmos devices hang from one line at the top of the lower row and the pmos devices stand on one line at the bottom of the upper row. The channel holds every gate contact and one Metal2 track for each inner signal (`in`, `inb`, `xa`, `xb`, `xc`), and the drains cross it on Metal1. Sources run down to the `vss` rail or up to the `vddh` rail.

From left to right the block holds the LV inverter MI1 and MI2, MK, the cross-coupled pair, the first driver stage MB1 and MB2, MLP and the output stage MB3 and MB4. Every device is drawn with `ng = 1`, as in the schematic.

The pair sits mirror-symmetric about its centre line. MN1 faces MN2 and MP1 faces MP2, with the drains (`xa`, `xb`) on the outer strips and the sources on the inner ones. MP2 is a little wider than MP1 in the schematic (1 um against 0.8 um), because that sets the power-up state, so the pmos pair mirrors in position and wiring but not in width. MK sits left of MN1 with its drain joined to MN1's drain over the top of the row. MN1 and MN2 are single 10 um fingers, as tall as MB4, so the lower row did not grow when they were widened from 4 um.

MLP is placed upright (the PCell turned by 90 degrees) beside MB3. Its 20 um gate then runs alongside MB3's 20 um finger and costs no extra area. Its drain at the foot joins the `xb` track, its source at the head joins the `vddh` rail, and its gate is tied down to the `vss` rail on Metal1.

The LV inverter has its own NWell on `vdd` with a tap above MI1, outside the thick oxide, which covers everything from MK to the right edge and reaches 0.6 um below the 10 um fingers. The `vddh` well has a tie along its head and a second one at its foot, 0.6 um above the pmos line so that its strap clears the drains of MP1 and MP2 (see "Level shifter well tie out of latch-up reach").

The block is 15.4 um by 39.1 um (604 um2), as before the faster sizes. Most of the height comes from the single 20 um finger of MB3 and the 10 um fingers of MN1, MN2 and MB4. Folding these into fingers would roughly halve the height, but it changes `ng` in the schematic, so the sheet has to change first.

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
| `shift_fall` | `out_h` falling to 10% of VDDH | 1.0 ns |
| `shift_rise` | `out_h` rising to 90% of VDDH | 1.25 ns |

The figures come from `signoff run signoff/level_shifter.toml` on the extracted layout. The earlier sizes are those of the clean-clone CI run of commit 6161813, which judged the worse edge against 2.0 ns.

| corner | fall, earlier sizes (ns) | rise, earlier sizes (ns) | fall (ns) | rise (ns) |
|---|---|---|---|---|
| typ | 0.867 | 0.957 | 0.511 | 0.885 |
| slow | 1.495 | 1.157 | 0.876 | 1.071 |
| fast | 0.660 | 0.884 | 0.400 | 0.810 |

The falling edge at slow used to split into 0.09 ns through the LV inverter to `inb`, 0.79 ns for MN2 to pull `xb` down against MP2 and MLP, 0.44 ns for MB1 and MB2 to turn `xc` round, and 0.19 ns for MB4 to take `out_h` to 10%. The pair's flip from the VDD side was the largest share, and an HV nmos with 1.08 V on its gate at -40 C gives little current for its width, so MN1 and MN2 went from 4 to 10 um and MI1 from 0.6 to 3 um to turn the wider gate on as fast. With the stronger pull-down the pair could take a stronger MP2 (1 um), which lifts `xb` on the rising edge. MB1 went from 4 to 6 um against MB2's 2 um, so `xc` starts to rise while `xb` is still high on its way down. The output stage is unchanged, because a wider MB3 or MB4 loads `xc` by more than it gains at `out_h`.

The static current is unchanged. MLP alone draws current from `vddh`, about 1.4 uA at slow and 1.6 uA at fast while `out_h` is low.

The plan budgets 0.8 ns at slow for the kit cells, the shifter and the line on the falling edge of `nrech_h` (to VDDH/2 at the far pixel), and 1.0 ns for the rise to 90% (the 1 ns co-simulation delay aside). The column's edge run gives 0.99 and 1.24 ns (see "Level shifter misses the falling budget"), so both budgets are still missed.

## Column with the resized shifter

These come from single `signoff sim signoff/moorbus.toml` runs on the merged extractions after `make all`, one ngspice thread each, against the clean-clone run of 2357136.

| bench | corner | figure | earlier | resized | CPU (s) |
|---|---|---|---|---|---|
| `model_timing` | slow | `nrech_fall_ns` | 2.58 ns | 1.99 ns | 36 |
| `model_timing` | slow | `nrech_rise_ns` | 2.32 ns | 2.24 ns | |
| `model_timing` | slow | model dead time | 40.5 ns | 40.4 ns | |
| `pattern` | slow | errors | 0 | 0 | 157 |
| `pattern` | slow | dead time | 40.3 ns | 40.2 ns | |
| `pattern` | slow | edge | 0.72 ns | 0.72 ns | |
| `pattern` | slow | collision margin, worst phase | 5.4 ns | 5.44 ns | |
| `pattern` | slow | arming margin | 1.47 ns | 2.06 ns | |
| `power` | typ | active power | 0.216 mW | 0.216 mW | 50 |
| `idle` | fast | power-down current | 0.091 uA | 0.107 uA | 40 |
| `startup` | slow | `nrech_h` without VDD, share of VDDH | 0.9996 | 0.9996 | 102 |
| `startup` | slow | re-arming without VDD | 113 ns | 113 ns | |
| `startup` | slow | bias start-up | 204 ns | 205 ns | |

The dead time hardly moves, because the recharge pulse is still two clock cycles and the window still closes on the rising edge alone. The power-down current rose by 16 nA, which is the leakage of the wider MI1, MN1 and MN2 in both shifters.
