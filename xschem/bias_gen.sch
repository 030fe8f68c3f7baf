v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -800 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} 0 -220 0 1 {name=p2 lab=gnd}
C {devices/iopin.sym} 640 -620 0 1 {name=p3 lab=en}
C {devices/iopin.sym} 1120 -540 0 1 {name=p4 lab=hs}
C {devices/iopin.sym} 1420 1700 0 0 {name=p5 lab=vbias}
C {devices/iopin.sym} 1000 2580 0 0 {name=p6 lab=iref}
T {internal rail} -60 -910 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 120 -740 0 0 {name=Qrail spiceprefix=X model=npn13G2 Nx=1}
N 0 -800 140 -800 {}
N 140 -800 140 -770 {}
N 100 -740 100 -800 {}
N 100 -800 140 -800 {}
N 140 -740 220 -740 {}
C {devices/lab_pin.sym} 220 -740 0 1 {name=l1 sig_type=std_logic lab=gnd}
T {one Vbe below vcc keeps every
PMOS under 3.6 V} 280 -790 0 0 0.2 0.2 {}
N 140 -710 140 -680 {}
N 140 -680 1740 -680 {}
N 1740 -680 1740 0 {}
C {devices/lab_wire.sym} 1620 -680 0 0 {name=l2 sig_type=std_logic lab=rail}
C {sg13g2_pr/rhigh.sym} 300 -560 0 0 {name=Rbleed spiceprefix=X model=rhigh w=0.5e-6 l=338e-6 m=1 b=0 body=gnd}
N 300 -680 300 -590 {}
N 300 -530 300 -220 {}
T {1 Mohm bleed holds the
rail near 3.4 V in
power-down} 315 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -560 0 0 {name=Crail spiceprefix=X model=cap_cmim w=52e-6 l=52e-6 m=1}
N 520 -680 520 -590 {}
N 520 -530 520 -220 {}
T {4 pF holds the
rail through
wake-up} 535 -490 0 0 0.2 0.2 {}
N 0 -220 1500 -220 {}
T {logic pins} 620 -910 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 740 -560 0 0 {name=Ren spiceprefix=X model=rppd w=0.5e-6 l=9.6e-6 m=1 b=0 body=gnd}
N 640 -620 740 -620 {}
N 740 -620 740 -590 {}
N 740 -530 740 -460 {}
N 740 -460 1000 -460 {}
C {devices/lab_wire.sym} 900 -460 0 0 {name=l3 sig_type=std_logic lab=enable_gate}
T {5 kohm series; the reference
feeds load the gate} 755 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 740 -380 0 0 {name=Ren_pull spiceprefix=X model=rhigh w=0.5e-6 l=147e-6 m=1 b=0 body=gnd}
N 740 -460 740 -410 {}
N 740 -350 740 -220 {}
T {400 kohm, open pin is
off} 755 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 -600 0 0 {name=Rdisable spiceprefix=X model=rhigh w=0.5e-6 l=73.5e-6 m=1 b=0 body=gnd}
N 1040 -680 1040 -630 {}
T {200 kohm pull-up} 1055 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -460 0 0 {name=Mdisable spiceprefix=X model=sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 m=1}
N 1040 -570 1040 -490 {}
C {devices/lab_pin.sym} 1040 -530 0 0 {name=l4 sig_type=std_logic lab=disable}
N 1040 -460 1100 -460 {}
C {devices/lab_pin.sym} 1100 -460 0 1 {name=l5 sig_type=std_logic lab=gnd}
N 1040 -430 1040 -220 {}
T {inverts en} 1055 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 -510 0 0 {name=Rhs spiceprefix=X model=rppd w=0.5e-6 l=38.5e-6 m=1 b=0 body=gnd}
N 1120 -540 1220 -540 {}
N 1220 -480 1220 -460 {}
N 1220 -460 1460 -460 {}
C {devices/lab_wire.sym} 1450 -460 0 0 {name=l6 sig_type=std_logic lab=range_gate}
T {20 kohm series} 1235 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1220 -380 0 0 {name=Rhs_pull spiceprefix=X model=rhigh w=0.5e-6 l=147e-6 m=1 b=0 body=gnd}
N 1220 -460 1220 -410 {}
N 1220 -350 1220 -220 {}
T {400 kohm, open pin
is low-power} 1235 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 -600 0 0 {name=Rrange spiceprefix=X model=rhigh w=0.5e-6 l=73.5e-6 m=1 b=0 body=gnd}
N 1500 -680 1500 -630 {}
T {200 kohm pull-up} 1515 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -460 0 0 {name=Mrange spiceprefix=X model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1}
N 1500 -570 1500 -490 {}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l7 sig_type=std_logic lab=range_low}
N 1500 -460 1560 -460 {}
C {devices/lab_pin.sym} 1560 -460 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {inverts hs} 1620 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -320 0 0 {name=Mrange_enable spiceprefix=X model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1}
N 1500 -430 1500 -350 {}
C {devices/lab_pin.sym} 1500 -390 0 0 {name=l9 sig_type=std_logic lab=range_source}
N 1400 -320 1460 -320 {}
C {devices/lab_pin.sym} 1400 -320 0 0 {name=l10 sig_type=std_logic lab=enable_gate}
N 1500 -320 1560 -320 {}
C {devices/lab_pin.sym} 1560 -320 0 1 {name=l11 sig_type=std_logic lab=gnd}
N 1500 -290 1500 -220 {}
T {no current in
power-down} 1620 -340 0 0 0.2 0.2 {}
T {mirror} 180 -110 0 0 0.4 0.4 {}
N 200 0 1740 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 200 0 0 {name=Mmirror spiceprefix=X model=sg13_hv_pmos w=15e-6 l=0.75e-6 ng=1 m=1}
N 400 0 400 170 {}
N 360 200 360 100 {}
N 360 200 360 270 {}
N 360 270 400 270 {}
N 400 230 400 270 {}
N 400 200 480 200 {}
C {devices/lab_pin.sym} 480 200 0 1 {name=l12 sig_type=std_logic lab=rail}
T {mirror input; L of 0.75 um
halves the drift of the legs
with supply and MOS corner} 415 285 0 0 0.2 0.2 {}
N 360 100 1520 100 {}
C {devices/lab_wire.sym} 560 100 0 0 {name=l13 sig_type=std_logic lab=mirror_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 200 0 0 {name=Mpark spiceprefix=X model=sg13_hv_pmos w=0.45e-6 l=1e-6 ng=1 m=1}
N 200 0 200 170 {}
N 200 230 200 270 {}
N 200 270 360 270 {}
N 100 200 160 200 {}
C {devices/lab_pin.sym} 100 200 0 0 {name=l14 sig_type=std_logic lab=enable_gate}
N 200 200 280 200 {}
C {devices/lab_pin.sym} 280 200 0 1 {name=l15 sig_type=std_logic lab=rail}
T {parks the mirror off; small,
so en does not kick the gate
above the rail} 215 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=Mlow spiceprefix=X model=sg13_hv_pmos w=2.84e-6 l=0.75e-6 ng=1 m=10}
N 640 0 640 170 {}
N 600 100 600 200 {}
N 640 200 700 200 {}
C {devices/lab_pin.sym} 700 200 0 1 {name=l16 sig_type=std_logic lab=rail}
N 640 230 640 480 {}
N 640 480 1420 480 {}
C {devices/lab_wire.sym} 780 480 0 0 {name=l17 sig_type=std_logic lab=replica_gate}
T {low-power leg, 0.485 of the cell current:
less fails THD at fast_hot, more lp_ratio} 655 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 200 0 0 {name=Mrange_switch spiceprefix=X model=sg13_hv_pmos w=60e-6 l=0.45e-6 ng=6 m=1}
N 960 0 960 170 {}
N 880 200 920 200 {}
C {devices/lab_pin.sym} 880 200 0 0 {name=l18 sig_type=std_logic lab=range_low}
N 960 200 1040 200 {}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l19 sig_type=std_logic lab=rail}
T {opens the high-swing leg; wide, since
its drop comes off Mhigh's gate drive
and grows at ss} 975 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 360 0 0 {name=Mhigh spiceprefix=X model=sg13_hv_pmos w=3.01e-6 l=0.75e-6 ng=1 m=10}
N 960 230 960 330 {}
C {devices/lab_pin.sym} 960 310 0 0 {name=l20 sig_type=std_logic lab=high_leg}
N 760 100 760 360 {}
N 760 360 920 360 {}
N 960 360 1040 360 {}
C {devices/lab_pin.sym} 1040 360 0 1 {name=l21 sig_type=std_logic lab=rail}
N 960 390 960 480 {}
T {the rest of the
high-swing current} 1090 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=Mpark_high spiceprefix=X model=sg13_hv_pmos w=0.45e-6 l=1e-6 ng=1 m=1}
N 1280 0 1280 170 {}
N 1280 230 1280 280 {}
N 1280 280 960 280 {}
N 1200 200 1240 200 {}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l22 sig_type=std_logic lab=enable_gate}
N 1280 200 1360 200 {}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l23 sig_type=std_logic lab=rail}
T {parks high_leg at the rail, so it does
not rise into the mirror gate at en; as
small as Mpark, since enabled it leaks
into the low-power leg} 1295 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 330 0 0 {name=Mmirror_kick spiceprefix=X model=sg13_hv_pmos w=8e-6 l=0.5e-6 ng=1 m=1}
N 1520 100 1520 300 {}
N 1420 480 1420 330 {}
N 1420 330 1480 330 {}
N 1520 360 1520 400 {}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l24 sig_type=std_logic lab=disable}
N 1520 330 1600 330 {}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l25 sig_type=std_logic lab=rail}
T {start-up kick of the mirror
gate, which it holds a
threshold above replica_gate
until that rises; drain on
disable, so it passes nothing
in power-down} 1535 20 0 0 0.2 0.2 {}
T {reference, dVbe of an 8:1 pair
over 560 ohm,
both sides fed from en} -60 500 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 180 660 0 0 {name=Rfeed spiceprefix=X model=rhigh w=0.5e-6 l=8.35e-6 m=1 b=0 body=gnd}
N 180 610 180 630 {}
C {devices/lab_pin.sym} 180 610 0 0 {name=l26 sig_type=std_logic lab=enable_gate}
N 180 690 180 730 {}
N 180 730 360 730 {}
C {devices/lab_wire.sym} 330 730 0 0 {name=l27 sig_type=std_logic lab=reference_gate}
T {25 kohm, about 30 uA
when en is high} 150 640 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 820 0 0 {name=Dcollector spiceprefix=X model=npn13G2 Nx=1}
N 180 730 180 790 {}
N 140 820 140 760 {}
N 140 760 180 760 {}
N 180 820 260 820 {}
C {devices/lab_pin.sym} 260 820 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {one Vbe drop holds the
sensing npn near 1 V} 120 800 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 940 0 1 {name=Qsense spiceprefix=X model=npn13G2 Nx=1}
N 180 850 180 910 {}
C {devices/lab_pin.sym} 180 880 0 0 {name=l29 sig_type=std_logic lab=sense_collector}
N 180 940 100 940 {}
C {devices/lab_pin.sym} 100 940 0 0 {name=l30 sig_type=std_logic lab=gnd}
N 180 970 180 1420 {}
T {unit side of the
pair} 50 930 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 730 0 0 {name=Mreference spiceprefix=X model=sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1}
N 400 700 400 270 {}
N 400 730 460 730 {}
C {devices/lab_pin.sym} 460 730 0 1 {name=l31 sig_type=std_logic lab=gnd}
T {follower, passes the
reference to the
mirror} 415 830 0 0 0.2 0.2 {}
N 400 760 400 940 {}
N 400 940 220 940 {}
C {devices/lab_wire.sym} 340 940 0 0 {name=l32 sig_type=std_logic lab=reference_base}
C {sg13g2_pr/rppd.sym} 400 1150 0 0 {name=Rptat spiceprefix=X model=rppd w=2e-6 l=2.8e-6 m=1 b=0 body=gnd}
N 400 940 400 980 {}
C {sg13g2_pr/rsil.sym} 400 1010 0 0 {name=Rptat_sil spiceprefix=X model=rsil w=2e-6 l=48e-6 m=1 b=0 body=gnd}
N 400 1040 400 1120 {}
C {devices/lab_pin.sym} 400 1080 0 1 {name=l73 sig_type=std_logic lab=ptat_middle}
T {168 ohm; its rise with heat
offsets the hot rise that
Rreplica_base gives} 362 995 0 1 0.2 0.2 {}
T {392 ohm; with Rptat_sil
560 ohm, about 100 uA
at 27 C} 362 1135 0 1 0.2 0.2 {}
N 400 1180 400 1220 {}
N 400 1220 740 1220 {}
C {devices/lab_wire.sym} 580 1220 0 0 {name=l33 sig_type=std_logic lab=ptat_base}
C {sg13g2_pr/rppd.sym} 400 1290 0 0 {name=Rptat_sink spiceprefix=X model=rppd w=1e-6 l=13.3e-6 m=1 b=0 body=gnd}
N 400 1220 400 1260 {}
N 400 1320 400 1420 {}
T {3.5 kohm, takes the
reference and the follower
current} 540 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 730 0 1 {name=Mptat spiceprefix=X model=sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1}
N 660 700 660 660 {}
C {devices/lab_pin.sym} 660 660 0 0 {name=l34 sig_type=std_logic lab=rail}
N 660 730 560 730 {}
C {devices/lab_pin.sym} 560 730 0 0 {name=l35 sig_type=std_logic lab=gnd}
N 660 760 660 1220 {}
T {same size and
current as
Mreference} 640 780 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 660 0 0 {name=Rfeed_ptat spiceprefix=X model=rhigh w=0.5e-6 l=8.35e-6 m=1 b=0 body=gnd}
N 780 610 780 630 {}
C {devices/lab_pin.sym} 780 610 0 0 {name=l36 sig_type=std_logic lab=enable_gate}
N 780 690 780 730 {}
N 780 730 700 730 {}
C {devices/lab_wire.sym} 775 730 0 0 {name=l37 sig_type=std_logic lab=ptat_gate}
T {same feed as
the unit side} 750 635 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 760 820 0 0 {name=Dptat_collector spiceprefix=X model=npn13G2 Nx=1}
N 780 730 780 790 {}
N 740 820 740 760 {}
N 740 760 780 760 {}
N 780 820 860 820 {}
C {devices/lab_pin.sym} 860 820 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {same drop as Dcollector} 795 860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 760 1220 0 0 {name=Qptat spiceprefix=X model=npn13G2 Nx=8}
N 780 850 780 1190 {}
C {devices/lab_pin.sym} 780 920 0 1 {name=l39 sig_type=std_logic lab=ptat_collector}
N 780 1220 860 1220 {}
C {devices/lab_pin.sym} 860 1220 0 1 {name=l40 sig_type=std_logic lab=gnd}
N 780 1250 780 1420 {}
T {eight times the area} 795 1270 0 0 0.2 0.2 {}
N 0 1420 780 1420 {}
C {devices/lab_pin.sym} 0 1420 0 0 {name=l41 sig_type=std_logic lab=gnd}
N 960 480 960 1600 {}
T {replica of Q1} 440 1450 0 0 0.4 0.4 {}
T {vbias follower and decoupling} 1020 1450 0 0 0.4 0.4 {}
N 220 1600 960 1600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1700 0 0 {name=Mlevel spiceprefix=X model=sg13_hv_nmos w=50e-6 l=0.45e-6 ng=5 m=1}
N 640 1600 640 1670 {}
N 600 1700 600 1650 {}
N 600 1650 640 1650 {}
N 640 1700 720 1700 {}
C {devices/lab_pin.sym} 720 1700 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {same current density
as the follower} 770 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 660 1920 0 1 {name=Qreplica spiceprefix=X model=npn13G2 Nx=1}
N 640 1730 640 1890 {}
C {devices/lab_pin.sym} 640 1765 0 1 {name=l43 sig_type=std_logic lab=replica_collector}
N 640 1920 560 1920 {}
C {devices/lab_pin.sym} 560 1920 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {Q1 at about 1/36 of
its current} 540 1935 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1850 0 0 {name=Rreplica_base spiceprefix=X model=rppd w=1e-6 l=60e-6 m=1 b=0 body=gnd}
N 640 1800 720 1800 {}
N 720 1800 720 1820 {}
N 720 1880 720 1920 {}
T {16 kohm, six times the cells'
base-current drop in the termination;
the excess lifts vbias as beta falls,
which offsets Q1's larger emitter
resistance at hbt wcs} 735 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 2080 0 0 {name=Rreplica spiceprefix=X model=rhigh w=4e-6 l=1.93e-6 m=1 b=0 body=gnd}
N 640 1950 640 2050 {}
C {devices/lab_pin.sym} 640 1980 0 0 {name=l45 sig_type=std_logic lab=replica_emitter}
T {rhigh alone, whose wcs rise
makes up for the slow
corners' weaker mirror and
npn; sets 14 mA a cell
of Nx 10} 610 2045 0 1 0.2 0.2 {}
N 640 2110 640 2200 {}
C {sg13g2_pr/npn13G2.sym} 980 1920 0 0 {name=Qsink spiceprefix=X model=npn13G2 Nx=3}
N 680 1920 960 1920 {}
C {devices/lab_wire.sym} 890 1920 0 0 {name=l47 sig_type=std_logic lab=replica_base}
N 1000 1920 1080 1920 {}
C {devices/lab_pin.sym} 1080 1920 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {three replica currents,
follower bias that scales
with the range} 1140 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 2080 0 0 {name=Rsink_emitter spiceprefix=X model=rhigh w=12e-6 l=1.93e-6 m=1 b=0 body=gnd}
N 1000 1950 1000 2050 {}
C {devices/lab_pin.sym} 1000 1980 0 1 {name=l49 sig_type=std_logic lab=sink_emitter}
T {a third of Rreplica} 1140 2070 0 0 0.2 0.2 {}
N 1000 2110 1000 2200 {}
N 80 2200 1000 2200 {}
C {devices/lab_pin.sym} 80 2200 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1600 0 0 {name=Mfollower spiceprefix=X model=sg13_hv_nmos w=200e-6 l=0.45e-6 ng=20 m=1}
N 1000 1570 1000 1540 {}
C {devices/lab_pin.sym} 1000 1540 0 1 {name=l52 sig_type=std_logic lab=rail}
N 1000 1600 1080 1600 {}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l53 sig_type=std_logic lab=gnd}
N 1000 1630 1000 1890 {}
T {wide, charges vbias and
the input DC block fast} 1140 1560 0 0 0.2 0.2 {}
N 1000 1700 1420 1700 {}
C {sg13g2_pr/rppd.sym} 1160 1790 0 0 {name=Rsink spiceprefix=X model=rppd w=2e-6 l=50.4e-6 m=1 b=0 body=gnd}
N 1160 1700 1160 1760 {}
N 1160 1820 1160 1850 {}
C {devices/lab_pin.sym} 1160 1850 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {6.6 kohm, power-down
discharge over 150
ns} 1175 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 1790 0 0 {name=Cvbias spiceprefix=X model=cap_cmim w=70e-6 l=70e-6 m=3}
N 1320 1700 1320 1760 {}
N 1320 1820 1320 1850 {}
C {devices/lab_pin.sym} 1320 1850 0 1 {name=l55 sig_type=std_logic lab=gnd}
T {22 pF, AC ground for
the input
termination} 1400 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1690 0 0 {name=Dfollower_off spiceprefix=X model=npn13G2 Nx=1}
N 420 1600 420 1660 {}
N 380 1690 380 1640 {}
N 380 1640 420 1640 {}
N 420 1690 480 1690 {}
C {devices/lab_pin.sym} 480 1690 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {leaves the gate one small Vbe
up, so no PMOS drain sees the
whole rail} 360 1680 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1830 0 0 {name=Mfollower_off spiceprefix=X model=sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1}
N 420 1720 420 1800 {}
C {devices/lab_pin.sym} 420 1760 0 1 {name=l57 sig_type=std_logic lab=follower_clamp}
N 320 1830 380 1830 {}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l58 sig_type=std_logic lab=disable}
N 420 1830 480 1830 {}
C {devices/lab_pin.sym} 480 1830 0 1 {name=l59 sig_type=std_logic lab=gnd}
N 420 1860 420 2200 {}
T {keeps the follower off
in power-down} 300 1890 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1520 0 0 {name=Mkick spiceprefix=X model=sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 m=1}
N 220 1490 220 1460 {}
C {devices/lab_pin.sym} 220 1460 0 0 {name=l60 sig_type=std_logic lab=rail}
N 220 1550 220 1600 {}
N 120 1520 180 1520 {}
C {devices/lab_pin.sym} 120 1520 0 0 {name=l61 sig_type=std_logic lab=reference_gate}
N 220 1520 280 1520 {}
C {devices/lab_pin.sym} 280 1520 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {start-up kick of the
follower's gate; small, since
the 25 kohm feed charges its
gate} 40 1630 0 1 0.2 0.2 {}
T {iref, held on while vbias is up} 80 2270 0 0 0.4 0.4 {}
N 180 2380 900 2380 {}
C {devices/lab_pin.sym} 180 2380 0 0 {name=l63 sig_type=std_logic lab=rail}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2480 0 1 {name=Msense_load spiceprefix=X model=sg13_hv_pmos w=4e-6 l=1e-6 ng=1 m=1}
N 300 2380 300 2450 {}
N 300 2480 220 2480 {}
C {devices/lab_pin.sym} 220 2480 0 0 {name=l64 sig_type=std_logic lab=rail}
T {mirror input} 290 2420 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2480 0 0 {name=Msense_out spiceprefix=X model=sg13_hv_pmos w=4e-6 l=1e-6 ng=1 m=1}
N 500 2380 500 2450 {}
N 340 2480 460 2480 {}
N 380 2480 380 2540 {}
N 380 2540 300 2540 {}
C {devices/lab_wire.sym} 380 2540 0 0 {name=l65 sig_type=std_logic lab=sense_gate}
N 500 2480 580 2480 {}
C {devices/lab_pin.sym} 580 2480 0 1 {name=l66 sig_type=std_logic lab=rail}
T {about 40 uA in
high-swing} 515 2595 0 0 0.2 0.2 {}
N 500 2510 500 2580 {}
N 500 2580 1000 2580 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 2640 0 0 {name=Msense spiceprefix=X model=sg13_hv_nmos w=8e-6 l=1e-6 ng=1 m=1}
N 300 2510 300 2610 {}
N 200 2640 260 2640 {}
C {devices/lab_pin.sym} 200 2640 0 0 {name=l67 sig_type=std_logic lab=vbias}
N 300 2640 380 2640 {}
C {devices/lab_pin.sym} 380 2640 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {conducts until the stack
current has gone} 440 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2760 0 0 {name=Rsense spiceprefix=X model=rppd w=1e-6 l=15.1e-6 m=1 b=0 body=gnd}
N 300 2670 300 2730 {}
C {devices/lab_pin.sym} 300 2700 0 1 {name=l69 sig_type=std_logic lab=sense_source}
N 300 2790 300 2820 {}
C {devices/lab_pin.sym} 300 2820 0 0 {name=l70 sig_type=std_logic lab=gnd}
T {4 kohm} 440 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2480 0 0 {name=Miref spiceprefix=X model=sg13_hv_pmos w=3e-6 l=0.75e-6 ng=1 m=1}
N 900 2380 900 2450 {}
N 780 2480 860 2480 {}
C {devices/lab_pin.sym} 780 2480 0 0 {name=l71 sig_type=std_logic lab=mirror_gate}
N 900 2480 980 2480 {}
C {devices/lab_pin.sym} 980 2480 0 1 {name=l72 sig_type=std_logic lab=rail}
N 900 2510 900 2580 {}
T {20 uA from en, so the
ladder closes early} 1040 2460 0 0 0.2 0.2 {}
