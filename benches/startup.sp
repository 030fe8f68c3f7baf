wadstack bias start-up from a slow supply ramp and from enable
.include spice/wadstack.spice
.include benches/eam_load.spice
.param hs=1 ramp=1
* The 1 Tohm shunts and every npn13G2 off at the start let the power-down operating point of the
* second run converge with the switched supply, as in the wakeup bench.
.option method=gear reltol=1e-4 rshunt=1e12
.include build/npn_off.ctl

* the supply ramps from 0 in 10 us with en high, or is up while en rises at 1 us
vsupply supply 0 pwl(0 {vdd*(1 - ramp)} 10u {vdd})
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2
ven en_source 0 pwl(0 {vlogic*ramp} 1u {vlogic*ramp} 1.0002u {vlogic})
ren en_source en 50
vhs hs_source 0 {hs*vlogic}
rhs hs_source hs 50

* quiet 50 ohm source and load
rsource in 0 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

.save i(vsupply) v(vcc)

.control
tran 1n 13u 0 10n
meas tran icc_ramp avg i(vsupply) from=12u to=13u
set icc_ramp = $&icc_ramp

alterparam ramp = 0
reset
.endc
* reset drops the devices' off flags, so they are set again
.include build/npn_off.ctl
.control
tran 1n 5u 0 10n
meas tran icc_enable avg i(vsupply) from=4u to=5u
let current_ratio = $icc_ramp/icc_enable
echo "current_ratio = $&current_ratio"
.endc
.end
