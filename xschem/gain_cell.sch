v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gain_cell} -360 -670 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 250 0 1 {name=p1 lab=in}
C {devices/iopin.sym} 60 -510 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -360 -200 0 1 {name=p3 lab=va}
C {devices/iopin.sym} -360 -550 0 1 {name=p4 lab=vb}
C {devices/iopin.sym} -360 450 0 1 {name=p5 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -20 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
N 0 -400 80 -400 {}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l1 sig_type=std_logic lab=gnd}
T {Nx 8: 14 mA at 1.75 mA per emitter} 140 -406 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 -50 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
N 0 -50 80 -50 {}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l2 sig_type=std_logic lab=gnd}
T {equal to Q3 for equal Vbe} 140 -56 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
N 0 250 80 250 {}
C {devices/lab_pin.sym} 80 250 0 1 {name=l3 sig_type=std_logic lab=gnd}
T {equal to Q3, input tap of the line} 140 244 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 370 0 0 {name=Re w=40e-6 l=2.255e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {16.4 ohm of rppd: near flat over heat and corner,
where rsil rises 34 %} 150 350 0 0 0.2 0.2 {}
N 0 -430 0 -510 {}
N 0 -510 60 -510 {}
N 0 -370 0 -80 {}
C {devices/lab_pin.sym} 0 -225 0 1 {name=l4 sig_type=std_logic lab=n2}
N 0 -20 0 220 {}
C {devices/lab_pin.sym} 0 100 0 1 {name=l5 sig_type=std_logic lab=n1}
N 0 280 0 340 {}
C {devices/lab_pin.sym} 0 310 0 1 {name=l6 sig_type=std_logic lab=e1}
N 0 400 0 450 {}
N -360 450 0 450 {}
N -360 250 -40 250 {}
C {sg13g2_pr/rppd.sym} -140 -490 0 0 {name=R3 w=2e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -260 -340 0 0 {name=C3 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
N -360 -550 -140 -550 {}
N -140 -550 -140 -520 {}
N -140 -460 -140 -400 {}
N -260 -400 -40 -400 {}
N -260 -400 -260 -370 {}
N -260 -310 -260 -290 {}
C {devices/lab_pin.sym} -260 -290 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_wire.sym} -60 -400 0 0 {name=l8 sig_type=std_logic lab=b3}
T {100 ohm: small drop of base current} -350 -510 0 0 0.2 0.2 {}
T {12 fF: equal shares at 10 GHz
with Ccb of Q3 and the drawn
base wiring} -230 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -140 -140 0 0 {name=R2 w=2e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -260 10 0 0 {name=C2 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
N -360 -200 -140 -200 {}
N -140 -200 -140 -170 {}
N -140 -110 -140 -50 {}
N -260 -50 -40 -50 {}
N -260 -50 -260 -20 {}
N -260 40 -260 60 {}
C {devices/lab_pin.sym} -260 60 0 0 {name=l9 sig_type=std_logic lab=gnd}
C {devices/lab_wire.sym} -60 -50 0 0 {name=l10 sig_type=std_logic lab=b2}
T {100 ohm: small drop of base current} -350 -160 0 0 0.2 0.2 {}
T {85 fF: equal 10 GHz shares with
the 16.4 ohm Re and the drawn
wiring} -230 50 0 0 0.2 0.2 {}
