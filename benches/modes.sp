Moorbus modes: photons at awkward moments of the event cycle
.include $ROOT/column/column.spice
.include $ROOT/benches/lib/spad.spice
.include $ROOT/benches/lib/logic_inputs.spice
.include $ROOT/benches/lib/column_logic.spice

.param settle_photon = 45n
.param recharge_photon = 325.6n
.param release_photon = 533n
.param pd_collect = 718n

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvlogic vlogic 0 {vdd}

* Control, through 1 kOhm with 100 ps edges
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {pd_collect} 0 {pd_collect + 0.1n} {vdd} 1000n {vdd} 1000.1n 0)
rpd pd_source pd 1k
vreset reset_source 0 pwl(0 0 10n 0 10.1n {vdd})
rreset reset_source rst_n 1k

* Column, its SPADs and its logic
.include $ROOT/benches/lib/testbed.spice

* KLU solver
* On the extracted column it gave the pattern at slow the same figures in 30% less CPU time.
.options klu

xlogic strobe out a0 a1 a2 a3 ab0 ab1 ab2 ab3 pd rst_n nrech addr0 addr1 addr2 addr3 event collision ready vlogic 0 clk column_logic

* Avalanches
* The windows of moorbus.post.MODES follow these times.
* SETTLE: 1010 after the lines are up and before ready.
* Recharge pulse: 0011, then 1001 while nrech_h is low, 1.6 ns after the edge
* that starts the one-cycle pulse. A photon in its last 2 ns strobes after
* the pulse and is published, so this one comes early in it.
* Release: 0101, then 1100 3 ns after nrech_h is back and the lines are up.
* pd during COLLECT: 0110, pd rises in its collision window and falls at 1000 ns, then 1001 alone.
* Train: 1010 every 5 ns from 1400 ns to 1700 ns, then 0001 and 1110 alone.
vsettle settle 0 pwl(0 0 {settle_photon} 0 {settle_photon + 0.05n} 1 {settle_photon + 0.25n} 1 {settle_photon + 0.3n} 0)
vtrain train 0 pulse(0 1 1400n 50p 50p 200p 5n)
btrigger10 trigger10 0 v = v(settle) + (time < 1700n ? v(train) : 0)
vtrigger3 trigger3 0 pwl(0 0 300n 0 300.05n 1 300.25n 1 300.3n 0)
vtrigger9 trigger9 0 pwl(0 0 {recharge_photon} 0 {recharge_photon + 0.05n} 1 {recharge_photon + 0.25n} 1 {recharge_photon + 0.3n} 0 1200n 0 1200.05n 1 1200.25n 1 1200.3n 0)
vtrigger5 trigger5 0 pwl(0 0 500n 0 500.05n 1 500.25n 1 500.3n 0)
vtrigger12 trigger12 0 pwl(0 0 {release_photon} 0 {release_photon + 0.05n} 1 {release_photon + 0.25n} 1 {release_photon + 0.3n} 0)
vtrigger6 trigger6 0 pwl(0 0 700n 0 700.05n 1 700.25n 1 700.3n 0)
vtrigger1 trigger1 0 pwl(0 0 1900n 0 1900.05n 1 1900.25n 1 1900.3n 0)
vtrigger14 trigger14 0 pwl(0 0 2000n 0 2000.05n 1 2000.25n 1 2000.3n 0)
vtrigger0 trigger0 0 0
vtrigger2 trigger2 0 0
vtrigger4 trigger4 0 0
vtrigger7 trigger7 0 0
vtrigger8 trigger8 0 0
vtrigger11 trigger11 0 0
vtrigger13 trigger13 0 0
vtrigger15 trigger15 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(vddh) v(pd) v(ready) v(out) v(strobe) v(event) v(addr0) v(addr1) v(addr2) v(addr3) v(collision)
+ v(trigger1) v(trigger3) v(trigger5) v(trigger6) v(trigger9) v(trigger10) v(trigger12) v(trigger14) v(xcol.nrech_h) v(xcol.nout)
tran 0.5n 2100n
* Capacitance-only extraction makes each track one node, so its far end is the track itself.
let nrech_h_far = v(xcol.nrech_h)
let nout_far = v(xcol.nout)
wrdata modes.txt v(vdd) v(vddh) v(pd) v(ready) v(out) v(strobe) v(event) v(addr0) v(addr1) v(addr2) v(addr3) v(collision)
+ v(trigger1) v(trigger3) v(trigger5) v(trigger6) v(trigger9) v(trigger10) v(trigger12) v(trigger14) nrech_h_far nout_far
.endc
.end
