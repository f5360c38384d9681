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

The figure is the row `line_rise` (limit 8 ns), from the testbench `benches/pullup_rise.sp`. The layout figures come from `signoff run signoff/pullup.toml` and the schematic figures from `signoff sim signoff/pullup.toml rise --corner CORNER --schematic`.

| corner | schematic (ns) | extracted (ns) |
|---|---|---|
| typ | 4.56 | 4.47 |
| slow | 4.82 | 4.74 |
| fast | 4.30 | 4.20 |

The extracted block is about 0.09 ns faster than the schematic, although the extraction adds wiring capacitance (0.08 ns of it on its own). This is expected, because the kit's HV models add an estimate of overlap and fringe capacitance to every device while `pre_layout=1` (the schematic), and the extracted devices come with `pre_layout=0` and their real junction areas.
