# Bias layout failed DRC at oxide, tie and track ends

The first drafts of the bias layout failed six rules of the kit's deck, each at the edge of a shape drawn over or beside a PCell:

| rule | cause | fix |
|---|---|---|
| TGO.e | The ThickGateOx box over the HV nmos stopped 20 nm short of the PCells' own oxide, which reaches 0.52 um past the 5 um fingers, and left a notch | The box now reaches 0.9 um above the row |
| NW.e1 | The `vddh` ntap reached 0.3 um past the HV pmos, but its well only 0.4 um past the tap | The well reaches 1 um past the devices, so 0.7 um past the tap |
| M1.a | The last M10 strip landed on the end of the ntap's Metal1 and left a 10 nm sliver | Each ntap reaches 0.3 um past its outer strips |
| M2.d | A Metal2 track with a single via was 0.4 um long, below the minimum area | Every track is at least 0.6 um long |
| pSD.b | The ptaps beside the array stood 0.3 um from the rail's, so their pSD was 0.24 um apart | They stand 0.4 um from the rail |
| M1.b | The Metal1 joining those ptaps to the rail left a notch against the PCell's Metal1 | It reaches 1.1 um up the tap |

`signoff run signoff/bias.toml` now passes DRC and LVS.
