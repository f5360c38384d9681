# Co-simulation broke the transient at state machine outputs

Icarus cannot step back in time, and ngspice rejects and repeats time steps. With the plan's 1 ps output delay on `d_cosim`, ngspice stepped back across outputs that Icarus had already produced, and Icarus printed time reversal errors, which void a run. With delays between 300 ps and 700 ps the time step collapsed (timestep too small) exactly at the output events where `nrech` fell, at typical and in 5 of 20 setup samples. Output bridges with 1 ps edges failed the same way, whether one bridge served all outputs or each had its own.

The fix has three parts. The `d_cosim` delay is its default of 1 ns, which stands for the clock-to-output time of the logic and its buffers and adds 1 ns to the strobe-to-`nrech_h` delay. Each output has its own `dac_bridge` with 100 ps edges into its standard cell, which is closer to a real gate input edge. Every bench that runs the state machine caps the time step below the output delay, so an output is never produced inside a step that ngspice may still reject. The cap was 0.25 ns at first and is now 0.5 ns (see the note on the CI CPU budget). After the fix the pattern at typical, 20 setup samples and the modes bench ran clean. The clock and the input bridges keep their 1 ps delays (DR1 in the design review).
