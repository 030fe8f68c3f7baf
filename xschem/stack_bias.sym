v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vcc dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=line dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=gnd dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=iref dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=va dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vb dir=inout}
T {vcc} -75 -68 0 0 0.2 0.2 {}
T {line} -75 -28 0 0 0.2 0.2 {}
T {gnd} -75 12 0 0 0.2 0.2 {}
T {iref} -75 52 0 0 0.2 0.2 {}
T {va} 55 -28 0 0 0.2 0.2 {}
T {vb} 55 12 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 84 0 0 0.25 0.25 {}
