v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {SPAD pixel: quench, recharge, sense inverter and five open drains} -520 -420 0 0 0.4 0.4 {}
C {iopin.sym} -520 -120 0 1 {name=p1 lab=spad}
C {ipin.sym} -520 -300 0 0 {name=p2 lab=nrech_h}
C {ipin.sym} -520 -340 0 0 {name=p3 lab=vq_h}
C {iopin.sym} 340 -60 3 0 {name=p4 lab=nout}
C {iopin.sym} 480 -60 3 0 {name=p5 lab=bit0}
C {iopin.sym} 620 -60 3 0 {name=p6 lab=bit1}
C {iopin.sym} 760 -60 3 0 {name=p7 lab=bit2}
C {iopin.sym} 900 -60 3 0 {name=p8 lab=bit3}
C {iopin.sym} -520 -380 0 1 {name=p9 lab=vddh}
C {iopin.sym} -520 260 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=MQ l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=MR l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -520 -340 -320 -340 {lab=vq_h}
N -320 -340 -320 -200 {lab=vq_h}
N -520 -300 -120 -300 {lab=nrech_h}
N -120 -300 -120 -200 {lab=nrech_h}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=vddh}
C {lab_pin.sym} -280 -200 0 1 {name=l2 lab=vddh}
C {lab_pin.sym} -80 -230 0 1 {name=l3 lab=vddh}
C {lab_pin.sym} -80 -200 0 1 {name=l4 lab=vddh}
N -280 -170 -280 -120 {lab=spad}
N -80 -170 -80 -120 {lab=spad}
N -520 -120 -280 -120 {lab=spad}
N -280 -120 -80 -120 {lab=spad}
T {MQ: long and narrow, about 100 nA
from vq_h, under 5 uA fully on
at fast} -500 -80 0 0 0.2 0.2 {}
T {MR: recharges about 120 fF to
90% of excess bias in 1.4 ns
at slow} -260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MSP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -40 0 0 {name=MSN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -80 -120 80 -120 {lab=spad}
N 80 -200 80 -120 {lab=spad}
N 80 -120 80 -40 {lab=spad}
N 120 -170 120 -120 {lab=fire}
N 120 -120 120 -70 {lab=fire}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=vddh}
C {lab_pin.sym} 120 -200 0 1 {name=l6 lab=vddh}
C {lab_pin.sym} 120 -10 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -40 0 1 {name=l8 lab=vss}
T {MSP: 8x MSN puts the trip near
0.6 VDDH, drives five gates.
MSN: small, so the inverter
trips early} 20 -340 0 0 0.2 0.2 {}
N 120 -120 240 -120 {lab=fire}
N 240 -120 240 170 {lab=fire}
C {lab_wire.sym} 200 -120 0 0 {name=l9 lab=fire}
N 240 170 300 170 {lab=fire}
N 300 170 440 170 {lab=fire}
N 440 170 580 170 {lab=fire}
N 580 170 720 170 {lab=fire}
N 720 170 860 170 {lab=fire}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 100 0 0 {name=MP l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 300 100 300 170 {lab=fire}
N 340 70 340 -60 {lab=nout}
C {lab_pin.sym} 340 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 340 100 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 100 0 0 {name=MA0 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 100 440 170 {lab=fire}
N 480 70 480 -60 {lab=bit0}
C {lab_pin.sym} 480 130 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 480 100 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MA1 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 100 580 170 {lab=fire}
N 620 70 620 -60 {lab=bit1}
C {lab_pin.sym} 620 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 100 0 0 {name=MA2 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 100 720 170 {lab=fire}
N 760 70 760 -60 {lab=bit2}
C {lab_pin.sym} 760 130 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 760 100 0 1 {name=l17 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 100 0 0 {name=MA3 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 100 860 170 {lab=fire}
N 900 70 900 -60 {lab=bit3}
C {lab_pin.sym} 900 130 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 900 100 0 1 {name=l19 lab=vss}
T {MP, MA0 to MA3: pull a 140 fF line below 0.4 VDDH in 0.3 ns
at slow. Two fingers halve the drain load on the line.} 300 200 0 0 0.2 0.2 {}
