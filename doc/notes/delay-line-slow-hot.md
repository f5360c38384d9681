# Delay line over its limit at slow and hot

At the crossing of slow process, low supplies and 85 C (`make crossings`) the extracted delay line took 2.09 ns at the default code, against its 2.0 ns limit, and 1.91 ns at the slow corner. The extracted wiring on the two starved nodes adds about 40% to the schematic's delay, so code 10 sat at 1.69 ns at typ instead of the intended 1.2 ns. The starving current was too low for the extracted load.

M5 in the bias now has three units instead of two, so `idl` rises from 7.4 to 11 uA. Code 10 now takes 1.31 ns at typ, 1.45 ns at slow, 1.29 ns at fast, 1.61 ns at slow and hot and 1.17 ns at fast and cold, extracted (`signoff sim signoff/crossings/crossings.toml delay`), and the codes still step up by 257 ps or more.
