wadstack wake-up with a 5 GHz tone, then a range change
.include spice/wadstack.spice
.include benches/eam_load.spice
.include build/stress.save
.param hs=1 amplitude={0.28*(1 + hs)}
* The 1 Tohm shunts let the power-down operating point converge with the switched supply.
.option method=gear reltol=1e-4 rshunt=1e12

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* en rises at 5 ns; hs changes 62 ns after that, once the settled level is taken
ven en_source 0 pwl(0 0 5n 0 5.2n {vlogic})
ren en_source en 50
vhs hs_source 0 pwl(0 {hs*vlogic} 67n {hs*vlogic} 67.2n {(1 - hs)*vlogic})
rhs hs_source hs 50

* 5 GHz tone from 50 ohm, 50 ohm load
vtone tone 0 dc 0 sin(0 {amplitude} 5g)
rtone tone in 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

.save v(out) v(en) v(hs_source) i(vsupply) v(xeam.rail)

* Every npn13G2 starts the operating point off, as it is in power-down. From ngspice's own first
* guess, each junction at its critical voltage, the self-heating gives NaN and the operating point
* fails at some corners.
.include build/npn_off.ctl

.control
set wr_singlescale
set wr_vecnames

* first pass sets the tone for 2.0 Vpp (hs = 1) or 1.0 Vpp (hs = 0) once settled
tran 5p 65n 0 5p
meas tran hs_level find v(hs_source) at=1n
let target = 1 + (hs_level gt 1)
meas tran settled_first pp v(out) from=55n to=65n
let level = 0.28*target*target/settled_first
echo "tone_v = $&level"
alterparam amplitude = $&level
reset
.endc
* reset drops the devices' off flags, so they are set again
.include build/npn_off.ctl
.control
tran 5p 100n 0 5p
meas tran settled_vpp_deck pp v(out) from=55n to=65n
meas tran icc_settled_ma avg i(vsupply) from=55n to=65n
wrdata wakeup.dat v(out) v(en) v(xeam.rail)

* voltage across the EAM and its termination, out less the rail, over the whole run
let eam_v = v(out) - v(xeam.rail)
meas tran eam_max_v max eam_v
meas tran eam_min_v min eam_v
let stress_window = time ge 0
.endc
.include build/stress.ctl
.control
echo "vce_peak_v = $&vce_peak"
echo "vce_worst: $vce_worst"
echo "mos_peak_v = $&mos_peak"
echo "mos_worst: $mos_worst"
.endc
.end
