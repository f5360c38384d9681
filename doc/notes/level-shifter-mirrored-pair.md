# Mirrored PCells placed upside down

The first level shifter layout placed MN2 and MP2 with `pya.Trans(0, True, x, y)`. In KLayout that mirrors about the x axis, so the two devices were flipped top to bottom about their placement points and not left to right: MP2 hung down into the channel and overlapped the first driver stage, and MN2 dropped below its row. LVS found 19 nets against 9, and DRC reported gate and contact errors where MP2 met the driver's poly. A left-to-right mirror is `pya.Trans(2, True, x, y)` (mirror about the x axis, then turn by 180 degrees), as `layout/receiver.py` already uses, and the pair now passes DRC and LVS.
