v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Schmitt trigger on VDDH} -120 -330 0 0 0.3 0.3 {}
T {Shift down to VDD} 480 -330 0 0 0.3 0.3 {}
C {ipin.sym} -200 -70 0 0 {name=p1 lab=line}
C {opin.sym} 960 -90 0 0 {name=p2 lab=out}
C {iopin.sym} -200 200 0 1 {name=p3 lab=vddh}
C {iopin.sym} -200 240 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 280 0 1 {name=p5 lab=vss}
N -200 -70 -60 -70 {lab=line}
N -60 -200 -60 -120 {lab=line}
N -60 -120 -60 -70 {lab=line}
N -60 -70 -60 -20 {lab=line}
N -60 -20 -60 60 {lab=line}
N -60 -200 -20 -200 {lab=line}
N -60 -120 -20 -120 {lab=line}
N -60 -20 -20 -20 {lab=line}
N -60 60 -20 60 {lab=line}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=vddh}
N 20 -250 20 -230 {lab=vddh}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=vddh}
T {sets the low threshold with MPF,
0.43 VDDH at typ} -330 -250 0 0 0.2 0.2 {}
N 20 -170 20 -160 {lab=stack_p}
N 20 -160 20 -150 {lab=stack_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MP2 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vddh}
T {as MP1} -150 -150 0 0 0.2 0.2 {}
N 20 -90 20 -70 {lab=trip}
N 20 -70 20 -50 {lab=trip}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=MN2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l4 lab=vss}
T {sets the high threshold with MNF,
0.61 VDDH at typ} -330 10 0 0 0.2 0.2 {}
N 20 10 20 20 {lab=stack_n}
N 20 20 20 30 {lab=stack_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l5 lab=vss}
N 20 90 20 110 {lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l6 lab=vss}
T {as MN2} -150 80 0 0 0.2 0.2 {}
N 20 -160 160 -160 {lab=stack_p}
C {lab_wire.sym} 80 -160 0 0 {name=l31 lab=stack_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -130 0 0 {name=MPF l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -130 0 1 {name=l7 lab=vddh}
C {lab_pin.sym} 160 -100 0 1 {name=l8 lab=vss}
T {half of MP1, lowers the
falling threshold} 180 -210 0 0 0.2 0.2 {}
N 20 20 160 20 {lab=stack_n}
C {lab_wire.sym} 80 20 0 0 {name=l32 lab=stack_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -10 0 0 {name=MNF l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -10 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 160 -40 0 1 {name=l10 lab=vddh}
T {two thirds of MN1, raises the
rising threshold to 0.61 VDDH} 180 30 0 0 0.2 0.2 {}
N 20 -70 100 -70 {lab=trip}
N 100 -130 100 -70 {lab=trip}
N 100 -70 100 -10 {lab=trip}
N 100 -130 120 -130 {lab=trip}
N 100 -10 120 -10 {lab=trip}
N 100 -70 280 -70 {lab=trip}
C {lab_wire.sym} 200 -70 0 0 {name=l33 lab=trip}
N 280 -110 280 -70 {lab=trip}
N 280 -70 280 -30 {lab=trip}
N 280 -110 300 -110 {lab=trip}
N 280 -30 300 -30 {lab=trip}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -110 0 0 {name=MPI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -140 0 1 {name=l11 lab=vddh}
C {lab_pin.sym} 340 -110 0 1 {name=l12 lab=vddh}
T {complement for the latch,
not on the fast edge} 280 -220 0 0 0.2 0.2 {}
N 340 -80 340 -70 {lab=trip_b}
N 340 -70 340 -60 {lab=trip_b}
N 340 -70 400 -70 {lab=trip_b}
C {lab_pin.sym} 400 -70 0 1 {name=l13 lab=trip_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -30 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l15 lab=vss}
T {as MPI} 290 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 0 1 {name=MPL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -170 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 540 -140 0 0 {name=l17 lab=vdd}
T {weak, so MNL wins
the latch quickly} 460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -140 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 700 -140 0 1 {name=l19 lab=vdd}
T {as MPL} 720 -230 0 0 0.2 0.2 {}
N 540 -110 540 -90 {lab=out_b}
N 540 -90 540 -70 {lab=out_b}
N 700 -110 700 -90 {lab=hold}
N 700 -90 700 -70 {lab=hold}
N 540 -90 600 -90 {lab=out_b}
C {lab_wire.sym} 570 -90 0 0 {name=l34 lab=out_b}
N 600 -90 640 -140 {lab=out_b}
N 640 -140 660 -140 {lab=out_b}
N 700 -90 640 -90 {lab=hold}
C {lab_wire.sym} 670 -90 0 0 {name=l35 lab=hold}
N 640 -90 600 -140 {lab=hold}
N 600 -140 580 -140 {lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -40 0 0 {name=MNL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -40 0 0 {name=l20 lab=trip}
C {lab_pin.sym} 540 -40 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 540 -10 0 1 {name=l22 lab=vss}
T {thick gate takes the VDDH
swing and outdrives MPL} 440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -40 0 1 {name=MNR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -40 0 1 {name=l23 lab=trip_b}
C {lab_pin.sym} 700 -40 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 700 -10 0 0 {name=l25 lab=vss}
T {as MNL} 680 30 0 0 0.2 0.2 {}
N 840 -140 840 -90 {lab=out_b}
N 840 -90 840 -40 {lab=out_b}
N 840 -140 860 -140 {lab=out_b}
N 840 -40 860 -40 {lab=out_b}
C {lab_pin.sym} 840 -90 0 0 {name=l26 lab=out_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -140 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 900 -140 0 1 {name=l28 lab=vdd}
T {drives 15 fF of bridge,
gates and delay line} 860 -250 0 0 0.2 0.2 {}
N 900 -110 900 -90 {lab=out}
N 900 -90 900 -70 {lab=out}
N 900 -90 960 -90 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -40 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -40 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 900 -10 0 1 {name=l30 lab=vss}
T {half of MPO for a
mid-rail trip} 860 30 0 0 0.2 0.2 {}
