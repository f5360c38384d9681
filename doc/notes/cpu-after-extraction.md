# CPU time after the whole column was extracted

The first clean-clone CI run with the pixel array, the bias and the level shifters drawn took 129.5 CPU minutes, against 120. The extracted column simulates every finger as a device of its own. The array has 224 devices where the schematic had 144, and the bias had 181 where its sheet has 41, eighty of them fingers of the dummy ring. The 40-arrival column of the model bench went from 490 to 675 s a corner to 670 to 740 s, and `modes` from 355 to 488 s.

Three changes brought the run back:

- Every transient deck of the column uses KLU (`.options klu`). On the pattern at slow it gave the same figures to the last printed digit in 407 s instead of 570 s. The co-simulated runs gain less, about 6% on the 40 arrivals, because much of their time goes to the clock's events. The noise deck keeps the default solver, which `.noise` needs.
- The ten dummies at the sides and corners of the bias's beta-multiplier array are single fingers next to the array's outer fingers. The six above and below stay full units. That removes forty devices from every column run.
- `signoff run` runs at most five simulations at once. The same edge run took 59 s of CPU alone, 64 s with four side by side and 72 s with eight, on this machine's eight cores.

The setup bench later lost KLU again (see the note on KLU in the setup bench) and was shortened instead.

The next clean-clone run took 109.8 CPU minutes and 27.8 minutes. Two more runs of nearly the same work took 132.1 and 158.4 CPU minutes (31.8 and 37.8 minutes), because the machine itself ran slower: the identical pattern deck took 413 to 425 s, 427 to 475 s and 558 to 598 s in the three runs. At the slow end the run is over the 120 CPU minutes and 30 minutes that CI on 2 cores allows, so the budget stays an open item. What would take more off is a shorter `modes` deck, whose windows hold long idle stretches, and fewer dummy fingers above and below the bias's array.

The tolerance and integration method of the column decks, the step cap of the co-simulated decks, the clock copy and the noise deck's threshold sweep came next (see the note on the CI CPU budget).

Later still, the column came to simulate each block's extraction with its
equal fingers merged into one device and its shorted dummies left out, 467
transistors a run instead of 674 (see the note on the CI CPU budget).
