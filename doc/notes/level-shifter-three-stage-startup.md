# Three-stage driver from xa stopped the start-up runs

To speed up the rising edge of `nrech_h` we drove the output from `xa` instead of `xb`, through three HV inverters (`xa` to `xd`, `xd` to `xc`, `xc` to `out_h`). On the rising edge `out_h` then waits only for MN1 to pull `xa` down, and no longer for MP2 to lift `xb`. `xb` keeps only MP1, MK and MLP as its load, and `out_h` still goes high without VDD because MK takes `xa` down once MLP has lifted `xb`.

| device | earlier | tried |
|---|---|---|
| MP2 | 1 um | 0.8 um, as MP1 |
| MB1, MB2 (first stage) | 6 um and 2 um, gate on `xb` | 3 um and 1 um, gate on `xa`, drain on `xd` |
| MC1, MC2 (new stage) | none | 3 um and 4 um, `xd` to `xc` |
| MB3, MB4 (output) | 20 um and 10 um | unchanged |

The block passed DRC and LVS, and `signoff run signoff/level_shifter.toml` on the extracted layout gave these delays, with the rows set to 1.5 ns falling and 0.75 ns rising.

| corner | fall (ns) | rise (ns) |
|---|---|---|
| typ | 1.035 | 0.429 |
| slow | 1.307 | 0.631 |
| fast | 0.919 | 0.358 |

Single `signoff sim signoff/moorbus.toml` runs on the merged extractions, one ngspice thread each, gave these column figures against the earlier shifter.

| bench | corner | figure | earlier | three stages | CPU (s) |
|---|---|---|---|---|---|
| `model_timing` | slow | `nrech_fall_ns` | 1.99 ns | 2.41 ns | 26 |
| `model_timing` | slow | `nrech_rise_ns` | 2.24 ns | 1.80 ns | |
| `model_timing` | slow | model dead time | | 29.99 ns | |
| `pattern` | slow | errors | 0 | 0 | 96 |
| `pattern` | slow | dead time | 30.24 ns | 29.79 ns | |
| `pattern` | slow | edge | | 0.77 ns | |
| `pattern` | slow | collision margin, worst phase | | 1.45 ns | |
| `pattern` | slow | arming margin | | 8.64 ns | |
| `idle` | fast | power-down current | 0.107 uA | 0.109 uA | 25 |
| `power` | typ | active power | about 0.27 mW | 0.250 mW | 28 |
| `startup` | slow | every row | met (`nrech_h` without VDD at 0.9996 of VDDH) | not measured | 60 |

The start-up bench then stopped with "Timestep too small" on node `pd` in two of its runs: at slow in the run where VDD falls during a recharge pulse (121 ns, about 17 ns after VDD was gone), and later at fast in the run with VDDH up first (4.58 us, as VDD came up). Both are the moment when the shifters flip with one supply missing. Without VDD, MLP lifts `xb` over about 20 ns until MK pulls `xa` down and the three inverters take `out_h` high. With VDD coming up, MN1 and MN2 take the pair over.

The flip itself is clean. The slow run where VDD falls, repeated alone with trapezoidal integration at reltol=1e-4, with gear at reltol=1e-3, and with gear at 1e-4 and trtol=1, went through in every case. The trapezoidal run shows `xa` falling and `pd_h` and `nrech_h` reaching VDDH 2 to 4 ns after the point where gear stopped. The earlier shifter flipped more slowly and never hit this.

The deck keeps gear at reltol=1e-4, because the looser settings lost the time step elsewhere or moved the bias start-up figure (see the note on the CI CPU budget). It sets trtol=1 for those two runs alone and puts it back to 7 after them, so the other runs keep their steps. At typ, slow and fast the whole deck then took 76, 79 and 82 s of CPU and met every row, and the three-stage shifter was taken.
