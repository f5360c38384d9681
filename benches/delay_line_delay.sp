Delay line: in to out at each code, fed from the bias block
.include $ROOT/build/netlist/bias.spice

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvlogic vlogic 0 {vdd}

* Bias, released at 2 ns, with the pull-up reference on ipu and the pixel gates on vq_h
vpd pd_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rpd pd_source pd 1k
vpd_h pd_h_source 0 pwl(0 {vddh} 2n {vddh} 2.1n 0)
rpd_h pd_h_source pd_h 1k
xbias pd pd_h ipu idl vq_h vdd vddh 0 bias
xpullup_reference ipu ipu vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1 m=1
cpixel_gates vq_h 0 300f

* Code 00, 01, 10 and 11 in turn, each set 30 ns before its edge so idl settles
vdly0 dly0_source 0 pwl(0 0 70n 0 70.1n {vdd} 110n {vdd} 110.1n 0 150n 0 150.1n {vdd})
rdly0 dly0_source dly0 1k
vdly1 dly1_source 0 pwl(0 0 110n 0 110.1n {vdd})
rdly1 dly1_source dly1 1k

* in from the receiver's place, a kit buffer with 100 ps edges at its input
vin in_source 0 pulse(0 {vdd} 60n 100p 100p 5n 40n)
xdriver in in_source vlogic 0 sg13g2_buf_1

* Delay line, out loaded like the latch clock
xdut in out dly0 dly1 idl pd vdd 0 delay_line
xload out_n out vlogic 0 sg13g2_inv_1
cload out 0 5f

.control
set num_threads=1
save v(vdd) v(in) v(out)
tran 0.1n 186n
let half_value = v(vdd)[0] / 2
set half = "$&half_value"

* One edge for each code, out measured from its own window
let delay_00_s = -1
let delay_01_s = -1
let delay_10_s = -1
let delay_11_s = -1
meas tran delay_00_s trig v(in) val=$half rise=1 targ v(out) val=$half rise=1 td=55n
meas tran delay_01_s trig v(in) val=$half rise=2 targ v(out) val=$half rise=1 td=95n
meas tran delay_10_s trig v(in) val=$half rise=3 targ v(out) val=$half rise=1 td=135n
meas tran delay_11_s trig v(in) val=$half rise=4 targ v(out) val=$half rise=1 td=175n
if delay_00_s <= 0 | delay_01_s <= 0 | delay_10_s <= 0 | delay_11_s <= 0
  echo error: a delay measure failed
  quit 1
end

let delay_00_ns = delay_00_s * 1e9
let delay_01_ns = delay_01_s * 1e9
let delay_10_ns = delay_10_s * 1e9
let delay_11_ns = delay_11_s * 1e9
let delay_ns = delay_10_ns
let step_first = delay_01_s - delay_00_s
let step_second = delay_10_s - delay_01_s
let step_third = delay_11_s - delay_10_s
let step_min_ps = min(step_first, min(step_second, step_third)) * 1e12
print delay_00_ns delay_01_ns delay_10_ns delay_11_ns
print delay_ns step_min_ps
.endc
.end
