Moorbus pixel array: lowest level of a quiet line beside falling lines
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/pullup.spice
.include $ROOT/build/netlist/receiver.spice
.include $ROOT/benches/lib/spad.spice

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* Bias and pull-up awake, as in the column
vpd pd_source 0 0
rpd pd_source pd 1k
vpd_h pd_h_source 0 0
rpd_h pd_h_source pd_h 1k
xbias pd pd_h ipu idl vq_h vdd vddh 0 bias
xmidl idl idl 0 0 sg13_lv_nmos w=3u l=0.5u ng=3 m=1
xpullup nout na0 na1 na2 na3 nab0 nab1 nab2 nab3 ipu pd_h vddh 0 pullup

* Receivers, with the route into the column bottom and a logic input on each output
xreceiver_out nout out vddh vdd 0 receiver
xreceiver_a0 na0 a0 vddh vdd 0 receiver
xreceiver_a1 na1 a1 vddh vdd 0 receiver
xreceiver_a2 na2 a2 vddh vdd 0 receiver
xreceiver_a3 na3 a3 vddh vdd 0 receiver
xreceiver_ab0 nab0 ab0 vddh vdd 0 receiver
xreceiver_ab1 nab1 ab1 vddh vdd 0 receiver
xreceiver_ab2 nab2 ab2 vddh vdd 0 receiver
xreceiver_ab3 nab3 ab3 vddh vdd 0 receiver
croute_nout nout 0 10f
croute_na0 na0 0 10f
croute_na1 na1 0 10f
croute_na2 na2 0 10f
croute_na3 na3 0 10f
croute_nab0 nab0 0 10f
croute_nab1 nab1 0 10f
croute_nab2 nab2 0 10f
croute_nab3 nab3 0 10f
cout out 0 5f
ca0 a0 0 5f
ca1 a1 0 5f
ca2 a2 0 5f
ca3 a3 0 5f
cab0 ab0 0 5f
cab1 ab1 0 5f
cab2 ab2 0 5f
cab3 ab3 0 5f

* Array under test on its bench SPADs
xarray spad0 spad1 spad2 spad3 spad4 spad5 spad6 spad7 spad8 spad9 spad10 spad11 spad12 spad13 spad14 spad15
+ nrech_h vq_h nout na0 na1 na2 na3 nab0 nab1 nab2 nab3 vddh 0 pixel_array
vanode anode 0 {vddh - 12.5}
xspad0 spad0 anode trigger0 spad
xspad1 spad1 anode 0 spad
xspad2 spad2 anode 0 spad
xspad3 spad3 anode 0 spad
xspad4 spad4 anode 0 spad
xspad5 spad5 anode 0 spad
xspad6 spad6 anode 0 spad
xspad7 spad7 anode 0 spad
xspad8 spad8 anode 0 spad
xspad9 spad9 anode 0 spad
xspad10 spad10 anode 0 spad
xspad11 spad11 anode 0 spad
xspad12 spad12 anode 0 spad
xspad13 spad13 anode 0 spad
xspad14 spad14 anode 0 spad
xspad15 spad15 anode 0 spad

* Worst case for the track order
* The tracks run vq_h, vddh, nrech_h, vss, nout, na0, nab0, na1, nab1 ... na3, nab3.
* Pixel 0 (0000) pulls nout and every complement rail, so all four true rails are
* quiet with a falling line on each side: na0 between nout and nab0, and na1 to na3
* between the complement rails of their own pair and the pair below. No other
* position leaves more than three quiet lines between two falling ones (1111 leaves
* nab0 to nab2), and these four meet both kinds of neighbour, nout and a rail.
* nrech_h's nearest line is nout, behind the vss track. nout is low whenever
* nrech_h falls to recharge a pixel, but it is quiet during the pulse that opens
* SETTLE, so a first pulse with no pixel fired checks nout as well.
vtrigger0 trigger0 0 pwl(0 0 12n 0 12.05n 1 13n 1 13.05n 0)
vnrech nrech_source 0 pwl(0 {vddh} 2n {vddh} 2.3n 0 6n 0 6.3n {vddh}
+ 20n {vddh} 20.3n 0 28n 0 28.3n {vddh})
rnrech nrech_source nrech_h 1k

.control
set num_threads=1
save v(vddh) v(nrech_h) v(nout) v(na0) v(na1) v(na2) v(na3) v(nab0) v(nab3)
tran 20p 34n

* A failed measure keeps its old value, so each starts from -1 and is checked.
let vddh_level = -1
let nout_low = -1
let nab0_low = -1
let nab3_low = -1
let nout_quiet = -1
let na0_quiet = -1
let na1_quiet = -1
let na2_quiet = -1
let na3_quiet = -1
meas tran vddh_level find v(vddh) at=1n
meas tran nout_low min v(nout) from=12n to=20n
meas tran nab0_low min v(nab0) from=12n to=20n
meas tran nab3_low min v(nab3) from=12n to=20n
meas tran nout_quiet min v(nout) from=1n to=11n
meas tran na0_quiet min v(na0) from=1n to=34n
meas tran na1_quiet min v(na1) from=1n to=34n
meas tran na2_quiet min v(na2) from=1n to=34n
meas tran na3_quiet min v(na3) from=1n to=34n
if vddh_level < 0 or nout_low < 0 or nab0_low < 0 or nab3_low < 0 or nout_quiet < 0
  echo "crosstalk: a measure failed"
  quit 1
end
if na0_quiet < 0 or na1_quiet < 0 or na2_quiet < 0 or na3_quiet < 0
  echo "crosstalk: a measure failed"
  quit 1
end
let threshold = 0.4 * vddh_level
if nout_low > threshold or nab0_low > threshold or nab3_low > threshold
  echo "crosstalk: pixel 0 did not pull its lines low"
  quit 1
end
let lowest = nout_quiet
foreach level na0_quiet na1_quiet na2_quiet na3_quiet
  if $level < lowest
    let lowest = $level
  end
end
let quiet_low_vddh = lowest / vddh_level
let nout_settle_vddh = nout_quiet / vddh_level
let na0_vddh = na0_quiet / vddh_level
let na1_vddh = na1_quiet / vddh_level
let na2_vddh = na2_quiet / vddh_level
let na3_vddh = na3_quiet / vddh_level
echo "nout_settle_vddh = $&nout_settle_vddh"
echo "na0_vddh = $&na0_vddh"
echo "na1_vddh = $&na1_vddh"
echo "na2_vddh = $&na2_vddh"
echo "na3_vddh = $&na3_vddh"
echo "quiet_low_vddh = $&quiet_low_vddh"
.endc
.end
