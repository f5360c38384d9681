# CI over its CPU budget on a slow machine

The clean-clone `.ci/run` took 110 to 158 CPU minutes in four runs while the
column was being drawn, against 120, and the machine's speed moved a lot
between runs. On the day of this work the old pattern deck at typ took 806 to
868 s of CPU here, against 413 to 598 s in those runs. Every column deck ran
gear at reltol=1e-4, every co-simulated deck capped the time step at 0.25 ns,
every co-simulated deck carried the analog copy of the bench clock, and the
noise deck found the receiver threshold with a 1 mV DC sweep of the whole
column.

## What was changed

Each pair below ran side by side on this machine, with one ngspice thread a
run, at the corner named.

| change | deck and corner | CPU before | CPU after |
|---|---|---|---|
| gear 1e-4 to gear 1e-3, step cap 0.25 ns to 0.5 ns | `pattern`, typ | 868 s | 443 s |
| gear 1e-4 to gear 1e-3, step cap 0.25 ns to 1 ns | edge run of `model_timing`, typ | 172 s | 85 s |
| analog clock copy only in `pattern` and the edge run | `idle`, fast | 96 s | 69 s |
| gear 1e-3 to trap 1e-3 | 40-arrival run of `model`, typ | 635 s | 532 s |
| gear 1e-4 to gear 1e-4 with KLU | `setup`, typ sample 1 | 52 s | 40 s |
| trap 1e-4 to trap 1e-4 with KLU | `setup`, mean of 60 samples | 41.0 s | 35.3 s |
| 1 mV DC sweep to a 20 mV sweep and a 60 mV window at 1 mV | `noise`, typ | 75.8 s | 40.2 s |

The old setup deck took 47.9 s a sample over its sixty samples, beside two
other variants, and trap with KLU 35.3 s in a later run beside trap without
KLU. The other co-simulated decks gained 5 to 25% from trap in runs of the
same hour that were not side by side.

The step cap stays below the 1 ns output delay of `d_cosim`, as the note on
co-simulation time steps requires. A larger cap gained nothing on the pattern,
whose steps are set by its events. The clock copy's 100 ps edges each cost a
cluster of short steps, so only the decks that measure against the clock phase
keep it. The noise deck's DC sweep solved the whole column at each of about
3300 points, and its iterations fell from 10695 to 5051. Its threshold, gain,
slope and jitter came out the same to the last printed digit at all three
corners.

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
- At reltol=1e-3 a 2 ns step cap in the setup deck lost its time step in typ
  sample 1. A 1 ns cap at 1e-4 took the same time as 0.5 ns.
- Removing the clock copy from the pattern as well saved 9% of its time and
  would have moved the phase figures onto the digital edge, so it was left.
- reltol=3e-4 in the setup deck (trap with KLU) took 25% less time and moved
  single samples by up to 66 ps and the least of a corner by 19 ps.
- vntol=1e-5 and abstol=1e-11 in the setup deck gave the gear run 10% less
  time at the same figures, and the trap run with KLU nothing.

## How the figures moved

From gear at 1e-4 to trap at 1e-3, at typ, slow and fast: dead time 40.053,
40.292, 38.966 ns to 40.070, 40.309, 39.975 ns; edge delay up by 3.5 to 4.4 ps;
edge spread 16.4, 17.4, 16.1 ps to 16.0, 17.1, 17.1 ps; collision margin up by
4 to 22 ps; arming margin within 5 ps; model counts unchanged (23, 24, 23); the
model's dead time up by at most 0.04 ns. Power, power-down current and
wake-up moved in the fourth digit. The model's strobe delay came out 11 to
34 ps longer with trap at 1e-3, which the setup deck at 1e-4 does not share.

The fast dead time moved by a whole nanosecond for another reason. At fast,
every fourth strobe of the pattern lands about 50 ps before a clock edge
(253.947 ns against the edge at 254 ns). With the longer steps that strobe was
caught one cycle later and its event's dead time is 39.97 ns, most likely
because the input bridge passes a crossing on at the next time point that
ngspice accepts, which can fall after the edge. That is the
worst clock phase, which the old run never reached at fast, and it now agrees
with the model's 39.9 ns.

## The runs

The clean-clone `.ci/run` of 982a627 took 129.8 CPU minutes and 32 minutes on
8 cores, with the pattern at 380 to 395 s. That of 937aa51, which only starts
the drawn blocks' configurations beside the column's instead of after it, took
117.9 CPU minutes and 27.5 minutes half an hour later, with the pattern at 356 to
372 s. Both ended SIGNOFF PASS on every configuration with the same figures.
A third run, of 5f55481, which only moves the clock copy into one subcircuit
of the logic wrapper, took 120.5 CPU minutes and 26.8 minutes with the same
figures. The budget sits within the machine's speed swing of its limit on a
slow day, so it stays an open item. The README gives one set of old and new
decks run side by side. What is left is mostly the 60 setup samples at about
31 s, the three 40-arrival column runs at about 420 s and the three patterns.

## Fingers merged in the column's netlists

Magic extracts every finger of a multi-finger transistor as a device of its
own, and ngspice spends most of a column run in the device models (4.5 s of
the 5.1 s analysis of the setup deck's first 40 ns went to loading the
matrix). A column run held 674 transistors, 604 of them in the drawn blocks:
the bias 137 (33 groups of equal fingers, and 48 dummies whose four terminals
are one net), the array 224 (144 groups), the pull-ups 60 (46, and 5 such
dummies), the delay line 33 (24, and 2), the nine receivers 126 and the two
level shifters 24, which have no equal fingers. With the fingers merged a
column run holds 467.

The column configuration now names, for each drawn block, the extraction that
`signoff extract` writes from the block's own configuration, with its equal
parallel fingers written as one device with `m` and those dummies left out
(`tools/merge_fingers.py`, run by `make merged`). signoff checks that netlist
against the schematic and against Magic's capacitance as the project's own
extraction. Fingers merge only where gate, bulk, every size and parameter, and
the drain and source nets with their own areas and perimeters all agree; the
kit's PSP model and its junctions are symmetric in drain and source, so a
finger written the other way round merges too. In a nominal run this is the
same circuit. With mismatch the kit draws one offset of width, length and
threshold for each instance, the threshold's scaled by 1/sqrt(m), so a merged
group varies as one multiplied instance of the schematic does rather than as
fingers drawn one by one, and the samples of the setup deck are new draws.

Side by side at typ, one ngspice thread each, the pattern took 168.2 s with
Magic's netlists and 114.2 s with the merged ones. Its figures moved by
numerical noise only: dead time 40.0704 to 40.0719 ns, edge delay 0.685967 to
0.685846 ns, edge spread 16.00 to 16.43 ps, collision margin at the worst
phase 5.3049 to 5.3081 ns, arming margin 2.5463 to 2.5453 ns. The test of the
merge runs a mirror of twelve fingers and two dummies through the kit's models
both ways and finds the same operating point to 1e-6.

Other decks side by side at typ, Magic's netlists against the merged ones:
two setup samples 18.2 and 18.0 s against 11.8 and 11.2 s, the model's edge
run 46.1 against 29.6 s, its noise run 22.3 against 16.5 s, and its
40-arrival run 285 against 187 s, with 23 events detected by the column and
the model both ways.

The first clean-clone run with the merged netlists (48df84a) failed only its
planted bias fault: the fault patches the sheet and the layout, and its build
did not write the merged netlist again, so the column's netlist no longer
matched the patched sheet and no run gave a figure. The fault's build now
makes `build/merged/bias.spice` too. The next run (2357136) ended SIGNOFF PASS
on all eight configurations in 50.9 CPU minutes and 11.3 minutes, with every
column figure within numerical noise of the run of 5f55481 and the setup
samples drawn anew. The pattern with Magic's netlists took 168 s that day
against 290 s on the slow day of the earlier runs, so at that day's speed the
run would take about 88 CPU minutes, and at twice its time, the widest swing
seen here, about 102.

With the 30 ns dead time each event of the co-simulated decks takes fewer clock cycles, and the clean-clone run of 62b21c1 took 40.1 CPU minutes and 8.8 minutes, with SIGNOFF PASS on all eight configurations.
