wadstack core's static transfer, the four taps moved together about their operating point
.include header.spice
.include cells.spice
.include fixture.spice
.include benches/eam_load.spice

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc_feed 0.2

* en high, high-swing range
.option rshunt=1e12
ven en_source 0 dc {vlogic}
ren en_source en 50
vhs hs_source 0 dc {vlogic}
rhs hs_source hs 50

* tap offset, the same on all four taps
voffset offset 0 dc 0

xdut tap_in1 tap_in2 tap_in3 tap_in4 tap_out1 tap_out2 tap_out3 tap_out4 vbias line supply vcc
+ vcc_feed offset 0 en hs out core_fixture
xeam out en_source supply 0 eam_load

.include build/thermal.ctl
.control
set num_threads=1
dc voffset -0.5 0.5 5m
* collector currents flow out of the DC network into each tap_out
let i_cell1_a = -l.xdut.lchoke_tap_out1#branch
let i_cell2_a = -l.xdut.lchoke_tap_out2#branch
let i_cell3_a = -l.xdut.lchoke_tap_out3#branch
let i_cell4_a = -l.xdut.lchoke_tap_out4#branch
set wr_singlescale
set wr_vecnames
wrdata sweep.dat i_cell1_a i_cell2_a i_cell3_a i_cell4_a
.endc
.end
