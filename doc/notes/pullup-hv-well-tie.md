# Pull-up well tap failed the thick-oxide rules

The first layout of the pull-up failed DRC at its NWell tap (NW.e1 and TGO.a). The tap sat inside ThickGateOx with the well drawn only 0.24 um past its n+ Activ, as the ntap1 PCell draws it, but inside thick oxide the kit wants 0.62 um of NWell around a well tie and 0.27 um of ThickGateOx past any Activ. The block's one NWell and ThickGateOx rectangles now reach 0.62 um past the tap, and `signoff run signoff/pullup.toml` passes DRC.
