# Moorbus

Moorbus is a 16-pixel SPAD column with address-coded, event-driven readout for
a pulse-position-modulated free-space optical receiver on IHP SG13G2. Each
avalanche pulls a shared timing line and a dual-rail 4-bit address bus low.
Receivers at the bottom of the column shift those lines to 1.2 V logic, a delay
line strobes the address into a latch, and a small state machine publishes the
address, recharges the pixels and frees the bus. Everything but the pixels
powers down between bursts and wakes within 100 ns.

```
 VDDH 3.3 V                                    bench anode = VDDH - 10 V - 2.5 V
   pixel[15] ... pixel[0]     quench, recharge, sense inverter, 5 open drains
      |  nout, na[3:0], nab[3:0]   nine open-drain lines, 25 um pitch, 400 um of Metal2
      |  nrech_h, vq_h             column-wide recharge gate and quench bias
 -----+-----------------------------------------------------------------------
   pullup        nine switched HV PMOS current sources, power-down clamps
   receiver x9   HV Schmitt trigger, output at VDD (out, a[3:0], ab[3:0])
   delay_line    current-starved inverters, out -> strobe, setting dly[1:0]
   bias          beta multiplier with start-up and pd: ipu, idl, vq_h
   level_shifter nrech -> nrech_h, pd -> pd_h
   column_fsm    SystemVerilog: address latch, collision flag, nrech sequence
```

`doc/datasheet.md` describes the column for an integrator: ports, operating
conditions, the results at the three corners, the timing of an event, the
modes and the model's predictions.

## Results

The figures below come from the `.ci/run` on a clean clone of commit 8b62192
with an empty HOME, which ended SIGNOFF PASS for the column and for the three
drawn blocks with exit 0, at the
typical (tt, 1.2 V, 3.3 V, 27 C), slow (ss, 1.08 V, 3.0 V, -40 C, worst-case
passives) and fast (ff, 1.32 V, 3.6 V, 85 C, best-case passives) corners. In
every column-level row the pull-ups, the nine receivers and the delay line are
simulated from their extracted layouts (capacitance only), while the pixels,
the bias, the level shifters and the line wires are schematics with estimated
wire loads, so signoff reports these rows as met on the schematic. The block
rows come from the blocks' own configurations, on their extracted layouts.

| row | bench | limit | typ | slow | fast | status |
|---|---|---|---|---|---|---|
| function, pattern errors | `pattern` | 0 | 0 | 0 | 0 | met |
| dead time | `pattern` | 50 ns | 40.1 ns | 40.3 ns | 40.0 ns | met, stretch 30 ns missed |
| avalanche to receiver edge, worst position | `pattern` | 2 ns | 0.76 ns | 0.81 ns | 0.73 ns | met |
| edge spread over 16 positions | `pattern` | 200 ps | 9.0 ps | 8.7 ps | 9.1 ps | met |
| address setup, least of 20 mismatch samples | `setup` | 200 ps min | 1211 ps | 1335 ps | 1199 ps | met |
| wake-up to the first correct `event` | `wake` | 100 ns | | 63.1 ns | | met |
| power-down current, both supplies | `idle` | 1 uA | | | 0.091 uA | met |
| active power at 1 Mevent/s | `power` | 0.4 mW | 0.220 mW | | | met |
| bias start-up after both supplies reach 90% | `startup` | 1000 ns | 19 ns | 209 ns | 19 ns | met |
| added jitter (stretch, estimate) | `noise` | 5 ps | 0.030 ps | 0.034 ps | 0.027 ps | met |
| mode sequences (project row) | `modes` | 0 | 0 | | | met |
| `nrech_h` without VDD, share of VDDH (project row) | `startup` | 0.9 min | 0.9997 | 0.9996 | 0.9997 | met |
| re-arming without VDD (project row) | `startup` | 500 ns | 116 ns | 116 ns | 118 ns | met |
| overshoot of `ipu` and `idl` after `pd` falls (project row) | `startup` | 10% | 1.8% | 0.7% | 3.4% | met |
| collision margin at the worst clock phase (project row) | `pattern` | 1 ns min | 5.3 ns | 5.5 ns | 5.3 ns | met |
| released line to 90% of VDDH (block row) | `rise`, `signoff/pullup.toml` | 8 ns | 4.47 ns | 4.74 ns | 4.20 ns | met |
| receiver hysteresis (block row) | `hysteresis`, `signoff/receiver.toml` | 0.15 VDDH min | 0.184 | 0.204 | 0.170 | met |
| delay at code 10 (block row) | `delay`, `signoff/delay_line.toml` | 0.8 to 2.0 ns | 1.30 ns | 1.45 ns | 1.29 ns | met |
| model against the column, 40 arrivals (model 23, column 23 at every corner) | `model` | 1 event | 0 | 0 | 0 | met |
| dead time that the model takes from its block runs | `model` | 50 ns | 40.2 ns | 40.6 ns | 40.1 ns | met |
| logic bench failures, RTL | `logic` | 0 | 0 | | | met |
| unknown outputs after reset, RTL | `logic` | 0 | 0 | | | met |
| setup slack, worst of slow and fast Liberty, 5% derate | `flow` | 0 ns min | 0.146 ns | | | met |
| hold slack, worst of slow and fast Liberty, 5% derate | `flow` | 0 ns min | 0.111 ns | | | met |
| routing violations | `flow` | 0 | 0 | | | met |

The three drawn blocks pass DRC with the kit's deck and LVS, and each of their
configurations ends in SIGNOFF PASS. Four faults are planted, each a patch
applied to a copy:

| fault | slip | caught by |
|---|---|---|
| `receiver_feedback_on_line` | the Schmitt feedback PMOS's gate on the line instead of the trip node | the receiver's hysteresis row, every corner |
| `delay_line_missing_finger` | one of MF1's four fingers left out of the layout | LVS |
| `bias_ipu_mirror_inverted` | the bias's `ipu` mirror drawn 4:1 instead of 1:4, so every pull-up source carries a sixteenth of its current | `model_dead_time`, every corner |
| `collision_cleared_early` | the collision window closed on the last COLLECT count instead of when `arm` falls | `logic_bench` |

The column configuration ends in SIGNOFF PASS as well: every locked row is
met at every corner where it applies, and the two faults of its own are caught,
the model fault with a model dead time of 90.2, 94.3 and 86.2 ns at typ, slow
and fast, and the logic fault with 60 failures of the logic bench.

`signoff/pending` keeps the rows that stay open: the stretch row on dead time,
with the cases worked through the model, and two places where the plan's
tables disagree with the design, which only the plan's owner can mend.

The pattern also prints the `nrech_h` low time (7.7 to 8.2 ns, two 4 ns
cycles) and the strobe-to-`nrech_h` delay (26.7 to 30.3 ns), which show that
every clock edge reaches the state machine once. These include the 1 ns output
delay of the co-simulation.

### Wake-up

At slow, with the drawn blocks extracted, the time from `pd` falling goes as
follows. These figures come from one `signoff sim` run at slow of a copy of
the wake deck that also saves the lines, the bias nodes and the strobe, made
before the logic outputs got their 10 fF of route, which moved the event by
0.04 ns.

| step | ends at |
|---|---|
| `pd_h` falls, the pull-ups and the bias are released | 1.4 ns |
| recharge pulse at the start of SETTLE (`nrech_h` low) | 12.5 to 20.2 ns |
| bias, pull-up gate and lines: every line above 90% of VDDH | 24.6 ns |
| receiver outputs low | 23.7 ns |
| lines seen idle through the synchroniser, `ready` rises | 35.1 ns |
| next trigger of the bench's 5 ns train (0 to 5 ns by phase) | 35.1 ns |
| strobe | 37.8 ns |
| synchroniser, collision window and `event` with the address | 63.1 ns |

A trigger that just misses `ready` adds up to 5 ns, so the wake-up stays
below 69 ns at every phase.

### Model

`moorbus/model.py` replays a list of arrivals through the column as its
circuits and its state machine see them. It steps on the bench clock's edges
with the cycle counts read from `rtl/column_fsm.sv`, and places every analog
edge with a delay that the `model` bench measures at the same corner: the
avalanche-to-`out`, address and strobe delays at pixels 0 and 15
(interpolated in between), the clock edge to `nrech_h` at the far pixel, the
re-arming of a pixel, the receivers and the lines after `nrech_h` falls, the
time before that fall within which MR holds an avalanche instead of
re-arming it, and the jitter estimate from `.noise`. The bench then runs the
transistor column with its state machine on the 40 Poisson arrivals of
`tests/cases/arrivals.csv` and the model on the same arrivals. Both publish
23 events at every corner, and they agree event by event in time, address
and flag. `python3 -m moorbus.model rate` and `ppm` give the predictions of
`doc/datasheet.md`.

### Logic and flow

`verif/column_fsm_tb.sv` checks `column_fsm` against a reference model of its
sequences: lone events at 18 clock phases, pairs inside and outside the
collision window, photons in the recharge pulse and just after release, `pd`
in every state, the wake-up and the SETTLE time-out. `verif/column_fsm_reset_tb.sv`
applies reset with every input unknown and then random, and counts unknown
outputs after release. `flow/flow.sh` takes `column_fsm` through the kit's
stock OpenROAD flow with slow and fast Liberty, a 5% derate and the 250 MHz
clock. `flow/constraint.sdc` gives the strobe and the pair clash clocks of
their own and bounds every crossing to one period, with the reasons written
beside each exception.

### Crossings

The short benches were run once outside CI at slow process and 85 C, fast
process and -40 C (both at 1.08 V and 3.0 V), and typical process with
worst-case and with best-case passives (`make crossings`).
`doc/notes/crossings.md` gives every figure. The delay line missed its 2 ns at
slow and hot until the bias gave it more current.

### Layouts

`make plots` draws these from the built GDS with `tools/plot_layouts.py`.

| pull-up | receiver | delay line |
|---|---|---|
| ![pull-up](doc/layout_pullup.png) | ![receiver](doc/layout_receiver.png) | ![delay line](doc/layout_delay_line.png) |

### CPU time

Each simulation uses one core. These are the wall times of single runs in the
same CI run, with eight runs side by side on eight cores, so a run's wall time
is close to its CPU time.

| bench | corner | seconds |
|---|---|---|
| `pattern` | typ, slow, fast | 367, 483, 356 |
| `modes` | typ | 355 |
| `setup` | 60 samples, 20.1 s each | 1206 |
| `wake` | slow | 104 |
| `startup` | typ, slow, fast | 77, 78, 88 |
| `power` | typ | 75 |
| `idle` | fast | 62 |
| `noise` | typ, slow, fast | 36, 53, 40 |
| `model` (edge run, noise run and the 40-arrival column, CPU) | typ, slow, fast | 608, 774, 603 |
| `model` under the planted `bias_ipu_mirror_inverted` fault (CPU) | typ, slow, fast | 706, 993, 659 |
| `logic` (bench and reset test) | | about 3 |
| `flow` (stock OpenROAD flow, two threads: 95 s CPU) | | 89 |
| `signoff/pullup.toml`, `receiver.toml`, `delay_line.toml` | DRC, LVS, extraction, row and fault at every corner | about 30 each |

The whole `.ci/run` took 35.0 minutes on 8 cores and 129.7 CPU minutes, which
`.ci/run` prints at its end, against the plan's 160. On 2 cores that is about
70 minutes. The run before it, of the same circuits and benches before a
clean-up of the scripts, took 35.3 minutes and 131.3 CPU minutes. The CPU time
of identical work has moved by about a third between runs on this kind of
machine (37.7, 55.1 and 45.0 CPU minutes for three runs before the model, the
flow and the last faults were built), so a slow run may come close to the
budget. The model bench is the largest item, with the 40-arrival column at
490 to 675 s a corner, and its planted fault reruns it at every corner. The
times of the drawn blocks' configurations come from single `signoff run` calls
while they were drawn.

## Running it

Two commands do all the set-up and work on a fresh machine with the IHP SG13G2
PDK under `$PDK_ROOT`:

```
make pattern     # the main job: the 20-avalanche pattern at the typical corner, with its figures
make test        # the project's tests: measurement scripts, the model, its bench, the flow report and the plots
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
typical, slow and fast corners, and `signoff/pullup.toml`,
`signoff/receiver.toml` and `signoff/delay_line.toml` judge the drawn blocks
(DRC, LVS, extraction, their own row and planted fault). Only a run that ends in SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`,
which lists what is not yet met or not yet built, with the reason and the best
figure.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem schematics of the six leaf cells, with every device size and its reason |
| `layout/` | KLayout scripts of the pull-up, receiver and delay line |
| `tools/plot_layouts.py` | draws the built layouts into `doc/` |
| `tools/plot_datasheet.py` | draws the datasheet's plots from a sign-off run (`make datasheet-plots`) |
| `verif/` | the logic bench and the reset test of `column_fsm` |
| `flow/` | the stock OpenROAD flow script, its configuration and constraints |
| `column/column.spice` | the column: 16 pixels, estimated line wires, column bottom |
| `rtl/` | `column_fsm` and its `d_cosim` wrapper |
| `benches/` | ngspice decks of the benches, the SPAD model and the logic wrapper |
| `moorbus/` | measurement scripts that turn waveforms into figures, the model and its bench |
| `signoff/` | sign-off configurations of the column and the three drawn blocks, locked limits, open items |
| `signoff/crossings/` | the configuration that `make crossings` runs outside CI |
| `tests/` | tests of the measurement scripts and the SPAD model, and the planted faults |
| `doc/` | datasheet, design review, notes on design failures and the pictures |
