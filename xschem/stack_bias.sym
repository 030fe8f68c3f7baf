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
L 4 80 -80 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 30 -80 30 {}
L 4 -100 70 -80 70 {}
L 4 80 -50 100 -50 {}
L 4 80 -10 100 -10 {}
L 4 80 30 100 30 {}
L 4 80 70 100 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vcc dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=supply dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=line dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=gnd dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=en dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=vbias dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=va dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=vb dir=inout}
T {vcc} -75 -58 0 0 0.2 0.2 {}
T {supply} -75 -18 0 0 0.2 0.2 {}
T {line} -75 22 0 0 0.2 0.2 {}
T {gnd} -75 62 0 0 0.2 0.2 {}
T {en} 75 -58 0 1 0.2 0.2 {}
T {vbias} 75 -18 0 1 0.2 0.2 {}
T {va} 75 22 0 1 0.2 0.2 {}
T {vb} 75 62 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 104 0 0 0.25 0.25 {}
