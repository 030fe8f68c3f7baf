v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 60 -100 60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vcc dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=gnd dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=en dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=hs dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=vbias dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=iref dir=inout}
T {vcc} -95 -67 0 0 0.2 0.2 {}
T {gnd} -95 53 0 0 0.2 0.2 {}
T {en} -95 -27 0 0 0.2 0.2 {}
T {hs} -95 13 0 0 0.2 0.2 {}
T {vbias} 95 -27 0 1 0.2 0.2 {}
T {iref} 95 13 0 1 0.2 0.2 {}
T {@name} -100 -100 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
