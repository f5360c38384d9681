# Moorbus

Moorbus is a 16-pixel SPAD column with address-coded, event-driven readout for
a pulse-position-modulated free-space optical receiver on IHP SG13G2. Each
avalanche pulls a shared timing line and a dual-rail 4-bit address bus low.
Receivers at the bottom of the column shift those lines to 1.2 V logic, a delay
line strobes the address into a latch, and a small state machine publishes the
address, recharges the pixels and frees the bus. Everything but the pixels
powers down between bursts and wakes within 100 ns.

```
 column macro, 149.4 x 596.5 um, layout/column.py
 VDDH 3.3 V                                    bench anode = VDDH - 10 V - 2.5 V
   pixel_array   16 pixel tiles: quench, recharge, sense inverter, 5 open drains
      |  nout, na[3:0], nab[3:0]   nine open-drain lines, 25 um pitch, 400 um of Metal2
      |  nrech_h, vq_h             column-wide recharge gate and quench bias
 -----+-----------------------------------------------------------------------
   route         lines on Metal2/3/4 into the pull-ups and receivers, pairs side by side
   pullup        nine switched HV PMOS current sources, power-down clamps
   receiver x9   HV Schmitt trigger, output at VDD (out, a[3:0], ab[3:0])
   level_shifter nrech -> nrech_h, pd -> pd_h
   bias          beta multiplier with start-up and pd: ipu, idl, vq_h
   delay_line    current-starved inverters, out -> strobe, setting dly[1:0]
   pins          bottom edge on Metal4; spad0 to spad15 on the tiles
 -----------------------------------------------------------------------------
 column_fsm      SystemVerilog beside the macro: address latch, collision flag, nrech sequence
```

`doc/datasheet.md` describes the column for an integrator: ports, operating
conditions, the results at the three corners, the timing of an event, the
modes, the model's predictions and how a chip places the macro.

## Results

Every block of the IP is drawn: the pixel tile and the array of sixteen with
the column's tracks, the pull-ups, the receiver, the delay line, the bias and
the level shifter. Each is a KLayout script that passes the kit's DRC and LVS
in a configuration of its own. `layout/column.py` assembles them into one hard
macro, `column`, with every route between them drawn, and the macro passes
DRC, LVS and the LEF check in `signoff/column.toml`. Every deck that places
the column simulates the macro's extraction (capacitance only, with coupling
between neighbouring wires), so no estimate of the route is left, and signoff
notes only the kit's standard cells at the logic interface as schematics. The
extraction comes from `signoff extract` on the macro's own configuration, and
`make` merges its parallel fingers into one device with `m` and leaves out the
dummies whose four terminals are one net (`tools/merge_fingers.py`), which
signoff checks against the schematic as the project's own extraction. Decks
that place a block alone simulate that block's own extraction, merged the same
way (`doc/notes/column-macro.md` lists what each deck holds). The SPAD stays a
bench model.

The figures below come from the `.ci/run` on a clean clone of commit d3ba5b6
with an empty HOME, which ended SIGNOFF PASS for the column, the macro and
each of the seven drawn blocks with exit 0, at the typical (tt, 1.2 V, 3.3 V, 27 C),
slow (ss, 1.08 V, 3.0 V, -40 C, worst-case passives) and fast (ff, 1.32 V,
3.6 V, 85 C, best-case passives) corners. The block rows come from the blocks'
own configurations, on their extracted layouts.

| row | bench | limit | typ | slow | fast | status |
|---|---|---|---|---|---|---|
| function, pattern errors | `pattern` | 0 | 0 | 0 | 0 | met |
| dead time | `pattern` | 50 ns, stretch 30 ns | 29.6 ns | 29.8 ns | 29.5 ns | met; stretch met at typ and fast, missed at slow (model, worst phase, 30.1 ns) |
| avalanche to receiver edge, worst position | `pattern` | 2 ns | 0.76 ns | 0.82 ns | 0.73 ns | met |
| edge spread over 16 positions, extracted macro | `pattern` | 200 ps | 23.3 ps | 26.9 ps | 21.0 ps | met |
| address setup, least of 20 mismatch samples | `setup` | 200 ps min | 1263 ps | 1438 ps | 1233 ps | met |
| wake-up to the first correct `event`, worst of three wake-ups | `wake` | 100 ns | | 91.1 ns | | met |
| power-down current, both supplies | `idle` | 1 uA | | | 0.112 uA | met |
| active power at 1 Mevent/s | `power` | 0.4 mW | 0.250 mW | | | met |
| bias start-up after both supplies reach 90% | `startup` | 1000 ns | 25 ns | 199 ns | 23 ns | met |
| added jitter (stretch, estimate) | `noise` | 5 ps | 0.022 ps | 0.023 ps | 0.021 ps | met |
| mode sequences (project row) | `modes` | 0 | 0 | | | met |
| `nrech_h` without VDD, share of VDDH (project row) | `startup` | 0.9 min | 0.9997 | 0.9996 | 0.9997 | met |
| re-arming without VDD (project row) | `startup` | 500 ns | 118 ns | 115 ns | 121 ns | met |
| overshoot of `ipu` and `idl` after `pd` falls (project row) | `startup` | 10% | 2.0% | 0.1% | 4.6% | met |
| collision margin at the worst clock phase (project row) | `pattern` | 1 ns min | 1.31 ns | 1.49 ns | 1.27 ns | met |
| pair's last receiver output to the edge that arms again (project row) | `pattern` | 0.5 ns min | 9.31 ns | 8.61 ns | 9.70 ns | met |
| `nrech_h` falling to the cathode at 90% of excess bias (block row) | `recharge`, `signoff/pixel.toml` | 2 ns | 1.11 ns | 1.38 ns | 0.92 ns | met |
| lowest quiet line while both neighbours fall (block row) | `crosstalk`, `signoff/pixel_array.toml` | 0.8 VDDH min | 0.893 | 0.894 | 0.895 | met |
| released line to 90% of VDDH (block row) | `rise`, `signoff/pullup.toml` | 8 ns | 2.40 ns | 2.52 ns | 2.27 ns | met |
| receiver hysteresis (block row) | `hysteresis`, `signoff/receiver.toml` | 0.15 VDDH min | 0.184 | 0.204 | 0.170 | met |
| delay at code 10 (block row) | `delay`, `signoff/delay_line.toml` | 0.8 to 2.0 ns | 1.30 ns | 1.45 ns | 1.29 ns | met |
| `in` to `out_h` falling to 10% of VDDH (block row) | `delay`, `signoff/level_shifter.toml` | 1.5 ns | 1.03 ns | 1.31 ns | 0.92 ns | met |
| `in` to `out_h` rising to 90% of VDDH (block row) | `delay`, `signoff/level_shifter.toml` | 0.75 ns | 0.43 ns | 0.63 ns | 0.36 ns | met |
| `ipu` to the pull-ups (block row) | `ipu`, `signoff/bias.toml` | 20 to 50 uA | 31.8 uA | 27.3 uA | 36.9 uA | met |
| lowest quiet line at its receiver while both neighbours fall, whole route (macro row) | `crosstalk`, `signoff/column.toml` | 0.8 VDDH min | 0.902 | 0.896 | 0.908 | met |
| model against the column, 40 arrivals (model and column 23, 23, 23) | `model` | 1 event | 0 | 0 | 0 | met |
| dead time that the model takes from its block runs | `model_timing` | 50 ns | 29.6 ns | 30.1 ns | 29.5 ns | met |
| logic bench failures, RTL | `logic` | 0 | 0 | | | met |
| unknown outputs after reset, RTL | `logic` | 0 | 0 | | | met |
| setup slack, worst of slow and fast Liberty, 5% derate | `flow` | 0 ns min | 0.122 ns | | | met |
| hold slack, worst of slow and fast Liberty, 5% derate | `flow` | 0 ns min | 0.123 ns | | | met |
| routing violations | `flow` | 0 | 0 | | | met |

The 30 ns stretch row is met at typ and fast and missed at slow. The
pattern's lone events land 61 ns apart, 1 ns of clock phase apart, so the
strobe meets the 2 ns half cycle at only two phases, and its worst of 16
(29.8 ns at slow) is not the worst phase. At the worst phase the model's dead
time (`model_timing`) is 29.6, 30.1 and 29.5 ns at typ, slow and fast, and the
row stays in `signoff/pending`. The dead time came down from about 40 ns
because the collision window closes 10 half cycles after the first clock edge
of either polarity that sees the strobe, the recharge pulse lasts one cycle, the pull-up sources
carry twice the current through their mirror ratio, and the level shifter
drives `nrech_h` from the pair's fast side through three inverters (see the
note "Dead time against the 30 ns stretch row"). At slow the dead time is set
by the rising edge of `nrech_h` after the pulse. The two level-shifter rows
replaced one row for the worse edge at 2.0 ns.

Extraction is capacitance only, so each 400 um line becomes one node and its
resistance, about 150 Ohm, drops out of the extracted figures. With the
estimated line RC (9 Ohm and 5 fF a pitch) and the pixels as schematics, the
edge spread was 9.0, 8.7 and 9.1 ps at typ, slow and fast in the clean-clone
`.ci/run` of commit 8b62192, before the array was drawn. The extracted column
gave 18 to 19 ps with the route as a 10 fF estimate on each line, because each
position's sense inverter and open drains couple to the lines differently, and
the extracted macro gives 21 to 27 ps, because each line's route into the
column bottom has a length and neighbours of its own. All are far inside
200 ps.

The column decks integrate with the trapezoidal rule at reltol=1e-3, which
takes about half the CPU time of gear at 1e-4. The setup deck keeps 1e-4 and
the start-up deck gear at 1e-4, because the looser settings lost their time
step there, and the noise deck keeps gear. Against runs of the same decks with
the old settings, no row's figure moved by more than 1% of its distance to its
limit, except the dead time at fast. That rose from 39.0 to 40.0 ns, because a
strobe that lands 50 ps before a clock edge is now caught one cycle later,
which is the worst phase that the model predicts. Single setup samples moved
by up to 29 ps, and the least of each corner by 2 to 4 ps
(`doc/notes/ci-cpu-budget.md`). Since the column simulates its blocks with
their fingers merged (see CPU time below), the setup samples are new draws of
the mismatch, and the least of each corner moved by 7 to 21 ps.

Six faults are planted, each a patch applied to a copy:

| fault | slip | caught by |
|---|---|---|
| `receiver_feedback_on_line` | the Schmitt feedback PMOS's gate on the line instead of the trip node | the receiver's hysteresis row, every corner |
| `delay_line_missing_finger` | one of MF1's four fingers left out of the layout | LVS |
| `pixel_array_via_wrong_rail` | pixel 5's bit 1 via on `na1` instead of `nab1` | LVS |
| `column_pair_rails_swapped` | the two rails of pair 0 swapped where the macro's route leaves the array | LVS of the macro |
| `bias_ipu_mirror_inverted` | the bias's `ipu` mirror sized and drawn 4:1 instead of 1:4, so `ipu` falls to about a fourteenth | `model_dead_time`, at slow |
| `collision_cleared_early` | the collision window closed on the last COLLECT count instead of when `arm` falls | `logic_bench` |

The column configuration's two faults are caught: the model fault with a
model dead time of 49.6, 50.1 and 49.5 ns at typ, slow and fast, and the logic
fault with 226 failures of the logic bench. The model fault's copy rebuilds
the macro from the faulty bias, because a column deck now simulates the
macro's extraction alone, so the faulty mirror moves the dead time by about
20 ns at every corner. It fails the row at slow only, by 0.08 ns. With the
pull-up sources at twice the current the same slip leaves the lines about
22 ns to come back, and the dead time lands just under the 50 ns limit at typ
and fast. The macro's rail swap is reported by LVS as the four input devices
of the a0 and ab0 receivers wired to the other rail.

`signoff/pending` holds one row, the 30 ns dead-time stretch row, which the
model misses at slow at the worst clock phase (30.1 ns). Every other row of
the specification is built and met at every corner, and the CPU budget of
`.ci/run` is met (see CPU time below).

The collision margin at the worst clock phase is 1.27 to 1.49 ns, where the
run of 62b21c1 gave 3.30 and 3.28 ns at typ and fast. The pattern script took
the first clock edge after a pair's strobe as the edge that caught it, but a
strobe that rises a few ps before an edge is caught only by the next one. On
the macro at fast both strobes did that, and the script counted a 9 ps wait
where the strobe waited 2.0 ns. It now counts the catching edge back from the
edge that closes the window, 10 half cycles, as the RTL has it
(`doc/notes/collision-margin-catching-edge.md`). The figures of 62b21c1 were
not recomputed.

The pattern places a lone event right after each pair and prints the time from
the last receiver output of the pair falling to the clock edge that arms the
latch and the collision flag again (the arming row above). After a flagged
event the logic arms only once a two-stage synchroniser has seen no pair with
both rails active, so the margin is about two cycles by design. The benches see
the logic's internal `arm` through the co-simulation wrapper, and the arming
edge is the last clock edge of either polarity before it rises. The pattern
also prints the `nrech_h` low time (3.3 to 3.4 ns for the one-cycle pulse,
7.3 to 7.4 ns for the two-cycle wake-up pulse) and the strobe-to-`nrech_h`
delay (23.0 to 24.2 ns), which show that every clock edge reaches the state
machine once. These include the 1 ns output delay of the co-simulation.

### Wake-up

The `wake` deck wakes the column three times at slow, each for 120 ns after
80 ns of sleep, and its figure is the worst of the three. The first wake-up is
in the dark: pixel 1010 fires once while asleep and then every 5 ns from the
rise of `ready`. In the second and third, pixel 0011 fires 21 ns or 36 ns after
`pd` falls (a dark count after the wake-up pulse has re-armed it, and one once
the lines are up, before `ready`), and a photon reaches pixel 1010 66 ns after
`pd` falls. SETTLE arms the column once `clear_sync` has seen no pair with both
rails active, which is when the power-down clamps let go, and a pixel that
fired before that is retired by IDLE's four-cycle rule, after which the retry
arms at once (`doc/notes/wake-dark-count-in-settle.md`).

At slow, the time from `pd` falling in the dark goes as follows. These figures
come from one rerun of the slow wake deck of commit 76c0936 with the inner
nodes saved, with the bias and the level shifters extracted and the route
still as its 10 fF estimate (`doc/notes/wake-up-drawn-blocks.md`), when
SETTLE still waited for all nine lines. On the macro, in the clean-clone run
of d3ba5b6, the three wake-ups give 67.1, 91.1 and 91.1 ns, and `ready` rises
at 39.1, 43.1 and 39.1 ns. In the third, pixel 0011 strobed 0.28 ns after the
arming edge and was published before the photon. The second and third
wake-ups follow 80 ns of sleep, and their lines reach the receivers'
threshold 2.5 ns later than in the first, which starts from the operating
point.

| step | ends at |
|---|---|
| `pd_h` falls, the pull-ups and the bias are released | 1.3 ns |
| bias kick: `pdd` low and `vp` settled | 1.2 to 1.3 ns |
| recharge pulse at the start of SETTLE, `nrech_h` back above 90% of VDDH | 19.7 ns |
| `ipu` mirror gate `y` at 90% | 20.0 ns |
| every line above 90% of VDDH | 27.4 ns |
| `ipu` (the pull-up sources' gate) at 90% | 29.1 ns |
| lines seen idle through the synchroniser, `ready` rises | 39.1 ns |
| next trigger of the bench's 5 ns train | 39.9 ns |
| strobe | 42.1 ns |
| synchroniser, collision window and `event` with the address | 67.1 ns |

A trigger that just misses `ready` adds up to 5 ns. When the bias and the
level shifters were first drawn, the wake-up went from 59.1 ns (their
schematics, at f34dd99) to 71.1 ns. The slip was traced to the bias: its kick
capacitors sat right of the mirror array, and the start-up nets `pdn`, `pdd`
and `vp` ran across the whole block to them, with 33 to 42 fF of wiring each
and 14.5 fF between `pdn` and `pdd`. The kick lost its edge and the lines came
up 7.5 ns late, which `ready` rounds to two clock periods. The capacitors now
sit over the low-voltage nmos row beside the inverters that drive them, which
wins back one clock period. The level shifters move `pd_h` and `nrech_h` by
less than 0.05 ns. The remaining 4.5 ns against the schematic bias lies in the
wiring of `y`, `vp`, `cc` and `cb`, and a floorplan that shortens it was not
tried.

### Model

`moorbus/model.py` replays a list of arrivals through the column as its
circuits and its state machine see them. It steps on both edges of the bench
clock with the cycle counts, the falling-edge synchroniser, the window in half
cycles and the arming rules read from `rtl/column_fsm.sv`, and places every analog
edge with a delay measured at the same corner: the avalanche-to-`out`, address
and strobe delays at pixels 0 and 15 (interpolated in between), the clock edge
to `nrech_h`, the re-arming of a pixel, the receivers and the lines after
`nrech_h` falls, the time before that fall within which MR holds an avalanche
instead of re-arming it, and the jitter estimate from `.noise`. Two command
benches share `moorbus/model_bench.py`. `model_timing` runs the edge run alone
and gives the model's dead time, which the locked row judges. `model` runs its
own edge run and the noise deck, then the transistor column with its state
machine on the 40 Poisson arrivals of `tests/cases/arrivals.csv`, and the
model on the same arrivals. In the run of d3ba5b6 both publish 23 events at
every corner and agree event by event in address and flag. The column's
`event` follows the model's closing edge by its 1.1 to 1.2 ns output delay,
and by 2 ns more where the window closes on a falling edge (the RTL publishes
on the next rising edge). In the run of 62b21c1 one event at slow lagged by
2 ns more again, where a strobe landed close enough to an edge for the column
to catch it half a cycle later than the model, and in the run of d3ba5b6 none
did.
`python3 -m moorbus.model rate` and `ppm` give the predictions of
`doc/datasheet.md`.

### Logic and flow

`column_fsm` synchronises the strobe flag on both clock edges. A strobe caught
first by a rising edge closes its window on the third rising edge after COLLECT
is entered, and one caught first by a falling edge on the falling edge after
that, so every window ends 10 half cycles (20 ns) after the edge that caught
the strobe. The one-cycle `nrech` pulse and the disarming of `arm` start and end
on that edge's polarity, each from one rising and one falling flop joined in a
NOR that cannot glitch. `addr`, `collision` and `event_o` leave straight from
rising-edge flops, so a window that closes on a falling edge publishes half a
cycle later. After a flagged event, and after a SETTLE that timed out, `arm`
comes back only once the two-stage synchroniser `clear_sync` has seen no pair
with both rails active, and SETTLE itself arms on the same condition. The
chain is held at zero through RECHARGE, so a clash just before the window
closes cannot leave a stale "clear" in it. Otherwise `arm` rises as the
pulse ends. The clash gate is not gated by `arm`, and its flag flop is held
clear while `arm` is low, so only a clash that rises while armed sets the flag.

`verif/column_fsm_tb.sv` checks `column_fsm` against a reference model of its
sequences, counted in half cycles: lone events at 18 clock phases and 1 ps
either side of a rising and a falling edge, pairs inside and outside the
collision window, 20 ns pairs at both ends of the window, pairs still active
as the pulse ends (with the clash early or 0.3 ns before the close, and with a
strobe while `arm` waits) followed by a lone event, photons in the recharge
pulse and just after release, `pd` in every state, the wake-up, a dark count
in SETTLE before and after the clamps let go followed by a photon just after
its retry, and the SETTLE time-out. It checks `arm` as well as the outputs on
every clock edge.
`verif/column_fsm_reset_tb.sv` applies reset with every input unknown and then
random, and counts unknown outputs after release. `flow/flow.sh` takes
`column_fsm` through the kit's stock OpenROAD flow with slow and fast Liberty,
a 5% derate and the 250 MHz clock. `flow/constraint.sdc` gives the strobe and
the pair clash clocks of their own, bounds every crossing to one period and
checks each output against the clock edge that launched it, with the reasons
written beside each exception. The flow's report gives the half-cycle paths
between the two edges a slack of their own, and a report without it fails.

In the clean-clone run of d3ba5b6 the bench made 17244 checks with 0 failures
and 80 events, and the reset test found 0 unknown outputs. The state machine
of 5f7a44a, whose SETTLE waited for all nine lines, gives 155 failures on this
bench, from its first wake-up with a dark count on. Each of ten
deliberate faults in a copy of the RTL was run through the bench before the
clash gate lost `arm`, and nine made it fail (from 12 to 351 failures), among
them dropping the hold of `clear_sync` in RECHARGE (145). The tenth was the
clash gate without `arm`, which is now the design: the case of a photon just
after the window of an unflagged event (note "A photon just after the window
flagged the next event") fails the gate with `arm` 69 times. The flow routes
with 0 violations and meets at both corners:

| slack | slow | fast |
|---|---|---|
| setup, every path | 0.122 ns | 0.425 ns |
| hold, every path | 0.292 ns | 0.123 ns |
| setup, half-cycle paths | 0.142 ns | 1.256 ns |
| hold, half-cycle paths | 2.449 ns | 2.183 ns |

The worst setup path at slow is the output `nrech` from its rising-edge flop
against the 1 ns output budget (see the note "Output gate against the 1 ns
output budget"), and the worst half-cycle path runs from the falling-edge
flag flop to the rising-edge pulse flop.

### Crossings

The short benches were run once outside CI at slow process and 85 C, fast
process and -40 C (both at 1.08 V and 3.0 V), and typical process with
worst-case and with best-case passives (`make crossings`).
`doc/notes/crossings.md` gives every figure. The delay line missed its 2 ns at
slow and hot until the bias gave it more current. The benches of the pixel,
the array, the level shifter and the bias were run at the crossings once they
were drawn, and all met their rows. The column benches were not run again at
the crossings after that, nor after the column decks moved to the
trapezoidal rule at reltol=1e-3.

### Layouts

`make plots` draws these from the built GDS with `tools/plot_layouts.py`.

| pixel tile | pull-up | receiver | delay line |
|---|---|---|---|
| ![pixel](doc/layout_pixel.png) | ![pull-up](doc/layout_pullup.png) | ![receiver](doc/layout_receiver.png) | ![delay line](doc/layout_delay_line.png) |

| pixel array | level shifter | bias | column macro |
|---|---|---|---|
| ![pixel array](doc/layout_pixel_array.png) | ![level shifter](doc/layout_level_shifter.png) | ![bias](doc/layout_bias.png) | ![column macro](doc/layout_column.png) |

The macro places the array at the top, the pull-up under it, the nine
receivers in one row, the two level shifters, and the bias along the bottom
edge with the delay line in its bare upper right corner. Every route between
the blocks is written out in `layout/column.py`, and `doc/notes/column-macro.md`
describes it.

### CPU time

Each simulation uses one core. `signoff run` runs at most five of the column's
at once, and the drawn blocks' and the macro's configurations run one after
another beside it. These are the wall times of single runs in the clean-clone
run of d3ba5b6, with up to six side by side on eight cores, so a run's wall
time is close to its CPU time. The model benches print their own CPU time for
each deck.

| bench | corner | seconds |
|---|---|---|
| `pattern` | typ, slow, fast | 113, 125, 134 |
| `modes` | typ | 129 |
| `setup` | 60 samples, 10.3 s each | 616 |
| `wake` (three wake-ups) | slow | 62 |
| `startup` | typ, slow, fast | 81, 80, 91 |
| `power` | typ | 29 |
| `idle` | fast | 20 |
| `noise` | typ, slow, fast | 17, 21, 12 |
| `model` (edge run, noise run and the 40-arrival column, CPU) | typ, slow, fast | 199, 217, 225 |
| `model_timing` (edge run, CPU) | typ, slow, fast | 23, 24, 30 |
| `logic` (bench and reset test) | | 6 |
| `flow` (stock OpenROAD flow, two threads) | | 106 |
| planted faults of `signoff/moorbus.toml` (the logic bench, and the macro rebuilt and `model_timing` at three corners) | | 94 |
| `signoff/column.toml` (DRC 29, the crosstalk row at three corners 114, extraction 20, LVS 20 and the rail-swap fault 4) | | 188 |
| `signoff/bias.toml`, `delay_line.toml`, `level_shifter.toml`, `pixel.toml` | DRC, LVS, extraction, row and fault at every corner | 49, 43, 42, 36 |
| `signoff/pixel_array.toml`, `pullup.toml`, `receiver.toml` | DRC, LVS, extraction, row and fault at every corner | 135, 50, 36 |

The whole `.ci/run` of d3ba5b6 took 49.1 CPU minutes and 10.4 minutes on
8 cores, which `.ci/run` prints at its end, against the 120 CPU minutes and
30 minutes that CI on 2 cores can afford. It ended SIGNOFF PASS on every
configuration. The clean-clone run of e8d25e7, the same but for the documents
and `signoff/pending`, took 39.0 CPU minutes and 8.2 minutes with every figure
the same, and that of f1a5705, which only tidies the logic bench and the wake
script, 43.0 CPU minutes and 8.9 minutes with every figure the same. The wake deck's three wake-ups took 65.3 s of CPU at slow
against 27.6 s for the single wake-up of 5f7a44a, run side by side on this
machine with one ngspice thread each, so they add about 40 s. The rest of the
rise over the 37.7 CPU minutes of 2b30698 and the 36.4 of d7f5073 is the
machine's speed: the `pattern`, `modes`, `setup` and `startup` runs took 16 to
40% longer than in the run of 2b30698, and the speed has been seen to move by a
fifth within half an hour.
The macro adds its own configuration (about 3 CPU minutes) and its extraction
in `make` and in the bias fault's copy. The column decks themselves cost about
the same on the macro as on the leaves. Run side by side on this machine, one
ngspice thread each, the pattern at typ took 94.9 s of CPU on the leaves'
extractions with the 10 fF route estimates and 96.7 s on the macro's
extraction (401 devices and 1315 capacitors). At twice its time, the widest
swing seen here, the last run would take 98 CPU minutes.

The macro's own row integrates with gear at reltol=1e-3, where the blocks'
rows keep 1e-4. Both settings ran side by side on the macro's extraction at
commit 9bb78ee, one ngspice thread each:

| setting | `quiet_low_vddh` typ, slow, fast | seconds typ, slow, fast | CPU of the three runs |
|---|---|---|---|
| gear, reltol=1e-4 | 0.901846, 0.895840, 0.908159 | 23, 49, 53 | 77.9 s |
| gear, reltol=1e-3 | 0.901855, 0.896085, 0.908208 | 19, 40, 45 | 65.9 s |

Most of the gain over the 120.5 CPU minutes of 5f55481 comes from the
netlists that the column simulates. Magic
extracts every finger of a transistor as a device of its own, so a column run
held 674 transistors. The column now simulates each drawn block's extraction
with its equal parallel fingers written as one device with `m` and its
dummies tied to their own supply left out (`tools/merge_fingers.py`), 467
transistors a run, and ngspice spends most of its time in the device models.
The decks themselves did not change. Magic's netlists (as simulated up to
5f55481) and the merged ones (2357136) ran side by side on this machine, one
ngspice thread each, with these CPU times in seconds:

| deck | corner | Magic's netlists | merged |
|---|---|---|---|
| `pattern` | typ | 168 | 114 |
| `setup`, mismatch samples 1 and 2 | typ | 18.2, 18.0 | 11.8, 11.2 |
| edge run and noise run of `model` | typ | 46.1, 22.3 | 29.6, 16.5 |
| 40-arrival run of `model` | typ | 285 | 187 |

The pattern's figures moved only by numerical noise (dead time by 1.5 ps,
edge spread by 0.4 ps), the model's dead time by 1.5 ps, and the 40-arrival
run detected 23 events both ways. The setup samples are new draws, because a merged
group takes one mismatch draw as an instance of the schematic does
(`doc/notes/ci-cpu-budget.md`).

The machine's speed moves from day to day. The pattern with Magic's netlists
took 290 s beside other runs on the slow day of the 5f55481 runs, when the
whole `.ci/run` took 117.9 to 129.8 CPU minutes, and 168 s on the day of the
runs above, so that day ran about 1.7 times slower, and the same `.ci/run` has
taken from 110 to 225 CPU minutes here. The earlier savings (trapezoidal
integration at reltol=1e-3, a 0.5 ns step cap in the co-simulated decks, the
clock copy only where its phase is measured, and a two-stage threshold sweep
in the noise deck) are compared deck by deck in `doc/notes/ci-cpu-budget.md`.

## Running it

Two commands do all the set-up and work on a fresh machine with the IHP SG13G2
PDK under `$PDK_ROOT`:

```
make pattern     # the main job: the 20-avalanche pattern at the typical corner, with its figures
make test        # the project's tests: measurement scripts, the model, its bench, the flow report, the finger merge and the plots
```

Both install the Python packages of `requirements.txt` first. `bash .ci/run`
builds everything from source, runs `make test` and then
`signoff run` on every configuration in `signoff/`, and prints the open items.
`make datasheet-plots RUN=build/signoff/moorbus` redraws the datasheet's plots
from a finished run.

## Sign-off

The project needs `signoff` (the sign-off command of this design environment)
besides xschem, ngspice, Icarus Verilog, Magic, netgen, Yosys, OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME`, a Python with the `klayout`
module (`PYTHON_EXE`) and Python 3 with NumPy, pytest and matplotlib.
`signoff run signoff/moorbus.toml` judges every row of the specification at the
typical, slow and fast corners, and `signoff/pixel.toml`,
`signoff/pixel_array.toml`, `signoff/pullup.toml`, `signoff/receiver.toml`,
`signoff/delay_line.toml`, `signoff/bias.toml` and
`signoff/level_shifter.toml` judge the drawn blocks (DRC, LVS, extraction,
their own row and, where they have one, their planted fault).
`signoff/column.toml` judges the assembled macro the same way, with its LEF
and its own row, the crosstalk through the whole route. Only a run that ends in SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`,
which lists what is not yet met or not yet built, with the reason and the best
figure.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem schematics of the six leaf cells, with every device size and its reason |
| `layout/` | KLayout scripts of the pixel tile and array, pull-up, receiver, delay line, bias and level shifter, and of the column macro that places them and draws every route |
| `tools/write_lef.tcl` | Magic script that writes the macro's LEF from its GDS (`make lef`) |
| `tools/merge_fingers.py` | merges the parallel fingers of an extracted block for the column's runs (`make merged`) |
| `tools/plot_layouts.py` | draws the built layouts into `doc/` |
| `tools/plot_datasheet.py` | draws the datasheet's plots from a sign-off run (`make datasheet-plots`) |
| `verif/` | the logic bench and the reset test of `column_fsm` |
| `flow/` | the stock OpenROAD flow script, its configuration and constraints |
| `column/` | the column macro's netlist (the pixel array and the column bottom), its LVS schematic, and the array's netlist of sixteen pixels and their straps |
| `rtl/` | `column_fsm` and its `d_cosim` wrapper |
| `benches/` | ngspice decks of the benches, the SPAD model, the logic wrapper and the estimated line wire of the pull-up bench |
| `moorbus/` | measurement scripts that turn waveforms into figures, the model and its bench |
| `signoff/` | sign-off configurations of the column, the macro and the seven drawn blocks, locked limits, open items |
| `signoff/crossings/` | the configuration that `make crossings` runs outside CI |
| `tests/` | tests of the measurement scripts, the finger merge and the SPAD model, and the planted faults |
| `doc/` | datasheet, design review, notes on design failures and the pictures |
