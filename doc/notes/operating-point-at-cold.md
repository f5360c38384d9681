# No operating point for the column at the slow corner

In the first whole run, setup sample 18 at the slow corner (-40 C) found no operating point for the column in power-down, and the noise bench failed the same way at slow. Both decks then carried `rshunt=1e12`.

Looking for the floating node, we ran the operating point of the new setup deck at slow with the column awake and found no floating node to blame. The solution turned to NaN in every node, with and without the shunt, with and without mismatch, and at typ the same deck converged. Taking the nine receivers out, or putting the lone noise receiver in, made it converge or not, so it is a fragile Newton start with nine bistable Schmitt stages and sixteen SPAD models rather than a node with no DC path. With the column asleep the setup deck converged for all 20 slow mismatch samples without a shunt, but the noise deck asleep still failed at slow inside signoff.

So no deck carries a shunt now. The setup deck starts asleep and releases `pd` at 2 ns (the column is awake well before its first avalanche at 80 ns). The noise deck powers the column up from 0 V in its transient, which gives a trivial operating point, and its lone receiver has supplies of its own. The cause inside the models was not isolated.
