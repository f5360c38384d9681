# Wake-up slip with the drawn bias

When `pd` falls, the level shifter takes `pd_h` low and releases the pull-ups, and the bias starts from a kick. `pdn` rises and `pdd` falls, so C1 lifts `vn` and C2 pulls `vp` down, and the beta multiplier comes up at once. M18 then charges `cb` from `vp`, the Vgs/R follower M20 pulls `cc` down, and M13 (on `vp`) and M23 (on `cc`) charge `y`, the gate of the `ipu` mirror. `y` drives a large gate, so its charging sets when `ipu`, the gate of the nine pull-up sources, comes down and the lines rise. Once every line is up, the state machine sees them idle through its synchroniser and raises `ready`.

With the bias and the level shifters drawn, the `wake_up` row at slow went from 59.1 ns to 71.1 ns. We traced the slip to the wiring of the bias's start-up nets, which ran out to the kick capacitors in the corner right of the array. The capacitors now sit next to the inverters that drive them, and the slow figure is 67.1 ns.

## Where the time goes

The figures below come from `benches/wake.sp` at slow, rerun by hand from the run folder of `signoff sim signoff/moorbus.toml wake --corner slow` with the inner nodes saved. Every block except the bias and the two level shifters is extracted in all three columns. The first column takes the bias and the level shifters from their schematics (a local copy of `signoff/moorbus.toml` with `layout = ""` for both cells, at f34dd99). The second is the extracted column of f34dd99, and the third that of 76c0936, which moves the kick capacitors. Times are in ns after `pd` falls through VDD/2, and "90%" means 90% of the way from the node's value in power-down to its settled value.

| node and event | schematic bias and shifters, f34dd99 | extracted, f34dd99 | extracted, 76c0936 |
|---|---|---|---|
| `pd_h` at 10% of VDDH | 1.37 | 1.33 | 1.33 |
| `pdn` rising through VDD/2 | 0.47 | 0.89 | 0.63 |
| `pdd` falling through VDD/2 | 0.80 | 2.18 | 1.18 |
| `vp` at 90% | 0.89 | 2.59 | 1.33 |
| `cc` at 90% | 8.06 | 13.46 | 11.31 |
| `y` at 90% | 15.46 | 22.92 | 20.03 |
| `ipu` (pull-up source gate) at 90% | 24.71 | 32.13 | 29.07 |
| last line (`nout`) at 90% of VDDH | 22.86 | 30.35 | 27.36 |
| `out` receiver low | 22.61 | 30.08 | 27.11 |
| `nrech_h` back above 90% of VDDH after the SETTLE pulse | 19.76 | 19.71 | 19.72 |
| `ready` | 35.11 | 43.11 | 39.11 |
| trigger of pixel 1010 | 35.11 | 44.94 | 39.94 |
| strobe | 37.30 | 47.13 | 42.13 |
| first correct `event` (`wake_ns`) | 59.11 | 71.10 | 67.10 |

The level shifters are not the cause. The extracted shifter takes `pd_h` down 40 ps sooner than its schematic, and `nrech_h` moves by less than 0.05 ns. The lines all rise within 0.8 ns of each other, so no single line or receiver lags.

The 63.1 ns quoted for the schematic bias in the Wake-up section of the README came from the run of 8b62192, on an earlier design. At f34dd99 the same comparison gives 59.1 ns against 71.1 ns, which is the 12 ns slip.

## Cause

The slip lies in the bias and is made by its wiring capacitance. With all 147 wiring capacitors of the extracted bias deleted from a copy of the deck, the lines are up at 20.3 ns and `wake_ns` is 59.1 ns. The device geometry alone does not slow the wake-up.

In the layout of f34dd99, C1 and C2 stood in the corner right of the array. `pdn`, `pdd` and `vp` therefore ran along nearly the full width of all four routing channels to Metal3 risers at x = 35.0, 35.6 and 36.2 um, which stood side by side for about 40 um. Extraction gave them 41.5 fF, 33.4 fF and 37.7 fF of wiring. Of that, 14.5 fF lay between `pdn` and `pdd`, which swing in opposite directions, and 4.2 fF between `pdn` and `vp`, which kicked `vp` up while C2 pulled it down. The kick lost its edge in three ways:

- `pdd` first rose to 1.22 V and then fell 1.4 ns late.
- `vp` settled 1.7 ns late and without the undershoot to 0.31 V that the schematic shows, so M18 charged `cb` with little more than its settled current.
- `cb` then reached 90% of its level at 8.7 ns instead of 3.1 ns, and `cc`, `y` and the lines followed 5.4 to 7.5 ns late.

`ready` follows the lines through the synchroniser on the 4 ns clock, so it moved by two clock periods (8 ns). The next trigger of the bench's 5 ns train added the remaining 4 ns.

To weigh each net, we deleted the wiring capacitors of one net at a time from the extracted bias of f34dd99. The table gives how much earlier the `out` receiver falls (30.08 ns with all of them in place).

| net | wiring (fF) | `out` low earlier by (ns) |
|---|---|---|
| `vp` | 37.7 | 4.9 |
| `y` | 26.6 | 4.3 |
| `pdn` | 41.5 | 2.9 |
| `cb` | 6.9 | 1.9 |
| `cc` | 16.9 | 1.9 |
| `vn` | 48.2 | 0.7 |
| `ca`, `su` | 7.1, 3.9 | 0.0 |
| `pdd` | 33.4 | -0.9 |
| `vpx` | 41.8 | -1.3 |
| `nr` | 42.7 | -1.1 |

`pdd` has a negative entry because its 11.7 fF to `vp` acted as extra kick capacitance.

## Fix

C1 and C2 now sit over the LV nmos row next to MI1 to MI4, and take both plates from their nets' tracks in the nmos channel. The `pdd`, `pdn` and `vp` risers stand at x = 3.0, 5.5 and 11.0 um, next to their devices and apart from each other. Only `layout/bias.py` changed. The block keeps its outline, and `signoff run signoff/bias.toml` passes DRC, LVS and the `ipu` row with the same figures (31.768, 27.255 and 36.891 uA at typ, slow and fast). The bias's wiring went from 288 fF to 237 fF, with `pdn`, `pdd` and `vp` at 10.6, 6.0 and 14.2 fF.

The wake-up from `signoff sim signoff/moorbus.toml wake` on the extracted column:

| corner | `wake_ns`, f34dd99 (ns) | `wake_ns`, 76c0936 (ns) | `ready`, f34dd99 (ns) | `ready`, 76c0936 (ns) |
|---|---|---|---|---|
| slow | 71.104 | 67.104 | 43.110 | 39.110 |
| typ | 59.060 | 59.060 | 31.059 | 31.060 |
| fast | 55.033 | 55.033 | 27.032 | 27.033 |

At typ and fast the lines are up before the same clock edge with either layout.

## What is left at slow

The lines still rise 4.5 ns later than with the schematic bias. The rest is spread over `y` (22.3 fF), `vp` (14.2 fF), `cc` (13.6 fF) and `cb` (6.5 fF). Deleting the wiring of any one of them from the extracted bias of 76c0936 brings `out` low 3.3, 2.8, 1.7 or 1.7 ns earlier, and each alone brings `ready` back to 35.1 ns and `wake_ns` to 59.1 ns. The clock edge falls between 25.8 and 26.0 ns of `out` low in these runs. `y` has to reach every gate of the `ipu` mirror, and `cb` and `cc` each need a riser of 22 to 25 um between the nmos and pmos rows. Another clock would need a change of floorplan, which was not tried.

## Start-up rows

`signoff sim signoff/moorbus.toml startup --corner slow` before and after the fix:

| row | limit | f34dd99 | 76c0936 |
|---|---|---|---|
| `bias_startup` (ns) | 1000 | 198.38 | 200.78 |
| `nrech_h_without_vdd` | 0.9 | 0.99962 | 0.99962 |
| `rearm_without_vdd` (ns) | 500 | 114.00 | 115.48 |
| `bias_overshoot` (%) | 10 | 0.0019 | 0.135 |

`bias_startup` is 2.4 ns longer. Rerun by hand with a 1 ns step instead of the bench's 10 ns, the slow ramp gives 196.94 and 199.15 ns, so the 2.2 ns is real. With the 10 us ramp, the loop in fact starts earlier now (at 5.0 us `idl` is 1.4 uA with the new layout and zero with the old), but near the end of the ramp `ipu` tracks the supply about 11 nA (0.05%) lower, which moves its 90% point later. `rearm_without_vdd` comes from the part of the deck stepped at 5 ns and was not rerun finer. The overshoot comes from the stronger kick.

## Runs

The CPU times are user time from `/usr/bin/time`, one thread each, at most two at once.

| run | CPU (s) |
|---|---|
| `wake` at slow, extracted, f34dd99 | 35.0 |
| `wake` at slow, schematic bias and shifters, f34dd99 | 28.8 |
| `wake` at slow, extracted, 76c0936 | 38.9 |
| `wake` at typ and fast, f34dd99 | 35.3, 36.3 |
| `wake` at typ and fast, 76c0936 | 32.5, 34.4 |
| `startup` at slow, f34dd99 and 76c0936 | 86.2, 76.7 |
| slow ramp of `startup` with a 1 ns step, two runs for each layout | 75 to 81 each |
| 32 hand runs of the slow `wake` deck with inner nodes saved or capacitors deleted | 928 in all, 27 to 33 each |

The column's full sign-off, the model benches, `pattern` and the tests were not run for this change.
