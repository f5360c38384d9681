# Dead time against the 30 ns stretch row

The pattern gave 40.0 to 40.3 ns of dead time against the stretch row's 30 ns. Most of it was the logic. The strobe waited up to one period for the synchroniser's first rising edge, then two edges through it and four cycles of collision window passed before `nrech` fell, and the recharge pulse lasted two cycles. We tried the route of the plan's section "Dead time toward 30 ns" through the model first, then on the transistors. In the clean-clone run of 62b21c1 the extracted column gives 29.6, 29.8 and 29.5 ns at typ, slow and fast in the pattern, whose lone events do not reach the worst clock phase. At the worst phase the stretch row is met at typ and fast and missed at slow (see the last section).

## The route in the model

The model takes four what-if settings on top of the cycle counts that it reads from the RTL and the delays that the model bench measures at each corner. A setting left open is the RTL's, so the configuration `rtl` is the column as built. The middle column below is the earlier full-cycle design, whose cycle counts the tests keep for their known answers.

| setting | earlier design | what-if |
|---|---|---|
| strobe synchronisers | rising edge only | a second one on the falling edge |
| collision window | four cycles of COLLECT after two synchroniser stages, 12 half cycles from the first rising edge after the strobe | a number of half cycles from the first edge of either polarity after the strobe, so the window can close on a falling edge |
| recharge pulse | two cycles, from the RTL | any number of cycles, ending on the same edge polarity as it began |
| arming after a pair | the clash gate is armed on entry to RELEASE, so a pair still active then sets the flag | the flag is set only by a clash that rises while armed (DR18) |
| block delays | from the corner's edge run | `nrech_fall_ns`, `nrech_rise_ns`, `rearm_ns`, `idle_ns`, `lines_ns` or `hold_ns` replaced by a chosen value at every corner |

`python3 -m moorbus.model sweep` places the strobe of the first avalanche at 40 phases over one period, 1 ps after each phase point and 1 ps before it, on pixel 0 and on pixel 15. It prints three worst figures for every configuration and corner:

- dead time of a lone event, judged as in the model bench;
- pair margin, the clock edge that closes the window less the moment the second avalanche of a 20 ns pair drives both rails of a pair, in both orders of the two pixels. This is the pattern's pair margin at the worst phase;
- arming margin, the edge that arms the latch and the flag again less the last receiver output of the pair falling, as in the pattern, followed by the count of lone events (placed 60 ns after the pair) that came out flagged or with the wrong address.

A configuration is taken if it gives 30 ns or less at slow, a pair margin of 1 ns or more at every corner, and no lone event flagged. Unless the flag is set only by a rising clash, it must also keep the 0.5 ns arming margin at every corner.

## What was tried

Every figure below comes from the model with the earlier design's RTL, and the corner parameters that the model bench of the clean-clone run of 2357136 measured on the extracted column (`tests/cases/model_parameters_2357136_{typ,slow,fast}.json`). The command was `python3 -m moorbus.model sweep --parameters tests/cases/model_parameters_2357136_typ.json tests/cases/model_parameters_2357136_slow.json tests/cases/model_parameters_2357136_fast.json`.

| configuration | synchronisers | window | pulse | arming | block delays |
|---|---|---|---|---|---|
| earlier design | rising | 12 half cycles, rising edges only | 2 cycles | on entry | measured |
| `halves9` to `halves12` | both edges | 9 to 12 half cycles | 2 cycles | on entry | measured |
| `halves10_pulse1` | both edges | 10 half cycles | 1 cycle | on entry | measured |
| `halves10_pulse1_rising` | both edges | 10 half cycles | 1 cycle | rising clash | measured |
| `halves10_pulse1_rising_targets` | both edges | 10 half cycles | 1 cycle | rising clash | the plan's targets (`nrech_fall_ns` 1.8, `lines_ns` 4.4, `nrech_rise_ns` 2.0) |
| `halves10_pulse1_rising_shifter` | both edges | 10 half cycles | 1 cycle | rising clash | `nrech_fall_ns` 1.8 and `nrech_rise_ns` 2.0, lines as measured |
| `halves10_pulse1_rising_needed` | both edges | 10 half cycles | 1 cycle | rising clash | `nrech_fall_ns` 1.7 and `nrech_rise_ns` 1.8, lines as measured |

| configuration | dead time typ / slow / fast (ns) | pair margin typ / slow / fast (ns) | arming margin typ / slow / fast (ns) | lone events flagged, of 160 a corner |
|---|---|---|---|---|
| earlier design | 40.06 / 40.45 / 39.93 | 5.32 / 5.46 / 5.29 | 2.59 / 1.50 / 3.11 | 0 |
| `halves9` | 32.06 / 32.45 / 31.93 | -0.68 / -0.54 / -0.71 | 2.59 / 1.50 / 3.11 | 0 |
| `halves10` | 34.06 / 34.45 / 33.93 | 1.32 / 1.46 / 1.29 | 2.59 / 1.50 / 3.11 | 0 |
| `halves11` | 36.06 / 36.45 / 35.93 | 3.32 / 3.46 / 3.29 | 2.59 / 1.50 / 3.11 | 0 |
| `halves12` | 38.06 / 38.45 / 37.93 | 5.32 / 5.46 / 5.29 | 2.59 / 1.50 / 3.11 | 0 |
| `halves10_pulse1` | 30.06 / 30.85 / 29.93 | 1.32 / 1.46 / 1.29 | -1.42 / -2.50 / -0.90 | 160 at every corner |
| `halves10_pulse1_rising` | 30.06 / 30.85 / 29.93 | 1.32 / 1.46 / 1.29 | -1.42 / -2.50 / -0.90 | 0 |
| `halves10_pulse1_rising_targets` | 30.18 / 30.34 / 30.15 | 1.32 / 1.46 / 1.29 | -1.29 / -1.72 / -0.99 | 0 |
| `halves10_pulse1_rising_shifter` | 29.98 / 30.14 / 29.95 | 1.32 / 1.46 / 1.29 | -1.29 / -1.72 / -0.99 | 0 |
| `halves10_pulse1_rising_needed` | 29.78 / 29.97 / 29.75 | 1.32 / 1.46 / 1.29 | -1.19 / -1.62 / -0.89 | 0 |

The delay overrides replace the measured value at every corner, so at typ and fast they can be slower than the block already is. That is why `halves10_pulse1_rising_targets` comes out slower at fast than `halves10_pulse1_rising`. Only the slow column decides the dead time.

## Reading the table

The window is the only knob that sets the pair margin, and it moves it in steps of 2 ns. Nine half cycles leave the pair unflagged at every corner (-0.54 ns at slow), and ten give 1.29 ns at fast, the worst corner, because the strobe is earliest there. Ten half cycles is therefore the shortest window that keeps the 1 ns row, and it takes 6 ns off the dead time by itself (34.45 ns at slow).

A one-cycle pulse takes off another 3.6 ns at slow, but it brings `arm` back 2.5 ns before the pair's last receiver output falls. With the earlier arming every lone event after a pair is then published flagged. Setting the flag only on a rising clash removes that failure at every corner and phase, and the negative arming margin then does no harm.

With the blocks of that run the one-cycle route ends at 30.85 ns at slow, set by `nrech_h` falling 2.58 ns after the closing edge and the lines coming back 4.13 ns after that. The window's worst phase closes 22 ns after a strobe that comes 2.14 ns after the avalanche at slow, so only 5.86 ns are left for the recharge. With the plan's faster shifter path, the fall and the lines take 5.93 ns and the pulse and the rise of `nrech_h` take 6.0 ns, so the best configuration stops at 30.14 ns. Note that the extracted lines already come back in 4.13 ns at slow, sooner than the plan's 4.4 ns target, so doubling the pull-up current is not what limits the dead time. Taking the plan's 4.4 ns literally makes it worse (30.34 ns).

The last row shows what would reach 30 ns: `nrech_h` low 1.7 ns after the closing edge and back at 90% 1.8 ns after a one-cycle pulse, at slow. Those are delays that no block has been designed for, so that row is a budget, not a result.

## On the transistors

The model showed no configuration at 30 ns with the plan's block targets, the best at 30.14 ns. Three steps went to the transistors, each judged by the pattern at slow on the extracted column.

| step | what changed | dead time at slow | arming margin at slow |
|---|---|---|---|
| 1 | logic only: the 10 half-cycle window on either edge, the one-cycle pulse, the flag set only by a rising clash | 30.77 ns | negative by design |
| 2 | pull-up sources at twice the current, a wider shifter pair, and the arming rule below | 30.24 ns | 9.1 ns |
| 3 | the shifter drives `out_h` from `xa` through three inverters | 29.79 ns | 8.64 ns |

Step 1 was not kept. It left the arming row far below its 0.5 ns, and the flow missed setup at slow by 0.01 ns on a gate after the output flops. Step 2 keeps the row. After a flagged event `arm` comes back only once `clear_sync`, two stages on the rising edge sampling that no pair has both rails active, shows it, and the chain is held at zero while the state or the next state is RECHARGE, so a clash just before the window closes cannot leave a stale "clear" in it. A later modes run showed that the flag must still be set only by a rising clash (note "A photon just after the window flagged the next event"), so the design has both rules, which the model calls `clear_rising`. Step 2 came to 30.24 ns because the rise of `nrech_h` after the pulse set the dead time at slow, while the lines came back well within it. Step 3 traded the shifter's falling edge for its rising edge (note "Three-stage driver from xa stopped the start-up runs").

In the RTL a strobe caught first on a rising edge enters COLLECT four half cycles later and closes the window on the third rising edge after that (COLLECT counts to 2). One caught first on a falling edge enters COLLECT on the rising edge three half cycles later, and the bit `falling_close` moves `arm` and the one-cycle `nrech` pulse onto a falling-edge flop, so they follow the state register half a cycle late. `nrech` and `arm` each join a rising and a falling flop in a NOR, and the two flops never change on the same edge. The address, the flag and `event_o` come from rising-edge flops only, so a falling-edge close publishes on the next rising edge (note "Output gate against the 1 ns output budget"). A wake-up counts as flagged (note "SETTLE time-out flagged the next event").

The model reads all of this from the RTL. With the parameters of the clean-clone run of 62b21c1, `python3 -m moorbus.model sweep --configuration rtl` gives these, over 40 phases and both end pixels:

| corner | dead time | pair margin | arming margin | lone events flagged |
|---|---|---|---|---|
| typ | 29.57 ns | 1.30 ns | 9.34 ns | 0 |
| slow | 29.99 ns | 1.46 ns | 8.66 ns | 0 |
| fast | 29.44 ns | 1.29 ns | 9.72 ns | 0 |

The dead time at slow is 0.01 ns inside the row in the model and 0.21 ns in the pattern, whose strobes do not land on the very worst phase. At slow it is the closing edge 22 ns after the strobe at the worst phase, the strobe 2.19 ns after the avalanche, the one-cycle pulse and 1.80 ns for `nrech_h` to rise.

## On the macro's extraction

With the column on the macro's extraction, `model_timing` in the clean-clone run of d3ba5b6 gives 29.65, 30.13 and 29.48 ns at typ, slow and fast at the worst phase, so the stretch row is met at typ and fast and missed at slow by 0.13 ns. The pattern of that run gives 29.84 ns at slow, but its lone events land 61 ns apart, one nanosecond of clock phase apart, so the strobe meets the 2 ns half cycle at only two phases and its worst of 16 is not the worst phase. The README and the datasheet had said that the row was met at every corner from the pattern alone. The row stands in `signoff/pending` with the model's figure; no change to close the 0.13 ns has been tried.
