Moorbus bias: ipu into the pull-up reference after pd falls
.include $ROOT/build/netlist/pullup.spice

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* Power-down released at 10 ns through 1 kOhm, pd_h 1 ns behind pd as after the level shifter
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pd_source pd 1k
vpd_h pd_h_source 0 pwl(0 {vddh} 11n {vddh} 11.2n 0)
rpd_h pd_h_source pd_h 1k

* Bias under test, with 0 V sources that measure the currents into ipu and out of idl
xbias pd pd_h ipu idl vq_h vdd vddh 0 bias
vipu ipu_load ipu 0
vidl idl idl_load 0

* ipu into the column's pull-up, its nine lines loaded with 100 fF each
xpullup line0 line1 line2 line3 line4 line5 line6 line7 line8 ipu_load pd_h vddh 0 pullup
cline0 line0 0 100f
cline1 line1 0 100f
cline2 line2 0 100f
cline3 line3 0 100f
cline4 line4 0 100f
cline5 line5 0 100f
cline6 line6 0 100f
cline7 line7 0 100f
cline8 line8 0 100f

* idl into the delay line's reference at code 10 (three 1u/0.5u units)
xmidl idl_load idl_load 0 0 sg13_lv_nmos w=3u l=0.5u ng=3 m=1

* vq_h with the sixteen quench gates, cathodes idle at VDDH, and the column's
* wire estimate lumped (sixteen 5 fF segments and 10 fF of route)
cwire_vq_h vq_h 0 90f
xmq0  vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq1  vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq2  vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq3  vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq4  vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq5  vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq6  vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq7  vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq8  vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq9  vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq10 vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq11 vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq12 vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq13 vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq14 vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmq15 vddh vq_h vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 m=1

.control
set num_threads=1
save i(vipu) i(vidl)
tran 1n 400n

* The bias settles within about 100 ns of pd at slow. A failed measure keeps
* its old value, so each starts from -1 and is checked.
let ipu_early = -1
let ipu_late = -1
let idl_late = -1
meas tran ipu_early avg i(vipu) from=200n to=250n
meas tran ipu_late avg i(vipu) from=300n to=400n
meas tran idl_late avg i(vidl) from=300n to=400n
if ipu_early < 0 or ipu_late <= 0 or idl_late <= 0
  echo "ipu: a measure failed"
  quit 1
end
if abs(ipu_late - ipu_early) > 0.01 * ipu_late
  echo "ipu: still moving 200 ns after pd fell"
  quit 1
end
let ipu_ua = ipu_late * 1e6
let idl_ua = idl_late * 1e6
echo "ipu_ua = $&ipu_ua"
echo "idl_ua = $&idl_ua"
.endc
.end
