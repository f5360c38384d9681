Moorbus column macro: lowest level of a quiet line at its receiver while both lines beside it fall
.include $ROOT/column/column.spice
.include $ROOT/benches/lib/spad.spice

* Operating point with the bias running
* It failed at slow on the extracted array and at typ on the schematic with
* only one of these two aids, and passed at every corner with both: a 1 TOhm
* shunt from every node to ground, which lets source stepping through, and
* nodesets near the settled levels (lines and cathodes at VDDH, pd_h low, the
* bias outputs at their typical share). Neither moves a figure by more than 0.01%.
.option rshunt=1e12
.nodeset v(xcolumn.nout)={vddh} v(xcolumn.na0)={vddh} v(xcolumn.na1)={vddh} v(xcolumn.na2)={vddh} v(xcolumn.na3)={vddh}
.nodeset v(xcolumn.nab0)={vddh} v(xcolumn.nab1)={vddh} v(xcolumn.nab2)={vddh} v(xcolumn.nab3)={vddh}
.nodeset v(xcolumn.nrech_h)={vddh} v(xcolumn.pd_h)=0
.nodeset v(xcolumn.vq_h)={0.66 * vddh} v(xcolumn.ipu)={0.54 * vddh} v(xcolumn.idl)=0.38
.nodeset v(spad0)={vddh} v(spad1)={vddh} v(spad2)={vddh} v(spad3)={vddh} v(spad4)={vddh} v(spad5)={vddh}
.nodeset v(spad6)={vddh} v(spad7)={vddh} v(spad8)={vddh} v(spad9)={vddh} v(spad10)={vddh} v(spad11)={vddh}
.nodeset v(spad12)={vddh} v(spad13)={vddh} v(spad14)={vddh} v(spad15)={vddh}

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* Control, through 1 kOhm
* pd is low from the start, so the operating point holds the settled bias.
vpd pd_source 0 0
rpd pd_source pd 1k
vdly1 dly1_source 0 {vdd}
rdly1 dly1_source dly1 1k
vdly0 dly0_source 0 0
rdly0 dly0_source dly0 1k

* Macro under test
xcolumn spad0 spad1 spad2 spad3 spad4 spad5 spad6 spad7 spad8 spad9 spad10 spad11 spad12 spad13 spad14 spad15
+ nrech pd dly0 dly1 out a0 a1 a2 a3 ab0 ab1 ab2 ab3 strobe vdd vddh 0 column

* Logic inputs on the outputs
cout out 0 5f
cstrobe strobe 0 5f
ca0 a0 0 5f
ca1 a1 0 5f
ca2 a2 0 5f
ca3 a3 0 5f
cab0 ab0 0 5f
cab1 ab1 0 5f
cab2 ab2 0 5f
cab3 ab3 0 5f

* Bench SPADs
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
xspad15 spad15 anode trigger15 spad

* Worst cases for the route
* Pixel 15 is the far tile, and its code 1111 pulls nout and na0 to na3. In the
* array's track order (nout na0 nab0 na1 nab1 na2 nab2 na3 nab3) that leaves
* nab0, nab1 and nab2 quiet between two falling lines, and in the pull-up's
* order (na1 nab1 na0 nab0 nout nab2 na2 nab3 na3) every complement rail is.
* Pixel 0 (0000) pulls nout and the complement rails, which leaves all four
* true rails quiet between two falling lines in the array and na0 and na2 in
* the pull-up. A capacitance-only extraction makes each line one node, so the
* tile's distance does not count there, and both codes are run.
* A first recharge pulse with no pixel fired checks nout against nrech_h.
* Each recharge pulse is one 4 ns clock cycle, as from the state machine.
vtrigger15 trigger15 0 pwl(0 0 8n 0 8.05n 1 9n 1 9.05n 0)
vtrigger0 trigger0 0 pwl(0 0 24n 0 24.05n 1 25n 1 25.05n 0)
vnrech nrech_source 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 5.5n 0 5.6n {vdd}
+ 14n {vdd} 14.1n 0 18n 0 18.1n {vdd} 30n {vdd} 30.1n 0 34n 0 34.1n {vdd})
rnrech nrech_source nrech 1k

.control
set num_threads=1
save v(vddh) v(xcolumn.nout) v(xcolumn.na0) v(xcolumn.na1) v(xcolumn.na2) v(xcolumn.na3)
+ v(xcolumn.nab0) v(xcolumn.nab1) v(xcolumn.nab2) v(xcolumn.nab3)
tran 20p 40n

* A failed measure keeps its old value, so each starts far out of its range and is checked.
* Falling lines start high and quiet ones low, because either can pass zero.
let vddh_level = -1e3
let nout_quiet = -1e3
let nout_between = -1e3
let nout_released = -1e3
let nout_far_low = 1e3
let nout_near_low = 1e3
foreach line na0 na1 na2 na3 nab0 nab1 nab2 nab3
  let {$line}_low = 1e3
  let {$line}_quiet = -1e3
end
meas tran vddh_level find v(vddh) at=1n
meas tran nout_quiet min v(xcolumn.nout) from=1n to=7.5n
meas tran nout_between find v(xcolumn.nout) at=23.5n
meas tran nout_released find v(xcolumn.nout) at=40n

* Pixel 15: its lines fall, the complement rails stay quiet
meas tran nout_far_low min v(xcolumn.nout) from=8n to=14n
foreach line na0 na1 na2 na3
  meas tran {$line}_low min v(xcolumn.{$line}) from=8n to=14n
end
foreach line nab0 nab1 nab2 nab3
  meas tran {$line}_quiet min v(xcolumn.{$line}) from=7.5n to=23.5n
end

* Pixel 0: the complement rails fall, the true rails stay quiet
meas tran nout_near_low min v(xcolumn.nout) from=24n to=30n
foreach line nab0 nab1 nab2 nab3
  meas tran {$line}_low min v(xcolumn.{$line}) from=24n to=30n
end
foreach line na0 na1 na2 na3
  meas tran {$line}_quiet min v(xcolumn.{$line}) from=23.5n to=40n
end

* Every measure must have run
let failed = 0
if vddh_level < -100 or nout_quiet < -100 or nout_between < -100 or nout_released < -100
  let failed = 1
end
foreach level nout_far_low nout_near_low na0_low na1_low na2_low na3_low nab0_low nab1_low nab2_low nab3_low
  if $level > 100
    let failed = 1
  end
end
foreach level na0_quiet na1_quiet na2_quiet na3_quiet nab0_quiet nab1_quiet nab2_quiet nab3_quiet
  if $level < -100
    let failed = 1
  end
end
if failed > 0
  echo "column crosstalk: a measure failed"
  quit 1
end

* Falling lines must really fall
let aggressor_low = nout_far_low
foreach level nout_near_low na0_low na1_low na2_low na3_low nab0_low nab1_low nab2_low nab3_low
  if $level > aggressor_low
    let aggressor_low = $level
  end
end
if aggressor_low > 0.4 * vddh_level
  echo "column crosstalk: a firing pixel did not pull its lines low"
  quit 1
end

* A bias that did not settle in the operating point leaves the pull-ups off,
* and then the lines stay low after each recharge.
if nout_between < 0.9 * vddh_level or nout_released < 0.9 * vddh_level
  echo "column crosstalk: nout was not pulled up again after a recharge"
  quit 1
end

* Figures
let far_low = nab0_quiet
foreach level nab1_quiet nab2_quiet nab3_quiet
  if $level < far_low
    let far_low = $level
  end
end
let near_low = na0_quiet
foreach level na1_quiet na2_quiet na3_quiet
  if $level < near_low
    let near_low = $level
  end
end
let lowest = nout_quiet
foreach level far_low near_low
  if $level < lowest
    let lowest = $level
  end
end
let quiet_low_vddh = lowest / vddh_level
let far_tile_vddh = far_low / vddh_level
let near_tile_vddh = near_low / vddh_level
let nout_settle_vddh = nout_quiet / vddh_level
let aggressor_low_vddh = aggressor_low / vddh_level
echo "aggressor_low_vddh = $&aggressor_low_vddh"
echo "nout_settle_vddh = $&nout_settle_vddh"
let na0_vddh = na0_quiet / vddh_level
let na1_vddh = na1_quiet / vddh_level
let na2_vddh = na2_quiet / vddh_level
let na3_vddh = na3_quiet / vddh_level
let nab0_vddh = nab0_quiet / vddh_level
let nab1_vddh = nab1_quiet / vddh_level
let nab2_vddh = nab2_quiet / vddh_level
let nab3_vddh = nab3_quiet / vddh_level
echo "na0_vddh = $&na0_vddh"
echo "na1_vddh = $&na1_vddh"
echo "na2_vddh = $&na2_vddh"
echo "na3_vddh = $&na3_vddh"
echo "nab0_vddh = $&nab0_vddh"
echo "nab1_vddh = $&nab1_vddh"
echo "nab2_vddh = $&nab2_vddh"
echo "nab3_vddh = $&nab3_vddh"
echo "far_tile_vddh = $&far_tile_vddh"
echo "near_tile_vddh = $&near_tile_vddh"
echo "quiet_low_vddh = $&quiet_low_vddh"
.endc
.end
