# Pull-up layout

The pull-up is drawn in three rows by `layout/pullup.py`. The top row holds the reference diode MD and the nine sources, all 1u/0.45u HV PMOS fingers with their gates on one poly bar per device and one Metal1 `ipu` bar under the row. Each source has six fingers against MD's one, so it gives six times `ipu` (about 200 uA at typical). Under each source sits its switch (four 4u fingers, gates on a Metal1 `pd_h` bar). The line is taken from the switch's two inner drain strips, which share their diffusion, so the outer strips sit on the source side and add nothing to the line. Under each switch the line runs down on Metal2 past its clamp, which sits beside the line on the third row. The sources and switches share one NWell, tied by a 1 um ntap along the `vddh` rail above the row. The clamps' `vss` rail lies on a ptap along the bottom edge, so `vss` is the block's only substrate tie.

The mirror row reads, from left to right:

    dummy  MSA1 MSB1 MSA0 MSB0  dummy(6)  MD  MSO  MSB2 MSA2 MSB3 MSA3  dummy

The block measures 65.8 by 14.5 um. MD sits exactly at the centre of the row. The two address pairs on each side mirror each other about MD, so pair 0 faces pair 2 and pair 1 faces pair 3, and the true and complement sources of a pair are neighbours, so a gradient moves both rails of a pair alike. MSO sits next to MD, and a six-finger dummy on the other side of MD balances it, so both halves hold 30 fingers besides the end dummies. The pairs' centroids fall exactly on MD, and MSO alone moves the centroid of all nine sources by 0.43 um. Every dummy has its gate, source and drain on `vddh`, and netgen drops it.

| port | where it is labelled |
|---|---|
| `nout`, `na0`..`na3`, `nab0`..`nab3` | Metal2, bottom edge, each under its own source |
| `ipu` | Metal1 bar under the mirror row |
| `pd_h` | Metal1 bar over the switches, joined on Metal2 at the left edge to the clamp gates |
| `vddh` | Metal1 rail and ntap along the top edge |
| `vss` | Metal1 rail and ptap along the bottom edge |

## Line rise

The figure is the row `line_rise` (limit 8 ns), from the testbench `benches/pullup_rise.sp`. The extracted figures come from `signoff run signoff/pullup.toml` on commit 19f1006 and the schematic figures from `signoff sim signoff/pullup.toml rise --corner CORNER --schematic` on the same tree. The figures of the three-finger sources are given for comparison, from the clean-clone run of 2357136.

| corner | schematic (ns) | extracted (ns) | extracted, three-finger sources (ns) |
|---|---|---|---|
| typ | 2.50 | 2.40 | 4.47 |
| slow | 2.62 | 2.52 | 4.74 |
| fast | 2.37 | 2.27 | 4.20 |

The extracted block is about 0.1 ns faster than the schematic, although the extraction adds wiring capacitance (74 fF over the block). This is expected, because the kit's HV models add an estimate of overlap and fringe capacitance to every device while `pre_layout=1` (the schematic), and the extracted devices come with `pre_layout=0` and their real junction areas.

## In the column

Doubling the sources changes what the column sees in three places. A released line comes back sooner, the open drains must pull against twice the current, and the shared gate of 55 source fingers settles more slowly after `pd_h` falls. The column rows were rerun one at a time on the tree of 19f1006, with every drawn block extracted and merged as `make all` writes it, against the clean-clone run of 2357136.

| row | bench and corner | limit | three-finger sources | six-finger sources |
|---|---|---|---|---|
| wake-up | `wake`, slow | 100 ns | 75.1 ns | 75.1 ns |
| active power | `power`, typ | 0.4 mW | 0.216 mW | 0.268 mW |
| pattern errors | `pattern`, slow | 0 | 0 | 0 |
| dead time | `pattern`, slow | 50 ns | 40.3 ns | 40.3 ns |
| edge delay | `pattern`, slow | 2 ns | 0.72 ns | 0.77 ns |
| edge spread | `pattern`, slow | 200 ps | 16.5 ps | 18.7 ps |
| collision margin | `pattern`, slow | 1 ns min | 5.4 ns | 5.44 ns |
| arming margin | `pattern`, slow | 0.5 ns min | 1.47 ns | 2.46 ns |
| power-down current | `idle`, fast | 1 uA | 0.091 uA | 0.093 uA |
| model dead time | `model_timing`, slow | 50 ns | 40.5 ns | 40.5 ns |
| line release in the model (`lines_ns`) | `model_timing`, slow | | 4.13 ns | 2.77 ns |

The wake-up does not move (`ready` at 43.1 ns both times), because `ready` waits for clock edges after the lines are seen idle, and the slower gate and faster lines did not move it across one. The power rises by 52 uW, since each source draws twice its current for as long as its line is held low. The dead time stays at 40.3 ns, because today the window's closing edge and the recharge pulse set it, not the lines. The shorter line release only pays once the window can close on either edge and the pulse is one cycle long. The arming margin gains a full nanosecond for the same reason.

The block rows that load the pull-up in their own benches were rerun on the same tree and did not move: `ipu` 31.8, 27.3 and 36.9 uA (`signoff/bias.toml`) and the recharge 1.11, 1.38 and 0.92 ns (`signoff/pixel.toml`) at typ, slow and fast. The lowest quiet line of `signoff/pixel_array.toml` rose from 0.856, 0.854 and 0.860 VDDH to 0.893, 0.894 and 0.895 VDDH, because the stronger sources hold the quiet line up while its neighbours fall.
