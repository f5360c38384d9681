Design review
=============

The plan of the column was reviewed before any circuit was drawn, with only the
specification and the plan to hand, by working concrete cases through it by
hand. A second reading of the plan added DR8 and DR9, and a review of the plan's
sections on corners, layout, model, logic, faults and CPU time added DR10 to
DR16. Nothing was simulated in these reviews. The table gives each failing
case, how bad it was, the fix that went into the plan or the design, and the
bench that now covers it with what that bench showed. DR1 to DR9 quote the
schematic runs of the first column. DR10 to DR16 quote the runs named in them,
with the pull-up, receivers and delay line extracted from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - DR1
     - Typical corner, pair B. The bench clock passed an ``adc_bridge`` with an
       unknown band between 0.1 V and 0.9 V, so every clock edge reached
       Icarus as 0 to x and x to 1 and each ``posedge`` ran twice. The
       collision window shrank to 12 to 16 ns and 0111 at +20 ns went
       unflagged.
     - Breaks ``function_typ``
     - Digital 250 MHz bench clock (``d_osc``). Every ``adc_bridge`` has
       ``in_low`` equal to ``in_high`` at VDD/2, and every bridge and the
       ``d_cosim`` model have an explicit delay (1 ps on the input bridges and the clock, 1 ns on ``d_cosim``).
     - ``pattern`` prints the ``nrech_h`` low time and the strobe to
       ``nrech_h`` delay. At the three corners ``nrech_h`` was low for 7.8 to 8.3 ns (two cycles) and came 25.7 to 30.3 ns after the strobe, and pair B was flagged. The ``d_cosim`` output delay is 1 ns rather than 1 ps, because 1 ps broke the transient (see the note on co-simulation time steps).
   * - DR2
     - Slow wake-up. A WAKE state recharged the pixels before the bias was
       up, a trigger landed in the recharge pulse, MR held the avalanche and
       no strobe ever came, so SETTLE had no way out.
     - Breaks ``wake_up``
     - WAKE removed. SETTLE times out to RECHARGE after 16 cycles. The delay
       line holds ``strobe`` high in power-down. The wake bench fires 1010
       once while asleep and then every 5 ns while ``ready`` is high.
     - ``wake`` at the slow corner and the 5 ns train in ``modes``. ``wake`` gave 95.1 ns to the first correct ``event`` at slow, with ``ready`` at 63 ns. In ``modes`` the 5 ns train on 1010 gave one correct event, then retries until the train stopped, and ``ready`` came back 36 ns after the last photon.
   * - DR3
     - Typical corner. A photon on 1001 inside the recharge pulse of 0011
       kept the lines low after release, the retry published 0011 a second
       time and 1001 was lost.
     - Breaks function and ``model_agreement``
     - ``event`` pulses once at the end of COLLECT and never on a retry. The
       model counts such a photon as lost and adds the retry to the dead
       time.
     - ``modes`` (photon in the recharge pulse). In ``modes`` the photon on 1001 landed 4 ns into the recharge pulse of 0011. 0011 was published once, 1001 was lost, and one retry pulse cleared the column.
   * - DR4
     - Typical corner. A photon between the lines going high and IDLE found
       the latch disarmed and was either published with the old address or
       stalled the column for about 1.4 us.
     - Breaks function and ``model_agreement``
     - Latch and strobe flag armed again on entry to RELEASE, which leaves
       on a strobe to COLLECT. IDLE goes to RECHARGE when ``out`` stays high
       for 4 cycles without a strobe.
     - ``modes`` (photon just after release). In ``modes`` the photon on 1100 lands 3 ns after ``nrech_h`` rises, while the column is in RELEASE, and must be published unflagged with its own address.
   * - DR5
     - Fast corner, 85 C. A pixel that fired while asleep sat half way with
       MQ and MR off, so its sense inverter drew 8 to 18 uA, 130 to 280 uA
       for the column, against 1 uA.
     - Breaks ``power_down_current``
     - ``vq_h`` is pulled to VSS in power-down, so MQ is fully on at 5 uA or
       less and such a pixel re-arms itself in about 100 ns.
     - ``idle`` fires a pixel while asleep and raises ``pd`` during COLLECT.
       ``idle`` at fast and 85 C: the pixel fired while asleep re-armed in 118 ns, and both supplies drew 0.092 uA.
   * - DR6
     - Slow wake-up. The pull-up mirror gate (0.3 to 1 pF) started near VDDH
       and slewed on 6.4 uA of reference, 40 to 156 ns against 10 ns in the
       wake budget.
     - Breaks ``wake_up``
     - Reference a third of one source (33 uA at typical), short sources,
       gate settled within 10 ns of the bias.
     - ``wake`` at the slow corner. The pull-up gate settled in 8 ns at slow in the block bench, and ``wake`` met 100 ns at slow with 95.1 ns.
   * - DR7
     - VDDH up, VDD absent. Both cross-coupled shifters kept a random state.
       With ``nrech_h`` low all 16 MR were on and a photon was held at
       hundreds of uA for as long as VDD was absent.
     - Breaks function, endangers the SPAD
     - A weak HV pull holds the shifter outputs high while VDD is absent.
     - ``startup``, second case (VDDH first, a photon on 1010). With VDD absent, ``nrech_h`` followed VDDH (at least 2.70 V once VDDH was at 90% at slow), and the pixel fired at that time quenched and re-armed through MQ in 113 to 119 ns. The shifter keeps its state if VDD drops while ``out_h`` is low, which DR7 does not cover and ``signoff/pending`` lists.
   * - DR8
     - Slow wake-up. ``wake_ns`` stopped at the internal strobe, 77 ns by the
       budget, but the user sees the address only with ``event`` at the end
       of COLLECT, 24 to 28 ns later, so the first correct address came at
       101 to 105 ns against 100 ns while the row printed 77 ns.
     - Hides a ``wake_up`` miss
     - ``wake_ns`` ends at the ``event`` pulse that carries the correct
       address. The bias settling budget is cut from 40 ns to 30 ns.
     - ``wake`` at the slow corner. ``wake`` runs to the ``event`` of the first correct address, 95.1 ns at slow. The bias settles ``ipu`` within 10% in 18 ns at slow.
   * - DR9
     - SETTLE armed the latch and the sticky collision flag while the
       power-down clamps still held every line low, so every pair read as a
       collision and a lone photon between line recovery and ``ready`` was
       published as a collision.
     - Breaks function after wake-up
     - SETTLE arms nothing until all nine receiver outputs have been seen
       low together, and arming comes with the move to IDLE.
     - ``modes`` (photon in SETTLE). In ``modes`` a photon on 1010 lands 5 ns after the lines are up and before ``ready``. It came before the latch was armed, so it was dropped and cleared by a retry, and no flagged or wrong event was published. The bench accepts such a photon being lost, never a wrong or flagged event.
   * - DR10
     - 40 arrivals over 2 us. The state machine re-arms the latch at the edge
       that enters RELEASE, while ``nrech_h`` rises 1.7 to 2.3 ns later. A
       photon up to about 2 ns before that edge fires while MR is on, strobes
       after the edge and is published, so a model that drops every arrival
       in the recharge pulse miscounts.
     - Breaks ``model_agreement``
     - The model steps on the clock edges, places ``nrech_h`` at the edge plus
       a measured offset, and publishes by where the strobe falls against the
       arming edges.
     - ``model`` at typ, slow and fast, and the model's tests, which put
       arrivals 0.5 ns either side of the strobe against the edge that enters
       RELEASE, the second address against the edge that drops ``arm``, and
       an arrival against its pixel's re-arming. In the clean-clone ``.ci/run`` of
       8b62192 the model and the transistor column published 23 events each
       on the 40 arrivals at typ, slow and fast. The first typ run had the
       model one event high: a pixel that fired 0.17 ns before ``nrech_h``
       fell was held by MR, not re-armed, so the bench now also measures how
       long before the fall an avalanche is held (0.43 to 0.47 ns), as the
       note on the held pixel says.
   * - DR11
     - Receiver with a feedback device at a quarter of its size. The delay
       row from the low threshold to ``out`` still passes, so a fault planted
       there catches nothing.
     - A fault that catches nothing
     - The receiver's row is its hysteresis from a slow sweep, at least
       0.15 VDDH, and the planted fault wires a feedback gate to the line.
     - ``signoff/receiver.toml``. Extracted, the hysteresis is 0.184, 0.204
       and 0.170 VDDH at typ, slow and fast. With MPF's gate on the line in the
       sheet and the layout it falls to 0.08 to 0.11 VDDH and the row fails at
       every corner. MNF grew from 0.3 to 0.4 um on the way, because the slow
       sweep gave only 0.155 VDDH at fast.
   * - DR12
     - The model fault (pull-up mirrored 1:1 instead of 1:3) moves the dead
       time by only about 2 ns at slow and not at all at typ and fast.
     - A fragile fault, breaks the CPU budget
     - The slip inverts the mirror ratio, so ``model_dead_time`` fails at
       every corner, and the budget carries its rerun.
     - The ``[[fault]]`` ``bias_ipu_mirror_inverted`` on ``model_dead_time``.
       The pull-up's own mirror is drawn and simulated from its layout, where
       swapping the unit counts would also move the switches and clamps laid
       out under the sources, so the slip sits one mirror earlier: the bias's
       ``ipu`` mirror drawn 4:1 instead of 1:4, which leaves every pull-up
       source a sixteenth of its current. In the clean-clone ``.ci/run`` of
       8b62192 the lines took 54 to 62 ns to rise and the model's dead time
       was 90.2, 94.3 and 86.2 ns at typ, slow and fast, against 40.2, 40.6
       and 40.1 ns without the slip. The rerun cost about 39 CPU minutes.
   * - DR13
     - CPU budget. Pattern, modes, model and the model fault came to about
       157 CPU minutes before extraction, against 150.
     - Breaks the CPU budget on 2 cores
     - ``setup`` without the co-simulated state machine, about 150 ns a
       sample. The pattern's lone events 61 ns apart from soon after
       ``ready``. ``.ci/run`` prints its own CPU time.
     - Before the model, the flow and the last faults, the clean-clone
       ``.ci/run`` took 45.0 CPU minutes (37.7 and 55.1 in two earlier runs
       of nearly the same code), against 100 for that stage. With everything
       built, the clean-clone ``.ci/run`` of 8b62192 took 129.7 CPU minutes
       against 160: the 60 ``setup`` samples 20 minutes, the three patterns
       20, the model bench 33, its planted fault 39, and the logic bench and
       flow under 2.
   * - DR14
     - VDD falls during RECHARGE with ``out_h`` low. Both input devices of
       the cross-coupled shifter turn off and the pair holds ``out_h`` low,
       so all 16 MR stay on.
     - Breaks the level-shifter row, endangers the SPAD
     - The VDD side holds the low state against a long HV PMOS pull-up (MLP,
       0.3/20 um), which draws current only while ``out_h`` is low.
     - ``startup``, with VDD falling 2 ns into a recharge pulse and 1010
       firing 200 ns later, and the project rows ``nrech_h_without_vdd`` and
       ``rearm_without_vdd``. At slow ``nrech_h`` was back above 90% of VDDH
       21 ns after VDD fell, and the pixel re-armed through MQ in 112 ns.
   * - DR15
     - Layout fault of a missing contact among several. Connections do not
       change, LVS matches and no row moves.
     - A fault that catches nothing
     - The slip leaves out a finger or a finger's only gate contact.
     - ``signoff/delay_line.toml``. The planted patch leaves one of MF1's
       four fingers out of the matched row, and LVS reports MF1 at W=3 um in
       the layout against 4 um in the schematic.
   * - DR16
     - A pull-up row of 6 ns against about 5 to 6 ns on the schematic, judged
       after extraction, which only adds capacitance.
     - A row with no margin
     - 8 ns, from the dead-time budget.
     - ``signoff/pullup.toml``. A released ``nout`` line with its wire and
       sixteen pixel drains reaches 90% of VDDH in 4.47, 4.74 and 4.20 ns at
       typ, slow and fast, extracted.

Repairs after the first column
------------------------------

The first column was read once more as a design review, from its sheets, its
netlists, its decks and the pattern waveforms at slow. Nine repairs came out of
it. The table gives each with the run that shows it. Figures marked extracted
come from runs with the pull-up, receivers and delay line extracted from their
layouts and the pixel, bias and level shifter as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Finding
     - Repair
     - Run, and what it showed
   * - 1
     - The leaf sheets were written by a script as grids of devices joined
       by labels.
     - The six sheets are drawn in xschem with stacks, mirrors, the crossed
       pairs and the Schmitt feedback in wires, ports at the edge and each
       size's reason beside the device. The script and its test are gone.
     - Each redrawn sheet was netlisted and compared with the netlist of the
       generated one, device by device: pixel, bias, pull-up and delay line
       are equal, the receiver differs only in MNF (0.4 um for its
       hysteresis) and the level shifter only by the added MLP.
   * - 2
     - The level shifter kept ``nrech_h`` low if VDD fell while it was low.
     - MLP holds the low state against the VDD side (DR14).
     - ``startup`` at every corner, rows ``nrech_h_without_vdd`` (at least
       0.9996 of VDDH) and ``rearm_without_vdd`` (116 to 118 ns).
   * - 3
     - ``noise`` had no estimate at typ and fast, with a gain of 8e-7 and
       2e-7.
     - Nodesets on every receiver node hold the stage on the branch of a
       falling line, and the deck stops without a figure when the gain is
       below 1 or moves by more than 10% in the noise run.
     - ``noise`` extracted: gain 7.2, 5.4 and 9.4 and jitter 0.030, 0.034
       and 0.027 ps at typ, slow and fast (an estimate).
   * - 4
     - ``setup`` and ``noise`` carried ``rshunt=1e12`` for an unexplained
       operating point.
     - No floating node was found. The operating point of the whole column
       fails at slow with NaN in every node, awake or asleep, with or without
       the shunt, depending on small changes of the deck. ``setup`` and
       ``noise`` power the column up from 0 V instead, and neither carries a
       shunt. ``startup`` carries one for a different reason, a time step
       that collapsed on long ramps at some corners.
     - ``setup`` ran all 60 mismatch samples. The note on the cold operating
       point gives the cases tried.
   * - 5
     - The logic outputs drove open nodes and overshot VDD by 0.2 V at slow.
     - Each output of the logic wrapper drives a kit inverter through 10 fF
       of route.
     - ``wake`` at slow: ``event`` and ``ready`` overshoot VDD by 0.05 V,
       where the inverter alone left 0.12 V in the pattern at slow.
   * - 6
     - ``startup`` printed 0 ns at typ and fast, because the bias started
       during the 10 us ramp.
     - A 100 ns ramp, VDD falling during a recharge pulse, and the overshoot
       of ``ipu`` and ``idl`` after ``pd`` falls. Start-up is now taken from
       ``ipu`` and ``idl`` where they leave the bias, because after a fast
       ramp the supply currents also carry the pixels' slow recharge.
     - ``startup`` at typ, slow and fast: start-up 19, 209 and 19 ns, and
       the row ``bias_overshoot`` at 1.8%, 0.7% and 3.4%.
   * - 7
     - Wake-up was 95.1 ns at slow, 5% short of the limit.
     - SETTLE opens with a two-cycle recharge pulse, so a pixel fired while
       asleep no longer re-arms through MQ while the column waits.
     - ``wake`` at slow: 63.1 ns, extracted, and the README gives the
       measured budget. The pattern prints the pair margin, and the row
       ``collision_margin`` holds it at 5.3 to 5.5 ns at the worst clock phase.
   * - 8
     - The CI took 150 CPU minutes with half of the specification built.
     - ``setup`` without co-simulation (155 ns a sample), the pattern in
       1.27 us, and ``.ci/run`` prints its CPU time.
     - ``.ci/run`` took 45.0 CPU minutes and 9.0 minutes on 8 cores. The
       README gives each bench.
   * - 9
     - The README's CI figures were not those of the fresh run.
     - The README gives the figures of the final clean-clone run and names it.
     - The README.

Whole column drawn
------------------

With the specification built, the plan gained its sections on drawing the
pixel array, the bias and the level shifters, and on the timing of the
collision window for the 30 ns stretch row. One more review worked cases
through them by hand, with the measured figures of the column to hand, and
added DR17 to DR21. DR18, DR20 and DR21 were first covered with the drawing,
and DR17 and DR19 with the dead-time work, which also changed the arming and
the pull-up current. Every figure here comes from the clean-clone ``.ci/run``
of commit 62b21c1 with the whole column extracted (capacitance only), unless
it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - DR17
     - Pair B with its strobe just before a capturing edge. A window counted
       in half cycles from a strobe whose delay moves with the corner lands
       only on a 2 ns grid, so one choice leaves the pair margin near zero at
       fast and the next costs 2 ns of dead time.
     - Breaks the pair row at fast, or misses 30 ns
     - The model chooses the half-cycle count for a pair margin of 1 ns at
       every corner and phase, and 30 ns is stated as the best case.
     - ``python3 -m moorbus.model sweep`` tried 9 to 12 half cycles: 9 leaves
       the pair unflagged at every corner, 10 keeps 1.29 ns at fast, the worst
       corner. ``column_fsm`` closes the window 10 half cycles after the first
       edge of either polarity that catches the strobe. ``pattern``:
       ``collision_margin`` 3.30, 1.45 and 3.28 ns (typ, slow, fast) at the
       worst phase, and the dead time 29.6, 29.8 and 29.5 ns, so the 30 ns
       stretch row is met. The model's sweep on the run's parameters gives a
       pair margin of 1.30, 1.46 and 1.29 ns over 40 phases.
   * - DR18
     - A pair, then a lone event. ``arm`` rises on entry to RELEASE, and a
       pair whose rails both still read active then sets the collision flag
       at once, so the next lone event is published flagged. The pattern had
       no lone event after a pair.
     - Breaks "nothing else flagged"
     - The pattern places a lone event right after each pair, still 20
       avalanches with every pixel once alone, and prints the time from the
       last receiver output of the pair falling to the edge that arms the
       logic, held to 0.5 ns or more by the project row ``arm_margin``. The
       logic is mended only if the drawn lines shorten that margin.
     - With the one-cycle pulse the margin went negative, as foreseen. After
       a flagged event ``arm`` now waits until a two-flop synchroniser, held
       through the pulse, sees no pair with both rails active, and only a
       clash that rises while armed sets the flag. ``pattern`` at every
       corner: ``arm_margin`` 9.30, 8.64 and 9.68 ns (typ, slow, fast), both
       lone events after the pairs unflagged. The logic bench has pairs
       followed by a lone event on both clock edges, a clash 0.3 ns before
       the close, and a photon just after the window of an unflagged event.
   * - DR19
     - Closing edge to ``nrech_h``. The 1.8 ns target leaves 0.8 ns for the
       kit cells, the shifter and the line, which take 1.6 ns, and the rise
       of ``nrech_h`` after a one-cycle pulse was in no budget or row.
     - Misses the 30 ns target unseen
     - The shifter's block row is taken per edge, to 10% and 90% of VDDH,
       and the model prints ``nrech_rise_ns``.
     - ``signoff/level_shifter.toml``, extracted, loaded with sixteen pixel
       gates and the extracted array's ``nrech_h`` wiring: falling 1.03, 1.31
       and 0.92 ns against 1.5 ns, rising 0.43, 0.63 and 0.36 ns against
       0.75 ns (typ, slow, fast). The shifter drives ``out_h`` from ``xa``
       through three inverters, which trades the falling edge for the rising
       one, because the rise sets the dead time at slow once the pulse is one
       cycle. ``model_timing`` at slow: ``nrech_fall_ns`` 2.41 ns and
       ``nrech_rise_ns`` 1.80 ns from the clock edge, 1 ns of each the
       co-simulation's output delay, so the falling budget of 0.8 ns stays
       missed and the rise is 0.8 ns past that delay.
   * - DR20
     - A short ``model_timing`` bench that held only the falling edges would
       not see the planted bias fault, whose weak pull-ups show only in the
       recharge and the line release.
     - A fault that catches nothing
     - ``model_timing`` runs the whole edge run (strobe, ``nrech_h`` path,
       re-arming and line release) and then the model, and the fault aims
       at it. The ``model`` bench keeps the 40-arrival comparison with its
       own edge run.
     - The ``[[fault]]`` ``bias_ipu_mirror_inverted``, drawn into the bias's
       layout as well as its sheet, moves the model's dead time to 49.6,
       51.0 and 49.4 ns (typ, slow, fast) against 29.6, 30.0 and 29.4 ns
       without it, and fails ``model_dead_time`` at slow only. In the clean-clone
       run of 2357136, before the pull-up current was doubled, it failed at
       every corner (71.0, 73.9 and 68.4 ns). Its rerun takes about 1.5 CPU
       minutes.
   * - DR21
     - Doubling ``ipu`` for faster lines gives 54 to 74 uA and fails the
       new bias row.
     - Minor
     - The pull-up current is to be doubled through its own mirror ratio,
       and ``wake`` rerun at slow.
     - ``signoff/bias.toml``: ``ipu`` 31.8, 27.3 and 36.9 uA (typ, slow, fast) against 20
       to 50 uA. Each pull-up source has six fingers against MD's one (three
       before), and ``signoff/pullup.toml`` gives the released line at 90% of
       VDDH in 2.40, 2.52 and 2.27 ns. ``wake`` at slow: 71.1 ns against
       100 ns.

Column macro
------------

The plan gained its section on assembling the column into one hard macro,
and a fourth review worked cases through it by hand, with the drawn blocks'
figures to hand, and added DR22 to DR25. They were covered with the macro.
Every figure here comes from the clean-clone ``.ci/run`` of commit 2b30698,
in which every column deck simulates the macro's extraction (capacitance
only), unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - DR22
     - The bias mirror fault rebuilds only ``bias.gds``. Once the column
       rows run on the macro's extraction, the macro keeps the clean mirror,
       and the fault is reported as catching nothing.
     - A fault that catches nothing
     - ``build/gds/column.gds`` depends on every leaf GDS, and the fault's
       build rebuilds the macro and its merged extraction from the faulty
       bias. The bias's ``ipu`` track now always reaches the macro's tap,
       because the fault's finger order had shortened it and split ``ipu``
       in the rebuilt macro.
     - The ``[[fault]]`` ``bias_ipu_mirror_inverted`` on the macro: model dead
       time 49.6, 50.1 and 49.5 ns (typ, slow, fast) against 29.6, 30.1 and
       29.5 ns clean, so the faulty mirror reaches the macro at every corner.
       It fails ``model_dead_time`` at slow only, by 0.08 ns, as it did on
       the leaves (49.6, 51.0 and 49.4 ns in the run of 62b21c1). Failing at
       every corner, as this row asked, is not met.
   * - DR23
     - Every layout script labelled its ports on the text purpose, which
       Magic reads as plain text, so ``lef write`` would give a macro with
       no pin.
     - Breaks the LEF check
     - ``layout/column.py`` draws each of the 33 pins as a shape on its
       metal's pin purpose with its label, in the top cell: Metal4 on the
       bottom edge and Metal1 on each tile's ``spad`` bar.
     - ``signoff/column.toml``: LEF check passed with 33 pins, 149.43 by
       596.5 um, no metal outside a PIN or OBS. DRC and LVS of the macro
       pass (384 devices after merging), and the planted
       ``column_pair_rails_swapped`` is reported by LVS.
   * - DR24
     - The collision flag is clocked by the clash gate, so the chip's route
       on ``nrech`` out and ``a`` or ``ab`` back could eat the arming margin
       and flag the lone event after a pair.
     - Breaks "nothing else flagged" in the chip
     - The datasheet's integration section bounds the round trip by the
       arming margin at slow less 0.5 ns and the skew by the lesser of that
       and the least setup margin less 200 ps, and says why the round trip
       no longer takes from the arming margin: after a flagged event the
       logic arms only once ``clear_sync`` sees no pair active, and after an
       unflagged one its lone rails cannot give a rising clash.
     - ``arm_margin`` on the macro: 9.31, 8.61 and 9.70 ns (typ, slow, fast),
       so the round-trip limit is 8.11 ns. Least setup margin 1233 ps at fast,
       so the skew limit is 1033 ps.
   * - DR25
     - The macro adds DRC, LVS and extraction of the whole column, a row at
       three corners, its fault and a macro rebuild in the bias fault, about
       10 CPU minutes.
     - Breaks the CPU budget
     - The macro's row starts from the bias settled in the operating point
       and lasts 40 ns, at gear and reltol=1e-3, which gave the figure of
       1e-4 within 0.03%. The macro's extraction has its fingers merged like
       the leaves'.
     - ``signoff/column.toml`` took 112 s, and the pattern at typ 96.7 s of
       CPU on the macro against 94.9 s on the leaves with the route
       estimates, run side by side. ``.ci/run`` printed 37.7 CPU minutes
       (45.5 for 42f2fcd, the same but for the pattern script, 17 minutes
       earlier), against 120.

Found after the macro
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - DR26
     - A dark count between the wake-up pulse and ``ready`` left the column disarmed for a photon at 66 ns.
     - Breaks ``wake_up``
     - SETTLE arms once no pair reads active, clearing the arming flag.
     - ``wake`` of d3ba5b6: 91.1 ns, worst of three.
