Moorbus idle: supply current in power-down
.include $ROOT/column/column.spice
.include $ROOT/benches/lib/spad.spice
.include $ROOT/benches/lib/logic_inputs.spice
.include $ROOT/benches/lib/column_logic.spice

.param idle_pd_rise = 162n

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvlogic vlogic 0 {vdd}

* Control, through 1 kOhm with 100 ps edges
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {idle_pd_rise} 0 {idle_pd_rise + 0.1n} {vdd})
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
* Pixel 0101 fires and pd rises while its event is in COLLECT, then pixel 1010 fires while asleep.
vtrigger5 trigger5 0 pwl(0 0 150n 0 150.05n 1 150.25n 1 150.3n 0)
vtrigger10 trigger10 0 pwl(0 0 250n 0 250.05n 1 250.25n 1 250.3n 0)
vtrigger0 trigger0 0 0
vtrigger1 trigger1 0 0
vtrigger2 trigger2 0 0
vtrigger3 trigger3 0 0
vtrigger4 trigger4 0 0
vtrigger6 trigger6 0 0
vtrigger7 trigger7 0 0
vtrigger8 trigger8 0 0
vtrigger9 trigger9 0 0
vtrigger11 trigger11 0 0
vtrigger12 trigger12 0 0
vtrigger13 trigger13 0 0
vtrigger14 trigger14 0 0
vtrigger15 trigger15 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(vddh) i(vvdd) i(vvddh) v(trigger5) v(trigger10) v(spad5) v(spad10) v(strobe) v(event)
tran 0.5n 900n
wrdata idle.txt v(vdd) v(vddh) i(vvdd) i(vvddh) v(trigger5) v(trigger10) v(spad5) v(spad10) v(strobe) v(event)
.endc
.end
