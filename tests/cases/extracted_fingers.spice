* three fingers of one follower, one the other way round, a mirror unit and a cell device
.subckt core vbias rail gate gnd
X0 rail gate vbias gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X1 vbias gate rail gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 rail gate vbias gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 gate gate rail rail sg13_hv_pmos ad=0.68p pd=4.68u as=0.9p ps=5.1u w=2u l=0.5u pre_layout=0
X4 rail gate gate rail sg13_hv_pmos ad=0.9p pd=5.1u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X5 rail gate vbias gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=8u l=0.45u pre_layout=0
Xcell1_XQ1 rail gate vbias gnd npn13g2 nx=8
Cw0 rail gate 1.5e-15
.ends core
