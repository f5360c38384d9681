# R3 drawn as one straight bar

R3 was entered in the sheet as rppd w=0.5u l=36u with b=3, a bar with three bends. The kit's rppd model reads l as the length of one segment and simulates an effective length of (b + 1) l plus a small term for each bend, so R3 was about 146 um of bar (75 kOhm). Setting b=0 and keeping l=36u would have cut R3 to a quarter and raised `idl` and the Vgs/R half of `ipu` about fourfold.

The layout draws every rppd as one straight bar, so R3 is now b=0 with l=146.18u, which gives the same effective length to within 1 nm. Only R3's property in `cells/bias.sch` changed. On the schematic, `ipu` and `idl` moved by 0.001 uA at most:

| corner | `ipu` with b=3 (uA) | `ipu` with b=0 (uA) | `idl` with b=3 (uA) | `idl` with b=0 (uA) |
|---|---|---|---|---|
| typ | 31.768 | 31.768 | 11.082 | 11.082 |
| slow | 27.254 | 27.255 | 12.745 | 12.745 |
| fast | 36.891 | 36.891 | 9.3759 | 9.376 |
