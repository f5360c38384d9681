# Dead time against the 30 ns stretch row

The pattern gives 40.0 to 40.3 ns of dead time against the stretch row's 30 ns. Most of it is the logic. The strobe waits up to one period for the synchroniser's first rising edge, then two edges through it and four cycles of collision window pass before `nrech` falls, and the recharge pulse lasts two cycles. We tried the route of the plan's section "Dead time toward 30 ns" through the model before touching the RTL or the blocks.

## The route in the model

The model takes four what-if settings on top of the cycle counts that it reads from the RTL and the delays that the model bench measures at each corner. The defaults are today's column, and with them every figure of the model stays as it was.

| setting | today | what-if |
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

A configuration is taken if it gives 30 ns or less at slow, a pair margin of 1 ns or more at every corner, and no lone event flagged. With today's arming rule it must also keep the 0.5 ns arming margin at every corner.

## What was tried

Every figure below comes from the model, with the corner parameters that the model bench of the clean-clone run of 2357136 measured on the extracted column (`tests/cases/model_parameters_2357136_{typ,slow,fast}.json`). The command was `python3 -m moorbus.model sweep --parameters tests/cases/model_parameters_2357136_typ.json tests/cases/model_parameters_2357136_slow.json tests/cases/model_parameters_2357136_fast.json`.

| configuration | synchronisers | window | pulse | arming | block delays |
|---|---|---|---|---|---|
| `today` | rising | 12 half cycles, rising edges only | 2 cycles | on entry | measured |
| `halves9` to `halves12` | both edges | 9 to 12 half cycles | 2 cycles | on entry | measured |
| `halves10_pulse1` | both edges | 10 half cycles | 1 cycle | on entry | measured |
| `halves10_pulse1_rising` | both edges | 10 half cycles | 1 cycle | rising clash | measured |
| `halves10_pulse1_rising_targets` | both edges | 10 half cycles | 1 cycle | rising clash | the plan's targets (`nrech_fall_ns` 1.8, `lines_ns` 4.4, `nrech_rise_ns` 2.0) |
| `halves10_pulse1_rising_shifter` | both edges | 10 half cycles | 1 cycle | rising clash | `nrech_fall_ns` 1.8 and `nrech_rise_ns` 2.0, lines as measured |
| `halves10_pulse1_rising_needed` | both edges | 10 half cycles | 1 cycle | rising clash | `nrech_fall_ns` 1.7 and `nrech_rise_ns` 1.8, lines as measured |

| configuration | dead time typ / slow / fast (ns) | pair margin typ / slow / fast (ns) | arming margin typ / slow / fast (ns) | lone events flagged, of 160 a corner |
|---|---|---|---|---|
| `today` | 40.06 / 40.45 / 39.93 | 5.32 / 5.46 / 5.29 | 2.59 / 1.50 / 3.11 | 0 |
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

A one-cycle pulse takes off another 3.6 ns at slow, but it brings `arm` back 2.5 ns before the pair's last receiver output falls. With today's arming every lone event after a pair is then published flagged. Setting the flag only on a rising clash removes that failure at every corner and phase, and the negative arming margin then does no harm.

With today's blocks the one-cycle route ends at 30.85 ns at slow, set by `nrech_h` falling 2.58 ns after the closing edge and the lines coming back 4.13 ns after that. The window's worst phase closes 22 ns after a strobe that comes 2.14 ns after the avalanche at slow, so only 5.86 ns are left for the recharge. With the plan's faster shifter path, the fall and the lines take 5.93 ns and the pulse and the rise of `nrech_h` take 6.0 ns, so the best configuration stops at 30.14 ns. Note that the extracted lines already come back in 4.13 ns at slow, sooner than the plan's 4.4 ns target, so doubling the pull-up current is not what limits the dead time. Taking the plan's 4.4 ns literally makes it worse (30.34 ns).

The last row shows what would reach 30 ns: `nrech_h` low 1.7 ns after the closing edge and back at 90% 1.8 ns after a one-cycle pulse, at slow. Those are delays that no block has been designed for, so that row is a budget, not a result.

## Going to the transistors

No configuration built on the plan's targets reaches 30 ns, so 30 ns is out of reach along this route by about 0.14 ns at slow, and the row stays open. The best one is `halves10_pulse1_rising_shifter` (30.14 ns at slow, pair margin 1.29 ns at fast). We send its logic to the transistors first, because it needs no new block and gives 30.85 ns at slow with today's shifter:

- a second strobe synchroniser of two stages on the falling edge, beside the rising one;
- a collision window of 10 half cycles from the first edge of either polarity that captures the strobe flag;
- a recharge pulse of one cycle, ending on the same edge polarity as it began;
- a collision flag set only by a clash that rises while armed.

In the RTL, IDLE and RELEASE go to COLLECT once either synchroniser's last stage is set, and the state machine keeps a bit that says whether only the falling chain had it. A strobe captured on a rising edge enters COLLECT 4 half cycles after capture and closes the window 6 half cycles later, on the third rising edge (COLLECT compares `count` with 2 instead of 3). A strobe captured on a falling edge enters one half cycle sooner and closes the window 7 half cycles later, on the falling edge after that third rising edge, so `arm`, `nrech` and `publish` need a falling-edge path selected by that bit. RECHARGE compares `count` with 0 instead of 1, and a pulse that began on a falling edge ends on one. The clash gate loses `arm` and the flag flop keeps its asynchronous clear on `arm` falling, so a pair already active when `arm` rises gives no edge. The model still reads today's counts from the RTL, so once the RTL changes, its falling-edge path must be read from the RTL as well.

The faster shifter path (1.8 ns falling and 2.0 ns rising at slow) is the next step, and the flow must then be judged with both clock edges used.

## In the RTL

`column_fsm` now has this logic. A strobe caught first on a rising edge enters COLLECT four half cycles later and closes the window on the third rising edge after that (COLLECT counts to 2). One caught first on a falling edge enters COLLECT on the rising edge three half cycles later, and the bit `falling_close` moves `arm` and the one-cycle `nrech` pulse onto a falling-edge flop, so they follow the state register half a cycle late. `nrech` and `arm` each join a rising and a falling flop in a NOR, and the two flops never change on the same edge. The address, the flag and `event_o` come from rising-edge flops only. A falling-edge close captures the address and the flag at that edge and publishes them on the next rising edge, half a cycle after `nrech` falls (note "Output gate against the 1 ns output budget").

The rising-clash rule is gone. Arming follows the DR18 option that the model calls `halves10_pulse1_clear`. The clash gate is `arm & |(a & ab)` again, with the flag flop cleared while disarmed. After an event published with its flag set, `arm` comes back only once `clear_sync`, two stages on the rising edge sampling that no pair has both rails active, shows it. The chain is held at zero while the state or the next state is RECHARGE, so a clash just before the window closes cannot leave a stale "clear" in it. While it waits, the machine stays in RELEASE disarmed, ignores strobes and retries as usual. After an unflagged event, and after the retries that follow one, `arm` rises as the pulse ends. A wake-up counts as flagged (note "SETTLE time-out flagged the next event").

The bench checks `arm` itself on every edge against the same arming rule as the model, including a pair whose second avalanche comes 0.3 ns before the window closes and a strobe while `arm` waits, on both edge polarities. It passes, and so does the flow at slow and fast (figures in the README). The column benches have not been run on this logic. The pattern figures measured on the previous logic (30.77 ns of dead time at slow, and an arming margin near -2.5 ns under the rising-clash rule) therefore no longer describe it. With `arm` waiting for the pair to clear, the arming margin row is expected to be positive again, but that needs the pattern run. The model must also read the falling-edge path and `clear_sync` from the RTL before its tests pass again.
