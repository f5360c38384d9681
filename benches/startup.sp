Moorbus startup: supply ramps, VDDH without VDD, and the bias after pd falls
.include $ROOT/column/column.spice
.include $ROOT/benches/lib/spad.spice

* The time step collapsed at a few points of the long supply ramps, on pd at
* fast, fast and cold and typical process with best-case passives, and any
* small change of the deck moved or removed the point. A 1 TOhm shunt from
* every node to ground and a VDD ramp of 1 us in the VDDH-first case let all
* seven corners and crossings through.
.option rshunt=1e12

* Supplies, both from zero in 10 us
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddh vddh 0 pwl(0 0 10u {vddh})

* Logic at rest on the logic supply, which follows VDD
* nrech_gate pulses nrech low in the case where VDD falls.
vpd pd_source 0 pwl(0 0)
rpd pd_source pd 1k
vnrech_gate nrech_gate 0 pwl(0 1)
bnrech nrech_source 0 v = v(vdd) * v(nrech_gate)
rnrech nrech_source nrech 1k

* Column and its SPADs
.include $ROOT/benches/lib/testbed.spice

* KLU solver
* On the extracted column it gave the pattern at slow the same figures in 30% less CPU time.
.options klu

* Integration
* At reltol=1e-3 the fast corner lost its time step 4.7 us into the 10 us ramp.
.options method=gear reltol=1e-4

vtrigger10 trigger10 0 pwl(0 0 30u 0)
vtrigger0 trigger0 0 0
vtrigger1 trigger1 0 0
vtrigger2 trigger2 0 0
vtrigger3 trigger3 0 0
vtrigger4 trigger4 0 0
vtrigger5 trigger5 0 0
vtrigger6 trigger6 0 0
vtrigger7 trigger7 0 0
vtrigger8 trigger8 0 0
vtrigger9 trigger9 0 0
vtrigger11 trigger11 0 0
vtrigger12 trigger12 0 0
vtrigger13 trigger13 0 0
vtrigger14 trigger14 0 0
vtrigger15 trigger15 0 0

* Bias with its loads, for ipu and idl at start-up and after pd falls
* The 0 V sources only measure the currents. The loads are the column's
* pull-up with 100 fF lines and its delay line at the default code, and vq_h
* sees the 16 quench gates and their wire (about 300 fF).
vpd_bias pd_bias_source 0 pwl(0 0)
rpd_bias pd_bias_source pd_bias 1k
xshift_bias pd_bias pd_h_bias vdd vddh 0 level_shifter
xbias pd_bias pd_h_bias ipu_bias idl_bias vq_h_bias vdd vddh 0 bias
vipu ipu_bias ipu_load 0
vidl idl_bias idl_load 0
xpullup_bias line0 line1 line2 line3 line4 line5 line6 line7 line8 ipu_load pd_h_bias vddh 0 pullup
cline0 line0 0 100f
cline1 line1 0 100f
cline2 line2 0 100f
cline3 line3 0 100f
cline4 line4 0 100f
cline5 line5 0 100f
cline6 line6 0 100f
cline7 line7 0 100f
cline8 line8 0 100f
xdelay_bias 0 strobe_bias 0 dly1 idl_load pd_bias vdd 0 delay_line
cvq_bias vq_h_bias 0 300f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(vddh) i(vvdd) i(vvddh) v(trigger10) v(spad10) v(xcol.nrech_h) i(vipu) i(vidl) v(pd_bias)
tran 10n 12u
* Capacitance-only extraction makes each track one node, so its far end is the track itself.
let nrech_h_far = v(xcol.nrech_h)
let ipu = -i(vipu)
let idl = i(vidl)
wrdata startup.txt v(vdd) v(vddh) i(vvdd) i(vvddh) ipu idl v(trigger10) v(spad10) nrech_h_far
meas tran vdd_level find v(vdd) at=12u
meas tran vddh_level find v(vddh) at=12u
set vdd_level = "$&vdd_level"
set vddh_level = "$&vddh_level"

* Both supplies from zero in 100 ns
alter @vvdd[pwl] = [ 0 0 100n $vdd_level ]
alter @vvddh[pwl] = [ 0 0 100n $vddh_level ]
tran 2n 1.5u
let nrech_h_far = v(xcol.nrech_h)
let ipu = -i(vipu)
let idl = i(vidl)
wrdata startup_fast.txt v(vdd) v(vddh) i(vvdd) i(vvddh) ipu idl v(trigger10) v(spad10) nrech_h_far

* VDDH alone for 4 us, a photon on 1010 at 2 us, then VDD from 4 us to 5 us
alter @vvdd[pwl] = [ 0 0 4u 0 5u $vdd_level ]
alter @vvddh[pwl] = [ 0 0 1u $vddh_level ]
alter @vtrigger10[pwl] = [ 0 0 2u 0 2.00005u 1 2.00025u 1 2.0003u 0 ]
* The shifters flip as VDD comes up, and at fast gear lost its time step
* there, as in the run below where VDD falls.
option trtol=1
tran 5n 6u
option trtol=7
let nrech_h_far = v(xcol.nrech_h)
wrdata startup_vddh.txt v(vdd) v(vddh) i(vvdd) i(vvddh) v(trigger10) v(spad10) nrech_h_far

* VDD falls 2 ns into a recharge pulse, and 1010 fires 200 ns later
* Both parts start asleep and wake at 5 ns, because their operating point
* with the bias running does not converge at the slow corner.
alter @vvdd[pwl] = [ 0 $vdd_level 102n $vdd_level 104n 0 ]
alter @vvddh[pwl] = [ 0 $vddh_level ]
alter @vpd[pwl] = [ 0 $vdd_level 5n $vdd_level 5.1n 0 ]
alter @vpd_bias[pwl] = [ 0 $vdd_level 5n $vdd_level 5.1n 0 ]
alter @vnrech_gate[pwl] = [ 0 1 100n 1 100.1n 0 108n 0 108.1n 1 ]
alter @vtrigger10[pwl] = [ 0 0 304n 0 304.05n 1 304.25n 1 304.3n 0 ]
* About 20 ns after VDD is gone MLP has lifted xb far enough that both
* shifters flip, and at slow gear lost its time step in that flip. A tighter
* truncation-error bound on these two runs carries them through.
option trtol=1
tran 1n 700n
option trtol=7
let nrech_h_far = v(xcol.nrech_h)
wrdata startup_drop.txt v(vdd) v(vddh) v(trigger10) v(spad10) nrech_h_far

* pd falls at 20 ns with both supplies up, the column asleep
alter @vvdd[pwl] = [ 0 $vdd_level ]
alter @vpd[pwl] = [ 0 $vdd_level ]
alter @vpd_bias[pwl] = [ 0 $vdd_level 20n $vdd_level 20.1n 0 ]
alter @vnrech_gate[pwl] = [ 0 1 ]
alter @vtrigger10[pwl] = [ 0 0 ]
tran 0.5n 300n
let ipu = -i(vipu)
let idl = i(vidl)
wrdata startup_pd.txt v(vdd) v(pd_bias) ipu idl
.endc
.end
