# Setup lost its time step with KLU

With KLU the setup bench stopped in one slow mismatch sample in sixty with "Timestep too small" 17 to 19 ns into the power-up, and ngspice named node `pd`. It happened with the supplies ramped in 1 ns and again in 5 ns, each time in another sample. Holding `pd` low through a kit buffer instead of 1 kOhm moved the failure to the buffer's inner node and to three samples in twenty at slow, so the trouble lies with KLU during the bias's start-up and not with `pd`. The default solver finished every failing sample.

The setup bench therefore keeps the default solver, which takes about 27 s a sample against 24 s with KLU. To pay for that, the bench now fires its first pixel at 55 ns instead of 80 ns, sends the recharge pulse 6 ns after the first strobe instead of 26 ns, and ends at 110 ns instead of 155 ns. The bias is settled within about 25 ns of the supplies at slow, and the lines still have 24 ns between the end of the pulse and the second avalanche.

The setup bench later moved to trapezoidal integration at reltol=1e-4 for its CPU time, and with it KLU ran all sixty samples (see the note on the CI CPU budget).
