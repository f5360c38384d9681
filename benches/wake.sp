Moorbus wake: power-down release to the first correct address, three wake-ups
.include $ROOT/column/column.spice
.include $ROOT/benches/lib/spad.spice
.include $ROOT/benches/lib/logic_inputs.spice
.include $ROOT/benches/lib/column_logic.spice

* Each wake-up lasts 120 ns from the fall of pd, then the column sleeps 80 ns.
* moorbus.post.wake takes each fall of pd as a release and its next rise as
* the end of that wake-up, and judges the worst of the three.
.param release1 = 40n
.param release2 = 240n
.param release3 = 440n
.param awake = 120n

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvlogic vlogic 0 {vdd}

* Control, through 1 kOhm with 100 ps edges
vpd pd_source 0 pwl(0 {vdd} {release1} {vdd} {release1 + 0.1n} 0
+ {release1 + awake} 0 {release1 + awake + 0.1n} {vdd} {release2} {vdd} {release2 + 0.1n} 0
+ {release2 + awake} 0 {release2 + awake + 0.1n} {vdd} {release3} {vdd} {release3 + 0.1n} 0)
rpd pd_source pd 1k
vreset reset_source 0 pwl(0 0 10n 0 10.1n {vdd})
rreset reset_source rst_n 1k

* Column, its SPADs and its logic
.include $ROOT/benches/lib/testbed.spice

* KLU solver
* On the extracted column it gave the pattern at slow the same figures in 30% less CPU time.
.options klu

xlogic strobe out a0 a1 a2 a3 ab0 ab1 ab2 ab3 pd rst_n nrech addr0 addr1 addr2 addr3 event collision ready vlogic 0 clk column_logic

* Avalanches
* Wake-up 1, in the dark: pixel 1010 fires once while asleep, 20 ns before
* the release, then every 5 ns from the rise of ready.
* Wake-ups 2 and 3, with a dark count: pixel 0011 fires 21 ns (after the
* wake-up recharge pulse has re-armed it) or 36 ns (once the lines are up,
* before ready) after the release, and a photon reaches pixel 1010 66 ns
* after it.
.param dark2 = {release2 + 21n}
.param dark3 = {release3 + 36n}
.param photon2 = {release2 + 66n}
.param photon3 = {release3 + 66n}
vasleep asleep 0 pwl(0 0 20n 0 20.05n 1 20.25n 1 20.3n 0)
vtrain train 0 pulse(0 1 0 50p 50p 200p 5n)
vphoton photon 0 pwl(0 0 {photon2} 0 {photon2 + 0.05n} 1 {photon2 + 0.25n} 1 {photon2 + 0.3n} 0
+ {photon3} 0 {photon3 + 0.05n} 1 {photon3 + 0.25n} 1 {photon3 + 0.3n} 0)
btrigger10 trigger10 0 v = v(asleep) + v(photon) + (time < {release1 + awake} && v(ready) > {vdd / 2} ? v(train) : 0)
vtrigger3 trigger3 0 pwl(0 0 {dark2} 0 {dark2 + 0.05n} 1 {dark2 + 0.25n} 1 {dark2 + 0.3n} 0
+ {dark3} 0 {dark3 + 0.05n} 1 {dark3 + 0.25n} 1 {dark3 + 0.3n} 0)
vtrigger0 trigger0 0 0
vtrigger1 trigger1 0 0
vtrigger2 trigger2 0 0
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(vddh) v(pd) v(ready) v(event) v(addr0) v(addr1) v(addr2) v(addr3) v(collision) v(trigger3) v(trigger10)
tran 0.5n 560n
wrdata wake.txt v(vdd) v(vddh) v(pd) v(ready) v(event) v(addr0) v(addr1) v(addr2) v(addr3) v(collision) v(trigger3) v(trigger10)
.endc
.end
