* Moorbus column: the pixel array on nine open-drain lines and the column bottom

.subckt column spad0 spad1 spad2 spad3 spad4 spad5 spad6 spad7 spad8 spad9 spad10 spad11 spad12 spad13 spad14 spad15
+ nrech pd dly0 dly1 out a0 a1 a2 a3 ab0 ab1 ab2 ab3 strobe vdd vddh vss

* Pixels and their lines
xarray spad0 spad1 spad2 spad3 spad4 spad5 spad6 spad7 spad8 spad9 spad10 spad11 spad12 spad13 spad14 spad15
+ nrech_h vq_h nout na0 na1 na2 na3 nab0 nab1 nab2 nab3 vddh vss pixel_array

* Column bottom
xpullup nout na0 na1 na2 na3 nab0 nab1 nab2 nab3 ipu pd_h vddh vss pullup
xreceiver_out nout out vddh vdd vss receiver
xreceiver_a0 na0 a0 vddh vdd vss receiver
xreceiver_a1 na1 a1 vddh vdd vss receiver
xreceiver_a2 na2 a2 vddh vdd vss receiver
xreceiver_a3 na3 a3 vddh vdd vss receiver
xreceiver_ab0 nab0 ab0 vddh vdd vss receiver
xreceiver_ab1 nab1 ab1 vddh vdd vss receiver
xreceiver_ab2 nab2 ab2 vddh vdd vss receiver
xreceiver_ab3 nab3 ab3 vddh vdd vss receiver
xdelay out strobe dly0 dly1 idl pd vdd vss delay_line
xbias pd pd_h ipu idl vq_h vdd vddh vss bias
xshift_nrech nrech nrech_h vdd vddh vss level_shifter
xshift_pd pd pd_h vdd vddh vss level_shifter
.ends column
