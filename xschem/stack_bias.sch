v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -40 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} 1440 1220 0 0 {name=p2 lab=supply}
C {devices/iopin.sym} 280 960 0 1 {name=p3 lab=line}
C {devices/iopin.sym} 80 780 0 1 {name=p4 lab=gnd}
C {devices/iopin.sym} 80 330 0 1 {name=p5 lab=en}
C {devices/iopin.sym} 720 520 0 1 {name=p6 lab=vbias}
C {devices/iopin.sym} 700 1540 0 0 {name=p7 lab=va}
C {devices/iopin.sym} 600 1100 0 0 {name=p8 lab=vb}
T {switch gate drive} 20 -150 0 0 0.4 0.4 {}
T {supply switch} 1060 -150 0 0 0.4 0.4 {}
T {ladder from the line} 0 850 0 0 0.4 0.4 {}
N 80 -40 1360 -40 {}
N 80 780 1040 780 {}
C {sg13g2_pr/rppd.sym} 200 110 0 0 {name=Rkick spiceprefix=X model=rppd w=1e-6 l=19e-6 m=1 b=0 body=gnd}
N 200 -40 200 80 {}
N 200 140 200 200 {}
T {5 kohm, kick lasts about 15 ns} 215 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 260 2 1 {name=Ckick spiceprefix=X model=cap_cmim w=44.7e-6 l=44.7e-6 m=1}
N 200 200 200 230 {}
N 200 290 200 330 {}
T {3 pF: en's fall turns
Mgate_up on} 320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 130 2 1 {name=Mkick_clamp spiceprefix=X model=sg13_hv_pmos w=40e-6 l=0.45e-6 ng=4 m=1}
N 420 100 420 -40 {}
N 380 130 380 70 {}
N 380 70 420 70 {}
N 420 160 420 200 {}
N 420 130 500 130 {}
C {devices/lab_pin.sym} 500 130 0 1 {name=l1 sig_type=std_logic lab=vcc}
T {holds the kick node near
vcc at en's rise} 435 -10 0 0 0.2 0.2 {}
N 200 200 600 200 {}
C {devices/lab_wire.sym} 300 200 0 0 {name=l2 sig_type=std_logic lab=kick}
N 80 330 200 330 {}
C {sg13g2_pr/rppd.sym} 200 410 0 0 {name=Renable spiceprefix=X model=rppd w=0.5e-6 l=12.8e-6 m=1 b=0 body=gnd}
N 200 330 200 380 {}
N 200 440 200 640 {}
N 200 640 800 640 {}
C {devices/lab_wire.sym} 500 640 0 0 {name=l3 sig_type=std_logic lab=enable_gate}
T {6.7 kohm: with Menable's gate,
the 20 kohm and 50 um time
constant} 215 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 700 0 0 {name=Renable_pull spiceprefix=X model=rhigh w=0.5e-6 l=67.6e-6 m=1 b=0 body=gnd}
N 200 640 200 670 {}
N 200 730 200 780 {}
T {200 kohm: an open pin is off,
and en's 3.6 V gives 3.48 V} 340 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=Mgate_up spiceprefix=X model=sg13_hv_pmos w=400e-6 l=0.45e-6 ng=40 m=1}
N 640 -40 640 170 {}
N 640 230 640 280 {}
N 640 280 840 280 {}
N 640 200 720 200 {}
C {devices/lab_pin.sym} 720 200 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {400 um: pulls the switch
gate up within 2 ns} 655 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 200 0 0 {name=Rgate_up spiceprefix=X model=rhigh w=0.5e-6 l=10.1e-6 m=1 b=0 body=gnd}
N 840 -40 840 170 {}
N 840 230 840 280 {}
T {30 kohm holds the switch off} 855 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 820 380 0 0 {name=Dlevel spiceprefix=X model=npn13G2 Nx=1}
N 840 280 840 350 {}
N 800 380 800 320 {}
N 800 320 840 320 {}
N 840 380 920 380 {}
C {devices/lab_pin.sym} 920 380 0 1 {name=l5 sig_type=std_logic lab=gnd}
T {one Vbe: gate drive near 3.1 V, and no
NMOS drain reaches vcc} 960 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 520 0 0 {name=Mcurrent spiceprefix=X model=sg13_hv_nmos w=1000e-6 l=0.45e-6 ng=100 m=1}
N 840 410 840 490 {}
N 720 520 800 520 {}
N 840 520 920 520 {}
C {devices/lab_pin.sym} 920 520 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {1000 um: closes the switch near vbias
0.8 V, once the stack conducts} 640 470 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 650 0 0 {name=Rlevel_park spiceprefix=X model=rhigh w=0.5e-6 l=338e-6 m=1 b=0 body=gnd}
N 840 450 1040 450 {}
N 1040 450 1040 620 {}
C {devices/lab_wire.sym} 960 450 0 0 {name=l7 sig_type=std_logic lab=level}
N 1040 680 1040 780 {}
T {1 Mohm parks the level node
under 3.4 V} 1055 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 640 0 0 {name=Menable spiceprefix=X model=sg13_hv_nmos w=150e-6 l=0.45e-6 ng=15 m=1}
N 840 550 840 610 {}
C {devices/lab_pin.sym} 840 580 0 1 {name=l8 sig_type=std_logic lab=drive}
N 840 640 920 640 {}
C {devices/lab_pin.sym} 920 640 0 1 {name=l9 sig_type=std_logic lab=gnd}
N 840 670 840 780 {}
T {150 um: halves the drop that
Mcurrent's source takes from vbias;
cut at once by en's fall} 760 570 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 280 0 0 {name=Mupper spiceprefix=X model=sg13_hv_pmos w=100e-6 l=0.45e-6 ng=10 m=66}
N 1360 -40 1360 250 {}
N 840 280 1320 280 {}
C {devices/lab_wire.sym} 1160 280 0 0 {name=l10 sig_type=std_logic lab=switch_gate}
N 1360 280 1440 280 {}
C {devices/lab_pin.sym} 1440 280 0 1 {name=l11 sig_type=std_logic lab=vcc}
T {6.6 mm: 1.2 ohm on at ss, 85 C} 1300 230 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 440 0 0 {name=Mlower spiceprefix=X model=sg13_hv_pmos w=100e-6 l=0.45e-6 ng=10 m=66}
N 1360 310 1360 410 {}
C {devices/lab_pin.sym} 1360 360 0 0 {name=l12 sig_type=std_logic lab=middle}
N 1360 440 1440 440 {}
C {devices/lab_pin.sym} 1440 440 0 1 {name=l13 sig_type=std_logic lab=middle}
T {cascode in its own well, so neither
device sees vcc when off} 1300 392 0 1 0.2 0.2 {}
N 1320 440 1280 440 {}
N 1280 440 1280 1040 {}
N 1360 470 1360 1220 {}
N 1360 1220 1440 1220 {}
C {sg13g2_pr/rhigh.sym} 1140 980 0 0 {name=Rcascode_top spiceprefix=X model=rhigh w=0.5e-6 l=743e-6 m=1 b=0 body=gnd}
N 1140 920 1140 950 {}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l14 sig_type=std_logic lab=vcc}
N 1140 1010 1140 1040 {}
N 1140 1040 1280 1040 {}
C {devices/lab_wire.sym} 1260 1040 0 0 {name=l15 sig_type=std_logic lab=cascode_gate}
T {2.2 Mohm} 1155 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1140 1100 0 0 {name=Rcascode_bottom spiceprefix=X model=rhigh w=0.5e-6 l=270e-6 m=1 b=0 body=gnd}
N 1140 1040 1140 1070 {}
N 1140 1130 1140 1160 {}
C {devices/lab_pin.sym} 1140 1160 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {0.8 Mohm, cascode gate
at 0.27 vcc} 1155 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 1100 0 0 {name=Ccascode spiceprefix=X model=cap_cmim w=70e-6 l=70e-6 m=27}
N 1140 1040 980 1040 {}
N 980 1040 980 1070 {}
N 980 1130 980 1160 {}
C {devices/lab_pin.sym} 980 1160 0 1 {name=l17 sig_type=std_logic lab=gnd}
T {200 pF holds the
cascode gate through
the edges} 995 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 760 1160 0 0 {name=Rsupply_hold spiceprefix=X model=rhigh w=0.5e-6 l=676e-6 m=1 b=0 body=gnd}
N 760 1100 760 1130 {}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l18 sig_type=std_logic lab=vcc}
N 760 1190 760 1220 {}
N 760 1220 1100 1220 {}
N 1100 1220 1360 1220 {}
T {2 Mohm holds the idle line near 3
Vbe, which shortens the wake-up} 775 1235 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1030 0 0 {name=Rtop spiceprefix=X model=rppd w=2e-6 l=2.199e-6 m=1 b=0 body=gnd}
N 280 960 400 960 {}
N 400 960 400 1000 {}
N 400 1060 400 1100 {}
N 400 1100 600 1100 {}
T {320 ohm, sets vb and
the line's load} 368 1015 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1170 0 0 {name=Rmiddle spiceprefix=X model=rppd w=2e-6 l=1.227e-6 m=1 b=0 body=gnd}
N 400 1100 400 1140 {}
N 400 1200 400 1260 {}
T {194 ohm, with Qshift
the vb share} 368 1155 0 1 0.2 0.2 {}
N 160 1260 400 1260 {}
N 400 1260 600 1260 {}
C {devices/lab_wire.sym} 590 1260 0 0 {name=l19 sig_type=std_logic lab=shift_top}
C {sg13g2_pr/rsil.sym} 160 1340 0 0 {name=Rshift_top spiceprefix=X model=rsil w=0.5e-6 l=255.1e-6 m=1 b=0 body=gnd}
N 160 1260 160 1310 {}
N 160 1370 160 1400 {}
T {3.52 kohm of rsil, rising with
heat against Qshift's Vbe} 125 1325 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 1460 0 0 {name=Rshift_base spiceprefix=X model=rppd w=1e-6 l=47.79e-6 m=1 b=0 body=gnd}
N 160 1400 160 1430 {}
N 160 1490 160 1540 {}
T {12.4 kohm of rppd, so the ratio
holds over the resistor corners} 125 1445 0 1 0.2 0.2 {}
N 160 1400 360 1400 {}
C {devices/lab_wire.sym} 350 1400 0 0 {name=l20 sig_type=std_logic lab=shift_base}
C {sg13g2_pr/npn13G2.sym} 380 1400 0 0 {name=Qshift spiceprefix=X model=npn13G2 Nx=2}
N 400 1260 400 1370 {}
N 400 1430 400 1540 {}
N 400 1400 460 1400 {}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l21 sig_type=std_logic lab=gnd}
T {Vbe multiplier of 1.28:
the level shift at a few
tens of ohm} 420 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=Cshift spiceprefix=X model=cap_cmim w=57.74e-6 l=57.74e-6 m=1}
N 600 1260 600 1370 {}
N 600 1430 600 1540 {}
T {5 pF across Qshift: it takes the swing
current, which in data passes Qshift's
0.6 mA and would cut it off} 760 1380 0 0 0.2 0.2 {}
N 160 1540 400 1540 {}
N 400 1540 600 1540 {}
N 600 1540 700 1540 {}
C {sg13g2_pr/rppd.sym} 400 1610 0 0 {name=Rbottom spiceprefix=X model=rppd w=10e-6 l=0.5773e-6 m=1 b=0 body=gnd}
N 400 1540 400 1580 {}
N 400 1640 400 1680 {}
T {22 ohm, sets the va share
with the foot} 368 1595 0 1 0.2 0.2 {}
N 160 1680 400 1680 {}
N 400 1680 1100 1680 {}
C {devices/lab_wire.sym} 800 1680 0 0 {name=l22 sig_type=std_logic lab=bottom_tap}
C {sg13g2_pr/rsil.sym} 160 1760 0 0 {name=Rfoot_top spiceprefix=X model=rsil w=0.5e-6 l=339.1e-6 m=1 b=0 body=gnd}
N 160 1680 160 1730 {}
N 160 1790 160 1820 {}
T {4.67 kohm of rsil, rising with
heat against Qfoot's Vbe} 125 1745 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 1880 0 0 {name=Rfoot_base spiceprefix=X model=rppd w=1e-6 l=30.68e-6 m=1 b=0 body=gnd}
N 160 1820 160 1850 {}
N 160 1910 160 1960 {}
T {8 kohm of rppd, as Rshift_base} 125 1870 0 1 0.2 0.2 {}
N 160 1820 360 1820 {}
C {devices/lab_wire.sym} 350 1820 0 0 {name=l23 sig_type=std_logic lab=foot_base}
C {sg13g2_pr/npn13G2.sym} 380 1820 0 0 {name=Qfoot spiceprefix=X model=npn13G2 Nx=8}
N 400 1680 400 1790 {}
N 400 1850 400 1960 {}
N 400 1820 460 1820 {}
C {devices/lab_pin.sym} 460 1820 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {Vbe multiplier of 1.58 over Dfoot:
a 2 V foot at a few tens of ohm,
each device under 1.6 V} 420 1715 0 0 0.2 0.2 {}
N 160 1960 400 1960 {}
C {devices/lab_wire.sym} 350 1960 0 0 {name=l25 sig_type=std_logic lab=foot_middle}
C {sg13g2_pr/npn13G2.sym} 380 2040 0 0 {name=Dfoot spiceprefix=X model=npn13G2 Nx=8}
N 400 1960 400 2010 {}
N 360 2040 360 1990 {}
N 360 1990 400 1990 {}
N 400 2040 460 2040 {}
C {devices/lab_pin.sym} 460 2040 0 1 {name=l26 sig_type=std_logic lab=gnd}
N 400 2070 400 2110 {}
C {devices/lab_pin.sym} 400 2110 0 0 {name=l27 sig_type=std_logic lab=gnd}
T {one Vbe: va follows Q2's Vbe over heat} 540 2034 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1460 0 0 {name=Rinject spiceprefix=X model=rppd w=2e-6 l=3.2e-6 m=1 b=0 body=gnd}
N 1100 1220 1100 1430 {}
N 1100 1490 1100 1550 {}
C {devices/lab_pin.sym} 1100 1505 0 0 {name=l28 sig_type=std_logic lab=inject_anode}
T {450 ohm: 2 mA more in the foot, which keeps
it stiff at every corner; more costs lp_ratio} 1270 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1580 0 0 {name=Dinject spiceprefix=X model=npn13G2 Nx=2}
N 1060 1580 1060 1525 {}
N 1060 1525 1100 1525 {}
N 1100 1580 1160 1580 {}
C {devices/lab_pin.sym} 1160 1580 0 1 {name=l29 sig_type=std_logic lab=gnd}
N 1100 1610 1100 1680 {}
T {one Vbe off the drop across Rinject,
so a smaller resistor sets its current} 1220 1574 0 0 0.2 0.2 {}
