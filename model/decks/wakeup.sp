wadstack cells' current step as en rises
.include header.spice
.include cells.spice
.include wadstack.spice
.include benches/eam_load.spice

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* en rises at 5 ns with a 200 ps edge, high-swing range
* The 1 Tohm shunts let the power-down operating point converge, as in the wakeup bench.
.option method=gear reltol=1e-4 rshunt=1e12
ven en_source 0 pwl(0 0 5n 0 5.2n {vlogic})
ren en_source en 50
vhs hs_source 0 dc {vlogic}
rhs hs_source hs 50

* quiet 50 ohm source and load
rsource in 0 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

* every npn13G2 starts the operating point off, as in the wakeup bench
.include build/npn_off.ctl

* collector currents of the cells' top devices
.save v(en) v(xdut.vbias)
.save @q.xdut.xcore.xcell1_xq3.qnpn13g2[ic] @q.xdut.xcore.xcell2_xq3.qnpn13g2[ic]
.save @q.xdut.xcore.xcell3_xq3.qnpn13g2[ic] @q.xdut.xcore.xcell4_xq3.qnpn13g2[ic]

.control
set num_threads=1
tran 10p 70n 0 10p
let en_v = v(en)
let vbias_v = v(xdut.vbias)
let i_cell1_a = @q.xdut.xcore.xcell1_xq3.qnpn13g2[ic]
let i_cell2_a = @q.xdut.xcore.xcell2_xq3.qnpn13g2[ic]
let i_cell3_a = @q.xdut.xcore.xcell3_xq3.qnpn13g2[ic]
let i_cell4_a = @q.xdut.xcore.xcell4_xq3.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat en_v i_cell1_a i_cell2_a i_cell3_a i_cell4_a vbias_v
.endc
.end
