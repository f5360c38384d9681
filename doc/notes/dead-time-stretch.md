# Dead time against the 30 ns stretch row

The pattern gives 40.0 to 40.3 ns of dead time, against the stretch row's 30 ns. Most of it is the logic: the strobe waits up to one period for the synchroniser's first edge, then two edges through it and four cycles of collision window before `nrech` falls, and two cycles of recharge pulse. We worked three cases through the model with the typ parameters of the model bench. As built, it gives 40.2 ns. A 3-cycle collision window gives 36.2 ns and still flags pair B (the second avalanche 20 ns after the first) at all 40 clock phases tried. Shortening the recharge pulse to one cycle as well would leave at least 33.2 ns, because the window must stay open past the second avalanche of a 20 ns pair, `nrech_h` falls about 2 ns after it closes, and the lines are back 5.2 ns after that. At 250 MHz the row is out of reach while the pattern's 20 ns pairs must be flagged, so the design keeps the plan's 4-cycle window and the row stays open.
