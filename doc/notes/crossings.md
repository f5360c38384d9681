# Crossings

The signoff corners pair slow process with cold and low supplies and fast process with hot and high supplies. The specification's ranges also allow the other pairings, so the short benches were run once more outside CI at four crossings. `make crossings` runs them through `signoff/crossings/crossings.toml`, which adds these corners to the column configuration, with the pull-up, receivers and delay line extracted and the nominal devices (no mismatch).

| crossing | process | VDD | VDDH | temperature | passives |
|---|---|---|---|---|---|
| `slow_hot` | ss | 1.08 V | 3.0 V | 85 C | worst case |
| `fast_cold` | ff | 1.08 V | 3.0 V | -40 C | best case |
| `rc_worst` | tt | 1.2 V | 3.3 V | 27 C | worst case |
| `rc_best` | tt | 1.2 V | 3.3 V | 27 C | best case |

## Figures

All figures come from the last `make crossings` run, on the design as committed with this note.

| bench and figure | limit | slow_hot | fast_cold | rc_worst | rc_best |
|---|---|---|---|---|---|
| `rise`: released line to 90% of VDDH | 8 ns | 4.82 ns | 4.07 ns | 4.86 ns | 4.08 ns |
| `hysteresis`: receiver hysteresis | 0.15 VDDH min | 0.197 | 0.186 | 0.184 | 0.184 |
| `hysteresis`: falling and rising thresholds | | 1.28, 1.87 V | 1.25, 1.80 V | 1.41, 2.02 V | 1.41, 2.02 V |
| `hysteresis`: line to `out` | | 317 ps | 199 ps | 230 ps | 230 ps |
| `delay`: code 10 | 0.8 to 2.0 ns | 1.61 ns | 1.17 ns | 1.40 ns | 1.22 ns |
| `delay`: codes 00, 01, 11 | | 0.89, 1.26, 2.23 ns | 0.64, 0.92, 1.63 ns | 0.73, 1.08, 1.94 ns | 0.66, 0.95, 1.68 ns |
| `delay`: least step between codes | 1 ps min | 353 ps | 257 ps | 312 ps | 265 ps |
| `setup`: address setup, nominal devices | 200 ps min | 1609 ps | 1161 ps | 1389 ps | 1216 ps |
| `wake`: first correct event | 100 ns | 63.1 ns | 63.1 ns | 63.1 ns | 63.1 ns |
| `startup`: bias start-up | 1000 ns | 38.8 ns | 17.9 ns | 21.6 ns | 19.3 ns |
| `startup`: `nrech_h` without VDD, share of VDDH | 0.9 min | 0.9996 | 0.9996 | 0.9997 | 0.9997 |
| `startup`: `nrech_h` back up after VDD falls | | 33.2 ns | 18.8 ns | 22.9 ns | 22.9 ns |
| `startup`: re-arming without VDD | 500 ns | 174 ns | 101 ns | 116 ns | 116 ns |
| `startup`: overshoot of `ipu` and `idl` | 10% | 0.5% | 1.4% | 2.4% | 1.3% |

The blocks drawn later, the pixel tile, the pixel array, the level shifter and the bias, had their own short benches run at the same four crossings with `signoff sim signoff/crossings/crossings.toml recharge crosstalk shift ipu`, each on its extracted layout (the array with the schematic pull-up, receivers and bias of its bench). The column benches above were not run again at the crossings after these blocks were drawn.

| bench and figure | limit | slow_hot | fast_cold | rc_worst | rc_best |
|---|---|---|---|---|---|
| `recharge`: `nrech_h` falling to the cathode at 90% of excess bias | 2 ns | 1.67 ns | 0.93 ns | 1.11 ns | 1.11 ns |
| `crosstalk`: lowest quiet line, share of VDDH | 0.8 min | 0.861 | 0.847 | 0.852 | 0.857 |
| `shift`: level shifter, worse edge to 10% or 90% | 2.0 ns | 1.72 ns | 0.80 ns | 0.96 ns | 0.96 ns |
| `shift`: falling and rising edge | | 1.72, 1.50 ns | 0.78, 0.80 ns | 0.87, 0.96 ns | 0.87, 0.96 ns |
| `ipu`: bias current to the pull-ups | 20 to 50 uA | 27.2 uA | 31.7 uA | 29.0 uA | 35.1 uA |
| `ipu`: `idl` beside it | | 9.8 uA | 12.3 uA | 10.0 uA | 12.5 uA |

The receiver holds no resistor or MIM capacitor and its extracted wiring does not change with the passives corner, so its figures are the same at `rc_worst` and `rc_best`.

## What the crossings found

The first run found the extracted delay line at 2.09 ns at `slow_hot`, over its 2.0 ns limit. The bias now gives the delay line 11 uA instead of 7.4 uA (see the note on the delay line at slow and hot), and every figure above is from the run after that change.

The first run also lost the `startup` bench at `fast_cold` and `rc_worst` and the `wake` figure at `rc_best`. The start-up runs lost their time step on long supply ramps, which the deck now handles (see its comment), and the wake run ended in the middle of an `event` pulse, which the measurement now leaves out. Neither was a fault of the circuit.

No block stopped working and no row was missed at the crossings after these repairs, so no crossing is kept as a row of its own.
