Level shifter: in to out_h on both edges, loaded like nrech_h
.include $ROOT/build/netlist/pixel.spice

* Wiring of the pixel array's nrech_h track
* 57 fF of wiring extracted from the drawn array (30.8 fF to vddh, 23.1 fF to vss and
* the rest to the lines) and 10 fF of route into the column bottom, as in the column.
.param nrech_track = 67f

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* nrech from a kit buffer on VDD, as in the column, its input with 100 ps edges
* in falls at 2 ns and rises after an 8 ns recharge pulse.
vnrech nrech_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
xdriver in nrech_source vdd 0 sg13g2_buf_4

* Shifter under test
xdut in out_h vdd vddh 0 level_shifter

* Load
cnrech_track out_h 0 {nrech_track}

* Sixteen idle pixels with their MR gates on out_h
* Cathodes, quench gates and the open drains sit on vddh, so only nrech_h moves.
xpixel0  vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel1  vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel2  vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel3  vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel4  vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel5  vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel6  vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel7  vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel8  vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel9  vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel10 vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel11 vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel12 vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel13 vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel14 vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel
xpixel15 vddh out_h vddh vddh vddh vddh vddh vddh vddh 0 pixel

.control
set num_threads=1
save v(vdd) v(vddh) v(in) v(out_h)
tran 10p 18n

* A failed measure keeps its old value, so each starts from -1 and is checked.
let fall_s = -1
let rise_s = -1
let half_value = v(vdd)[0] / 2
let low_value = 0.1 * v(vddh)[0]
let high_value = 0.9 * v(vddh)[0]
meas tran fall_s trig v(in) val=$&half_value fall=1 targ v(out_h) val=$&low_value fall=1
meas tran rise_s trig v(in) val=$&half_value rise=1 targ v(out_h) val=$&high_value rise=1
if fall_s <= 0 | rise_s <= 0
  echo error: a delay measure failed
  quit 1
end

let fall_ns = fall_s * 1e9
let rise_ns = rise_s * 1e9
print fall_ns rise_ns
.endc
.end
