# CI over its CPU budget on a slow machine

The clean-clone `.ci/run` took 110 to 158 CPU minutes on this machine while the
column was being drawn, and the same work would have taken about 230 on a slow
day: the old pattern deck at typ took 806 to 868 s of CPU here on such a day,
against 413 to 598 s in the earlier runs. Every column deck ran gear at
reltol=1e-4, every co-simulated deck capped the time step at 0.25 ns, every
co-simulated deck carried the analog copy of the bench clock, and the noise
deck found the receiver threshold with a 1 mV DC sweep of the whole column.

## What was changed

Each figure below comes from runs of the old and the new deck side by side on
this machine, with one ngspice thread a run, at the corner named.

| change | deck and corner | CPU before | CPU after |
|---|---|---|---|
| gear 1e-4 to gear 1e-3, step cap 0.25 ns to 0.5 ns | `pattern`, typ | 868 s | 443 s |
| the same | edge run of `model_timing`, typ | 172 s | 85 s |
| analog clock copy only in `pattern` and the edge run | `idle`, fast | 96 s | 69 s |
| gear 1e-3 to trap 1e-3 | 40-arrival run of `model`, typ | 635 s | 532 s |
| the same | edge run, `power`, `wake`, `idle` | 98, 95, 127, 76 s | 84, 84, 98, 72 s |
| gear 1e-4 to trap 1e-4 with KLU | `setup`, mean of 60 samples | 47.9 s | 35.3 s |
| 1 mV DC sweep to a 20 mV sweep and a 60 mV window at 1 mV | `noise`, typ | 10644 iterations | 4960 iterations |

The step cap stays below the 1 ns output delay of `d_cosim`, as the note on
co-simulation time steps requires. A larger cap gained nothing on the pattern,
whose steps are set by its events. The clock copy's 100 ps edges each cost a
cluster of short steps, so only the decks that measure against the clock phase
keep it. The noise deck's DC sweep solved the whole column at each of about
3300 points. Its threshold, gain, slope and jitter came out the same to the
last printed digit at all three corners.

## What was tried and not taken

- reltol=1e-3 in the setup deck moved the strobe edge by up to 54 ps (typ
  sample 1: 1360 ps against 1410 ps at 1e-4 and 1414 ps at 1e-5). The strobe
  crossed VDD/2 inside one 267 ps step. trtol=1 brought it back within 9 ps,
  but two of the sixty samples then lost their time step on `pd` during the
  power-up (slow sample 5, fast sample 12). Gear with KLU lost slow sample 3
  the same way, as before.
- Trap at 1e-4 with KLU in the setup deck ran all sixty samples. It moves single
  samples by up to 29 ps (typ sample 2: 1302 ps against 1273 ps at 1e-4 and
  1278 ps at 1e-5) and the least of each corner by 2 to 4 ps, against a limit
  of 200 ps and figures of 1220 ps or more. It is taken.
- reltol=1e-3 in the start-up deck lost its time step at fast 4.7 us into the
  10 us ramp. Doubling every step cap of that deck lost it at typ. The deck keeps
  gear at 1e-4, as before.
- Trap in the noise deck moved the line slope, and the jitter estimate with it,
  by up to 13%. The deck keeps gear.
- trtol=14 with trap changed neither the figures nor the CPU time of the
  pattern, the modes and the 40-arrival run.
- A 2 ns step cap in the setup deck lost its time step in typ sample 1. A
  1 ns cap at 1e-4 took the same time as 0.5 ns.
- Removing the clock copy from the pattern as well saved 9% of its time and
  would have moved the phase figures onto the digital edge, so it was left.

## How the figures moved

From gear at 1e-4 to trap at 1e-3, at typ, slow and fast: dead time 40.053,
40.292, 38.966 ns to 40.070, 40.309, 39.975 ns; edge delay up by 3.5 to 4.4 ps;
edge spread 16.4, 17.4, 16.1 ps to 16.0, 17.1, 17.1 ps; collision margin up by
7 to 22 ps; arming margin within 5 ps; model counts unchanged (23, 24, 23); the
model's dead time up by at most 0.04 ns. Power, power-down current and
wake-up moved in the fourth digit. The model's strobe delay came out 34 ps
longer with trap at 1e-3, which the setup deck at 1e-4 does not share.

The fast dead time moved by a whole nanosecond for another reason. At fast,
every fourth strobe of the pattern lands about 50 ps before a clock edge
(253.947 ns against the edge at 254 ns). The input bridge hands a crossing to
the logic at the next accepted time point, so with longer steps that strobe is
caught one cycle later and its event's dead time is 39.97 ns. That is the
worst clock phase, which the old run never reached at fast, and it now agrees
with the model's 39.9 ns.
