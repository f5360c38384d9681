Moorbus setup: address at the latch ahead of the strobe, pixels 0000 and 1111
.include $ROOT/column/column.spice
.include $ROOT/benches/lib/spad.spice
.include $ROOT/benches/lib/logic_inputs.spice

* Tolerance and solver
* At reltol=1e-3 the strobe edge came up to 45 ps early, and two of the sixty
* mismatch samples lost their time step on pd during the power-up. With gear
* and KLU one slow sample did. Trapezoidal integration with KLU at 1e-4 ran
* all sixty.
.options reltol=1e-4 klu

* Supplies, up from zero in 5 ns
* The operating point of the whole column does not always converge at the
* slow corner, asleep or awake, while one with the column unpowered always
* does. The bias starts through its own start-up branch and is settled long
* before the first avalanche at 55 ns.
vvdd vdd 0 pwl(0 0 5n {vdd})
vvddh vddh 0 pwl(0 0 5n {vddh})
vvlogic vlogic 0 pwl(0 0 5n {vdd})
vpd pd_source 0 0
rpd pd_source pd 1k

* Recharge pulses
* The state machine is left out, because the figure is analog. The bench
* drives nrech through the same kit buffer as the logic wrapper. The first
* pulse sets every cathode at VDDH during power-up. The second, two clock
* cycles long, comes 6 ns after the first strobe, sooner than the state machine
* would send it, and the lines have 24 ns to settle before the second avalanche.
vnrech nrech_source 0 pwl(0 0 10n 0 10.1n {vdd} 63n {vdd} 63.1n 0 71n 0 71.1n {vdd})
xnrech nrech nrech_source vlogic 0 sg13g2_buf_4

* Column, its SPADs and the logic's input gates
.include $ROOT/benches/lib/testbed.spice

xinputs strobe out a0 a1 a2 a3 ab0 ab1 ab2 ab3 pd vlogic
+ strobe_n out_n a0_n a1_n a2_n a3_n ab0_n ab1_n ab2_n ab3_n pd_n rst_n_n vlogic 0 logic_inputs

* Avalanches, nearest and farthest pixel
vtrigger0 trigger0 0 pwl(0 0 55n 0 55.05n 1 55.25n 1 55.3n 0)
vtrigger15 trigger15 0 pwl(0 0 95n 0 95.05n 1 95.25n 1 95.3n 0)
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
save v(vdd) v(vddh) v(strobe) v(a0) v(a1) v(a2) v(a3) v(ab0) v(ab1) v(ab2) v(ab3) v(trigger0) v(trigger15)
tran 0.5n 110n
wrdata setup.txt v(vdd) v(vddh) v(strobe) v(a0) v(a1) v(a2) v(a3) v(ab0) v(ab1) v(ab2) v(ab3) v(trigger0) v(trigger15)
.endc
.end
