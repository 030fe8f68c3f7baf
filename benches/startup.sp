wadstack bias start-up from a slow supply ramp and from enable
.include spice/wadstack.spice
.include benches/eam_load.spice
.include build/stress.save
.param hs=1 ramp=1
* The 1 Tohm shunts and every npn13G2 off at the start let the power-down operating point of the
* second run converge with the switched supply, as in the wakeup bench.
.option method=gear reltol=1e-4 rshunt=1e12
.include build/npn_off.ctl

* The supply ramps from 0 in 200 us with en high, or is up while en rises at 1 us. The ramp is
* no faster because Ccascode holds Mlower's gate low for about 0.1 ms while its source follows
* vcc: in 50 us its gate to source reaches 3.64 V at slow_hot.
vsupply supply 0 pwl(0 {vdd*(1 - ramp)} 200u {vdd})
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
* the step may grow to 100 ns on the slow ramp
tran 1n 203u 0 100n
meas tran icc_ramp avg i(vsupply) from=202u to=203u
set icc_ramp = $&icc_ramp

* stress over the whole ramp run
let stress_window = time ge 0
.endc
.include build/stress.ctl
.control
if mos_peak < 0
  echo "startup: no MOS device in the stress probes"
  quit 1
end
echo "mos_peak_v = $&mos_peak"
echo "mos_worst: $mos_worst"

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
