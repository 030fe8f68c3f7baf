v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=gnd}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=hs}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=vbias}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=iref}
T {internal rail} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 60 0 0 {name=Qrail spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {one Vbe below vcc keeps every PMOS under 3.6 V} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 60 0 0 {name=Rbleed spiceprefix=X model=rhigh w=0.5e-6 l=338e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 420 90 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {1 Mohm bleed holds the rail near 3.4 V in power-down} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 60 0 0 {name=Crail spiceprefix=X model=cap_cmim w=52e-6 l=52e-6 m=1}
C {devices/lab_pin.sym} 840 30 0 1 {name=l7 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 840 90 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {4 pF holds the rail through wake-up} 880 -10 0 0 0.2 0.2 {}
T {logic pins} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=Ren spiceprefix=X model=rppd w=0.5e-6 l=38.5e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 290 0 1 {name=l9 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 0 350 0 1 {name=l10 sig_type=std_logic lab=enable_gate}
T {20 kohm series} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 320 0 0 {name=Ren_pull spiceprefix=X model=rhigh w=0.5e-6 l=147e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 290 0 1 {name=l11 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 420 350 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {400 kohm, open pin is off; gate at 0.95 of the pin} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=Rhs spiceprefix=X model=rppd w=0.5e-6 l=38.5e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 290 0 1 {name=l13 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 840 350 0 1 {name=l14 sig_type=std_logic lab=range_gate}
T {20 kohm series} 880 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 320 0 0 {name=Rhs_pull spiceprefix=X model=rhigh w=0.5e-6 l=147e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l15 sig_type=std_logic lab=range_gate}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {400 kohm, open pin is low-power} 1300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=Mdisable spiceprefix=X model=sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l17 sig_type=std_logic lab=disable}
C {devices/lab_pin.sym} -20 580 0 0 {name=l18 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 580 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {inverts en} 40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 580 0 0 {name=Rdisable spiceprefix=X model=rhigh w=0.5e-6 l=73.5e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 550 0 1 {name=l21 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 420 610 0 1 {name=l22 sig_type=std_logic lab=disable}
T {200 kohm pull-up} 460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 580 0 0 {name=Mrange spiceprefix=X model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1}
C {devices/lab_pin.sym} 860 550 0 1 {name=l23 sig_type=std_logic lab=range_low}
C {devices/lab_pin.sym} 820 580 0 0 {name=l24 sig_type=std_logic lab=range_gate}
C {devices/lab_pin.sym} 860 610 0 1 {name=l25 sig_type=std_logic lab=range_source}
C {devices/lab_pin.sym} 860 580 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {inverts hs} 880 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 580 0 0 {name=Mrange_enable spiceprefix=X model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l27 sig_type=std_logic lab=range_source}
C {devices/lab_pin.sym} 1240 580 0 0 {name=l28 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1280 580 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {no current in power-down} 1300 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 840 0 0 {name=Rrange spiceprefix=X model=rhigh w=0.5e-6 l=73.5e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 810 0 1 {name=l31 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 0 870 0 1 {name=l32 sig_type=std_logic lab=range_low}
T {200 kohm pull-up} 40 770 0 0 0.2 0.2 {}
T {reference, Vbe over 18.75 kohm, fed from the en pin} 0 980 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 1100 0 0 {name=Rfeed spiceprefix=X model=rhigh w=0.5e-6 l=8.35e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l33 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l34 sig_type=std_logic lab=reference_gate}
T {25 kohm, about 55 uA when en is high, fast start} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1100 0 0 {name=Dcollector spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l35 sig_type=std_logic lab=reference_gate}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l36 sig_type=std_logic lab=reference_gate}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l37 sig_type=std_logic lab=sense_collector}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {one Vbe drop holds the sensing npn near 1 V} 460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1100 0 0 {name=Qsense spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l39 sig_type=std_logic lab=sense_collector}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l40 sig_type=std_logic lab=reference_base}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l41 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {its Vbe sets the reference} 880 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1100 0 0 {name=Mreference spiceprefix=X model=sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l43 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l44 sig_type=std_logic lab=reference_gate}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l45 sig_type=std_logic lab=reference_base}
C {devices/lab_pin.sym} 1280 1100 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {follower closing the Vbe loop} 1300 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=Rreference spiceprefix=X model=rppd w=1e-6 l=72.1e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l47 sig_type=std_logic lab=reference_base}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {18.75 kohm sets 40 uA} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1360 0 0 {name=Mmirror spiceprefix=X model=sg13_hv_pmos w=4e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 440 1390 0 1 {name=l49 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 400 1360 0 0 {name=l50 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l51 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 440 1360 0 1 {name=l52 sig_type=std_logic lab=rail}
T {mirror input, short L for a fast gate} 460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1360 0 0 {name=Mpark spiceprefix=X model=sg13_hv_pmos w=0.45e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 860 1390 0 1 {name=l53 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 820 1360 0 0 {name=l54 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l55 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 860 1360 0 1 {name=l56 sig_type=std_logic lab=rail}
T {parks the mirror off; small, so en does not kick the gate above the rail} 880 1290 0 0 0.2 0.2 {}
T {replica of Q1} 0 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1620 0 0 {name=Mlow spiceprefix=X model=sg13_hv_pmos w=1.9e-6 l=0.5e-6 ng=1 m=10}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l57 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l58 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l59 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l60 sig_type=std_logic lab=rail}
T {190 uA, low-power leg} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1620 0 0 {name=Mrange_switch spiceprefix=X model=sg13_hv_pmos w=30e-6 l=0.45e-6 ng=3 m=1}
C {devices/lab_pin.sym} 440 1650 0 1 {name=l61 sig_type=std_logic lab=high_leg}
C {devices/lab_pin.sym} 400 1620 0 0 {name=l62 sig_type=std_logic lab=range_low}
C {devices/lab_pin.sym} 440 1590 0 1 {name=l63 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 440 1620 0 1 {name=l64 sig_type=std_logic lab=rail}
T {opens the high-swing leg} 460 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1620 0 0 {name=Mhigh spiceprefix=X model=sg13_hv_pmos w=2e-6 l=0.5e-6 ng=1 m=11}
C {devices/lab_pin.sym} 860 1650 0 1 {name=l65 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l66 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 860 1590 0 1 {name=l67 sig_type=std_logic lab=high_leg}
C {devices/lab_pin.sym} 860 1620 0 1 {name=l68 sig_type=std_logic lab=rail}
T {220 uA more for high-swing} 880 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1620 0 0 {name=Mlevel spiceprefix=X model=sg13_hv_nmos w=40e-6 l=0.45e-6 ng=4 m=1}
C {devices/lab_pin.sym} 1280 1590 0 1 {name=l69 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 1240 1620 0 0 {name=l70 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 1280 1650 0 1 {name=l71 sig_type=std_logic lab=replica_base}
C {devices/lab_pin.sym} 1280 1620 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {matches the follower's Vgs} 1300 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1880 0 0 {name=Qreplica spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l73 sig_type=std_logic lab=replica_base}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l74 sig_type=std_logic lab=replica_base}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l75 sig_type=std_logic lab=replica_emitter}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {Q1 at 1/34 of its current} 40 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 1880 0 0 {name=Rreplica spiceprefix=X model=rsil w=2e-6 l=196.8e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 1850 0 1 {name=l77 sig_type=std_logic lab=replica_emitter}
C {devices/lab_pin.sym} 420 1910 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {690 ohm, trimmed for 14 mA a cell at tt} 460 1810 0 0 0.2 0.2 {}
T {vbias follower and decoupling} 0 2020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2140 0 0 {name=Mfollower_off spiceprefix=X model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l79 sig_type=std_logic lab=follower_clamp}
C {devices/lab_pin.sym} -20 2140 0 0 {name=l80 sig_type=std_logic lab=disable}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l81 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 2140 0 1 {name=l82 sig_type=std_logic lab=gnd}
T {keeps the follower off in power-down} 40 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 2140 0 0 {name=Dfollower_off spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 440 2110 0 1 {name=l83 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 400 2140 0 0 {name=l84 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l85 sig_type=std_logic lab=follower_clamp}
C {devices/lab_pin.sym} 440 2140 0 1 {name=l86 sig_type=std_logic lab=gnd}
T {leaves the gate one small Vbe up, so no PMOS drain sees the whole rail} 460 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2140 0 0 {name=Mfollower spiceprefix=X model=sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 m=1}
C {devices/lab_pin.sym} 860 2110 0 1 {name=l87 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 820 2140 0 0 {name=l88 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 860 2170 0 1 {name=l89 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 860 2140 0 1 {name=l90 sig_type=std_logic lab=gnd}
T {wide, charges vbias in about 5 ns} 880 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2140 0 0 {name=Rsink spiceprefix=X model=rppd w=2e-6 l=25.2e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1260 2110 0 1 {name=l91 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1260 2170 0 1 {name=l92 sig_type=std_logic lab=gnd}
T {3.3 kohm, follower bias and power-down discharge over 70 ns} 1300 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=Cvbias spiceprefix=X model=cap_cmim w=70e-6 l=70e-6 m=3}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l93 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l94 sig_type=std_logic lab=gnd}
T {22 pF, AC ground for the input termination} 40 2330 0 0 0.2 0.2 {}
T {iref, held on while vbias is up} 0 2540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2660 0 0 {name=Msense spiceprefix=X model=sg13_hv_nmos w=8e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l95 sig_type=std_logic lab=sense_gate}
C {devices/lab_pin.sym} -20 2660 0 0 {name=l96 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l97 sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} 20 2660 0 1 {name=l98 sig_type=std_logic lab=gnd}
T {conducts until the stack current has gone} 40 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2660 0 0 {name=Rsense spiceprefix=X model=rppd w=1e-6 l=15.1e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l99 sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} 420 2690 0 1 {name=l100 sig_type=std_logic lab=gnd}
T {4 kohm} 460 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2660 0 0 {name=Msense_load spiceprefix=X model=sg13_hv_pmos w=4e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 860 2690 0 1 {name=l101 sig_type=std_logic lab=sense_gate}
C {devices/lab_pin.sym} 820 2660 0 0 {name=l102 sig_type=std_logic lab=sense_gate}
C {devices/lab_pin.sym} 860 2630 0 1 {name=l103 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 860 2660 0 1 {name=l104 sig_type=std_logic lab=rail}
T {mirror input} 880 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2660 0 0 {name=Msense_out spiceprefix=X model=sg13_hv_pmos w=4e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1280 2690 0 1 {name=l105 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1240 2660 0 0 {name=l106 sig_type=std_logic lab=sense_gate}
C {devices/lab_pin.sym} 1280 2630 0 1 {name=l107 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1280 2660 0 1 {name=l108 sig_type=std_logic lab=rail}
T {about 40 uA in high-swing} 1300 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2920 0 0 {name=Miref spiceprefix=X model=sg13_hv_pmos w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 2950 0 1 {name=l109 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 2920 0 0 {name=l110 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l111 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 20 2920 0 1 {name=l112 sig_type=std_logic lab=rail}
T {20 uA from en, so the ladder closes early} 40 2850 0 0 0.2 0.2 {}
