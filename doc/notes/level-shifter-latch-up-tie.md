# Level shifter well tie out of latch-up reach

The first layout of the level shifter failed DRC on LU.a, which allows at most 20 um from any P+ Activ in an NWell to an NWell tie. The `vddh` well had one tie along its head, but MB3's single 20 um finger makes the well over 20 um tall, so the short pmos devices at its foot (MP1, MP2, MB1, and the foot of MLP and MB3) were 21 um from the tie. A second 1 um ntap now sits at the foot of the well, left of MP1, joined on Metal1 to the sources of MP1 and MP2, and the block passes DRC.
