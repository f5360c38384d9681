# Dead time against the 30 ns stretch row

The pattern gives 40.0 to 40.3 ns of dead time, against the stretch row's 30 ns. Most of it is the logic: the strobe waits up to one period for the synchroniser's first edge, then two edges through it and four cycles of collision window before `nrech` falls, and two cycles of recharge pulse. We worked three cases through the model with the typ parameters of the model bench. As built, it gives 40.2 ns. A 3-cycle collision window gives 36.2 ns and still flags pair B (the second avalanche 20 ns after the first) at all 40 clock phases tried. Shortening the recharge pulse to one cycle as well would leave at least 33.2 ns, because the window must stay open past the second avalanche of a 20 ns pair, `nrech_h` falls about 2 ns after it closes, and the lines are back 5.2 ns after that. These three cases all keep the full-cycle synchroniser, so the window's spread by clock phase stays one period. The plan's section "Dead time toward 30 ns" gives a route that we have not tried yet: a second synchroniser on the falling edge, so the window can close on either edge and its spread halves to 2 ns, together with a one-cycle recharge pulse, about twice the pull-up current through the pull-up mirror and a faster level-shifter path. It puts the best case at 30 ns at slow and the likely result at 31 to 32 ns. Until that route is tried the row stays open, and it is not called out of reach.
