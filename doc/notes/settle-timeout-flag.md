# SETTLE time-out flagged the next event

When arming after a flagged event moved to the pair-clear synchroniser, the last case of the logic bench (SETTLE times out while the lines are still clamped, then a lone event) failed with 27 mismatches. The lone event came out flagged. After the time-out pulse, `arm` rose in RELEASE as the pulse ended, and the power-down clamps were still driving both rails of every pair. The clash gate is armed again, so the flag flop was set, and nothing cleared it before the next strobe.

The clamps look to the column like a collision, so we treat a wake-up the same way as a flagged event. The flag that the arming rule reads (`last_flag`) is set on reset and by `pd`, and every published event overwrites it. After a time-out, `arm` then waits in RELEASE until `clear_sync` has seen no pair active, which is only once the clamps let go. A normal wake-up is unchanged, because SETTLE goes to IDLE only after the lines are seen idle, and the same two rising edges then show no pair active. With this the bench gives `failures = 0` (run in `/tmp/logic_runs2/l2`), and setting `last_flag` to 0 on reset brings back 41 failures.
