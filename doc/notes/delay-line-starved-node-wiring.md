# Delay line slowed by the wiring on n1 and n3

The first layout took every net along long metal2 tracks to metal3 risers beyond the last device, and `signoff run signoff/delay_line.toml` gave 5.4 ns from `in` to `out` at code 10 and typ, against 1.19 ns on the schematic (`signoff sim signoff/delay_line.toml delay --corner typ --schematic`). Magic found about 25 fF of wiring on each starved node (n1, n3), where the devices alone give about 6 fF, and the fingers' few microamps have to discharge all of it. The stage 1 fingers now sit in the half of the matched row next to stage 1 and the stage 3 fingers next to stage 3, each net rises to the other channels right beside its own devices, and n1 and n3 have the track slot next to the rows to themselves. The wiring is now about 5 fF a node, and the same run gives 1.69 ns at typ, 1.91 ns at slow and 1.70 ns at fast, still about 40% above the schematic and above the 1.8 ns that the budget allows the delay line at slow.
