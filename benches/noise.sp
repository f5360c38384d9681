Moorbus noise: receiver jitter from .noise at its threshold over the line slope
.include $ROOT/column/column.spice
.include $ROOT/benches/lib/spad.spice

* Integration
* Trapezoidal integration moved the line slope, and with it the jitter
* estimate, by up to 13%, so this deck keeps gear.
.options method=gear

* Supplies
* The column powers up from zero in the transient and the lone receiver has
* supplies of its own. The operating point of the whole column does not always
* converge at the slow corner, while one with the column unpowered always does.
vvdd vdd 0 pwl(0 0 1n {vdd})
vvddh vddh 0 pwl(0 0 1n {vddh})
vvdd_receiver vdd_receiver 0 {vdd}
vvddh_receiver vddh_receiver 0 {vddh}

* Column for the slope of nout when the farthest pixel fires
* A recharge pulse during power-up sets every cathode at VDDH, and the bias
* starts through its own start-up branch.
vpd pd_source 0 0
rpd pd_source pd 1k
vnrech_gate nrech_gate 0 pwl(0 0 10n 0 10.1n 1)
bnrech nrech_source 0 v = v(vdd) * v(nrech_gate)
rnrech nrech_source nrech 1k
.include $ROOT/benches/lib/testbed.spice
vtrigger15 trigger15 0 pwl(0 0 200n 0 200.05n 1 200.25n 1 200.3n 0)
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
vtrigger10 trigger10 0 0
vtrigger11 trigger11 0 0
vtrigger12 trigger12 0 0
vtrigger13 trigger13 0 0
vtrigger14 trigger14 0 0

* Lone receiver held near its falling threshold, loaded like the column's
vline line_source 0 dc {vddh} ac 1
rline line_source line 10
cline line 0 120f
xreceiver line receiver_out vddh_receiver vdd_receiver 0 receiver
cload receiver_out 0 10f

* The Schmitt stage is bistable near its threshold, and an operating point
* from scratch can land on the branch where it has switched and has no gain.
* These nodes hold it on the branch that a falling line comes from.
.nodeset v(xreceiver.trip)=0 v(xreceiver.stack_n)=0 v(xreceiver.trip_b)={vddh}
+ v(xreceiver.hold)=0 v(xreceiver.out_b)={vdd} v(receiver_out)=0

.control
set num_threads=1
option numdgt=8

* Falling threshold of the lone receiver
* Every point of a DC sweep solves the whole column too, so a 20 mV sweep from
* the supply finds the threshold and a 1 mV sweep on the same grid places it.
op
let supply_value = v(vddh_receiver)
let half_value = v(vdd_receiver) / 2
set supply = "$&supply_value"
set half = "$&half_value"
dc vline $supply 0 -20m
meas dc coarse_threshold when v(receiver_out)=$half rise=1
let fine_start_value = $supply - 0.02 * floor(($supply - coarse_threshold) / 0.02) + 0.02
let fine_stop_value = fine_start_value - 0.06
set fine_start = "$&fine_start_value"
set fine_stop = "$&fine_stop_value"
dc vline $fine_start $fine_stop -1m
meas dc threshold when v(receiver_out)=$half rise=1
set threshold = "$&threshold"

* Line slope at that threshold, over 100 mV around it
tran 1n 220n
let upper_value = $threshold + 0.05
let lower_value = $threshold - 0.05
set upper = "$&upper_value"
set lower = "$&lower_value"
meas tran upper_time when v(xcol.nout)=$upper fall=1
meas tran lower_time when v(xcol.nout)=$lower fall=1
let slope_value = 0.1 / (lower_time - upper_time)
set slope = "$&slope_value"

* Noise and gain of the Schmitt stage 5 mV above the threshold
* The level shifter behind the stage is a latch with no small-signal gain.
let bias_value = $threshold + 0.005
set bias = "$&bias_value"
alter vline dc = $bias
ac lin 1 1k 1k
let gain_value = mag(v(xreceiver.trip))
set gain = "$&gain_value"
echo threshold_v = $threshold
echo gain = $gain
if gain_value < 1
  echo noise: the Schmitt stage has no gain at its bias point, so no jitter estimate
  quit 1
end
noise v(xreceiver.trip) vline dec 20 1k 100g
set output_noise = "$&onoise_total"
ac lin 1 1k 1k
let check_value = mag(v(xreceiver.trip)) / $gain
if check_value < 0.9 or check_value > 1.1
  echo noise: the operating point of the noise run left the branch of the gain run
  quit 1
end
let jitter_ps = $output_noise / $gain / $slope * 1e12
let slope_v_per_ns = $slope * 1e-9
print slope_v_per_ns
print jitter_ps
.endc
.end
