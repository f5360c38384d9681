# A photon just after the window flagged the next event

With the one-cycle recharge pulse, the modes bench at typ published the lone event 0101 with its collision flag set, and lost the photon that followed it. The event before it (0011) had a second photon on 1001 placed 1.6 ns after the edge that closed its window. That photon came after the close, so 0011 was published unflagged and `arm` came back as the pulse ended. It fired before `nrech_h` fell at the pixels, so the same pulse re-armed it, but its lines and those of 0011 were still low when `arm` rose. The clash gate was `arm & |(a & ab)`, so the flag flop saw a rising clock at that moment and stayed set until the next event was published.

The wait for `clear_sync` only follows a flagged event, and this event was not flagged. The clash gate no longer takes `arm`. The flag flop is still held clear while `arm` is low, so a pair that is already active when `arm` rises gives no edge, and only a clash that rises while armed sets the flag. After a flagged event `arm` still waits for `clear_sync`, which keeps the arming margin positive after every pair.

The logic bench has a case for this on both clock edges: a photon 0.5 ns after the window of an unflagged event, released by the same pulse, then a lone event. With the clash gated by `arm` again the bench reports 69 failures. The model's rule for this design is `clear_rising`, read from the RTL.
