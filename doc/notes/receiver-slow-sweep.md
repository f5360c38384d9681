# Receiver thresholds read wide on a fast ramp

The first hysteresis bench ramped the line over 200 ns each way and read 0.185 VDDH at typ on the extracted netlist, against 0.166 from a dc sweep down and up (MNF was then 0.3 um). Near its trip points the loop gain of the Schmitt stage is barely above one, so it regenerates slowly and the line runs past the static threshold before `out` moves. The error shrank with the ramp time (0.177 at 400 ns, 0.168 at 1.6 us, from ngspice on the typ deck that `signoff run signoff/receiver.toml` writes, with only the ramp changed), and the bench now ramps over 3 us each way, which lands within 0.001 VDDH of the dc sweep for about 3 CPU seconds a corner.
