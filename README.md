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
   pixel_array   16 pixel tiles: quench, recharge, sense inverter, 5 open drains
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

Every block of the IP is drawn: the pixel tile and the array of sixteen with
the column's tracks, the pull-ups, the receiver, the delay line, the bias and
the level shifter. Each is a KLayout script that passes the kit's DRC and LVS
in a configuration of its own. The column configuration simulates all of them
from their extracted layouts (capacitance only, with coupling between
neighbouring wires), so signoff notes only the kit's standard cells at the
logic interface as schematics. The SPAD stays a bench model, and each line
keeps a 10 fF estimate for the route from the array into the column bottom.

The figures below come from the `.ci/run` on a clean clone of commit 5f55481
with an empty HOME, which ended SIGNOFF PASS for the column and for each of
the seven drawn blocks with exit 0, at the typical (tt, 1.2 V, 3.3 V, 27 C),
slow (ss, 1.08 V, 3.0 V, -40 C, worst-case passives) and fast (ff, 1.32 V,
3.6 V, 85 C, best-case passives) corners. The block rows come from the blocks'
own configurations, on their extracted layouts.

| row | bench | limit | typ | slow | fast | status |
|---|---|---|---|---|---|---|
| function, pattern errors | `pattern` | 0 | 0 | 0 | 0 | met |
| dead time | `pattern` | 50 ns | 40.1 ns | 40.3 ns | 40.0 ns | met, stretch 30 ns missed |
| avalanche to receiver edge, worst position | `pattern` | 2 ns | 0.69 ns | 0.72 ns | 0.66 ns | met |
| edge spread over 16 positions, extracted column | `pattern` | 200 ps | 16.0 ps | 17.1 ps | 17.1 ps | met |
| address setup, least of 20 mismatch samples | `setup` | 200 ps min | 1239 ps | 1371 ps | 1226 ps | met |
| wake-up to the first correct `event` | `wake` | 100 ns | | 75.1 ns | | met |
| power-down current, both supplies | `idle` | 1 uA | | | 0.091 uA | met |
| active power at 1 Mevent/s | `power` | 0.4 mW | 0.216 mW | | | met |
| bias start-up after both supplies reach 90% | `startup` | 1000 ns | 27 ns | 206 ns | 25 ns | met |
| added jitter (stretch, estimate) | `noise` | 5 ps | 0.020 ps | 0.021 ps | 0.018 ps | met |
| mode sequences (project row) | `modes` | 0 | 0 | | | met |
| `nrech_h` without VDD, share of VDDH (project row) | `startup` | 0.9 min | 0.9997 | 0.9996 | 0.9997 | met |
| re-arming without VDD (project row) | `startup` | 500 ns | 116 ns | 113 ns | 118 ns | met |
| overshoot of `ipu` and `idl` after `pd` falls (project row) | `startup` | 10% | 1.5% | 0.0% | 4.1% | met |
| collision margin at the worst clock phase (project row) | `pattern` | 1 ns min | 5.3 ns | 5.4 ns | 5.3 ns | met |
| pair's last receiver output to the edge that arms again (project row) | `pattern` | 0.5 ns min | 2.55 ns | 1.46 ns | 3.06 ns | met |
| `nrech_h` falling to the cathode at 90% of excess bias (block row) | `recharge`, `signoff/pixel.toml` | 2 ns | 1.11 ns | 1.38 ns | 0.92 ns | met |
| lowest quiet line while both neighbours fall (block row) | `crosstalk`, `signoff/pixel_array.toml` | 0.8 VDDH min | 0.856 | 0.854 | 0.860 | met |
| released line to 90% of VDDH (block row) | `rise`, `signoff/pullup.toml` | 8 ns | 4.47 ns | 4.74 ns | 4.20 ns | met |
| receiver hysteresis (block row) | `hysteresis`, `signoff/receiver.toml` | 0.15 VDDH min | 0.184 | 0.204 | 0.170 | met |
| delay at code 10 (block row) | `delay`, `signoff/delay_line.toml` | 0.8 to 2.0 ns | 1.30 ns | 1.45 ns | 1.29 ns | met |
| `in` to `out_h` at 10% or 90%, worse edge (block row) | `delay`, `signoff/level_shifter.toml` | 2.0 ns | 0.96 ns | 1.50 ns | 0.88 ns | met |
| `ipu` to the pull-ups (block row) | `ipu`, `signoff/bias.toml` | 20 to 50 uA | 31.8 uA | 27.3 uA | 36.9 uA | met |
| model against the column, 40 arrivals (model and column 23, 24, 23) | `model` | 1 event | 0 | 0 | 0 | met |
| dead time that the model takes from its block runs | `model_timing` | 50 ns | 40.1 ns | 40.5 ns | 39.9 ns | met |
| logic bench failures, RTL | `logic` | 0 | 0 | | | met |
| unknown outputs after reset, RTL | `logic` | 0 | 0 | | | met |
| setup slack, worst of slow and fast Liberty, 5% derate | `flow` | 0 ns min | 0.146 ns | | | met |
| hold slack, worst of slow and fast Liberty, 5% derate | `flow` | 0 ns min | 0.111 ns | | | met |
| routing violations | `flow` | 0 | 0 | | | met |

Extraction is capacitance only, so each 400 um line becomes one node and its
resistance, about 150 Ohm, drops out of the extracted figures. With the
estimated line RC (9 Ohm and 5 fF a pitch) and the pixels as schematics, the
edge spread was 9.0, 8.7 and 9.1 ps at typ, slow and fast in the clean-clone
`.ci/run` of commit 8b62192, before the array was drawn. The extracted column
gives 16 to 17 ps, because each position's sense inverter and open drains now
couple to the lines differently. Both are far inside 200 ps.

The column decks integrate with the trapezoidal rule at reltol=1e-3, which
takes about half the CPU time of gear at 1e-4. The setup deck keeps 1e-4 and
the start-up deck gear at 1e-4, because the looser settings lost their time
step there, and the noise deck keeps gear. Against runs of the same decks with
the old settings, no row's figure moved by more than 1% of its distance to its
limit, except the dead time at fast. That rose from 39.0 to 40.0 ns, because a
strobe that lands 50 ps before a clock edge is now caught one cycle later,
which is the worst phase that the model predicts. Single setup samples moved
by up to 29 ps, and the least of each corner by 2 to 4 ps
(`doc/notes/ci-cpu-budget.md`).

Five faults are planted, each a patch applied to a copy:

| fault | slip | caught by |
|---|---|---|
| `receiver_feedback_on_line` | the Schmitt feedback PMOS's gate on the line instead of the trip node | the receiver's hysteresis row, every corner |
| `delay_line_missing_finger` | one of MF1's four fingers left out of the layout | LVS |
| `pixel_array_via_wrong_rail` | pixel 5's bit 1 via on `na1` instead of `nab1` | LVS |
| `bias_ipu_mirror_inverted` | the bias's `ipu` mirror sized and drawn 4:1 instead of 1:4, so `ipu` falls to about a fourteenth | `model_dead_time`, every corner |
| `collision_cleared_early` | the collision window closed on the last COLLECT count instead of when `arm` falls | `logic_bench` |

The column configuration's two faults are caught: the model fault with a
model dead time of 71.0, 73.9 and 68.4 ns at typ, slow and fast, and the logic fault
with 60 failures of the logic bench.

`signoff/pending` keeps two items open: the 30 ns stretch row on dead time,
and the CPU budget of `.ci/run` on a slow day (see CPU time below). The plan's
section "Dead time toward 30 ns" gives a route to the stretch row that has not
been tried.

The pattern places a lone event right after each pair and prints the time from
the last receiver output of the pair falling to the clock edge that arms the
latch and the collision flag again (the arming row above). With the estimated
line loads it was 0.42 ns at slow, and the drawn lines come back sooner. It also
prints the `nrech_h` low time (7.6 to 8.2 ns, two 4 ns cycles) and the
strobe-to-`nrech_h` delay (25.7 to 30.4 ns), which show that every clock edge
reaches the state machine once. These include the 1 ns output delay of the
co-simulation.

### Wake-up

At slow, the time from `pd` falling goes as follows. These figures come from
one run of the slow wake deck of the clean-clone run of 6161813 (gear at
reltol=1e-4), with the lines, the level-shifter outputs and the strobe saved
as well. The wake-up figure of the current settings is the same 75.1 ns.

| step | ends at |
|---|---|
| `pd_h` falls, the pull-ups and the bias are released | 1.4 ns |
| recharge pulse at the start of SETTLE (`nrech_h` below VDDH/2, then back above 90%) | 12.5 to 20.2 ns |
| bias, pull-up gate and lines: every line above 90% of VDDH | 30.7 ns |
| every receiver output low | 30.2 ns |
| lines seen idle through the synchroniser, `ready` rises | 43.1 ns |
| next trigger of the bench's 5 ns train (0 to 5 ns by phase) | 44.9 ns |
| strobe | 47.1 ns |
| synchroniser, collision window and `event` with the address | 75.1 ns |

A trigger that just misses `ready` adds up to 5 ns. Wake-up is about 12 ns
later than with the bias and the level shifters as schematics (63.1 ns in the
run of 8b62192). The lines reach 90% of VDDH about 6 ns later, and the train's
trigger falls later in its 5 ns period. Which extracted block delays the lines
was not traced.

### Model

`moorbus/model.py` replays a list of arrivals through the column as its
circuits and its state machine see them. It steps on the bench clock's edges
with the cycle counts read from `rtl/column_fsm.sv`, and places every analog
edge with a delay measured at the same corner: the avalanche-to-`out`, address
and strobe delays at pixels 0 and 15 (interpolated in between), the clock edge
to `nrech_h`, the re-arming of a pixel, the receivers and the lines after
`nrech_h` falls, the time before that fall within which MR holds an avalanche
instead of re-arming it, and the jitter estimate from `.noise`. Two command
benches share `moorbus/model_bench.py`. `model_timing` runs the edge run alone
and gives the model's dead time, which the locked row judges. `model` runs its
own edge run and the noise deck, then the transistor column with its state
machine on the 40 Poisson arrivals of `tests/cases/arrivals.csv`, and the
model on the same arrivals. Both publish 23, 24 and 23 events at typ, slow and
fast, and they agree event by event in time, address and flag.
`python3 -m moorbus.model rate` and `ppm` give the predictions of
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

| pixel array | level shifter | bias |
|---|---|---|
| ![pixel array](doc/layout_pixel_array.png) | ![level shifter](doc/layout_level_shifter.png) | ![bias](doc/layout_bias.png) |

### CPU time

Each simulation uses one core. `signoff run` runs at most five of the column's
at once, and the drawn blocks' configurations run one after another beside it.
These are the wall times of single runs in the clean-clone run of 5f55481, with
up to six side by side on eight cores, so a run's wall time is close to its CPU
time. The model benches print their own CPU time for each deck.

| bench | corner | seconds |
|---|---|---|
| `pattern` | typ, slow, fast | 357, 361, 372 |
| `modes` | typ | 370 |
| `setup` | 60 samples, 30.2 s each | 1811 |
| `wake` | slow | 93 |
| `startup` | typ, slow, fast | 211, 209, 221 |
| `power` | typ | 83 |
| `idle` | fast | 66 |
| `noise` | typ, slow, fast | 42, 47, 38 |
| `model` (edge run, noise run and the 40-arrival column, CPU) | typ, slow, fast | 573, 596, 596 |
| `model_timing` (edge run, CPU) | typ, slow, fast | 71, 79, 69 |
| `model_timing` under the planted `bias_ipu_mirror_inverted` fault (CPU) | typ, slow, fast | 91, 87, 101 |
| `logic` (bench and reset test) | | 2 |
| `flow` (stock OpenROAD flow, two threads) | | 129 |
| `signoff/bias.toml`, `delay_line.toml`, `level_shifter.toml`, `pixel.toml` (run of 937aa51) | DRC, LVS, extraction, row and fault at every corner | 91, 125, 117, 78 |
| `signoff/pixel_array.toml`, `pullup.toml`, `receiver.toml` (run of 937aa51) | DRC, LVS, extraction, row and fault at every corner | 229, 76, 81 |

The whole `.ci/run` of 5f55481 took 120.5 CPU minutes and 26.8 minutes on
8 cores, which `.ci/run` prints at its end, against the 120 CPU minutes and
30 minutes that CI on 2 cores can afford. Two runs of the same decks earlier
that day took 129.8 CPU minutes and 32 minutes (982a627, with the blocks'
configurations after the column's) and 117.9 CPU minutes and 27.5 minutes
(937aa51). All three ended SIGNOFF PASS on every configuration with the same
figures. This was a slow day on this machine: the old pattern deck took 750 to
868 s in side-by-side runs of that day, against 413 to 598 s in the four
earlier clean-clone runs (109.8 to 158.4 CPU minutes).

The column decks integrate with the trapezoidal rule at reltol=1e-3 and cap
the time step at 0.5 ns, only the pattern and the model's edge run copy the
clock to an analog node, and the noise deck finds its threshold with a coarse
and a fine DC sweep. The setup deck keeps reltol=1e-4 with trapezoidal
integration and KLU, and the noise deck keeps gear. Every deck whose settings
changed was run with the old settings (gear at reltol=1e-4, 0.25 ns step cap,
clock copy in every co-simulated deck, 1 mV sweep; commit 7fe049c) and the new
ones (commit 5f55481) side by side on this machine, between the clean-clone runs, with
these CPU times in seconds:

| deck | corner | old | new |
|---|---|---|---|
| `pattern` | typ | 750 | 290 |
| `modes` | typ | 841 | 323 |
| `idle` | fast | 142 | 59 |
| `wake` | slow | 187 | 71 |
| `power` | typ | 218 | 71 |
| `noise` | typ | 102 | 42 |
| edge run of `model_timing` | typ | 164 | 73 |
| edge run and noise run of `model` | typ | 159, 102 | 68, 41 |
| `setup`, mismatch samples 1 and 2 | typ | 41, 41 | 31, 28 |

The 40-arrival run of `model` took 453 s with the new settings in the same set.
Its old run was stopped before it finished, and earlier that day, not side by
side, it took 1206 s. The start-up deck kept its settings. The figures of both
settings are compared in `doc/notes/ci-cpu-budget.md`. On a slow day the
budget sits at its edge, missed by 0.5 CPU minutes in the last run, so
`signoff/pending` keeps it as an open item. Two thirds of the time now goes to
the 60 setup samples, the three 40-arrival column runs and the three patterns.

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
typical, slow and fast corners, and `signoff/pixel.toml`,
`signoff/pixel_array.toml`, `signoff/pullup.toml`, `signoff/receiver.toml`,
`signoff/delay_line.toml`, `signoff/bias.toml` and
`signoff/level_shifter.toml` judge the drawn blocks (DRC, LVS, extraction,
their own row and, where they have one, their planted fault). Only a run that ends in SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`,
which lists what is not yet met or not yet built, with the reason and the best
figure.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem schematics of the six leaf cells, with every device size and its reason |
| `layout/` | KLayout scripts of the pixel tile and array, pull-up, receiver, delay line, bias and level shifter |
| `tools/plot_layouts.py` | draws the built layouts into `doc/` |
| `tools/plot_datasheet.py` | draws the datasheet's plots from a sign-off run (`make datasheet-plots`) |
| `verif/` | the logic bench and the reset test of `column_fsm` |
| `flow/` | the stock OpenROAD flow script, its configuration and constraints |
| `column/` | the column (the pixel array, the route estimate and the column bottom) and the array's netlist of sixteen pixels and their straps |
| `rtl/` | `column_fsm` and its `d_cosim` wrapper |
| `benches/` | ngspice decks of the benches, the SPAD model, the logic wrapper and the estimated line wire of the pull-up bench |
| `moorbus/` | measurement scripts that turn waveforms into figures, the model and its bench |
| `signoff/` | sign-off configurations of the column and the seven drawn blocks, locked limits, open items |
| `signoff/crossings/` | the configuration that `make crossings` runs outside CI |
| `tests/` | tests of the measurement scripts and the SPAD model, and the planted faults |
| `doc/` | datasheet, design review, notes on design failures and the pictures |
