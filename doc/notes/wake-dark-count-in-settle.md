# A dark count in SETTLE lost the first photon after wake-up

The wake deck fired pixel 1010 once while asleep and then only from the rise of `ready`, so no avalanche fell between the wake-up recharge pulse and `ready`. The deck now holds three wake-ups in one run, each 120 ns long after 80 ns of sleep: the first in the dark as before, then pixel 0011 firing 21 ns or 36 ns after `pd` falls, each followed by a photon on pixel 1010 66 ns after `pd` falls. The figure is the worst of the three. With the state machine of 5f7a44a, `signoff sim signoff/moorbus.toml wake --corner slow` gave 67.1 ns for the dark wake-up and no correct event within 120 ns for either dark count, so the row read 120 ns against 100 ns.

Cause. SETTLE armed only once all nine receiver outputs had been seen low. Pixel 0011, fired at 21 ns after the wake-up pulse had re-armed it, held `nout` and four address lines low, so SETTLE left only at its 16-cycle time-out (the pulse at 75 ns after `pd` fell), and the photon at 66 ns, which landed in SETTLE, was lost with it. At 36 ns the lines were already up, pixel 0011 strobed while disarmed, and IDLE retired it after four cycles of `out`. That retry, like the time-out's, then waited in RELEASE for `clear_sync`, because the flag that the arming rule reads is set on wake-up, and the photon at 66 ns fell in that wait.

Fix, in `rtl/column_fsm.sv`. SETTLE goes to IDLE once `clear_sync` has seen no pair with both rails active, which happens when the power-down clamps let go, whether or not a pixel holds its lines. The move to IDLE clears the arming rule's flag. A pixel that fired in SETTLE is then retired by IDLE's four-cycle rule, and the retry arms the column as its pulse ends. The time-out and everything after a flagged event are unchanged. The bench in `signoff sim ... wake --corner slow` now gives 67.1, 91.1 and 91.1 ns for the three wake-ups (`ready` at 39.1, 43.1 and 39.1 ns), and the photon at 66 ns is published as in the dark. The same deck rerun by hand from that run folder with the dark count at 16 or 25 ns (retired, with `arm` back 63 ns after `pd` fell) and at 30 or 33 ns (retired) gave 91.1 ns as well. At 36 ns the strobe of 0011 came 0.28 ns after the arming edge, so 0011 was published, unflagged, at 63.1 ns, and 1010 at 91.1 ns.

The logic bench has three new cases: a dark count in the wake-up pulse, one just after it, and one after the clamps let go whose strobe comes before `arm`, each followed by a photon just after the retry. With the state machine of 5f7a44a it reports 155 failures, with only the exit from SETTLE changed 107, and with only the flag cleared 155.

A wake-up after 80 ns of sleep raises `ready` one clock period later than the first, which starts from the operating point: the lines reach the receivers' threshold 2.5 ns later. The pull-up mirror gate `ipu` sat at 2.27 V after the sleep against 2.78 V in the operating point. A run with sleeps of 300 ns and 1.3 us gave the same 43.1 ns.

Run side by side on this machine, one ngspice thread each, the three wake-ups took 65.3 s of CPU at slow and the single wake-up of 5f7a44a 27.6 s.
