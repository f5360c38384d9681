v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VDD to VDDH level shifter} -780 -300 0 0 0.4 0.4 {}
T {out_h follows in, three inverters after xa, so the rising edge waits
only for MN1. MLP pulls xb up whenever MN2 lets go and MK then takes xa
down, so out_h goes high once VDD is gone, whatever state the pair held.
MLP draws current only while out_h is low.} -780 -260 0 0 0.2 0.2 {}
C {ipin.sym} -780 0 0 0 {name=p1 lab=in}
C {opin.sym} 960 0 0 0 {name=p2 lab=out_h}
C {iopin.sym} -780 -180 0 1 {name=p3 lab=vdd}
C {iopin.sym} -780 -150 0 1 {name=p4 lab=vddh}
C {iopin.sym} -780 240 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -60 0 0 {name=MI1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 60 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -780 0 -680 0 {lab=in}
N -680 -60 -680 0 {lab=in}
N -680 0 -680 60 {lab=in}
N -640 -30 -640 0 {lab=inb}
N -640 0 -640 30 {lab=inb}
N -640 0 -560 0 {lab=inb}
C {lab_pin.sym} -560 0 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -640 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -640 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -640 90 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -640 60 0 1 {name=l5 lab=vss}
T {MI1, MI2: MI1 turns MN2's
10u gate on within 0.06 ns at slow} -760 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 100 0 0 {name=MK l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -400 70 -400 0 {lab=xa}
N -400 0 -220 0 {lab=xa}
C {lab_pin.sym} -440 100 0 0 {name=l6 lab=xb}
C {lab_pin.sym} -400 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -400 100 0 1 {name=l8 lab=vss}
T {MK: weak, MN2 still
flips xb past it. Sets
the power-up state} -520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -100 0 1 {name=MP1 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 100 0 0 {name=MN1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -220 -70 -220 -40 {lab=xa}
N -220 -40 -220 0 {lab=xa}
N -220 0 -220 70 {lab=xa}
C {lab_pin.sym} -220 -130 0 0 {name=l9 lab=vddh}
C {lab_pin.sym} -220 -100 0 0 {name=l10 lab=vddh}
C {lab_pin.sym} -260 100 0 0 {name=l11 lab=in}
C {lab_pin.sym} -220 130 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -220 100 0 1 {name=l13 lab=vss}
T {MP1: long and much narrower
than MN1, so MN1 wins with
only VDD on its gate at slow} -380 -230 0 0 0.2 0.2 {}
T {MN1, MN2: 10u. The pair's flip
is most of the falling edge, and
only width helps from 1.08 V} -250 170 0 0 0.2 0.2 {}
N -180 -100 -140 -100 {lab=xb}
N -140 -100 60 -40 {lab=xb}
N 60 -40 120 -40 {lab=xb}
N 80 -100 40 -100 {lab=xa}
N 40 -100 -160 -40 {lab=xa}
N -160 -40 -220 -40 {lab=xa}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MP2 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MN2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 -70 120 -40 {lab=xb}
N 120 -40 120 0 {lab=xb}
N 120 0 120 70 {lab=xb}
C {lab_pin.sym} 120 -130 0 1 {name=l14 lab=vddh}
C {lab_pin.sym} 120 -100 0 1 {name=l15 lab=vddh}
C {lab_pin.sym} 80 100 0 0 {name=l16 lab=inb}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l18 lab=vss}
T {MP2: as MP1. xb only holds the
pair now, so MN2 flips it sooner.
MLP and MK set the power-up state} 40 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -100 0 0 {name=MLP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -70 280 -40 {lab=xb}
N 280 -40 120 -40 {lab=xb}
C {lab_pin.sym} 240 -100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 280 -130 0 1 {name=l20 lab=vddh}
C {lab_pin.sym} 280 -100 0 1 {name=l21 lab=vddh}
T {MLP: always on, about 1.5 uA at typ.
MN2 holds xb low against it
from 1.08 V; with VDD gone
it lifts xb in about 20 ns} 200 -230 0 0 0.2 0.2 {}
N 120 0 300 0 {lab=xb}
C {lab_pin.sym} 380 0 0 0 {name=l33 lab=xa}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MB1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 -100 380 0 {lab=xa}
N 380 0 380 100 {lab=xa}
N 420 -70 420 0 {lab=xd}
N 420 0 420 70 {lab=xd}
C {lab_pin.sym} 420 -130 0 1 {name=l22 lab=vddh}
C {lab_pin.sym} 420 -100 0 1 {name=l23 lab=vddh}
C {lab_pin.sym} 420 130 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l25 lab=vss}
T {MB1, MB2: xa carries only this
stage, so MN1 still pulls it down
in 0.2 ns. Skewed 3:1 for the
rising edge} 340 170 0 0 0.2 0.2 {}
N 420 0 580 0 {lab=xd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MC1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MC2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 -100 580 0 {lab=xd}
N 580 0 580 100 {lab=xd}
N 620 -70 620 0 {lab=xc}
N 620 0 620 70 {lab=xc}
C {lab_pin.sym} 620 -130 0 1 {name=l34 lab=vddh}
C {lab_pin.sym} 620 -100 0 1 {name=l35 lab=vddh}
C {lab_pin.sym} 620 130 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l37 lab=vss}
T {MC1, MC2: MC2 pulls MB3's
20u gate down first, MC1
only has to beat MB4's 10u} 560 240 0 0 0.2 0.2 {}
N 620 0 780 0 {lab=xc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MB3 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MB4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 -100 780 0 {lab=xc}
N 780 0 780 100 {lab=xc}
N 820 -70 820 0 {lab=out_h}
N 820 0 820 70 {lab=out_h}
N 820 0 960 0 {lab=out_h}
C {lab_pin.sym} 820 -130 0 1 {name=l26 lab=vddh}
C {lab_pin.sym} 820 -100 0 1 {name=l27 lab=vddh}
C {lab_pin.sym} 820 130 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l29 lab=vss}
T {MB3: drives 16 MR gates and
the line, about 180 fF.
MB4: half of MB3, pulls
out_h down in 0.2 ns} 760 170 0 0 0.2 0.2 {}
C {lab_wire.sym} -300 0 0 0 {name=l30 lab=xa}
C {lab_wire.sym} 250 0 0 0 {name=l31 lab=xb}
C {lab_wire.sym} 500 0 0 0 {name=l38 lab=xd}
C {lab_wire.sym} 700 0 0 0 {name=l32 lab=xc}
