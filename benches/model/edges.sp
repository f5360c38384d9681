Moorbus model edges: pixel 0 and then pixel 15 fire alone on the column with its state machine
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/lib/spad.spice
.include $ROOT/benches/lib/logic_inputs.spice
* Copy of the logic wrapper whose d_cosim image is the run folder's own link
.include $SIGNOFF_DIR/column_logic.spice

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvlogic vlogic 0 {vdd}

* Control, through 1 kOhm with 100 ps edges
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 1k
vreset reset_source 0 pwl(0 0 10n 0 10.1n {vdd})
rreset reset_source rst_n 1k

* Column, its SPADs and its logic
.include $ROOT/benches/lib/testbed.spice

* KLU solver
* On the extracted column it gave the pattern at slow the same figures in 30% less CPU time.
.options klu

xlogic strobe out a0 a1 a2 a3 ab0 ab1 ab2 ab3 pd rst_n nrech addr0 addr1 addr2 addr3 event collision ready vlogic 0 clk column_logic
xclock clk clock_seen clock_copy

* Avalanches
* Each trigger crosses 0.5 at 200 ns and 350 ns. The gaps leave room for a wake-up
* and for lines that take 40 ns or more to rise, with retries, before the next one.
vtrigger0 trigger0 0 pwl(0 0 199.975n 0 200.025n 1 200.225n 1 200.275n 0)
vtrigger15 trigger15 0 pwl(0 0 349.975n 0 350.025n 1 350.225n 1 350.275n 0)
vtrigger1 trigger1 0 0
vtrigger2 trigger2 0 0
vtrigger3 trigger3 0 0
vtrigger4 trigger4 0 0
vtrigger5 trigger5 0 0
vtrigger6 trigger6 0 0
vtrigger7 trigger7 0 0
vtrigger8 trigger8 0 0
vtrigger9 trigger9 0 0
vtrigger10 trigger10 0 0
vtrigger11 trigger11 0 0
vtrigger12 trigger12 0 0
vtrigger13 trigger13 0 0
vtrigger14 trigger14 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(vddh) v(trigger0) v(trigger15) v(spad0) v(spad15) v(xspad0.state) v(xspad15.state)
+ v(out) v(strobe) v(a0) v(a1) v(a2) v(a3) v(ab0) v(ab1) v(ab2) v(ab3)
+ v(nrech) v(clock_seen) v(event) v(addr0) v(addr1) v(addr2) v(addr3) v(collision) v(ready)
+ v(xcol.nrech_h) v(xcol.nout) v(xcol.na0) v(xcol.na1) v(xcol.na2) v(xcol.na3)
+ v(xcol.nab0) v(xcol.nab1) v(xcol.nab2) v(xcol.nab3)
tran 0.5n 500n
let clock = v(clock_seen)
* Capacitance-only extraction makes each track one node, so its far end is the track itself.
let nrech_h_far = v(xcol.nrech_h)
let nout_far = v(xcol.nout)
let na0_far = v(xcol.na0)
let na1_far = v(xcol.na1)
let na2_far = v(xcol.na2)
let na3_far = v(xcol.na3)
let nab0_far = v(xcol.nab0)
let nab1_far = v(xcol.nab1)
let nab2_far = v(xcol.nab2)
let nab3_far = v(xcol.nab3)
let avalanche0 = v(xspad0.state)
let avalanche15 = v(xspad15.state)
wrdata edges.txt v(vdd) v(vddh) v(trigger0) v(trigger15) v(spad0) v(spad15) avalanche0 avalanche15
+ v(out) v(strobe) v(a0) v(a1) v(a2) v(a3) v(ab0) v(ab1) v(ab2) v(ab3)
+ v(nrech) clock v(event) v(addr0) v(addr1) v(addr2) v(addr3) v(collision) v(ready)
+ nrech_h_far nout_far na0_far na1_far na2_far na3_far nab0_far nab1_far nab2_far nab3_far
.endc
.end
