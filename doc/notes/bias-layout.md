# Bias layout

The bias is drawn by `layout/bias.py`. The beta multiplier's array sits in the top left corner. Under it lie the two main rows with their routing channels, with the two kick capacitors over the left end of the nmos row, and the two rppd bars run along the bottom.

The array is a 5 by 5 grid of 10u/0.5u units with five 2 um fingers each. M1 is the centre unit, the eight M2 units surround it, and a ring of sixteen dummies surrounds all nine, so every active unit sees the same neighbours. The six dummies above and below the array are full units. The ten at its sides and corners are single fingers placed at the pitch of the array's outer fingers, because each dummy finger is one more device in every column run, and eighty of them had made the bias the largest block in the extracted column after the pixel array. Each row of units has a channel of Metal2 tracks above it. The strips of the row below rise to the lower tracks (`vpx`, `nr`, `vss` and M1's drains), while the gates of the row above drop to the top track (`vn`), so a strip and a gate never meet on Metal1. A substrate tie stands on each side of the array and reaches every channel's `vss` track.

The nmos row hangs from y = 0 with its strips rising to one channel, and the pmos row hangs from its own line with its strips dropping to a second channel. The gates of both rows join on poly bars and reach a gate channel between the rows. The nmos gates take the upper half of that channel and the pmos gates the lower half, so their Metal1 wires never cross. Each net that appears in more than one channel has one Metal3 riser, which lands a via on each of its tracks. The risers of `pdd`, `pdn` and `vp` stand next to their devices and apart from each other, because wiring on these nets slows the start-up kick (see "Wake-up slip with the drawn bias"). The `vss` and `vdd`/`vddh` strips go straight to the rails on Metal1.

| row | devices, left to right |
|---|---|
| nmos, LV | MS1, MU2, MS3, MI2, MI4, M22, M19, M20, M17 |
| nmos, HV | MU1, the `ipu` mirror, M8, M12 |
| pmos on `vdd` | MI1, MI3, MS2, M24, the `vp` mirror, the `cc` mirror |
| pmos on `vddh` | M11, then the eight units of M10 |

The unit orders are plain strings at the top of the script:

    ARRAY       dummy ring around  M2 M2 M2 / M2 M1 M2 / M2 M2 M2
    IPU_MIRROR  dummy M15 M15 M14 M15 M15 dummy
    VP_MIRROR   dummy M18 M3 M4 M13 dummy
    CC_MIRROR   dummy M5 M21 M5 M23 M5 dummy

The `ipu` mirror is common-centroid about M14. In the `cc` row the three M5 units are centred on the middle unit, with M21 and M23 one unit either side, because three units in a row cannot share their centroid with a single one. M13 and M23 feed the same node from different gates, so they are not matched to each other. Every dummy has its gate tied to its own source strip on the supply (`vss` or `vdd`), and netgen drops it.

R3 is one straight bar of 146.18 um and R1 one of 39 um, both turned to lie along x (see "R3 drawn as one straight bar"). Their `ca` and `nr` ends rise on Metal3 risers and their `vss` ends drop to a ground rail along the bottom edge, which a Metal3 riser at the right edge joins to the rail above the nmos row. C1 (6 um) and C2 (4 um) sit over the LV nmos row next to the inverters that drive them. Both take their plates through via stacks from their nets' tracks in the nmos channel, with the top plate's stack left of the capacitor.

The block is 148.6 um by 69.7 um (10,349 um2). R3 sets the width, and the corner right of the array is empty.

| port | where it is labelled |
|---|---|
| `pd` | Metal2 track in the nmos gate channel, on its riser at the left edge |
| `pd_h` | Metal2 track in the nmos gate channel, on its riser right of the HV nmos |
| `ipu` | Metal2 track above the nmos row, at the first M15 drain |
| `idl` | Metal2 track below the pmos row, at the first M5 drain |
| `vq_h` | Metal2 track above the nmos row, on its riser by M8 |
| `vdd` | Metal1 ntap rail under the LV pmos |
| `vddh` | Metal1 ntap rail under the HV pmos |
| `vss` | Metal1 ptap rail above the nmos row |

## ipu

The figure is the row `ipu` (20 to 50 uA), from the testbench `benches/bias_ipu.sp`. `pd` falls at 10 ns and `pd_h` 1 ns later, both through 1 kOhm with 100 ps and 200 ps edges. `ipu` feeds the column's pull-up netlist (`build/netlist/pullup.spice`, its nine lines loaded with 100 fF each), so its load is the real reference diode MD. `idl` feeds a 3u/0.5u NMOS diode (ng=3), which stands for the delay line's reference at code 10. `vq_h` carries sixteen MQ devices (0.3/10 um HV PMOS, drains at VDDH as idle cathodes) and 90 fF of wire. Both currents are averaged from 300 to 400 ns, and the run fails if `ipu` still moves by more than 1% between 200 ns and that window. `idl_ua` is printed for information and has no row.

The extracted figures come from `signoff run signoff/bias.toml` and the schematic ones from `signoff sim signoff/bias.toml ipu --corner CORNER --schematic`.

| corner | `ipu`, schematic (uA) | `ipu`, extracted (uA) | `idl`, schematic (uA) | `idl`, extracted (uA) |
|---|---|---|---|---|
| typ | 31.768 | 31.768 | 11.082 | 11.082 |
| slow | 27.255 | 27.255 | 12.745 | 12.745 |
| fast | 36.891 | 36.891 | 9.376 | 9.376 |

These are settled DC currents, and extraction adds only capacitance, so the two agree to the last digit printed. Extraction finds 237 fF of wiring capacitance, and the same figures for `ipu` (`signoff run signoff/bias.toml` on the layout of commit 76c0936). It found 288 fF before the kick capacitors were moved.
