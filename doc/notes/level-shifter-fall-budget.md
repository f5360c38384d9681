# Level shifter misses the falling budget

The dead-time plan gives the `nrech_h` path 0.8 ns at slow from the logic's output to VDDH/2 at the far pixel, and 1.0 ns back to 90% of VDDH. With the resized shifter the column's edge run at slow gives 0.99 ns falling and 1.24 ns rising (`nrech_fall_ns` 1.986 and `nrech_rise_ns` 2.240 with the 1 ns co-simulation delay), against 1.58 and 1.32 ns before. The shifter's own falling edge is 0.88 ns to 10% of VDDH.

The cause is the pair. MN2 pulls `xb` down from a 1.08 V gate, where an HV nmos at -40 C is barely on, and it fights MP2 until `xa` has risen. After it come two HV inverters, each about 0.15 to 0.2 ns at slow. We tried these on the schematic at slow, with the wiring estimated (about 5% slower than the extraction):

| change | fall (ns) | rise (ns) |
|---|---|---|
| earlier sizes | 1.58 | 1.27 |
| MN1 and MN2 at 8 to 16 um, MI1 at 2 to 3 um | 0.93 to 1.02 | 1.2 to 1.6 |
| the same with MB1 and MB2 skewed further (8 or 12 um against 1 to 2 um) | 0.82 to 0.90 | 1.36 to 1.62 |
| four driver stages, so `xb` carries a 1.5 um inverter | 0.88 to 1.06 | 1.24 to 1.44 |
| 10 to 40 fF from `in` to `xb`, to kick `xb` on each edge | 1.13 to 1.87 | 1.43 to 2.11 |
| chosen sizes (MN 10 um, MI1 3 um, MP1 0.8 um, MP2 1 um, MB1 6 um) | 0.99 | 1.22 |

Every faster fall costs rise, because MP2 alone lifts `xb` on the rising edge and every gain in MP2 is a loss for MN2. The capacitor makes both edges slower, because `in` swings only 1.08 V and the capacitor adds to the 3 V swing of `xb`. Pairs wider than 10 um also need folded fingers and a new layout. Reaching 0.8 ns will take a change of circuit (for example, an output pull-down that does not wait for the pair to flip), not sizes.

The dead time at slow turned out to be set by the rising edge once the recharge pulse was one cycle long, because the lines come back within the pulse and its rise. The falling edge was therefore traded for the rising one: the three-stage driver from `xa` (note "Three-stage driver from xa stopped the start-up runs") makes the rise much faster and the fall slower, and the falling budget of 0.8 ns stays missed on purpose.
