v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 100 0 0 {name=p1 lab=in}
C {opin.sym} 1420 50 0 0 {name=p2 lab=out}
C {ipin.sym} 40 540 0 0 {name=p3 lab=dly0}
C {ipin.sym} 40 580 0 0 {name=p4 lab=dly1}
C {iopin.sym} 40 440 0 1 {name=p5 lab=idl}
C {ipin.sym} 40 620 0 0 {name=p6 lab=pd}
C {iopin.sym} 40 -80 0 1 {name=p7 lab=vdd}
C {iopin.sym} 40 820 0 1 {name=p8 lab=vss}
T {Starved stage 1} 160 -180 0 0 0.3 0.3 {}
T {Restoring inverter} 500 -180 0 0 0.3 0.3 {}
T {Starved stage 3} 720 -180 0 0 0.3 0.3 {}
T {Output NAND} 1120 -180 0 0 0.3 0.3 {}
T {Reference diode and code units} 160 360 0 0 0.3 0.3 {}
T {Power-down inverter} 1120 420 0 0 0.3 0.3 {}
N 40 -80 220 -80 {lab=vdd}
N 220 -80 580 -80 {lab=vdd}
N 580 -80 780 -80 {lab=vdd}
N 780 -80 1180 -80 {lab=vdd}
N 1180 -80 1320 -80 {lab=vdd}
N 160 260 220 260 {lab=vss}
N 220 260 580 260 {lab=vss}
N 580 260 780 260 {lab=vss}
N 780 260 1180 260 {lab=vss}
C {lab_pin.sym} 160 260 0 0 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MF1 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=idl}
C {lab_pin.sym} 380 100 0 0 {name=l7 lab=pd}
N 40 100 100 100 {lab=in}
N 100 0 100 100 {lab=in}
N 100 100 100 200 {lab=in}
N 100 0 180 0 {lab=in}
N 100 200 180 200 {lab=in}
N 220 -80 220 -30 {lab=vdd}
N 220 30 220 50 {lab=n1}
N 220 50 220 70 {lab=n1}
N 220 50 420 50 {lab=n1}
N 420 50 420 70 {lab=n1}
N 220 130 220 150 {lab=s1}
N 220 150 220 170 {lab=s1}
N 220 150 420 150 {lab=s1}
N 420 150 420 130 {lab=s1}
N 220 230 220 260 {lab=vss}
T {small, the reset edge is untimed
and its drain keeps n1 light} 240 -40 0 0 0.2 0.2 {}
T {four starving fingers,
each a reference unit} 240 75 0 0 0.2 0.2 {}
T {wide foot so the fingers
see a hard ground} 240 205 0 0 0.2 0.2 {}
T {minimum, pulls n1 down
in power-down while in is high} 440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 40 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 40 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 580 160 0 1 {name=l9 lab=vss}
N 420 50 480 50 {lab=n1}
N 480 50 480 100 {lab=n1}
N 480 100 520 100 {lab=n1}
N 520 40 520 100 {lab=n1}
N 520 100 520 160 {lab=n1}
N 520 40 540 40 {lab=n1}
N 520 160 540 160 {lab=n1}
N 580 -80 580 10 {lab=vdd}
N 580 70 580 100 {lab=n2}
N 580 100 580 130 {lab=n2}
N 580 190 580 260 {lab=vss}
T {small so n1 stays light} 600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MF3 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=MX3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 780 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 780 200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 980 100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l14 lab=idl}
C {lab_pin.sym} 940 100 0 0 {name=l15 lab=pd}
N 580 100 660 100 {lab=n2}
N 660 0 660 100 {lab=n2}
N 660 100 660 200 {lab=n2}
N 660 0 740 0 {lab=n2}
N 660 200 740 200 {lab=n2}
N 780 -80 780 -30 {lab=vdd}
N 780 30 780 50 {lab=n3}
N 780 50 780 70 {lab=n3}
N 780 50 980 50 {lab=n3}
N 980 50 980 70 {lab=n3}
N 780 130 780 150 {lab=s3}
N 780 150 780 170 {lab=s3}
N 780 150 980 150 {lab=s3}
N 980 150 980 130 {lab=s3}
N 780 230 780 260 {lab=vss}
T {same as stage 1} 800 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 100 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 100 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1180 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=pdn}
C {lab_pin.sym} 1140 200 0 0 {name=l21 lab=pdn}
N 980 50 1080 50 {lab=n3}
N 1080 0 1080 50 {lab=n3}
N 1080 50 1080 100 {lab=n3}
N 1080 0 1140 0 {lab=n3}
N 1080 100 1140 100 {lab=n3}
N 1180 -80 1180 -30 {lab=vdd}
N 1320 -80 1320 -30 {lab=vdd}
N 1180 30 1180 50 {lab=out}
N 1180 50 1180 70 {lab=out}
N 1180 50 1320 50 {lab=out}
N 1320 50 1320 30 {lab=out}
N 1320 50 1420 50 {lab=out}
N 1180 130 1180 150 {lab=x4}
N 1180 150 1180 170 {lab=x4}
N 1180 230 1180 260 {lab=vss}
T {drives the latch clock} 1340 -40 0 0 0.2 0.2 {}
T {holds out high in power-down} 1340 80 0 0 0.2 0.2 {}
T {sized with MP4
for a 5 fF load} 1200 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 740 0 0 {name=MD0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 740 0 0 {name=MDA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 740 0 0 {name=MDB l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 740 0 0 {name=MDC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MSC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CD model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 220 740 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 420 740 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 740 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 820 740 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=dly0}
C {lab_pin.sym} 580 600 0 0 {name=l31 lab=dly1}
C {lab_pin.sym} 780 500 0 0 {name=l32 lab=dly0}
C {lab_pin.sym} 780 600 0 0 {name=l33 lab=dly1}
N 40 440 220 440 {lab=idl}
N 220 440 420 440 {lab=idl}
N 420 440 620 440 {lab=idl}
N 620 440 820 440 {lab=idl}
N 820 440 1000 440 {lab=idl}
N 1000 440 1000 470 {lab=idl}
N 220 440 220 680 {lab=idl}
N 220 680 220 710 {lab=idl}
N 180 680 220 680 {lab=idl}
N 220 680 380 680 {lab=idl}
N 380 680 580 680 {lab=idl}
N 580 680 780 680 {lab=idl}
N 180 680 180 740 {lab=idl}
N 380 680 380 740 {lab=idl}
N 580 680 580 740 {lab=idl}
N 780 680 780 740 {lab=idl}
N 420 440 420 570 {lab=idl}
N 420 630 420 650 {lab=da}
N 420 650 420 710 {lab=da}
N 620 440 620 570 {lab=idl}
N 620 630 620 650 {lab=db}
N 620 650 620 710 {lab=db}
N 820 440 820 470 {lab=idl}
N 820 530 820 550 {lab=dd}
N 820 550 820 570 {lab=dd}
N 820 630 820 650 {lab=dc}
N 820 650 820 710 {lab=dc}
N 40 820 220 820 {lab=vss}
N 220 820 420 820 {lab=vss}
N 420 820 620 820 {lab=vss}
N 620 820 820 820 {lab=vss}
N 820 820 1000 820 {lab=vss}
N 1000 820 1220 820 {lab=vss}
N 220 770 220 820 {lab=vss}
N 420 770 420 820 {lab=vss}
N 620 770 620 820 {lab=vss}
N 820 770 820 820 {lab=vss}
N 1000 530 1000 820 {lab=vss}
T {code 00} 120 780 0 0 0.2 0.2 {}
T {+1 unit at dly0} 320 780 0 0 0.2 0.2 {}
T {+2 units at dly1} 520 780 0 0 0.2 0.2 {}
T {+1 unit at code 11,
stretches it to 1.6 ns} 720 780 0 0 0.2 0.2 {}
T {static switches,
a few mV of drop} 440 520 0 0 0.2 0.2 {}
T {MSB twice as wide
for its two units} 640 520 0 0 0.2 0.2 {}
T {about 340 fF, holds the dip
from the fingers' channel
charge near 20 mV} 1040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 560 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 680 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 560 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 680 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1080 620 0 0 {name=l37 lab=pd}
C {lab_pin.sym} 1300 620 0 1 {name=l38 lab=pdn}
N 1220 500 1220 530 {lab=vdd}
N 1220 590 1220 620 {lab=pdn}
N 1220 620 1220 650 {lab=pdn}
N 1220 620 1300 620 {lab=pdn}
N 1220 710 1220 820 {lab=vss}
N 1080 620 1140 620 {lab=pd}
N 1140 560 1140 620 {lab=pd}
N 1140 620 1140 680 {lab=pd}
N 1140 560 1180 560 {lab=pd}
N 1140 680 1180 680 {lab=pd}
T {minimum, static} 1240 700 0 0 0.2 0.2 {}
C {lab_wire.sym} 480 50 0 0 {name=l39 lab=n1}
C {lab_wire.sym} 420 150 0 0 {name=l40 lab=s1}
C {lab_wire.sym} 660 100 0 0 {name=l41 lab=n2}
C {lab_wire.sym} 980 50 0 0 {name=l42 lab=n3}
C {lab_wire.sym} 980 150 0 0 {name=l43 lab=s3}
C {lab_wire.sym} 1180 150 0 0 {name=l44 lab=x4}
C {lab_wire.sym} 420 650 0 0 {name=l45 lab=da}
C {lab_wire.sym} 620 650 0 0 {name=l46 lab=db}
C {lab_wire.sym} 820 550 0 0 {name=l47 lab=dd}
C {lab_wire.sym} 820 650 0 0 {name=l48 lab=dc}
