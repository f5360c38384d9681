Moorbus pixel: nrech_h falling to the cathode back at 90% of excess bias
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/pullup.spice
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

* Lines
* Each line carries its wire, the other pixels' drains and a receiver input,
* about 120 fF in all.
cnout nout 0 120f
cna0 na0 0 120f
cna1 na1 0 120f
cna2 na2 0 120f
cna3 na3 0 120f
cnab0 nab0 0 120f
cnab1 nab1 0 120f
cnab2 nab2 0 120f
cnab3 nab3 0 120f

* Pixel 1111 on its bench SPAD
xdut spad nrech_h vq_h nout na0 na1 na2 na3 vddh 0 pixel
xspad spad anode trigger spad
vanode anode 0 {vddh - 12.5}
vtrigger trigger 0 pwl(0 0 2n 0 2.05n 1 3n 1 3.05n 0)

* Recharge gate
* A shifter-like 0.3 ns edge through 1 kOhm, into this gate, the other fifteen
* gates and the line (80 fF, from the extracted array).
vnrech nrech_source 0 pwl(0 {vddh} 10n {vddh} 10.3n 0 18n 0 18.3n {vddh})
rnrech nrech_source nrech_h 1k
cnrech nrech_h 0 80f

.control
set num_threads=1
save v(vddh) v(spad) v(nrech_h) v(nout)
tran 20p 22n

* A failed measure keeps its old value, so each starts from -1 and is checked.
let vddh_level = -1
let fired = -1
let gate_fall = -1
let cathode_back = -1
meas tran vddh_level find v(vddh) at=1n
meas tran fired min v(spad) from=2n to=10n
let half = vddh_level / 2
let back = vddh_level - 0.25
meas tran gate_fall when v(nrech_h)=$&half fall=1
meas tran cathode_back when v(spad)=$&back rise=1 td=$&gate_fall
if vddh_level < 0 or fired < 0 or gate_fall < 0 or cathode_back < 0
  echo "recharge: a measure failed"
  quit 1
end
if fired > vddh_level - 2
  echo "recharge: the SPAD did not fire"
  quit 1
end
let recharge_ns = (cathode_back - gate_fall) * 1e9
echo "cathode_low_v = $&fired"
echo "recharge_ns = $&recharge_ns"
.endc
.end
