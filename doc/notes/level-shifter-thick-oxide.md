# Level shifter thick oxide around the 10 um pair

When MN1 and MN2 grew to single 10 um fingers, their PCells' ThickGateOx reached below the block's own box, which stopped at -10.4 um, and DRC reported TGO.e (thick oxide spacing below 0.86 um) between the two mirrored devices. Taking the box down to -10.7 um then put it 0.2 um from the `vss` ptap's Activ and failed TGO.b (0.27 um). The box now ends at -10.6 um, below both PCells' oxide and 0.3 um clear of the ptap, and the block passes DRC.
