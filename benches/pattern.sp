Moorbus pattern: twenty avalanches on the column with its state machine
.include $ROOT/column/column.spice
.include $ROOT/benches/lib/spad.spice
.include $ROOT/benches/lib/logic_inputs.spice
.include $ROOT/benches/lib/column_logic.spice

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
* Lone events land 61 ns apart from 130 ns, soon after ready. 61 ns is 1 ns past a whole
* number of clock cycles, so the clock phase moves 1 ns from one avalanche to the next.
* Pair A (0000, then 1000 5 ns later) and pair B (1111, then 0111 20 ns later) take two of
* those slots, and each is followed by a lone event, which must not be flagged.
vtrigger0 trigger0 0 pwl(0 0 130n 0 130.05n 1 130.25n 1 130.3n 0 984n 0 984.05n 1 984.25n 1 984.3n 0)
vtrigger1 trigger1 0 pwl(0 0 191n 0 191.05n 1 191.25n 1 191.3n 0)
vtrigger2 trigger2 0 pwl(0 0 252n 0 252.05n 1 252.25n 1 252.3n 0)
vtrigger3 trigger3 0 pwl(0 0 313n 0 313.05n 1 313.25n 1 313.3n 0)
vtrigger4 trigger4 0 pwl(0 0 374n 0 374.05n 1 374.25n 1 374.3n 0)
vtrigger5 trigger5 0 pwl(0 0 435n 0 435.05n 1 435.25n 1 435.3n 0)
vtrigger6 trigger6 0 pwl(0 0 496n 0 496.05n 1 496.25n 1 496.3n 0)
vtrigger7 trigger7 0 pwl(0 0 557n 0 557.05n 1 557.25n 1 557.3n 0 1126n 0 1126.05n 1 1126.25n 1 1126.3n 0)
vtrigger8 trigger8 0 pwl(0 0 618n 0 618.05n 1 618.25n 1 618.3n 0 989n 0 989.05n 1 989.25n 1 989.3n 0)
vtrigger9 trigger9 0 pwl(0 0 679n 0 679.05n 1 679.25n 1 679.3n 0)
vtrigger10 trigger10 0 pwl(0 0 740n 0 740.05n 1 740.25n 1 740.3n 0)
vtrigger11 trigger11 0 pwl(0 0 801n 0 801.05n 1 801.25n 1 801.3n 0)
vtrigger12 trigger12 0 pwl(0 0 862n 0 862.05n 1 862.25n 1 862.3n 0)
vtrigger13 trigger13 0 pwl(0 0 923n 0 923.05n 1 923.25n 1 923.3n 0)
vtrigger14 trigger14 0 pwl(0 0 1045n 0 1045.05n 1 1045.25n 1 1045.3n 0)
vtrigger15 trigger15 0 pwl(0 0 1106n 0 1106.05n 1 1106.25n 1 1106.3n 0 1167n 0 1167.05n 1 1167.25n 1 1167.3n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(vddh) v(out) v(strobe) v(event) v(addr0) v(addr1) v(addr2) v(addr3) v(collision) v(ready)
+ v(a0) v(a1) v(a2) v(a3) v(ab0) v(ab1) v(ab2) v(ab3) v(nrech) v(clock_seen) v(xlogic.arm_seen)
+ v(trigger0) v(trigger1) v(trigger2) v(trigger3) v(trigger4) v(trigger5) v(trigger6) v(trigger7)
+ v(trigger8) v(trigger9) v(trigger10) v(trigger11) v(trigger12) v(trigger13) v(trigger14) v(trigger15)
+ v(spad0) v(spad1) v(spad2) v(spad3) v(spad4) v(spad5) v(spad6) v(spad7)
+ v(spad8) v(spad9) v(spad10) v(spad11) v(spad12) v(spad13) v(spad14) v(spad15)
+ v(xcol.nrech_h) v(xcol.nout) v(xcol.na0) v(xcol.na1) v(xcol.na2) v(xcol.na3)
+ v(xcol.nab0) v(xcol.nab1) v(xcol.nab2) v(xcol.nab3)
tran 0.5n 1230n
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
let clock = v(clock_seen)
let arm = v(xlogic.arm_seen)
wrdata pattern.txt v(vdd) v(vddh) v(out) v(strobe) v(event) v(addr0) v(addr1) v(addr2) v(addr3) v(collision) v(ready)
+ v(a0) v(a1) v(a2) v(a3) v(ab0) v(ab1) v(ab2) v(ab3) v(nrech) clock arm
+ v(trigger0) v(trigger1) v(trigger2) v(trigger3) v(trigger4) v(trigger5) v(trigger6) v(trigger7)
+ v(trigger8) v(trigger9) v(trigger10) v(trigger11) v(trigger12) v(trigger13) v(trigger14) v(trigger15)
+ v(spad0) v(spad1) v(spad2) v(spad3) v(spad4) v(spad5) v(spad6) v(spad7)
+ v(spad8) v(spad9) v(spad10) v(spad11) v(spad12) v(spad13) v(spad14) v(spad15)
+ nrech_h_far nout_far na0_far na1_far na2_far na3_far nab0_far nab1_far nab2_far nab3_far
.endc
.end
