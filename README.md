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

## Results

The figures below come from the `.ci/run` on a clean clone of commit d8aa415
with an empty HOME, which ended SIGNOFF OPEN for the column and SIGNOFF PASS
for the three drawn blocks with exit 0, at the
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

The three drawn blocks pass DRC with the kit's deck and LVS, and each of their
configurations ends in SIGNOFF PASS. The receiver's planted fault (a feedback
gate on the line) is caught by its hysteresis row and the delay line's (a
starving finger left out) by LVS. The column
configuration ends in SIGNOFF OPEN, because the model, the logic bench and the
flow are not built yet. `signoff/pending` lists them with every row that is
not met, and the stretch row on dead time.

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
same CI run, with eight runs side by side on eight cores.

| bench | corner | seconds |
|---|---|---|
| `pattern` | slow | 371 |
| `pattern` | typ | 290 |
| `pattern` | fast | 282 |
| `modes` | typ | 230 |
| `setup` | 60 samples, 15.8 s each | 949 |
| `wake` | slow | 90 |
| `startup` | typ, slow, fast | 64, 64, 64 |
| `power` | typ | 61 |
| `idle` | fast | 50 |
| `noise` | typ, slow, fast | 30, 36, 29 |
| `signoff/pullup.toml`, `receiver.toml`, `delay_line.toml` | DRC, LVS, extraction, row and fault at every corner | about 30 each |

The whole `.ci/run` took 9.0 minutes on 8 cores and 45.0 CPU minutes, which
`.ci/run` prints at its end, so about 25 minutes on 2 cores. Two earlier runs
of nearly the same code took 37.7 and 55.1 CPU minutes, and their 60 setup
samples, which the last changes did not touch, took 696 s and 1135 s, so the
CPU time of a run on this kind of machine moves by about a third from run to
run. The times of the
drawn blocks' configurations come from single `signoff run` calls while they
were drawn.

## Running it

Two commands do all the set-up and work on a fresh machine with the IHP SG13G2
PDK under `$PDK_ROOT`:

```
make pattern     # the main job: the 20-avalanche pattern at the typical corner, with its figures
make test        # the project's tests: measurement scripts and the SPAD bench model
```

Both install the Python packages of `requirements.txt` first. `bash .ci/run`
builds everything from source, runs `make test` and then
`signoff run` on every configuration in `signoff/`, and prints the open items.

## Sign-off

The project needs `signoff` (the sign-off command of this design environment)
besides xschem, ngspice, Icarus Verilog, Magic, netgen, a Python with the
`klayout` module (`PYTHON_EXE`) and Python 3 with NumPy and pytest.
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
| `column/column.spice` | the column: 16 pixels, estimated line wires, column bottom |
| `rtl/` | `column_fsm` and its `d_cosim` wrapper |
| `benches/` | ngspice decks of the benches, the SPAD model and the logic wrapper |
| `moorbus/` | measurement scripts that turn waveforms into figures |
| `signoff/` | sign-off configurations of the column and the three drawn blocks, locked limits, open items |
| `signoff/crossings/` | the configuration that `make crossings` runs outside CI |
| `tests/` | tests of the measurement scripts and the SPAD model, and the planted faults |
| `doc/` | design review, notes on design failures and the layout pictures |
