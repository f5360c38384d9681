v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 220 460 1 0 {name=p1 lab=nout}
C {iopin.sym} 420 460 1 0 {name=p2 lab=na0}
C {iopin.sym} 820 460 1 0 {name=p3 lab=na1}
C {iopin.sym} 1220 460 1 0 {name=p4 lab=na2}
C {iopin.sym} 1620 460 1 0 {name=p5 lab=na3}
C {iopin.sym} 620 460 1 0 {name=p6 lab=nab0}
C {iopin.sym} 1020 460 1 0 {name=p7 lab=nab1}
C {iopin.sym} 1420 460 1 0 {name=p8 lab=nab2}
C {iopin.sym} 1820 460 1 0 {name=p9 lab=nab3}
C {iopin.sym} -160 60 0 1 {name=p10 lab=ipu}
C {ipin.sym} -160 260 0 0 {name=p11 lab=pd_h}
C {iopin.sym} -160 -80 0 1 {name=p12 lab=vddh}
C {iopin.sym} -160 420 0 1 {name=p13 lab=vss}
T {Pull-up mirror, one source per line} 0 -160 0 0 0.3 0.3 {}
T {Power-down switches} -140 130 0 0 0.3 0.3 {}
T {Clamps} -140 300 0 0 0.3 0.3 {}

N -160 -80 20 -80 {lab=vddh}
N 20 -80 220 -80 {lab=vddh}
N 220 -80 420 -80 {lab=vddh}
N 420 -80 620 -80 {lab=vddh}
N 620 -80 820 -80 {lab=vddh}
N 820 -80 1020 -80 {lab=vddh}
N 1020 -80 1220 -80 {lab=vddh}
N 1220 -80 1420 -80 {lab=vddh}
N 1420 -80 1620 -80 {lab=vddh}
N 1620 -80 1820 -80 {lab=vddh}
N -160 60 -20 60 {lab=ipu}
N -20 60 20 60 {lab=ipu}
N 20 60 180 60 {lab=ipu}
N 180 60 380 60 {lab=ipu}
N 380 60 580 60 {lab=ipu}
N 580 60 780 60 {lab=ipu}
N 780 60 980 60 {lab=ipu}
N 980 60 1180 60 {lab=ipu}
N 1180 60 1380 60 {lab=ipu}
N 1380 60 1580 60 {lab=ipu}
N 1580 60 1780 60 {lab=ipu}
N -160 260 180 260 {lab=pd_h}
N -160 420 280 420 {lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vddh}
N 20 -30 20 -80 {lab=vddh}
N -20 0 -20 60 {lab=ipu}
N 20 30 20 60 {lab=ipu}
T {one 1u unit,
takes the 33 uA
reference} 35 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MSO l=0.45u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=vddh}
N 220 -30 220 -80 {lab=vddh}
N 180 0 180 60 {lab=ipu}
N 220 30 220 120 {lab=source_nout}
N 220 120 220 170 {lab=source_nout}
C {lab_wire.sym} 220 120 3 0 {name=l29 lab=source_nout}
T {six 1u units against
MD's one, 200 uA, twice
the old pull-up from the
same ipu; short so the
shared gate settles fast} 235 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MWO l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 200 0 1 {name=l3 lab=vddh}
N 180 200 180 260 {lab=pd_h}
N 180 260 320 260 {lab=pd_h}
N 220 230 220 320 {lab=nout}
N 220 320 220 460 {lab=nout}
N 220 320 280 320 {lab=nout}
T {four 4u fingers,
doubled with MSO so its
drop stays as small and
MSO stays saturated
near 90% of VDDH} 235 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 350 0 1 {name=MCO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 350 0 0 {name=l4 lab=vss}
N 320 350 320 260 {lab=pd_h}
N 280 380 280 420 {lab=vss}
N 280 420 480 420 {lab=vss}
T {holds leakage only,
small on the line} 330 365 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MSA0 l=0.45u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l5 lab=vddh}
N 420 -30 420 -80 {lab=vddh}
N 380 0 380 60 {lab=ipu}
N 420 30 420 120 {lab=source_na0}
N 420 120 420 170 {lab=source_na0}
C {lab_wire.sym} 420 120 3 0 {name=l30 lab=source_na0}
T {as MSO} 435 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MWA0 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 200 0 1 {name=l6 lab=vddh}
N 380 200 380 260 {lab=pd_h}
N 320 260 380 260 {lab=pd_h}
N 380 260 520 260 {lab=pd_h}
N 420 230 420 320 {lab=na0}
N 420 320 420 460 {lab=na0}
N 420 320 480 320 {lab=na0}
T {as MWO} 435 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 350 0 1 {name=MCA0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=l7 lab=vss}
N 520 350 520 260 {lab=pd_h}
N 480 380 480 420 {lab=vss}
N 480 420 680 420 {lab=vss}
T {as MCO} 530 365 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MSB0 l=0.45u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vddh}
N 620 -30 620 -80 {lab=vddh}
N 580 0 580 60 {lab=ipu}
N 620 30 620 120 {lab=source_nab0}
N 620 120 620 170 {lab=source_nab0}
C {lab_wire.sym} 620 120 3 0 {name=l31 lab=source_nab0}
T {as MSO} 635 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MWB0 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 200 0 1 {name=l9 lab=vddh}
N 580 200 580 260 {lab=pd_h}
N 520 260 580 260 {lab=pd_h}
N 580 260 720 260 {lab=pd_h}
N 620 230 620 320 {lab=nab0}
N 620 320 620 460 {lab=nab0}
N 620 320 680 320 {lab=nab0}
T {as MWO} 635 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 350 0 1 {name=MCB0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 350 0 0 {name=l10 lab=vss}
N 720 350 720 260 {lab=pd_h}
N 680 380 680 420 {lab=vss}
N 680 420 880 420 {lab=vss}
T {as MCO} 730 365 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MSA1 l=0.45u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vddh}
N 820 -30 820 -80 {lab=vddh}
N 780 0 780 60 {lab=ipu}
N 820 30 820 120 {lab=source_na1}
N 820 120 820 170 {lab=source_na1}
C {lab_wire.sym} 820 120 3 0 {name=l32 lab=source_na1}
T {as MSO} 835 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MWA1 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vddh}
N 780 200 780 260 {lab=pd_h}
N 720 260 780 260 {lab=pd_h}
N 780 260 920 260 {lab=pd_h}
N 820 230 820 320 {lab=na1}
N 820 320 820 460 {lab=na1}
N 820 320 880 320 {lab=na1}
T {as MWO} 835 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 350 0 1 {name=MCA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 350 0 0 {name=l13 lab=vss}
N 920 350 920 260 {lab=pd_h}
N 880 380 880 420 {lab=vss}
N 880 420 1080 420 {lab=vss}
T {as MCO} 930 365 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MSB1 l=0.45u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 1 {name=l14 lab=vddh}
N 1020 -30 1020 -80 {lab=vddh}
N 980 0 980 60 {lab=ipu}
N 1020 30 1020 120 {lab=source_nab1}
N 1020 120 1020 170 {lab=source_nab1}
C {lab_wire.sym} 1020 120 3 0 {name=l33 lab=source_nab1}
T {as MSO} 1035 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MWB1 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 1 {name=l15 lab=vddh}
N 980 200 980 260 {lab=pd_h}
N 920 260 980 260 {lab=pd_h}
N 980 260 1120 260 {lab=pd_h}
N 1020 230 1020 320 {lab=nab1}
N 1020 320 1020 460 {lab=nab1}
N 1020 320 1080 320 {lab=nab1}
T {as MWO} 1035 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 350 0 1 {name=MCB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 350 0 0 {name=l16 lab=vss}
N 1120 350 1120 260 {lab=pd_h}
N 1080 380 1080 420 {lab=vss}
N 1080 420 1280 420 {lab=vss}
T {as MCO} 1130 365 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MSA2 l=0.45u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 0 0 1 {name=l17 lab=vddh}
N 1220 -30 1220 -80 {lab=vddh}
N 1180 0 1180 60 {lab=ipu}
N 1220 30 1220 120 {lab=source_na2}
N 1220 120 1220 170 {lab=source_na2}
C {lab_wire.sym} 1220 120 3 0 {name=l34 lab=source_na2}
T {as MSO} 1235 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MWA2 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 200 0 1 {name=l18 lab=vddh}
N 1180 200 1180 260 {lab=pd_h}
N 1120 260 1180 260 {lab=pd_h}
N 1180 260 1320 260 {lab=pd_h}
N 1220 230 1220 320 {lab=na2}
N 1220 320 1220 460 {lab=na2}
N 1220 320 1280 320 {lab=na2}
T {as MWO} 1235 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 350 0 1 {name=MCA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 0 {name=l19 lab=vss}
N 1320 350 1320 260 {lab=pd_h}
N 1280 380 1280 420 {lab=vss}
N 1280 420 1480 420 {lab=vss}
T {as MCO} 1330 365 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MSB2 l=0.45u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=vddh}
N 1420 -30 1420 -80 {lab=vddh}
N 1380 0 1380 60 {lab=ipu}
N 1420 30 1420 120 {lab=source_nab2}
N 1420 120 1420 170 {lab=source_nab2}
C {lab_wire.sym} 1420 120 3 0 {name=l35 lab=source_nab2}
T {as MSO} 1435 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MWB2 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 200 0 1 {name=l21 lab=vddh}
N 1380 200 1380 260 {lab=pd_h}
N 1320 260 1380 260 {lab=pd_h}
N 1380 260 1520 260 {lab=pd_h}
N 1420 230 1420 320 {lab=nab2}
N 1420 320 1420 460 {lab=nab2}
N 1420 320 1480 320 {lab=nab2}
T {as MWO} 1435 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 350 0 1 {name=MCB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 350 0 0 {name=l22 lab=vss}
N 1520 350 1520 260 {lab=pd_h}
N 1480 380 1480 420 {lab=vss}
N 1480 420 1680 420 {lab=vss}
T {as MCO} 1530 365 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSA3 l=0.45u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 0 0 1 {name=l23 lab=vddh}
N 1620 -30 1620 -80 {lab=vddh}
N 1580 0 1580 60 {lab=ipu}
N 1620 30 1620 120 {lab=source_na3}
N 1620 120 1620 170 {lab=source_na3}
C {lab_wire.sym} 1620 120 3 0 {name=l36 lab=source_na3}
T {as MSO} 1635 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MWA3 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 200 0 1 {name=l24 lab=vddh}
N 1580 200 1580 260 {lab=pd_h}
N 1520 260 1580 260 {lab=pd_h}
N 1580 260 1720 260 {lab=pd_h}
N 1620 230 1620 320 {lab=na3}
N 1620 320 1620 460 {lab=na3}
N 1620 320 1680 320 {lab=na3}
T {as MWO} 1635 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 350 0 1 {name=MCA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 350 0 0 {name=l25 lab=vss}
N 1720 350 1720 260 {lab=pd_h}
N 1680 380 1680 420 {lab=vss}
N 1680 420 1880 420 {lab=vss}
T {as MCO} 1730 365 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MSB3 l=0.45u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 0 0 1 {name=l26 lab=vddh}
N 1820 -30 1820 -80 {lab=vddh}
N 1780 0 1780 60 {lab=ipu}
N 1820 30 1820 120 {lab=source_nab3}
N 1820 120 1820 170 {lab=source_nab3}
C {lab_wire.sym} 1820 120 3 0 {name=l37 lab=source_nab3}
T {as MSO} 1835 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MWB3 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 200 0 1 {name=l27 lab=vddh}
N 1780 200 1780 260 {lab=pd_h}
N 1720 260 1780 260 {lab=pd_h}
N 1780 260 1920 260 {lab=pd_h}
N 1820 230 1820 320 {lab=nab3}
N 1820 320 1820 460 {lab=nab3}
N 1820 320 1880 320 {lab=nab3}
T {as MWO} 1835 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 350 0 1 {name=MCB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 350 0 0 {name=l28 lab=vss}
N 1920 350 1920 260 {lab=pd_h}
N 1880 380 1880 420 {lab=vss}
T {as MCO} 1930 365 0 0 0.2 0.2 {}
