Moorbus pull-up: line release to 90% of VDDH at the far pixel
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/pixel.spice
.include $ROOT/benches/lib/line_wire.spice

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* Control, low through 1 kOhm
vpd pd_source 0 0
rpd pd_source pd 1k
vpd_h pd_h_source 0 0
rpd_h pd_h_source pd_h 1k

* Bias, with the delay line's reference at code 10 (three 1u/0.5u units) on idl
xbias pd pd_h ipu idl vq_h vdd vddh 0 bias
xmidl idl idl 0 0 sg13_lv_nmos w=3u l=0.5u ng=3 m=1

* Pull-up under test
xpullup nout na0 na1 na2 na3 nab0 nab1 nab2 nab3 ipu pd_h vddh 0 pullup

* Line wires, as in the column
xwire_nout nout nout_0 nout_1 nout_2 nout_3 nout_4 nout_5 nout_6 nout_7 nout_8 nout_9 nout_10 nout_11 nout_12 nout_13 nout_14 nout_15 line_wire
xwire_na0 na0 na0_0 na0_1 na0_2 na0_3 na0_4 na0_5 na0_6 na0_7 na0_8 na0_9 na0_10 na0_11 na0_12 na0_13 na0_14 na0_15 line_wire
xwire_na1 na1 na1_0 na1_1 na1_2 na1_3 na1_4 na1_5 na1_6 na1_7 na1_8 na1_9 na1_10 na1_11 na1_12 na1_13 na1_14 na1_15 line_wire
xwire_na2 na2 na2_0 na2_1 na2_2 na2_3 na2_4 na2_5 na2_6 na2_7 na2_8 na2_9 na2_10 na2_11 na2_12 na2_13 na2_14 na2_15 line_wire
xwire_na3 na3 na3_0 na3_1 na3_2 na3_3 na3_4 na3_5 na3_6 na3_7 na3_8 na3_9 na3_10 na3_11 na3_12 na3_13 na3_14 na3_15 line_wire
xwire_nab0 nab0 nab0_0 nab0_1 nab0_2 nab0_3 nab0_4 nab0_5 nab0_6 nab0_7 nab0_8 nab0_9 nab0_10 nab0_11 nab0_12 nab0_13 nab0_14 nab0_15 line_wire
xwire_nab1 nab1 nab1_0 nab1_1 nab1_2 nab1_3 nab1_4 nab1_5 nab1_6 nab1_7 nab1_8 nab1_9 nab1_10 nab1_11 nab1_12 nab1_13 nab1_14 nab1_15 line_wire
xwire_nab2 nab2 nab2_0 nab2_1 nab2_2 nab2_3 nab2_4 nab2_5 nab2_6 nab2_7 nab2_8 nab2_9 nab2_10 nab2_11 nab2_12 nab2_13 nab2_14 nab2_15 line_wire
xwire_nab3 nab3 nab3_0 nab3_1 nab3_2 nab3_3 nab3_4 nab3_5 nab3_6 nab3_7 nab3_8 nab3_9 nab3_10 nab3_11 nab3_12 nab3_13 nab3_14 nab3_15 line_wire
xwire_vq_h vq_h vq_h_0 vq_h_1 vq_h_2 vq_h_3 vq_h_4 vq_h_5 vq_h_6 vq_h_7 vq_h_8 vq_h_9 vq_h_10 vq_h_11 vq_h_12 vq_h_13 vq_h_14 vq_h_15 line_wire

* Receiver inputs
* The receivers are left out of this bench and each line gets the charge of one receiver
* input instead (12.8 fF from a 0 to 3.3 V ramp on the receiver at typ).
creceiver_nout nout 0 13f
creceiver_na0 na0 0 13f
creceiver_na1 na1 0 13f
creceiver_na2 na2 0 13f
creceiver_na3 na3 0 13f
creceiver_nab0 nab0 0 13f
creceiver_nab1 nab1 0 13f
creceiver_nab2 nab2 0 13f
creceiver_nab3 nab3 0 13f

* Pixels, wired to the lines as in the column
xpixel0  spad0  vddh vq_h_0  nout_0  nab0_0  nab1_0  nab2_0  nab3_0  vddh 0 pixel
xpixel1  spad1  vddh vq_h_1  nout_1  na0_1   nab1_1  nab2_1  nab3_1  vddh 0 pixel
xpixel2  spad2  vddh vq_h_2  nout_2  nab0_2  na1_2   nab2_2  nab3_2  vddh 0 pixel
xpixel3  spad3  vddh vq_h_3  nout_3  na0_3   na1_3   nab2_3  nab3_3  vddh 0 pixel
xpixel4  spad4  vddh vq_h_4  nout_4  nab0_4  nab1_4  na2_4   nab3_4  vddh 0 pixel
xpixel5  spad5  vddh vq_h_5  nout_5  na0_5   nab1_5  na2_5   nab3_5  vddh 0 pixel
xpixel6  spad6  vddh vq_h_6  nout_6  nab0_6  na1_6   na2_6   nab3_6  vddh 0 pixel
xpixel7  spad7  vddh vq_h_7  nout_7  na0_7   na1_7   na2_7   nab3_7  vddh 0 pixel
xpixel8  spad8  vddh vq_h_8  nout_8  nab0_8  nab1_8  nab2_8  na3_8   vddh 0 pixel
xpixel9  spad9  vddh vq_h_9  nout_9  na0_9   nab1_9  nab2_9  na3_9   vddh 0 pixel
xpixel10 spad10 vddh vq_h_10 nout_10 nab0_10 na1_10  nab2_10 na3_10  vddh 0 pixel
xpixel11 spad11 vddh vq_h_11 nout_11 na0_11  na1_11  nab2_11 na3_11  vddh 0 pixel
xpixel12 spad12 vddh vq_h_12 nout_12 nab0_12 nab1_12 na2_12  na3_12  vddh 0 pixel
xpixel13 spad13 vddh vq_h_13 nout_13 na0_13  nab1_13 na2_13  na3_13  vddh 0 pixel
xpixel14 spad14 vddh vq_h_14 nout_14 nab0_14 na1_14  na2_14  na3_14  vddh 0 pixel
xpixel15 spad15 vddh vq_h_15 nout_15 na0_15  na1_15  na2_15  na3_15  vddh 0 pixel

* Idle cathodes at VDDH
rspad0  spad0  vddh 1k
rspad1  spad1  vddh 1k
rspad2  spad2  vddh 1k
rspad3  spad3  vddh 1k
rspad4  spad4  vddh 1k
rspad5  spad5  vddh 1k
rspad6  spad6  vddh 1k
rspad7  spad7  vddh 1k
rspad8  spad8  vddh 1k
rspad9  spad9  vddh 1k
rspad10 spad10 vddh 1k
rspad11 spad11 vddh 1k
rspad12 spad12 vddh 1k
rspad13 spad13 vddh 1k
rspad14 spad14 vddh 1k

* Far pixel fires at 2 ns and is released at 22 ns
* Its cathode falls by 2.45 V, as after an avalanche, and comes back with a 100 ps edge.
vspad15 spad15_source 0 pwl(0 {vddh} 2n {vddh} 2.1n {vddh - 2.45} 22n {vddh - 2.45} 22.1n {vddh})
rspad15 spad15_source spad15 1k

.control
set num_threads=1
save v(vddh) v(xpixel15.fire) v(nout_15)
tran 50p 34n

* A failed measure keeps its old value, so each starts from -1 and is checked.
let vddh_level = -1
let release = -1
let line_up = -1
meas tran vddh_level find v(vddh) at=1n
let half = vddh_level / 2
let high = 0.9 * vddh_level
meas tran release when v(xpixel15.fire)=$&half fall=1
meas tran line_up when v(nout_15)=$&high rise=1 td=$&release
if vddh_level < 0 or release < 0 or line_up < 0
  echo "rise: a measure failed"
  quit 1
end
let rise_ns = (line_up - release) * 1e9
echo "rise_ns = $&rise_ns"
.endc
.end
