# First DRC of the macro

The first macro drawn had 36 errors in the kit's back-end deck, all from the routes, none from the blocks.

- Pin.e (32): the `spad` pin shapes were 0.4 um squares centred on each tile's `spad` label, and their lower 50 nm hung off the Metal1 bar, where a Metal1 pin has no metal under it. The pins are now 0.2 um squares, inside the bar.
- M3.b and M4.b (4): `nab3` moves only 0.51 um between its array track and its pull-up source, so the two via pads of its jog stood 0.11 um apart on Metal3 and Metal4, a notch of one net. A jog shorter than 1 um is now one Metal3 and Metal4 bar over both pads.

With both mended the kit's deck, front and back end, and the maximal deck report nothing.
