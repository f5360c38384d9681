# Three-stage driver from xa stops the startup run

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

The startup run stopped in its fourth transient, where VDD falls during a recharge pulse. Ngspice reported "Timestep too small" at 121 ns, on node `pd`, the input of the shifter that makes `pd_h`. With the earlier shifter the same deck in the same tree passed every row (`nrech_h` without VDD at 0.9996 of VDDH, re-arming without VDD 113 ns, bias start-up 202 ns). The cause is not known yet. It can be the known numerical fragility of this deck at that point, or a real problem of the new chain while VDD falls, because `xa` is now released by the LV side before MK holds it.

The change was not taken, because it loses a met row. The next step is to save `xa`, `xb`, `xd` and `xc` of both shifters through the VDD fall and find which node collapses the time step.
