* two gain cells for the stack's probes, each with its current drawn from Q1's emitter
.subckt gain_cell in out va vb gnd current=1m
XQ3 out vb n2 gnd npn13G2 Nx=8
XQ2 n2 va n1 gnd npn13G2 Nx=8
XQ1 n1 in e1 gnd npn13G2 Nx=8
isink e1 gnd {current}
.ends
.subckt wadstack in out vcc gnd en hs
xcell1 in out hs vcc gnd gain_cell current=8m
xcell2 in out hs vcc gnd gain_cell current=4m
.ends
