wadstack stack shares across the band, per volt of output
.include spice/wadstack.spice
.param hs=1 eam_capacitance=1e-18

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* logic pins, en high from the start, as in sparam
.option rshunt=1e12
.include benches/nodeset_enabled.spice
ven en_source 0 pwl(0 {vlogic} 1n {vlogic})
ren en_source en 50
vhs hs_source 0 {hs*vlogic}
rhs hs_source hs 50

* 50 ohm source; the EAM's termination on its rail, and its junction for the second load
vsource source 0 dc 0 ac 1
rsource source in 50
vrail rail 0 dc {vdd}
rtermination out rail 50
ceam out 0 {eam_capacitance}

xdut in out vcc 0 en hs wadstack


.control
set wr_singlescale
set wr_vecnames

* DC levels at the end of the enabled warm-up, with self-heating on
tran 20p 40n
.endc
.include build/stack_vce.ctl
.control
wrdata band_dc.dat v(hs) $stack_vectors
.endc
.include build/rise_keep.ctl
* The AC operating point is taken with every npn13G2's self-heating off, at its own
* temperature rise from the warm-up, since with self-heating on it gives NaN in ngspice.
.include build/thermal.ctl
.include build/rise_apply.ctl
.control
ac dec 40 100meg 35g
.endc
.include build/stack_vce.ctl
.control
wrdata band_ac.dat v(out) $stack_vectors
alter ceam = 100f
ac dec 40 100meg 35g
.endc
.include build/stack_vce.ctl
.control
wrdata band_ac_eam.dat v(out) $stack_vectors
.endc
.end
