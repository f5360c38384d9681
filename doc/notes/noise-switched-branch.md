# Noise bench measured the switched branch

The noise bench gave a gain of 8e-7 at typ and 2e-7 at fast and printed jitter of 1e5 and 5e5 ps. It swept the lone receiver's line from VDDH to 0 V to find the falling threshold and then asked for an operating point 5 mV above it. The Newton iteration started from the end of the sweep, where the Schmitt stage had switched, and stayed on that branch, where the stage has no gain.

A second sweep from VDDH down to the bias point, ending on the right branch, helped at typ and fast but not at slow, because every new operating point in ngspice starts afresh. The deck now sets `.nodeset` on every node of the receiver (trip, the NMOS stack midpoint, trip_b, the latch and `out`) at its level on the branch of a falling line, which held the stage there at slow with a gain of 5.4, where `trip` alone had not held it. It stops with an error when the gain is below 1, and again when an AC run after the noise run finds a gain more than 10% from the first, so a run on the wrong branch prints no figure. Note that ngspice numbers its noise plots across analyses, so the deck reads the integrated noise from the current plot rather than from a plot named `noise2`.
