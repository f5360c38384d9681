Moorbus model arrivals: the column with its state machine on the model's 40 arrivals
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

* Avalanches
* One 0.25 ns trigger pulse per arrival, written from the arrival file, each
* crossing 0.5 at its arrival time.
.include $SIGNOFF_DIR/triggers.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(vddh) v(event) v(addr0) v(addr1) v(addr2) v(addr3) v(collision) v(ready)
+ v(trigger0) v(trigger1) v(trigger2) v(trigger3) v(trigger4) v(trigger5) v(trigger6) v(trigger7)
+ v(trigger8) v(trigger9) v(trigger10) v(trigger11) v(trigger12) v(trigger13) v(trigger14) v(trigger15)
tran 0.5n $RUN_STOP
wrdata arrivals.txt v(vdd) v(vddh) v(event) v(addr0) v(addr1) v(addr2) v(addr3) v(collision) v(ready)
+ v(trigger0) v(trigger1) v(trigger2) v(trigger3) v(trigger4) v(trigger5) v(trigger6) v(trigger7)
+ v(trigger8) v(trigger9) v(trigger10) v(trigger11) v(trigger12) v(trigger13) v(trigger14) v(trigger15)
.endc
.end
