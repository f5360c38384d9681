# No operating point for the column at the slow corner

In the first whole run, setup sample 18 at the slow corner (-40 C) found no operating point for the column in power-down, and the noise bench failed the same way at slow. Both decks then carried `rshunt=1e12`.

Looking for the floating node, we ran the operating point of the new setup deck at slow with the column awake and found no floating node to blame. The solution turned to NaN in every node, with and without the shunt, with and without mismatch, and at typ the same deck converged. Taking the nine receivers out, or putting the lone noise receiver in, made it converge or not, so it is a fragile Newton start with nine bistable Schmitt stages and sixteen SPAD models rather than a node with no DC path. With the column asleep the setup deck converged for all 20 slow mismatch samples without a shunt, but the noise deck asleep still failed at slow inside signoff.

The setup deck then started asleep and released `pd` at 2 ns, and the first whole run with the drawn blocks extracted lost slow sample 9 the same way. So neither deck carries a shunt, and both power the column up from 0 V in the transient, which gives a trivial operating point. The setup deck recharges every cathode with a first `nrech` pulse during power-up, and the bias starts through its own start-up branch long before the first avalanche at 80 ns. All 60 setup samples then ran (1199 ps to 1520 ps, `signoff sim signoff/moorbus.toml setup`). The noise deck's lone receiver has supplies of its own. The cause inside the models was not isolated.
