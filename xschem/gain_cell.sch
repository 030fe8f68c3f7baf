v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gain_cell} -360 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=va}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=vb}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=gnd}

C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=b3}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=n2}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {Nx 10: data peaks near 29 mA stay under 3 mA per emitter} 60 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=n2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=b2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=gnd}
T {equal to Q3 for equal Vbe} 60 160 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=e1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=gnd}
T {equal to Q3, input tap of the line} 60 360 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=Re w=40e-6 l=2.255e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l13 lab=e1}
C {devices/lab_pin.sym} 200 430 0 1 {name=l14 lab=gnd}
T {16.4 ohm of rppd: near flat over heat and corner, where rsil rises 34 %} 230 390 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=Ce model=cap_cmim w=8.165e-6 l=8.165e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 1 {name=l23 lab=e1}
C {devices/lab_pin.sym} 200 630 0 1 {name=l24 lab=gnd}
T {100 fF: lifts the gain above 20 GHz, which the swinging upper nodes take} 230 590 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R3 w=1e-6 l=2.051e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l15 lab=vb}
C {devices/lab_pin.sym} -200 30 0 0 {name=l16 lab=b3}
T {600 ohm: vb below a few GHz, C3top above} -420 40 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=C3 model=cap_cmim w=5.774e-6 l=5.774e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l17 lab=b3}
C {devices/lab_pin.sym} -100 30 0 0 {name=l18 lab=gnd}
T {50 fF, lower plate of the b3 divider} -90 40 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=C3top model=cap_cmim w=5.831e-6 l=5.831e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} -300 -170 0 0 {name=l26 lab=b3}
T {51 fF: b3 follows this cell's own collector above a few GHz, at the ladder's vb share} -270 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=R2 w=1e-6 l=2.051e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 170 0 0 {name=l19 lab=va}
C {devices/lab_pin.sym} -200 230 0 0 {name=l20 lab=b2}
T {600 ohm, as R3} -420 240 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -100 200 0 0 {name=C2 model=cap_cmim w=7.528e-6 l=7.528e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 170 0 0 {name=l21 lab=b2}
C {devices/lab_pin.sym} -100 230 0 0 {name=l22 lab=gnd}
T {85 fF, lower plate of the b2 divider} -90 240 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -300 -400 0 0 {name=C2top model=cap_cmim w=2.066e-6 l=2.066e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l28 lab=b2}
T {6 fF: b2 at the ladder's va share above a few GHz} -270 -410 0 0 0.2 0.2 {}
