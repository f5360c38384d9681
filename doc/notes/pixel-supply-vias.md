# Pixel supply vias too close

The first pixel tile failed DRC on V1.b (Via1 spacing 0.22 um) at the `vss` and `vddh` taps. Each 0.8 um supply track had two vias 0.4 um apart, which leaves only 0.21 um between the cuts. The two vias now sit 0.5 um apart, which still fits them inside the track, and `signoff run signoff/pixel.toml` passes DRC.
