v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gain_cell} -760 -820 0 0 0.4 0.4 {}
C {devices/iopin.sym} -760 250 0 1 {name=p1 lab=in}
C {devices/iopin.sym} 80 -720 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -240 0 1 {name=p3 lab=va}
C {devices/iopin.sym} -200 -640 0 1 {name=p4 lab=vb}
C {devices/iopin.sym} -760 520 0 1 {name=p5 lab=gnd}
N -760 -720 -400 -720 {}
N -400 -720 0 -720 {}
N 0 -720 80 -720 {}
N -760 -720 -760 -250 {}
C {sg13g2_pr/npn13G2.sym} -20 -450 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
N 0 -480 0 -720 {}
N 0 -450 80 -450 {}
C {devices/lab_pin.sym} 80 -450 0 1 {name=l1 sig_type=std_logic lab=gnd}
T {Nx 10: data peaks near 29 mA stay
under 3 mA per emitter} 140 -466 0 0 0.2 0.2 {}
N 0 -420 0 -80 {}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l2 sig_type=std_logic lab=n2}
C {sg13g2_pr/npn13G2.sym} -20 -50 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
N 0 -50 80 -50 {}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l3 sig_type=std_logic lab=gnd}
T {equal to Q3 for equal Vbe} 140 -56 0 0 0.2 0.2 {}
N 0 -20 0 220 {}
C {devices/lab_pin.sym} 0 100 0 1 {name=l4 sig_type=std_logic lab=n1}
C {sg13g2_pr/npn13G2.sym} -20 250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
N -760 250 -40 250 {}
N 0 250 80 250 {}
C {devices/lab_pin.sym} 80 250 0 1 {name=l5 sig_type=std_logic lab=gnd}
T {equal to Q3, input tap of the line} 140 244 0 0 0.2 0.2 {}
N 0 280 0 330 {}
N 0 330 0 400 {}
N 0 330 260 330 {}
C {devices/lab_wire.sym} 140 330 0 0 {name=l6 sig_type=std_logic lab=e1}
C {sg13g2_pr/rppd.sym} 0 430 0 0 {name=Re w=40e-6 l=2.255e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 460 0 520 {}
T {16.4 ohm of rppd: near flat over heat
and corner, where rsil rises 34 %} -300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 430 0 0 {name=Ce model=cap_cmim w=6.83e-6 l=6.83e-6 m=1 spiceprefix=X}
N 260 330 260 400 {}
N 260 460 260 520 {}
T {70 fF: lifts the gain above 20 GHz,
which the swinging upper nodes take;
100 fF took mu under 1 near 67 GHz} 280 345 0 0 0.2 0.2 {}
N -760 520 0 520 {}
N 0 520 260 520 {}
C {sg13g2_pr/cap_cmim.sym} -400 -620 2 1 {name=C3top model=cap_cmim w=5.83e-6 l=5.83e-6 m=1 spiceprefix=X}
N -400 -720 -400 -650 {}
N -400 -590 -400 -450 {}
T {51 fF: b3 follows this cell's own
collector above a few GHz, at the
ladder's vb share} -740 -645 0 0 0.2 0.2 {}
N -400 -450 -200 -450 {}
N -200 -450 -40 -450 {}
C {devices/lab_wire.sym} -80 -450 0 0 {name=l7 sig_type=std_logic lab=b3}
C {sg13g2_pr/cap_cmim.sym} -400 -370 0 0 {name=C3 model=cap_cmim w=5.775e-6 l=5.775e-6 m=1 spiceprefix=X}
N -400 -450 -400 -400 {}
N -400 -340 -400 -310 {}
C {devices/lab_pin.sym} -400 -310 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {50 fF, lower plate of the b3 divider} -740 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -530 0 0 {name=R3 w=1e-6 l=2.05e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -200 -640 -200 -560 {}
N -200 -500 -200 -450 {}
T {600 ohm: vb below a
few GHz, C3top above} -185 -625 0 0 0.2 0.2 {}
N -760 -250 -400 -250 {}
C {sg13g2_pr/cap_cmim.sym} -400 -160 2 1 {name=C2top model=cap_cmim w=2.065e-6 l=2.065e-6 m=1 spiceprefix=X}
N -400 -250 -400 -190 {}
N -400 -130 -400 -50 {}
T {6 fF: b2 at the ladder's va share
above a few GHz} -740 -185 0 0 0.2 0.2 {}
N -400 -50 -200 -50 {}
N -200 -50 -40 -50 {}
C {devices/lab_wire.sym} -80 -50 0 0 {name=l9 sig_type=std_logic lab=b2}
C {sg13g2_pr/cap_cmim.sym} -400 30 0 0 {name=C2 model=cap_cmim w=7.53e-6 l=7.53e-6 m=1 spiceprefix=X}
N -400 -50 -400 0 {}
N -400 60 -400 90 {}
C {devices/lab_pin.sym} -400 90 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {85 fF, lower plate of the b2 divider} -740 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -130 0 0 {name=R2 w=1e-6 l=2.05e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -200 -240 -200 -160 {}
N -200 -100 -200 -50 {}
T {600 ohm, as R3} -185 -220 0 0 0.2 0.2 {}
