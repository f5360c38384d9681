# pd column against the bias's kick capacitors

The macro's `pd` pin first ran straight up the left edge on metal4 and dropped onto the end of the bias's `pd` track at x = 2.43 um. Once the kick capacitors moved into the bias's left corner to win back wake-up time (`wake-up-drawn-blocks.md`), the top-plate stack of the `pdd` capacitor stood on the same x. The macro's extraction then joined `pd` to `pdd`, and `make` stopped at the macro's LVS.

The pin column now lands with a via3 on the bias's own `pd` riser, 10 um below the capacitors, and `pd` climbs to the level shifter and the delay line on a column of its own at x = 20.5 um, clear of the capacitors' plates and stacks. DRC and LVS of the macro pass again.
