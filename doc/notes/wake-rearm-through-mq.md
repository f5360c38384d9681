# Wake-up waited for a pixel fired while asleep

At slow the wake bench gave 95.1 ns to the first correct event, against 100 ns. Saving the lines showed that the address lines were up 24 ns after `pd` fell, but `nout` only 50 ns later: pixel 1010, fired 20 ns before the release, was still re-arming through MQ, and `vq_h` rising after the release made MQ weaker still. SETTLE waits for all nine lines, so `ready` came 63 ns after the release.

SETTLE now opens with a recharge pulse of two cycles, so MR re-arms such a pixel within a few ns. SETTLE still arms nothing until the lines have been seen idle, and its timeout to RECHARGE still clears a photon that lands in the pulse. At slow `ready` now comes 35 ns after the release and the first correct event 63 ns after it (`signoff sim signoff/moorbus.toml wake --corner slow`, schematic, and the same with the drawn blocks extracted).
