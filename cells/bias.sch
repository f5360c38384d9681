v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Column bias: beta multiplier with start-up, Vgs/R loop for idl, ipu mirror and vq_h replica} -800 -620 0 0 0.4 0.4 {}
C {ipin.sym} -800 -540 0 0 {name=p1 lab=pd}
C {ipin.sym} -800 -510 0 0 {name=p2 lab=pd_h}
C {iopin.sym} 2200 -200 0 0 {name=p3 lab=ipu}
C {iopin.sym} 2200 -260 0 0 {name=p4 lab=idl}
C {opin.sym} 2200 -130 0 0 {name=p5 lab=vq_h}
C {iopin.sym} -800 -470 0 1 {name=p6 lab=vdd}
C {iopin.sym} -800 -440 0 1 {name=p7 lab=vddh}
C {iopin.sym} -800 -410 0 1 {name=p8 lab=vss}
T {Beta multiplier} -700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -300 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -300 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -600 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -300 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -300 -300 0 1 {name=l4 lab=vdd}
N -640 -300 -640 -360 {lab=vp}
N -640 -360 -340 -360 {lab=vp}
N -340 -360 -340 -300 {lab=vp}
N -340 -300 -340 -240 {lab=vp}
N -340 -240 -300 -240 {lab=vp}
N -300 -270 -300 -240 {lab=vp}
N -300 -240 -300 -210 {lab=vp}
C {lab_wire.sym} -480 -360 0 0 {name=l5 lab=vp}
T {M3, M4: narrow, long PMOS unit in strong
inversion keeps vp low for the start-up diode} -700 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -100 0 0 {name=M1 l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N -600 -270 -600 -200 {lab=vn}
N -600 -200 -600 -150 {lab=vn}
N -600 -150 -600 -130 {lab=vn}
N -640 -100 -640 -150 {lab=vn}
N -640 -150 -600 -150 {lab=vn}
C {lab_wire.sym} -540 -200 0 0 {name=l6 lab=vn}
C {lab_pin.sym} -600 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -600 -100 0 1 {name=l8 lab=vss}
T {M1: 2u fingers in weak inversion,
short L keeps the vn pole fast} -760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -180 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 -180 0 0 {name=l9 lab=pdn}
C {lab_pin.sym} -300 -180 0 1 {name=l10 lab=vss}
T {MS3: opens the M2 branch in power-down,
M2 leaks 1 uA at fast and 85 C} -260 -200 0 0 0.2 0.2 {}
N -300 -150 -300 -90 {lab=vpx}
C {lab_wire.sym} -300 -120 0 0 {name=l11 lab=vpx}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -60 0 0 {name=M2 l=0.5u w=10u ng=5 m=8 model=sg13_lv_nmos spiceprefix=X}
N -600 -200 -480 -200 {lab=vn}
N -480 -200 -480 -60 {lab=vn}
N -480 -60 -340 -60 {lab=vn}
C {lab_pin.sym} -300 -60 0 1 {name=l12 lab=vss}
T {M2: K = 8 copies of M1} -260 -70 0 0 0.2 0.2 {}
N -300 -30 -300 10 {lab=nr}
C {lab_wire.sym} -300 -10 0 0 {name=l13 lab=nr}
C {sg13g2_pr/rppd.sym} -300 40 0 0 {name=R1 w=0.5u l=39u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 70 0 1 {name=l14 lab=vss}
T {R1: about 20 kOhm,
3.5 uA in the core at typ} -260 30 0 0 0.2 0.2 {}
T {Power-down and start-up} -60 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -300 -20 -240 {lab=pd}
N -20 -240 -20 -180 {lab=pd}
N -60 -240 -20 -240 {lab=pd}
C {lab_pin.sym} -60 -240 0 0 {name=l15 lab=pd}
N 20 -270 20 -240 {lab=pdn}
N 20 -240 20 -210 {lab=pdn}
N 20 -240 140 -240 {lab=pdn}
C {lab_wire.sym} 80 -240 0 0 {name=l16 lab=pdn}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -180 0 0 {name=MI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 -300 140 -240 {lab=pdn}
N 140 -240 140 -180 {lab=pdn}
N 180 -270 180 -240 {lab=pdd}
N 180 -240 180 -210 {lab=pdd}
N 180 -240 240 -240 {lab=pdd}
C {lab_pin.sym} 240 -240 0 1 {name=l21 lab=pdd}
C {lab_pin.sym} 180 -330 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 180 -300 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 180 -150 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 180 -180 0 1 {name=l25 lab=vss}
T {MI1 to MI4: minimum, drive static gates
and the kick capacitors. The second
inverter orders the C2 kick after C1} -60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l26 lab=pdn}
C {lab_pin.sym} 0 30 0 0 {name=l27 lab=vn}
T {C1: lifts vn near its final value when pd
falls, the diode alone creeps for 100 ns at slow} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l28 lab=pdd}
C {lab_pin.sym} 160 30 0 1 {name=l29 lab=vp}
T {C2: pulls vp down just after C1,
smaller because vp has less load} 100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -300 0 0 {name=MU1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -180 0 0 {name=MU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 -300 360 -360 {lab=vp}
N 360 -360 400 -360 {lab=vp}
N 400 -360 400 -330 {lab=vp}
N 400 -360 400 -380 {lab=vp}
C {lab_pin.sym} 400 -380 0 1 {name=l30 lab=vp}
N 400 -270 400 -210 {lab=su}
C {lab_wire.sym} 400 -240 0 0 {name=l31 lab=su}
C {lab_pin.sym} 400 -300 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 360 -180 0 0 {name=l33 lab=pdn}
C {lab_pin.sym} 400 -150 0 1 {name=l34 lab=vn}
C {lab_pin.sym} 400 -180 0 1 {name=l35 lab=vss}
T {MU1: thick-oxide start-up diode, starts the core
at 1.08 V and stays below 2 nA once running.
MU2: minimum, start-up enable} 300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -300 0 0 {name=l36 lab=pdn}
C {lab_pin.sym} 580 -330 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 580 -300 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 580 -270 0 1 {name=l39 lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -100 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -100 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 580 -130 0 1 {name=l41 lab=vn}
C {lab_pin.sym} 580 -70 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 580 -100 0 1 {name=l43 lab=vss}
T {MS1, MS2: minimum, hold vn at VSS
and vp at VDD in power-down} 500 -30 0 0 0.2 0.2 {}
T {Vgs over R3 for idl} 760 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M18 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l44 lab=vp}
C {lab_pin.sym} 820 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=l46 lab=vdd}
N 820 -270 820 -180 {lab=cb}
N 820 -180 820 -90 {lab=cb}
C {lab_wire.sym} 880 -180 0 0 {name=l47 lab=cb}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=M19 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l48 lab=ca}
C {lab_pin.sym} 820 -30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 -60 0 1 {name=l50 lab=vss}
T {M18: PMOS unit, biases M19 with the core current.
M19: weak inversion like M1, Vgs falls with temperature} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -150 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -180 820 -180 {lab=cb}
C {lab_pin.sym} 640 -150 0 0 {name=l51 lab=pd}
C {lab_pin.sym} 680 -120 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 680 -150 0 1 {name=l53 lab=vss}
T {M22: minimum, opens
the loop in power-down} 620 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -180 0 0 {name=M20 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -180 940 -180 {lab=cb}
C {lab_pin.sym} 980 -180 0 1 {name=l54 lab=vss}
N 980 -150 980 -20 {lab=ca}
C {lab_wire.sym} 980 -80 0 0 {name=l55 lab=ca}
C {sg13g2_pr/rppd.sym} 980 10 0 0 {name=R3 w=0.5u l=146.18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 40 0 1 {name=l56 lab=vss}
T {M20: follower closing the loop,
long for low leakage. R3: about
75 kOhm, 3.6 uA of Vgs/R at typ} 1020 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 980 -300 0 1 {name=l58 lab=vdd}
N 980 -270 980 -240 {lab=cc}
N 980 -240 980 -210 {lab=cc}
N 940 -300 940 -240 {lab=cc}
N 940 -240 980 -240 {lab=cc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l59 lab=pdn}
C {lab_pin.sym} 1120 -330 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l61 lab=vdd}
N 1120 -270 1120 -240 {lab=cc}
N 1120 -240 980 -240 {lab=cc}
C {lab_wire.sym} 1060 -240 0 0 {name=l62 lab=cc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=M5 l=1u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
N 1240 -300 1240 -360 {lab=cc}
N 1240 -360 940 -360 {lab=cc}
N 940 -360 940 -300 {lab=cc}
C {lab_pin.sym} 1280 -330 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 -300 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1280 -270 0 1 {name=l65 lab=idl}
T {M21: 4x the unit width, so M20 keeps headroom at 1.08 V.
M24: minimum, holds the idl mirror off in power-down.
M5: three of M21, 11 uA into the delay line,
which puts code 10 near 1.2 ns at typ once extracted} 760 -560 0 0 0.2 0.2 {}
T {ipu mirror} 1380 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 0 {name=M13 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -300 0 0 {name=l66 lab=vp}
C {lab_pin.sym} 1540 -300 0 0 {name=l67 lab=cc}
C {lab_pin.sym} 1440 -330 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1440 -300 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 -330 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1580 -300 0 1 {name=l71 lab=vdd}
N 1440 -270 1440 -220 {lab=y}
N 1580 -270 1580 -220 {lab=y}
N 1440 -220 1580 -220 {lab=y}
N 1440 -220 1440 -160 {lab=y}
N 1440 -160 1440 -130 {lab=y}
C {lab_wire.sym} 1510 -220 0 0 {name=l72 lab=y}
T {M13: PMOS unit, PTAT half of the ipu reference.
M23: as M21, the Vgs/R half keeps ipu within 15%
over corners} 1380 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -100 0 0 {name=M14 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 -100 1400 -160 {lab=y}
N 1400 -160 1440 -160 {lab=y}
C {lab_pin.sym} 1440 -70 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1440 -100 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=M15 l=1u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 1580 -100 1520 -100 {lab=y}
N 1520 -100 1520 -160 {lab=y}
N 1520 -160 1440 -160 {lab=y}
C {lab_pin.sym} 1620 -70 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l76 lab=vss}
N 1620 -130 1620 -200 {lab=ipu}
C {lab_pin.sym} 1620 -200 0 1 {name=l77 lab=ipu}
T {M14: thick oxide like M15, 5u fingers at
1u length for a small CLM error.
M15: four copies of M14 for 33 uA} 1380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -130 1320 -160 {lab=y}
N 1320 -160 1400 -160 {lab=y}
C {lab_pin.sym} 1280 -100 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 1320 -70 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l80 lab=vss}
T {M17: minimum, holds the
ipu mirror off in power-down} 1200 60 0 0 0.2 0.2 {}
T {vq_h replica} 1760 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -320 0 0 {name=M10 l=10u w=0.3u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -350 0 1 {name=l81 lab=vddh}
C {lab_pin.sym} 1820 -320 0 1 {name=l82 lab=vddh}
N 1820 -290 1820 -230 {lab=vqd}
C {lab_wire.sym} 1820 -260 0 0 {name=l83 lab=vqd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=M11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l84 lab=pd_h}
C {lab_pin.sym} 1820 -200 0 1 {name=l85 lab=vddh}
N 1820 -170 1820 -130 {lab=vq_h}
N 1820 -130 1820 -90 {lab=vq_h}
N 1820 -130 1980 -130 {lab=vq_h}
N 1980 -130 1980 -90 {lab=vq_h}
N 1980 -130 2200 -130 {lab=vq_h}
N 1780 -320 1740 -320 {lab=vq_h}
N 1740 -320 1740 -130 {lab=vq_h}
N 1740 -130 1820 -130 {lab=vq_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -60 0 0 {name=M8 l=1u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -60 0 0 {name=l86 lab=y}
C {lab_pin.sym} 1820 -30 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 -60 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -60 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -60 0 0 {name=l89 lab=pd_h}
C {lab_pin.sym} 1980 -30 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1980 -60 0 1 {name=l91 lab=vss}
T {M10: eight MQ copies at about 100 nA each,
settle vq_h faster than one. M11: minimum,
cuts the replica in power-down} 1860 -420 0 0 0.2 0.2 {}
T {M8: narrow slice of the M14 mirror,
0.9 uA into the replicas. M12: minimum,
pulls vq_h to VSS in power-down} 1760 10 0 0 0.2 0.2 {}
