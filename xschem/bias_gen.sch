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
T {logic pins} 0 290 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 410 0 0 {name=Ren spiceprefix=X model=rppd w=0.5e-6 l=9.6e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 380 0 1 {name=l9 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 0 440 0 1 {name=l10 sig_type=std_logic lab=enable_gate}
T {5 kohm series; the reference feeds load the gate} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 410 0 0 {name=Ren_pull spiceprefix=X model=rhigh w=0.5e-6 l=147e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 380 0 1 {name=l11 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 420 440 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {400 kohm, open pin is off} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 410 0 0 {name=Rhs spiceprefix=X model=rppd w=0.5e-6 l=38.5e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 380 0 1 {name=l13 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 840 440 0 1 {name=l14 sig_type=std_logic lab=range_gate}
T {20 kohm series} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 410 0 0 {name=Rhs_pull spiceprefix=X model=rhigh w=0.5e-6 l=147e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1260 380 0 1 {name=l15 sig_type=std_logic lab=range_gate}
C {devices/lab_pin.sym} 1260 440 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {400 kohm, open pin is low-power} 1300 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 670 0 0 {name=Mdisable spiceprefix=X model=sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 640 0 1 {name=l17 sig_type=std_logic lab=disable}
C {devices/lab_pin.sym} -20 670 0 0 {name=l18 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 20 700 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {inverts en} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 670 0 0 {name=Rdisable spiceprefix=X model=rhigh w=0.5e-6 l=73.5e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 640 0 1 {name=l21 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 420 700 0 1 {name=l22 sig_type=std_logic lab=disable}
T {200 kohm pull-up} 460 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 670 0 0 {name=Mrange spiceprefix=X model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1}
C {devices/lab_pin.sym} 860 640 0 1 {name=l23 sig_type=std_logic lab=range_low}
C {devices/lab_pin.sym} 820 670 0 0 {name=l24 sig_type=std_logic lab=range_gate}
C {devices/lab_pin.sym} 860 700 0 1 {name=l25 sig_type=std_logic lab=range_source}
C {devices/lab_pin.sym} 860 670 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {inverts hs} 880 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 670 0 0 {name=Mrange_enable spiceprefix=X model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l27 sig_type=std_logic lab=range_source}
C {devices/lab_pin.sym} 1240 670 0 0 {name=l28 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {no current in power-down} 1300 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 930 0 0 {name=Rrange spiceprefix=X model=rhigh w=0.5e-6 l=73.5e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 900 0 1 {name=l31 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 0 960 0 1 {name=l32 sig_type=std_logic lab=range_low}
T {200 kohm pull-up} 40 860 0 0 0.2 0.2 {}
T {reference, dVbe of an 8:1 pair over 560 ohm, both sides fed from en} 0 1160 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 1280 0 0 {name=Rfeed spiceprefix=X model=rhigh w=0.5e-6 l=8.35e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l33 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 0 1310 0 1 {name=l34 sig_type=std_logic lab=reference_gate}
T {25 kohm, about 30 uA when en is high} 40 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1280 0 0 {name=Dcollector spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l35 sig_type=std_logic lab=reference_gate}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l36 sig_type=std_logic lab=reference_gate}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l37 sig_type=std_logic lab=sense_collector}
C {devices/lab_pin.sym} 440 1280 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {one Vbe drop holds the sensing npn near 1 V} 460 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1280 0 0 {name=Qsense spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l39 sig_type=std_logic lab=sense_collector}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l40 sig_type=std_logic lab=reference_base}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l41 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 860 1280 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {unit side of the pair} 880 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=Mreference spiceprefix=X model=sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l43 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l44 sig_type=std_logic lab=reference_gate}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=l45 sig_type=std_logic lab=reference_base}
C {devices/lab_pin.sym} 1280 1280 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {follower, passes the reference to the mirror} 1300 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=Rptat spiceprefix=X model=rppd w=2e-6 l=2.8e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l47 sig_type=std_logic lab=ptat_middle}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l48 sig_type=std_logic lab=ptat_base}
T {392 ohm; with Rptat_sil 560 ohm, about 100 uA at 27 C} 40 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 1540 0 0 {name=Rfeed_ptat spiceprefix=X model=rhigh w=0.5e-6 l=8.35e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l49 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l50 sig_type=std_logic lab=ptat_gate}
T {same feed as the unit side} 460 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1540 0 0 {name=Dptat_collector spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l51 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l52 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l53 sig_type=std_logic lab=ptat_collector}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {same drop as Dcollector} 880 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 1540 0 0 {name=Qptat spiceprefix=X model=npn13G2 Nx=8}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l55 sig_type=std_logic lab=ptat_collector}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l56 sig_type=std_logic lab=ptat_base}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {eight times the area} 1300 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=Mptat spiceprefix=X model=sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l59 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l60 sig_type=std_logic lab=ptat_gate}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l61 sig_type=std_logic lab=ptat_base}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {same size and current as Mreference} 40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1800 0 0 {name=Rptat_sink spiceprefix=X model=rppd w=1e-6 l=13.3e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l63 sig_type=std_logic lab=ptat_base}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {3.5 kohm, takes the reference and the follower current} 460 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 1800 0 0 {name=Rptat_sil spiceprefix=X model=rsil w=2e-6 l=48e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l149 sig_type=std_logic lab=reference_base}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l150 sig_type=std_logic lab=ptat_middle}
T {168 ohm; its rise with heat offsets the hot rise that Rreplica_base gives} 880 1730 0 0 0.2 0.2 {}
T {mirror} 0 2030 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2150 0 0 {name=Mmirror spiceprefix=X model=sg13_hv_pmos w=15e-6 l=0.75e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l65 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l66 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l67 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l68 sig_type=std_logic lab=rail}
T {mirror input; L of 0.75 um halves the drift of the legs with supply and MOS corner} 40 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2150 0 0 {name=Mpark spiceprefix=X model=sg13_hv_pmos w=0.45e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 440 2180 0 1 {name=l69 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 400 2150 0 0 {name=l70 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 440 2120 0 1 {name=l71 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 440 2150 0 1 {name=l72 sig_type=std_logic lab=rail}
T {parks the mirror off; small, so en does not kick the gate above the rail} 460 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2150 0 0 {name=Mlow spiceprefix=X model=sg13_hv_pmos w=2.9e-6 l=0.75e-6 ng=1 m=10}
C {devices/lab_pin.sym} 860 2180 0 1 {name=l73 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 820 2150 0 0 {name=l74 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 860 2120 0 1 {name=l75 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l76 sig_type=std_logic lab=rail}
T {193 uA, low-power leg; half the cell current, which holds THD at fast_hot} 880 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2150 0 0 {name=Mrange_switch spiceprefix=X model=sg13_hv_pmos w=60e-6 l=0.45e-6 ng=6 m=1}
C {devices/lab_pin.sym} 1280 2180 0 1 {name=l77 sig_type=std_logic lab=high_leg}
C {devices/lab_pin.sym} 1240 2150 0 0 {name=l78 sig_type=std_logic lab=range_low}
C {devices/lab_pin.sym} 1280 2120 0 1 {name=l79 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1280 2150 0 1 {name=l80 sig_type=std_logic lab=rail}
T {opens the high-swing leg; wide, since its drop comes off Mhigh's gate drive and grows at ss} 1300 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2410 0 0 {name=Mhigh spiceprefix=X model=sg13_hv_pmos w=2.95e-6 l=0.75e-6 ng=1 m=10}
C {devices/lab_pin.sym} 20 2440 0 1 {name=l81 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} -20 2410 0 0 {name=l82 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 20 2380 0 1 {name=l83 sig_type=std_logic lab=high_leg}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l84 sig_type=std_logic lab=rail}
T {197 uA more for high-swing} 40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2410 0 0 {name=Mpark_high spiceprefix=X model=sg13_hv_pmos w=0.45e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 440 2440 0 1 {name=l141 sig_type=std_logic lab=high_leg}
C {devices/lab_pin.sym} 400 2410 0 0 {name=l142 sig_type=std_logic lab=enable_gate}
C {devices/lab_pin.sym} 440 2380 0 1 {name=l143 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 440 2410 0 1 {name=l144 sig_type=std_logic lab=rail}
T {parks high_leg at the rail, so it does not rise into the mirror gate at en; as small as Mpark, since enabled it leaks into the low-power leg} 460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2410 0 0 {name=Mmirror_kick spiceprefix=X model=sg13_hv_pmos w=8e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 860 2440 0 1 {name=l145 sig_type=std_logic lab=disable}
C {devices/lab_pin.sym} 820 2410 0 0 {name=l146 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 860 2380 0 1 {name=l147 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 860 2410 0 1 {name=l148 sig_type=std_logic lab=rail}
T {start-up kick of the mirror gate, which it holds a threshold above replica_gate until that rises; drain on disable, so it passes nothing in power-down} 880 2340 0 0 0.2 0.2 {}
T {replica of Q1} 0 2640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2760 0 0 {name=Mlevel spiceprefix=X model=sg13_hv_nmos w=50e-6 l=0.45e-6 ng=5 m=1}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l85 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l86 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 20 2790 0 1 {name=l87 sig_type=std_logic lab=replica_collector}
C {devices/lab_pin.sym} 20 2760 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {same current density as the follower} 40 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2760 0 0 {name=Rreplica_base spiceprefix=X model=rppd w=1e-6 l=60e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l89 sig_type=std_logic lab=replica_collector}
C {devices/lab_pin.sym} 420 2790 0 1 {name=l90 sig_type=std_logic lab=replica_base}
T {16 kohm, six times the cells' base-current drop in the termination; the excess lifts vbias as beta falls, which offsets Q1's larger emitter resistance at hbt wcs} 460 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2760 0 0 {name=Qreplica spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 860 2730 0 1 {name=l91 sig_type=std_logic lab=replica_collector}
C {devices/lab_pin.sym} 820 2760 0 0 {name=l92 sig_type=std_logic lab=replica_base}
C {devices/lab_pin.sym} 860 2790 0 1 {name=l93 sig_type=std_logic lab=replica_emitter}
C {devices/lab_pin.sym} 860 2760 0 1 {name=l94 sig_type=std_logic lab=gnd}
T {Q1 at about 1/36 of its current} 880 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 2760 0 0 {name=Rreplica spiceprefix=X model=rhigh w=4e-6 l=2e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1260 2730 0 1 {name=l95 sig_type=std_logic lab=replica_emitter}
C {devices/lab_pin.sym} 1260 2790 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {rhigh alone, whose wcs rise makes up for the slow corners' weaker mirror and npn; 13.9 mA a cell at tt, since more at slow_hot lifts Q3 of the last cell past 1.6 V} 1300 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 3020 0 0 {name=Qsink spiceprefix=X model=npn13G2 Nx=3}
C {devices/lab_pin.sym} 440 2990 0 1 {name=l99 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 400 3020 0 0 {name=l100 sig_type=std_logic lab=replica_base}
C {devices/lab_pin.sym} 440 3050 0 1 {name=l101 sig_type=std_logic lab=sink_emitter}
C {devices/lab_pin.sym} 440 3020 0 1 {name=l102 sig_type=std_logic lab=gnd}
T {three replica currents, follower bias that scales with the range} 460 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 3020 0 0 {name=Rsink_emitter spiceprefix=X model=rhigh w=12e-6 l=2e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 2990 0 1 {name=l103 sig_type=std_logic lab=sink_emitter}
C {devices/lab_pin.sym} 840 3050 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {a third of Rreplica} 880 2950 0 0 0.2 0.2 {}
T {vbias follower and decoupling} 0 3250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3370 0 0 {name=Mfollower_off spiceprefix=X model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 3340 0 1 {name=l107 sig_type=std_logic lab=follower_clamp}
C {devices/lab_pin.sym} -20 3370 0 0 {name=l108 sig_type=std_logic lab=disable}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l109 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l110 sig_type=std_logic lab=gnd}
T {keeps the follower off in power-down} 40 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 3370 0 0 {name=Dfollower_off spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 440 3340 0 1 {name=l111 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 400 3370 0 0 {name=l112 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 440 3400 0 1 {name=l113 sig_type=std_logic lab=follower_clamp}
C {devices/lab_pin.sym} 440 3370 0 1 {name=l114 sig_type=std_logic lab=gnd}
T {leaves the gate one small Vbe up, so no PMOS drain sees the whole rail} 460 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3370 0 0 {name=Mfollower spiceprefix=X model=sg13_hv_nmos w=200e-6 l=0.45e-6 ng=20 m=1}
C {devices/lab_pin.sym} 860 3340 0 1 {name=l115 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 820 3370 0 0 {name=l116 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 860 3400 0 1 {name=l117 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 860 3370 0 1 {name=l118 sig_type=std_logic lab=gnd}
T {wide, charges vbias and the input DC block fast} 880 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3630 0 0 {name=Rsink spiceprefix=X model=rppd w=2e-6 l=50.4e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 3600 0 1 {name=l119 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 0 3660 0 1 {name=l120 sig_type=std_logic lab=gnd}
T {6.6 kohm, power-down discharge over 150 ns} 40 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3630 0 0 {name=Cvbias spiceprefix=X model=cap_cmim w=70e-6 l=70e-6 m=3}
C {devices/lab_pin.sym} 420 3600 0 1 {name=l121 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 420 3660 0 1 {name=l122 sig_type=std_logic lab=gnd}
T {22 pF, AC ground for the input termination} 460 3560 0 0 0.2 0.2 {}
T {iref, held on while vbias is up} 0 3860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3980 0 0 {name=Msense spiceprefix=X model=sg13_hv_nmos w=8e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 3950 0 1 {name=l123 sig_type=std_logic lab=sense_gate}
C {devices/lab_pin.sym} -20 3980 0 0 {name=l124 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 20 4010 0 1 {name=l125 sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} 20 3980 0 1 {name=l126 sig_type=std_logic lab=gnd}
T {conducts until the stack current has gone} 40 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3980 0 0 {name=Rsense spiceprefix=X model=rppd w=1e-6 l=15.1e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 3950 0 1 {name=l127 sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} 420 4010 0 1 {name=l128 sig_type=std_logic lab=gnd}
T {4 kohm} 460 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3980 0 0 {name=Msense_load spiceprefix=X model=sg13_hv_pmos w=4e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 860 4010 0 1 {name=l129 sig_type=std_logic lab=sense_gate}
C {devices/lab_pin.sym} 820 3980 0 0 {name=l130 sig_type=std_logic lab=sense_gate}
C {devices/lab_pin.sym} 860 3950 0 1 {name=l131 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 860 3980 0 1 {name=l132 sig_type=std_logic lab=rail}
T {mirror input} 880 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3980 0 0 {name=Msense_out spiceprefix=X model=sg13_hv_pmos w=4e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1280 4010 0 1 {name=l133 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1240 3980 0 0 {name=l134 sig_type=std_logic lab=sense_gate}
C {devices/lab_pin.sym} 1280 3950 0 1 {name=l135 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1280 3980 0 1 {name=l136 sig_type=std_logic lab=rail}
T {about 40 uA in high-swing} 1300 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4240 0 0 {name=Miref spiceprefix=X model=sg13_hv_pmos w=3e-6 l=0.75e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 4270 0 1 {name=l137 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 4240 0 0 {name=l138 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 20 4210 0 1 {name=l139 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 20 4240 0 1 {name=l140 sig_type=std_logic lab=rail}
T {20 uA from en, so the ladder closes early} 40 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4240 0 0 {name=Mkick spiceprefix=X model=sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 m=1}
C {devices/lab_pin.sym} 440 4210 0 1 {name=l141 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 400 4240 0 0 {name=l142 sig_type=std_logic lab=reference_gate}
C {devices/lab_pin.sym} 440 4270 0 1 {name=l143 sig_type=std_logic lab=replica_gate}
C {devices/lab_pin.sym} 440 4240 0 1 {name=l144 sig_type=std_logic lab=gnd}
T {start-up kick of the follower's gate; small, since the 25 kohm feed charges its gate} 460 4170 0 0 0.2 0.2 {}
