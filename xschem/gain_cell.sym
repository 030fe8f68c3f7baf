v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=va dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vb dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
T {in} -55 -46 0 0 0.2 0.2 {}
T {out} 55 -46 0 1 0.2 0.2 {}
T {va} -55 -6 0 0 0.2 0.2 {}
T {vb} -55 34 0 0 0.2 0.2 {}
T {gnd} -10 40 0 0 0.2 0.2 {}
T {@symname} -30 -75 0 0 0.25 0.25 {}
T {@name} -30 62 0 0 0.25 0.25 {}
