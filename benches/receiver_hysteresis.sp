Moorbus receiver: thresholds and hysteresis from a slow sweep, delay from a fast falling edge

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvlogic vlogic 0 {vdd}

* Line source
* The thresholds come from a 3 us ramp down and back up, then a 0.3 ns fall
* like a pixel's open drain gives the delay. The Schmitt stage regenerates
* slowly near its trip points, so a faster ramp reads wide: 200 ns each way
* read about 0.02 VDDH more than a dc sweep at typ, and 3 us is within 0.001.
vline line_source 0 pwl(0 {vddh} 10n {vddh} 3010n 0 3030n 0 6030n {vddh}
+ 6050n {vddh} 6050.3n 0 6060n 0)
rline line_source line 1k

* Receiver, loaded by the logic's input gate, the delay line and the route
xdut line out vddh vdd 0 receiver
xnext out_n out vlogic 0 sg13g2_inv_1
cout out 0 5f

.control
set num_threads=1
option numdgt=8
save v(line) v(out) v(vdd) v(vddh)
tran 2n 6060n

let half_value = v(vdd)[0] / 2
let supply_value = v(vddh)[0]
set half = "$&half_value"

* Thresholds
* A measure that fails keeps the value set before it, so each one starts
* from -1 and the run stops there.
let vth_low_v = -1
meas tran vth_low_v find v(line) when v(out)=$half rise=1 td=10n
if vth_low_v < 0
  echo receiver_hysteresis: out never rose on the slow fall
  quit 1
end
let vth_high_v = -1
meas tran vth_high_v find v(line) when v(out)=$half fall=1 td=3020n
if vth_high_v < 0
  echo receiver_hysteresis: out never fell on the slow rise
  quit 1
end
let hysteresis_vddh = (vth_high_v - vth_low_v) / supply_value

* Delay on the fast edge
set low = "$&vth_low_v"
let line_time = -1
let out_time = -1
meas tran line_time when v(line)=$low fall=1 td=6040n
meas tran out_time when v(out)=$half rise=1 td=6040n
if line_time < 0
  echo receiver_hysteresis: the fast edge never crossed the low threshold
  quit 1
end
if out_time < line_time
  echo receiver_hysteresis: out never rose on the fast edge
  quit 1
end
let delay_ps = (out_time - line_time) * 1e12

print hysteresis_vddh
print vth_low_v
print vth_high_v
print delay_ps
.endc
.end
