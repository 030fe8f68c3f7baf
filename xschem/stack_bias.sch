v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=line}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=gnd}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=iref}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=va}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=vb}
T {iref sink and switch drives} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=Msink spiceprefix=X model=sg13_hv_nmos w=2e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {mirror input} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 60 0 0 {name=Mtop_drive spiceprefix=X model=sg13_hv_nmos w=2e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=top_drive}
C {devices/lab_pin.sym} 400 60 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 90 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 440 60 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {1:1 copy for the top switch} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 60 0 0 {name=Mmiddle_drive spiceprefix=X model=sg13_hv_nmos w=2e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=middle_gate}
C {devices/lab_pin.sym} 820 60 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 860 90 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 860 60 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {1:1 copy for the middle switch} 880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 60 0 0 {name=Riref spiceprefix=X model=rhigh w=0.5e-6 l=338e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l13 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l14 sig_type=std_logic lab=iref}
T {1 Mohm keeps iref off gnd in power-down} 1300 -10 0 0 0.2 0.2 {}
T {top cut} 0 460 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=Rtop spiceprefix=X model=rppd w=2e-6 l=0.81e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 550 0 1 {name=l15 sig_type=std_logic lab=line}
C {devices/lab_pin.sym} 0 610 0 1 {name=l16 sig_type=std_logic lab=top_source}
T {140 ohm, also hides the switch from the line} 40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 580 0 0 {name=Mtop spiceprefix=X model=sg13_hv_pmos w=100e-6 l=0.45e-6 ng=10 m=1}
C {devices/lab_pin.sym} 440 610 0 1 {name=l17 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 400 580 0 0 {name=l18 sig_type=std_logic lab=top_gate}
C {devices/lab_pin.sym} 440 550 0 1 {name=l19 sig_type=std_logic lab=top_source}
C {devices/lab_pin.sym} 440 580 0 1 {name=l20 sig_type=std_logic lab=top_source}
T {about 20 ohm on} 460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 580 0 0 {name=Rtop_gate spiceprefix=X model=rhigh w=0.5e-6 l=13.4e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 550 0 1 {name=l21 sig_type=std_logic lab=top_source}
C {devices/lab_pin.sym} 840 610 0 1 {name=l22 sig_type=std_logic lab=top_gate}
T {40 kohm, about 2 V of drive} 880 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 580 0 0 {name=Mtop_level spiceprefix=X model=sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l23 sig_type=std_logic lab=top_drive}
C {devices/lab_pin.sym} 1240 580 0 0 {name=l24 sig_type=std_logic lab=top_drive}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l25 sig_type=std_logic lab=top_gate}
C {devices/lab_pin.sym} 1280 580 0 1 {name=l26 sig_type=std_logic lab=top_gate}
T {takes the drop so no NMOS sees the line} 1300 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 840 0 0 {name=Rtop_park spiceprefix=X model=rhigh w=0.5e-6 l=676e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 810 0 1 {name=l27 sig_type=std_logic lab=top_drive}
C {devices/lab_pin.sym} 0 870 0 1 {name=l28 sig_type=std_logic lab=vb}
T {2 Mohm holds the drive node under 3.6 V when cut} 40 770 0 0 0.2 0.2 {}
T {middle cut and level shift} 0 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=Mmiddle spiceprefix=X model=sg13_hv_pmos w=100e-6 l=0.45e-6 ng=10 m=1}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l29 sig_type=std_logic lab=middle_drain}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l30 sig_type=std_logic lab=middle_gate}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l31 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l32 sig_type=std_logic lab=vb}
T {opens vb from va in power-down} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 1100 0 0 {name=Rmiddle_gate spiceprefix=X model=rhigh w=0.5e-6 l=13.4e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l33 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l34 sig_type=std_logic lab=middle_gate}
T {40 kohm} 460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1100 0 0 {name=Rmiddle spiceprefix=X model=rppd w=2e-6 l=1.057e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 1070 0 1 {name=l35 sig_type=std_logic lab=middle_drain}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l36 sig_type=std_logic lab=shift_top}
T {172 ohm, sets the swing shares} 880 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1100 0 0 {name=Rshift spiceprefix=X model=rppd w=4e-6 l=0.686e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l37 sig_type=std_logic lab=shift_top}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l38 sig_type=std_logic lab=shift_anode}
T {62 ohm, bypassed with the diode} 1300 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1360 0 0 {name=Dshift spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l39 sig_type=std_logic lab=shift_anode}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l40 sig_type=std_logic lab=shift_anode}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l41 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {one Vbe of level shift} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1360 0 0 {name=Cshift spiceprefix=X model=cap_cmim w=57.7e-6 l=57.7e-6 m=1}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l43 sig_type=std_logic lab=shift_top}
C {devices/lab_pin.sym} 420 1390 0 1 {name=l44 sig_type=std_logic lab=va}
T {5 pF bypass, carries the reversing AC current} 460 1290 0 0 0.2 0.2 {}
T {bottom} 0 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1620 0 0 {name=Rbottom spiceprefix=X model=rppd w=4e-6 l=0.639e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l45 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l46 sig_type=std_logic lab=bottom_tap}
T {59 ohm, va takes about 13 % of the swing} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1620 0 0 {name=Cbottom spiceprefix=X model=cap_cmim w=57.7e-6 l=57.7e-6 m=1}
C {devices/lab_pin.sym} 420 1590 0 1 {name=l47 sig_type=std_logic lab=bottom_tap}
C {devices/lab_pin.sym} 420 1650 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {5 pF AC ground below va} 460 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1620 0 0 {name=Rlevel spiceprefix=X model=rppd w=2e-6 l=3.595e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 840 1590 0 1 {name=l49 sig_type=std_logic lab=bottom_tap}
C {devices/lab_pin.sym} 840 1650 0 1 {name=l50 sig_type=std_logic lab=bottom_diode}
T {500 ohm sets the DC level of va} 880 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 1620 0 0 {name=Dbottom spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 1280 1590 0 1 {name=l51 sig_type=std_logic lab=bottom_diode}
C {devices/lab_pin.sym} 1240 1620 0 0 {name=l52 sig_type=std_logic lab=bottom_diode}
C {devices/lab_pin.sym} 1280 1650 0 1 {name=l53 sig_type=std_logic lab=diode_middle}
C {devices/lab_pin.sym} 1280 1620 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {two Vbe to gnd, also park va} 1300 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1880 0 0 {name=Dfoot spiceprefix=X model=npn13G2 Nx=1}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l55 sig_type=std_logic lab=diode_middle}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l56 sig_type=std_logic lab=diode_middle}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {second Vbe} 40 1810 0 0 0.2 0.2 {}
T {keep-alive} 0 2020 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 2140 0 0 {name=Rkeep_top spiceprefix=X model=rhigh w=0.5e-6 l=101.4e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l59 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l60 sig_type=std_logic lab=vb}
T {300 kohm, parks vb near 0.7 vcc} 40 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 2140 0 0 {name=Rkeep_middle spiceprefix=X model=rhigh w=0.5e-6 l=120e-6 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 420 2110 0 1 {name=l61 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l62 sig_type=std_logic lab=va}
T {355 kohm, about 4 uA in all} 460 2070 0 0 0.2 0.2 {}
