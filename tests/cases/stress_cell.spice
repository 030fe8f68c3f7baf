* two-level netlist for the stress probe list
.subckt leaf top bottom control gnd
XQ1 top control mid gnd npn13G2 Nx=8
XM1 mid control bottom gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XR1 bottom gnd gnd rsil w=2u l=2u m=1 b=0
.ends
.subckt wadstack in out vcc gnd en hs
x1 vcc out en gnd leaf
x2 out in hs gnd leaf
.ends
