v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=supply}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=line}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=gnd}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=vbias}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=va}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=vb}
T {supply switch} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=Mupper spiceprefix=X model=sg13_hv_pmos w=100e-6 l=0.45e-6 ng=10 m=66}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {6.6 mm: 1.2 ohm on at ss, 85 C} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=Mlower spiceprefix=X model=sg13_hv_pmos w=100e-6 l=0.45e-6 ng=10 m=66}
C {devices/lab_pin.sym} 440 370 0 1 {name=l5 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 400 400 0 0 {name=l6 sig_type=std_logic lab=cascode_gate}
C {devices/lab_pin.sym} 440 430 0 1 {name=l7 sig_type=std_logic lab=supply}
C {devices/lab_pin.sym} 440 400 0 1 {name=l8 sig_type=std_logic lab=middle}
T {cascode in its own well, so neither device sees vcc when off} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=Ccascode spiceprefix=X model=cap_cmim w=70e-6 l=70e-6 m=27}
C {devices/lab_pin.sym} 840 370 0 1 {name=l9 sig_type=std_logic lab=cascode_gate}
C {devices/lab_pin.sym} 840 430 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {200 pF holds the cascode gate through the edges} 880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 660 0 0 {name=Rcascode_top spiceprefix=X model=rhigh w=0.5e-6 l=743e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 630 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 690 0 1 {name=l12 sig_type=std_logic lab=cascode_gate}
T {2.2 Mohm} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 660 0 0 {name=Rcascode_bottom spiceprefix=X model=rhigh w=0.5e-6 l=270e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l13 sig_type=std_logic lab=cascode_gate}
C {devices/lab_pin.sym} 420 690 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {0.8 Mohm, cascode gate at 0.27 vcc} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 660 0 0 {name=Rsupply_hold spiceprefix=X model=rhigh w=0.5e-6 l=676e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 630 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 840 690 0 1 {name=l16 sig_type=std_logic lab=supply}
T {2 Mohm holds the idle line near 3 Vbe, which shortens the wake-up} 880 590 0 0 0.2 0.2 {}
T {switch gate drive} 0 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 1120 0 0 {name=Rgate_up spiceprefix=X model=rhigh w=0.5e-6 l=10.1e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l18 sig_type=std_logic lab=switch_gate}
T {30 kohm holds the switch off} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1120 0 0 {name=Dlevel spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 440 1090 0 1 {name=l19 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l20 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l21 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 440 1120 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {one Vbe: gate drive near 3.1 V, and no NMOS drain reaches vcc} 460 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1120 0 0 {name=Rlevel_park spiceprefix=X model=rhigh w=0.5e-6 l=338e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 1090 0 1 {name=l23 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 840 1150 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {1 Mohm parks the level node under 3.4 V} 880 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1380 0 0 {name=Menable spiceprefix=X model=sg13_hv_nmos w=150e-6 l=0.45e-6 ng=15 m=1}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l25 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l26 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {150 um: halves the drop that Mcurrent's source takes from vbias; cut at once by en's fall} 40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1380 0 0 {name=Mcurrent spiceprefix=X model=sg13_hv_nmos w=1000e-6 l=0.45e-6 ng=100 m=1}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l29 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 400 1380 0 0 {name=l30 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l31 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 440 1380 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {1000 um: closes the switch near vbias 0.8 V, once the stack conducts} 460 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1380 0 0 {name=Renable spiceprefix=X model=rppd w=0.5e-6 l=12.8e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 1350 0 1 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 840 1410 0 1 {name=l34 sig_type=std_logic lab=enable_gate}
T {6.7 kohm: with Menable's gate, the 20 kohm and 50 um time constant} 880 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1640 0 0 {name=Renable_pull spiceprefix=X model=rhigh w=0.5e-6 l=67.6e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 1610 0 1 {name=l35 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {200 kohm: an open pin is off, and en's 3.6 V gives 3.48 V} 40 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1640 0 0 {name=Mgate_up spiceprefix=X model=sg13_hv_pmos w=400e-6 l=0.45e-6 ng=40 m=1}
C {devices/lab_pin.sym} 440 1610 0 1 {name=l37 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 400 1640 0 0 {name=l38 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 440 1670 0 1 {name=l39 sig_type=std_logic lab=switch_gate}
C {devices/lab_pin.sym} 440 1640 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {400 um: pulls the switch gate up within 2 ns} 460 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1640 0 0 {name=Ckick spiceprefix=X model=cap_cmim w=44.7e-6 l=44.7e-6 m=1}
C {devices/lab_pin.sym} 840 1610 0 1 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 840 1670 0 1 {name=l42 sig_type=std_logic lab=kick}
T {3 pF: en's fall turns Mgate_up on} 880 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=Rkick spiceprefix=X model=rppd w=1e-6 l=19e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 1870 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l44 sig_type=std_logic lab=kick}
T {5 kohm, kick lasts about 15 ns} 40 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1900 0 0 {name=Mkick_clamp spiceprefix=X model=sg13_hv_pmos w=40e-6 l=0.45e-6 ng=4 m=1}
C {devices/lab_pin.sym} 440 1870 0 1 {name=l45 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l46 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 440 1930 0 1 {name=l47 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 440 1900 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {holds the kick node near vcc at en's rise} 460 1830 0 0 0.2 0.2 {}
T {ladder from the line} 0 2240 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 2360 0 0 {name=Rtop spiceprefix=X model=rppd w=2e-6 l=2.199e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 2330 0 1 {name=l74 sig_type=std_logic lab=line}
C {devices/lab_pin.sym} 0 2390 0 1 {name=l75 sig_type=std_logic lab=vb}
T {320 ohm, sets vb and the line's load} 40 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2360 0 0 {name=Rmiddle spiceprefix=X model=rppd w=2e-6 l=1.227e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 2330 0 1 {name=l76 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 2390 0 1 {name=l77 sig_type=std_logic lab=shift_top}
T {194 ohm, with Qshift the vb share} 460 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2360 0 0 {name=Qshift spiceprefix=X model=npn13G2 Nx=2}
C {devices/lab_pin.sym} 860 2330 0 1 {name=l78 sig_type=std_logic lab=shift_top}
C {devices/lab_pin.sym} 820 2360 0 0 {name=l79 sig_type=std_logic lab=shift_base}
C {devices/lab_pin.sym} 860 2390 0 1 {name=l80 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 860 2360 0 1 {name=l81 sig_type=std_logic lab=gnd}
T {Vbe multiplier of 1.22: the level shift at a few tens of ohm} 880 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 2620 0 0 {name=Rshift_top spiceprefix=X model=rsil w=0.5e-6 l=255.1e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 2590 0 1 {name=l82 sig_type=std_logic lab=shift_top}
C {devices/lab_pin.sym} 0 2650 0 1 {name=l83 sig_type=std_logic lab=shift_base}
T {3.52 kohm of rsil, rising with heat against Qshift's Vbe} 40 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2620 0 0 {name=Rshift_base spiceprefix=X model=rppd w=1e-6 l=61.64e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 2590 0 1 {name=l84 sig_type=std_logic lab=shift_base}
C {devices/lab_pin.sym} 420 2650 0 1 {name=l85 sig_type=std_logic lab=va}
T {16 kohm of rppd, so the ratio holds over the resistor corners} 460 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2620 0 0 {name=Rbottom spiceprefix=X model=rppd w=10e-6 l=0.5773e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 2590 0 1 {name=l86 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 840 2650 0 1 {name=l87 sig_type=std_logic lab=bottom_tap}
T {22 ohm, sets the va share with the foot} 880 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2880 0 0 {name=Qfoot spiceprefix=X model=npn13G2 Nx=8}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l88 sig_type=std_logic lab=bottom_tap}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l89 sig_type=std_logic lab=foot_base}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l90 sig_type=std_logic lab=foot_middle}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l91 sig_type=std_logic lab=gnd}
T {Vbe multiplier of 1.58 over Dfoot: a 2 V foot at a few tens of ohm, each device under 1.6 V} 40 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 2880 0 0 {name=Rfoot_top spiceprefix=X model=rsil w=0.5e-6 l=339.1e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 2850 0 1 {name=l92 sig_type=std_logic lab=bottom_tap}
C {devices/lab_pin.sym} 420 2910 0 1 {name=l93 sig_type=std_logic lab=foot_base}
T {4.67 kohm of rsil, rising with heat against Qfoot's Vbe} 460 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2880 0 0 {name=Rfoot_base spiceprefix=X model=rppd w=1e-6 l=30.68e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 2850 0 1 {name=l94 sig_type=std_logic lab=foot_base}
C {devices/lab_pin.sym} 840 2910 0 1 {name=l95 sig_type=std_logic lab=foot_middle}
T {8 kohm of rppd, as Rshift_base} 880 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3140 0 0 {name=Dfoot spiceprefix=X model=npn13G2 Nx=8}
C {devices/lab_pin.sym} 20 3110 0 1 {name=l96 sig_type=std_logic lab=foot_middle}
C {devices/lab_pin.sym} -20 3140 0 0 {name=l97 sig_type=std_logic lab=foot_middle}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l98 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 3140 0 1 {name=l99 sig_type=std_logic lab=gnd}
T {one Vbe: va follows Q2's Vbe over heat} 40 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3140 0 0 {name=Rinject spiceprefix=X model=rppd w=2e-6 l=2.276e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 3110 0 1 {name=l100 sig_type=std_logic lab=supply}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l101 sig_type=std_logic lab=inject_anode}
T {330 ohm: 2.7 mA more in the foot, which keeps it stiff at every corner} 460 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 3140 0 0 {name=Dinject spiceprefix=X model=npn13G2 Nx=2}
C {devices/lab_pin.sym} 860 3110 0 1 {name=l102 sig_type=std_logic lab=inject_anode}
C {devices/lab_pin.sym} 820 3140 0 0 {name=l103 sig_type=std_logic lab=inject_anode}
C {devices/lab_pin.sym} 860 3170 0 1 {name=l104 sig_type=std_logic lab=bottom_tap}
C {devices/lab_pin.sym} 860 3140 0 1 {name=l105 sig_type=std_logic lab=gnd}
T {keeps the idle supply near 3 Vbe in power-down} 880 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=Cshift spiceprefix=X model=cap_cmim w=57.74e-6 l=57.74e-6 m=1}
C {devices/lab_pin.sym} 0 3370 0 1 {name=l106 sig_type=std_logic lab=shift_top}
C {devices/lab_pin.sym} 0 3430 0 1 {name=l107 sig_type=std_logic lab=va}
T {5 pF across Qshift: it takes the swing current, which in data passes Qshift's 0.6 mA and would cut it off} 40 3330 0 0 0.2 0.2 {}
