# Moorbus SPAD column

Moorbus is the readout of one column of 16 SPAD pixels for a pulse-position
modulated free-space optical receiver, on IHP SG13G2. Each avalanche becomes a
timing edge on `out` within a nanosecond and a 4-bit address with a collision
flag about 25 ns later. The column recovers in about 30 ns, powers down to
leakage between bursts and wakes within 100 ns.

Every pixel drives nine shared open-drain lines that run the length of the
column: a timing line `nout` and a dual-rail address bus (`na[3:0]`,
`nab[3:0]`). Pixel k pulls `na[j]` low where bit j of k is 1 and `nab[j]`
where it is 0, so one pixel pulls exactly one line of each pair, and any two
pixels firing together pull both lines of at least one pair. At the bottom of
the column, switched current-source pull-ups restore the lines, nine Schmitt
receivers shift them from VDDH to VDD, a current-starved delay line turns `out`
into the latch strobe, and a beta-multiplier bias feeds the pull-ups, the delay
line and the pixels' quench devices. The state machine `column_fsm` latches the
address, flags a collision, publishes the event and drives one recharge pulse
to all 16 pixels through an HV level shifter.

## Ports

The analog column (`column/column.spice`, subcircuit `column`):

| port | direction | domain | function |
|---|---|---|---|
| `spad0` to `spad15` | inout | VDDH | SPAD cathodes; the anodes are common and off-chip |
| `nrech` | input | VDD | recharge request from the logic, active low |
| `pd` | input | VDD | power-down, active high |
| `dly1`, `dly0` | input | VDD | delay-line setting, static; the default is 10 |
| `out` | output | VDD | timing edge, high while any pixel holds `nout` low |
| `a[3:0]`, `ab[3:0]` | output | VDD | address receiver outputs, high while their line is low |
| `strobe` | output | VDD | `out` delayed by the delay line, clocks the address latch |
| `vdd`, `vddh`, `vss` | supply | | core supply, pixel supply, ground |

The state machine (`rtl/column_fsm.sv`) on its 250 MHz clock:

| port | direction | function |
|---|---|---|
| `clk`, `rst_n` | input | clock and asynchronous reset, active low |
| `pd` | input | power-down, sends every state to SLEEP at once |
| `strobe`, `out`, `a[3:0]`, `ab[3:0]` | input | from the column |
| `nrech` | output | to the column |
| `event_o` | output | one-cycle pulse per published event |
| `addr[3:0]`, `collision` | output | address and collision flag, valid while `event_o` is high and held until the next event |
| `ready` | output | high while the column waits armed in IDLE |

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| VDDH | 3.0 V | 3.3 V | 3.6 V |
| temperature | -40 C | 27 C | 85 C |
| SPAD excess bias (bench model, anode at VDDH - 12.5 V) | | 2.5 V | |
| clock of `column_fsm` | | 250 MHz | |
| delay-line setting `dly` | | 10 | |

The sign-off corners are typ (tt, 1.2 V, 3.3 V, 27 C), slow (ss, 1.08 V,
3.0 V, -40 C, worst-case passives) and fast (ff, 1.32 V, 3.6 V, 85 C,
best-case passives). Each drives the logic from VDD.

## Results

Every figure comes from the `.ci/run` on a clean clone of commit d3ba5b6. The
block rows come from the drawn blocks' and the macro's own configurations in
that run. The plots are drawn by `tools/plot_datasheet.py`
(`make datasheet-plots`) from that run's `build/signoff/moorbus` folder. The
column rows simulate the extracted layout of the whole macro (capacitance
only, with coupling between neighbouring wires): the pixel array with its
tracks, the route into the column bottom, the pull-ups, the nine receivers,
the delay line, the bias and both level shifters. In that netlist the equal
parallel fingers of each transistor are one device with `m`, and the dummies
tied to their own supply are left out. The SPAD is a bench model and the
logic interface uses the kit's standard cells. The model rows come from the
Python model with parameters from block simulations at the same corner.

| parameter | limit | typ | slow | fast | source |
|---|---|---|---|---|---|
| pattern errors (20 avalanches, two pairs) | 0 | 0 | 0 | 0 | `pattern`, extracted |
| dead time, worst of 16 lone events | 50 ns, stretch 30 ns | 29.6 ns | 29.8 ns | 29.5 ns | `pattern`, extracted |
| avalanche to `out`, worst position | 2 ns | 0.76 ns | 0.82 ns | 0.73 ns | `pattern`, extracted |
| spread of that delay over 16 positions | 200 ps | 23.3 ps | 26.9 ps | 21.0 ps | `pattern`, extracted |
| the same spread with the estimated line RC | 200 ps | 9.0 ps | 8.7 ps | 9.1 ps | `pattern` of commit 8b62192, schematic pixels and lines |
| address setup before the strobe, least of 20 mismatch samples | 200 ps min | 1263 ps | 1438 ps | 1233 ps | `setup`, extracted |
| collision margin at the worst clock phase | 1 ns min | 1.31 ns | 1.49 ns | 1.27 ns | `pattern`, extracted |
| last receiver output of a pair to the edge that arms again | 0.5 ns min | 9.31 ns | 8.61 ns | 9.70 ns | `pattern`, extracted |
| wake-up to the first correct event, worst of three wake-ups (in the dark, and with a dark count 21 or 36 ns after `pd` falls) | 100 ns | | 91.1 ns | | `wake`, extracted |
| power-down current, both supplies, 85 C | 1 uA | | | 0.112 uA | `idle`, extracted |
| active power at 1 Mevent/s | 0.4 mW | 0.250 mW | | | `power`, extracted |
| bias start-up after both supplies reach 90% | 1000 ns | 25 ns | 199 ns | 23 ns | `startup`, extracted |
| overshoot of `ipu` and `idl` after `pd` falls | 10% | 2.0% | 0.1% | 4.6% | `startup`, extracted |
| `nrech_h` with VDD absent, share of VDDH | 0.9 min | 0.9997 | 0.9996 | 0.9997 | `startup`, extracted |
| added jitter of the timing edge (an estimate from `.noise`) | 5 ps | 0.022 ps | 0.023 ps | 0.021 ps | `noise`, extracted |
| detected events on 40 arrivals in 2 us, model and column | | 23, 23 | 23, 23 | 23, 23 | `model` |
| dead time of the model, worst phase and position | 50 ns | 29.6 ns | 30.1 ns | 29.5 ns | `model_timing`, from block runs |
| lowest quiet line at its receiver while both neighbours fall, through the whole route | 0.8 VDDH min | 0.902 | 0.896 | 0.908 | `signoff/column.toml`, extracted macro |
| `nrech_h` falling to the cathode at 90% of excess bias | 2 ns | 1.11 ns | 1.38 ns | 0.92 ns | `signoff/pixel.toml`, extracted |
| lowest quiet line while both neighbours fall | 0.8 VDDH min | 0.893 | 0.894 | 0.895 | `signoff/pixel_array.toml`, extracted |
| released line to 90% of VDDH | 8 ns | 2.40 ns | 2.52 ns | 2.27 ns | `signoff/pullup.toml`, extracted |
| receiver hysteresis | 0.15 VDDH min | 0.184 | 0.204 | 0.170 | `signoff/receiver.toml`, extracted |
| delay line at code 10 | 0.8 to 2.0 ns | 1.30 ns | 1.45 ns | 1.29 ns | `signoff/delay_line.toml`, extracted |
| level shifter, `in` to `out_h` falling to 10% of VDDH | 1.5 ns | 1.03 ns | 1.31 ns | 0.92 ns | `signoff/level_shifter.toml`, extracted |
| level shifter, `in` to `out_h` rising to 90% of VDDH | 0.75 ns | 0.43 ns | 0.63 ns | 0.36 ns | `signoff/level_shifter.toml`, extracted |
| `ipu` to the pull-ups | 20 to 50 uA | 31.8 uA | 27.3 uA | 36.9 uA | `signoff/bias.toml`, extracted |

Extraction turns each line into one node, so the line resistance (about
150 Ohm over 400 um) is not in the extracted figures, and the edge spread is
also given from the last run with the estimated line RC. Dead time meets the
30 ns stretch goal at typ and fast and misses it at slow: the pattern's 16
lone events give 29.8 ns there, but they do not reach the worst clock phase,
where the model gives 30.1 ns (`model_timing`). The state machine's RTL passes
its self-checking bench and the reset test, and after the kit's stock OpenROAD
flow it has 0.122 ns of setup slack (slow Liberty) and 0.123 ns of hold slack
(fast Liberty) with a 5% derate and no routing violation.

## Timing of one event

The table follows a lone avalanche on pixel 0 at typ in the pattern bench
(figure below), with times from the avalanche. Its strobe comes 82 ps after a
falling clock edge, so the next rising edge catches it. This is close to the
worst phase, and the dead time is 29.57 ns.

| step | time |
|---|---|
| timing edge on `out` | 0.76 ns |
| `strobe` latches the address | 2.08 ns |
| strobe caught by the first clock edge of either polarity, here rising | 4.0 ns (up to 2.0 ns after the strobe, by phase) |
| through the two-flop synchroniser, state COLLECT | 12.0 ns |
| end of the collision window, 10 half cycles after the catching edge | 24.0 ns |
| `nrech` low, `event_o` with `addr` and `collision` | 25.1 ns |
| `nrech_h` falls through VDDH/2 | 26.1 ns |
| `nrech` high after one cycle, latch and flag armed again | 29.1 ns |
| `nrech_h` rises through VDDH/2 | 29.5 ns |
| every line and the cathode back, `nrech_h` above 90% of VDDH, end of dead time | 29.57 ns |

The timing edge on `out` is the one a time-to-digital converter should use.
Over the sixteen positions its delay from the avalanche moves by 21 to 27 ps
on the extracted macro, between odd and even pixels and between pixels whose
codes pull different rails rather than along the column, and by about 9 ps
from the bottom pixel to the far one with the estimated line RC. The address and the flag change with `event_o` at the edge
that closes the window, plus the logic's clock-to-output time, and stay valid
until the next event. The dead time runs from the avalanche until the cathode
is back within 0.25 V of VDDH, `nrech_h` is above 90% of VDDH and every line
is above 90% of VDDH. It moves by half a clock period with the phase of the
strobe against the clock. When the window closes on a falling edge, `nrech`
falls on that edge and the address, the flag and `event_o` follow on the next
rising edge, 2 ns later.

![One event at typ](datasheet_event.png)

## Operating modes

**Collisions.** A second pixel that fires while the first still holds its lines
and before the edge that closes the collision window sets the collision flag.
The event carries the first pixel's address with `collision` high when the
second pixel fires after the first one's strobe, which comes 2.0 to 2.3 ns
after the first avalanche (the model's edge runs of d3ba5b6). A second pixel
that fires sooner reaches the latch as well, and the address can then be the
bitwise OR of both codes. Such an event is flagged: a pair with both rails in
the latch sets the flag by itself. The window closes with the edge that drops
`nrech`, 20 to 22 ns after the strobe.
The collision flag is set asynchronously by a clash that rises while the latch
is armed, and read at that edge, so a clash within a flop's setup time of the
edge can leave `collision` to resolve during the next cycle. The next stage
reads it one cycle later. After a flagged event the latch and the flag are
armed again only once a two-flop synchroniser has seen no pair with both rails
active, about two cycles after the pair's lines come back, and a photon in
that wait is lost. A pair whose rails are still both active as the latch is
armed again gives no rising clash and flags nothing.

**Lost arrivals and retries.** An arrival on a pixel that has fired and is not
yet re-armed is lost, as in any dead time. A photon that lands while `nrech_h`
is low is held in avalanche by its recharge device and keeps its lines low
after release. Its strobe, if it gives one, comes while the latch is
disarmed, so the state machine waits four cycles in RELEASE and sends a second
recharge pulse (a retry), which adds about five cycles (four in RELEASE and
the one-cycle pulse) to that event's dead time. A retry never publishes an
event. A photon that fires
up to about 2 ns before the edge that ends the recharge pulse strobes after
that edge and is published like any other.

**Power-down.** With `pd` high the pull-ups are off, the lines are clamped low,
the bias and the delay line draw no current, `strobe` is held high and every
state goes to SLEEP at once. `nrech_h` stays high, so the pixels stay armed and
a pixel that fires while asleep re-arms through its quench device in about
120 ns.

**Wake-up.** When `pd` falls, SETTLE opens with a two-cycle recharge pulse that
re-arms any pixel that fired while asleep. Once no pair has been seen with
both rails active, which is when the power-down clamps let go, the state
machine arms the latch and raises `ready`. A pixel that fired before the
latch was armed holds its lines, and IDLE retires it with a one-cycle recharge
pulse after four cycles of `out`, during which `ready` falls; the column is
armed again as that pulse ends. Such an avalanche is lost, but it is never
published with a wrong address or a flag. At slow, with pixel 0011 firing 21
or 36 ns after `pd` falls, a photon on pixel 1010 66 ns after `pd` falls is
published 91.1 ns after `pd` falls, as it is in the dark (the `wake` row).

**Supplies.** With VDDH up and VDD absent, `nrech_h` and `pd_h` stay high, so
the recharge devices and the pull-ups stay off, and a pixel that fires quenches
and re-arms through its quench device. This holds also when VDD falls during a
recharge pulse.

## Model predictions

The model (`moorbus/model.py`) replays arrivals through the state machine's
clock edges with the delays that the model benches measure at each corner. It
agrees with the transistor column on the 40 Poisson arrivals of
`tests/cases/arrivals.csv` at all three corners (table above).

The model's delays at each corner, from the `model` bench's edge run in the
same CI run on the extracted macro (`model_timing` gives the same figures):

| delay | typ | slow | fast |
|---|---|---|---|
| avalanche to `out`, pixel 0 and 15 | 0.756, 0.748 ns | 0.806, 0.800 ns | 0.728, 0.717 ns |
| avalanche to `strobe`, pixel 0 and 15 | 2.076, 2.054 ns | 2.290, 2.291 ns | 2.007, 2.000 ns |
| clock edge to `nrech_h` through VDDH/2, falling | 2.11 ns | 2.43 ns | 1.97 ns |
| clock edge to `nrech_h` above 90% of VDDH | 1.57 ns | 1.84 ns | 1.48 ns |
| `nrech_h` low to the receivers idle, to the lines at 90% | 2.54, 2.42 ns | 2.94, 2.68 ns | 2.29, 2.23 ns |
| MR holds an avalanche that starts this close before `nrech_h` falls | 0.44 ns | 0.41 ns | 0.45 ns |

The clock edges count on either polarity, because a pulse starts and ends on
the edge that closed its window. The edge run integrates with the trapezoidal
rule at reltol=1e-3, which puts its strobe 11 to 34 ps later than gear at
1e-4 did. The setup bench keeps 1e-4.

At low rates the detected rate follows the non-paralysable form r/(1 + r tau)
with tau the model's dead time. Above about 20 Mcount/s it falls well below
the form and then drops. Photons that land in the one-cycle recharge pulse, or
in the wait for a clear pair after a flagged event, hold their lines and cost
a retry, and collisions become common. With the 40 ns dead time of the earlier
column the model gave 16.6 and 17.6 Mcount/s at 50 and 100 Mcount/s, so the
shorter dead time pays up to about 30 Mcount/s. With the typ parameters of
the run above (`python3 -m moorbus.model rate`, 1000 us of arrivals a rate,
seed 1):

| incident | detected | r/(1 + r tau), tau = 29.65 ns |
|---|---|---|
| 1 Mcount/s | 0.98 Mcount/s | 0.97 Mcount/s |
| 10 Mcount/s | 7.68 Mcount/s | 7.71 Mcount/s |
| 20 Mcount/s | 12.17 Mcount/s | 12.56 Mcount/s |
| 50 Mcount/s | 14.84 Mcount/s | 20.14 Mcount/s |
| 100 Mcount/s | 10.59 Mcount/s | 25.22 Mcount/s |

For PPM the receiver decides on the slot of the first published event of a
symbol, by its timing edge. The dead time sets an error floor whenever a
symbol is not much longer than it, because an event late in one symbol blinds
the start of the next. With the typ parameters, 16 slots and 10 signal
photons in the signal slot (`python3 -m moorbus.model ppm`, 4000 symbols,
seed 1):

| slot width | symbol | background 0 | background 1 Mcount/s | background 10 Mcount/s |
|---|---|---|---|---|
| 4 ns | 64 ns | 0.140 | 0.167 | 0.352 |
| 8 ns | 128 ns | 0.040 | 0.094 | |
| 16 ns | 256 ns | 0.013 | 0.117 | |

A guard interval longer than the dead time after each symbol would remove
this floor at the cost of rate. The model has no guard interval, so this is
not a figure from a run.

![Detected against incident rate](datasheet_rate.png)

![PPM slot error](datasheet_ppm.png)

## Position and corner

![Dead time and edge delay by position](datasheet_position.png)

## Layout

Every block is drawn with a KLayout script (`layout/`) and passes the kit's
DRC and LVS. The pixel tile is 27.4 um by 25 um, so the array of sixteen is
27.4 um by 400 um, with the thirteen tracks on Metal2 and the two rails of
each address pair side by side. `layout/column.py` assembles the blocks into
the column macro with every route between them (see Integration), and the
column is simulated from the macro's extracted layout.

| pixel tile | pull-up | receiver | delay line |
|---|---|---|---|
| ![pixel](layout_pixel.png) | ![pull-up](layout_pullup.png) | ![receiver](layout_receiver.png) | ![delay line](layout_delay_line.png) |

| pixel array | level shifter | bias |
|---|---|---|
| ![pixel array](layout_pixel_array.png) | ![level shifter](layout_level_shifter.png) | ![bias](layout_bias.png) |

## Integration

The column is delivered as one hard macro, `column`, which holds the pixel
array, the pull-ups, the nine receivers, the delay line, the bias and both
level shifters with every route between them. `make layout lef` writes its GDS
(`build/gds/column.gds`, from `layout/column.py`) and its LEF abstract
(`build/lef/column.lef`, from Magic's `lef write`). The state machine is not
in the macro. It ships as RTL with its flow script, and the chip's digital
flow places it beside the macro.

### Outline

The macro is 149.43 um wide and 596.5 um high in its LEF, with its origin at
the lower left corner. The array sits at the top, the column bottom under it and
the bias along the bottom edge. Every pin but the sixteen `spad` pins is on the
bottom edge. In the LEF every layer is obstructed over the whole macro but
around the pin shapes, so the chip's router reaches the macro only at its
bottom-edge pins. The `spad` pins are meant for a drawn connection to each
SPAD, not for the router.

![column macro](layout_column.png)

### Pins

Positions are the centres of the pin shapes in the LEF, in um from the
macro's origin. The bottom-edge pins are 0.3 um wide (the supplies 2 um) and
0.6 um deep. The `spad` pins sit on the
`spad` bar of each pixel tile, 25 um apart, with `spad0` at the bottom of the
array.

| pin | direction | domain | metal | position |
|---|---|---|---|---|
| `spad0` to `spad15` | inout | VDDH | Metal1 | x = 68.55, y = 206.05 + 25 k for `spadk` |
| `nrech` | input | VDD | Metal4 | bottom edge, x = 58.40 |
| `pd` | input | VDD | Metal4 | bottom edge, x = 1.83 |
| `dly0`, `dly1` | input | VDD | Metal4 | bottom edge, x = 80.40, 79.40 |
| `out` | output | VDD | Metal4 | bottom edge, x = 56.90 |
| `a0` to `a3` | output | VDD | Metal4 | bottom edge, x = 25.40, 26.90, 28.40, 29.90 |
| `ab0` to `ab3` | output | VDD | Metal4 | bottom edge, x = 31.90, 33.40, 34.90, 36.40 |
| `strobe` | output | VDD | Metal4 | bottom edge, x = 126.00 |
| `vdd` | supply | VDD | Metal4 | bottom edge, x = 103.40 (2 um wide) |
| `vddh` | supply | VDDH | Metal4 | bottom edge, x = 107.40 (2 um wide) |
| `vss` | supply | ground | Metal4 | bottom edge, x = 99.40 (2 um wide) |

### Supplies and power-up

VDDH (3.3 V) feeds the pixels, the lines and their pull-ups, the receivers'
inputs, the bias and the high side of the level shifters. VDD (1.2 V) feeds
the receivers' outputs, the delay line, the low side of the level shifters and
the state machine. Both share `vss`. The SPAD anodes are common and sit on a
supply of the chip's own, below ground, at VDDH less the breakdown voltage
less the excess bias (VDDH - 12.5 V for the bench SPAD).

Bring VDDH up first or together with VDD. The `startup` bench of the
clean-clone run of d3ba5b6 (extracted macro and leaves) shows both supplies rising
together in 10 us and in 100 ns, VDDH alone for 4 us before VDD, and VDD
falling during a recharge pulse. While VDD is absent `nrech_h` stays above
0.9996 VDDH and `pd_h` stays high, so the recharge devices and the pull-ups
stay off, and the bias starts 25, 199 and 23 ns (typ, slow, fast) after both
supplies reach 90%. VDD rising before VDDH was not simulated, and neither was
VDDH falling before VDD.

### What the chip draws

- **SPADs.** Each SPAD's cathode is joined to its `spad` pin on the tile's
  Metal1 bar and its anode to the common anode supply. Every run used the
  bench SPAD with 100 fF of junction and nothing between it and the bar, so a
  SPAD or a connection with more capacitance needs the pixel's recharge row
  (`signoff/pixel.toml`) rerun with it.
- **State machine.** `rtl/column_fsm.sv` goes through the kit's digital flow
  with `flow/config.mk` and `flow/constraint.sdc` (`flow/flow.sh` runs the
  stock OpenROAD flow) on a 250 MHz clock, using both edges. It is placed at
  the macro's bottom edge with `strobe`, `a[3:0]`, `ab[3:0]`, `out` and
  `nrech` facing their pins, and the two limits below hold for its route.
- **Static inputs and supplies.** `dly1` and `dly0` are tied to the chosen
  delay code (10 by default), `pd` comes from the chip's power control, and
  `vdd`, `vddh` and `vss` go to the chip's rails.

### Route limits

Two of the state machine's inputs from the macro clock flops without a
synchroniser. `strobe` clocks the address latch, and the clash gate (both
rails of some pair active) clocks the collision flag. The chip's route
therefore enters two budgets.

| limit | rule | present value |
|---|---|---|
| round trip: `nrech` from the state machine to the macro, plus the slowest `a` or `ab` back | at most the arming margin at slow less 0.5 ns | 8.61 - 0.5 = 8.11 ns |
| skew between `a[3:0]`, `ab[3:0]` and `strobe` at the latch, at every corner | at most the lesser of the round-trip limit and the least setup margin less 200 ps | 1233 - 200 = 1033 ps |

The present values come from the clean-clone run of d3ba5b6, on the macro's
own extraction. The arming margin was 9.31, 8.61 and 9.70 ns and the least
setup margin of 20 mismatch samples 1263, 1438 and 1233 ps (typ, slow, fast).

The skew limit is the one that binds. With the present state machine the
round trip takes nothing from the arming margin, for either kind of event.

- After a flagged event the latch and the flag are armed only once
  `clear_sync`, two flops on the clock, has seen no pair with both rails
  active. A longer route delays that view of the lines and the arming edge
  alike.
- After an unflagged event `arm` rises on the clock edge that ends the
  one-cycle `nrech` pulse, a fixed time after `nrech` falls, whatever the
  lines are doing. In the pattern bench of the same run at typ that edge
  comes 29.1 ns after the avalanche and the lines are back at 29.57 ns (see
  Timing of one event), so the event's own rails are still returning when
  the flag is armed. A lone event holds only one rail of each pair, so its
  returning rails cannot give a rising clash, and the route cannot turn that
  event into a false flag.

The round trip still adds to the dead time by its `nrech` part, because
`nrech_h` falls and rises that much later, and it delays the state machine's
return to IDLE by the whole round trip. A strobe in RELEASE is taken as
usual, so the next event is not held back by the return path. The round-trip
limit stays in the table because the `arm_margin` row is still run, and it
would bind again for a state machine that arms every event on a fixed edge
with a flag that is set by the clash level rather than its rising edge.

## Limitations

Extraction is capacitance only, so the line resistance shows only in the
schematic run with estimated wires, and the macro's route adds none of its
own. The SPAD is a bench model with 100 fF of junction, 2.5 V of excess bias
and no dark counts of its own. Jitter is an estimate from the receiver's
`.noise` over the line slope, because ngspice has no periodic noise analysis.
`signoff/pending` holds the 30 ns dead-time stretch row, which the model
misses at slow at the worst clock phase (30.1 ns). Above about 30 Mcount/s the
detected rate falls below that of the earlier 40 ns design (see Model
predictions).
