wadstack power-down current after enable falls
.include spice/wadstack.spice
.include benches/eam_load.spice
.include build/stress.save
.param hs=1
* The driver is enabled from the start, with 1 Tohm shunts: with the switched supply off, or
* without the shunts, the operating point gives NaN in the npn13G2 self-heating at tt, hs = 0.
.option method=gear reltol=1e-4 rshunt=1e12
* Start the operating point from the enabled state: with the DC-coupled output it gave NaN in the
* self-heating at tt from ngspice's own first guess.
.include benches/nodeset_enabled.spice

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* en is high from the start and falls at 60 ns, once the driver has settled
ven en_source 0 pwl(0 {vlogic} 60n {vlogic} 60.2n 0)
ren en_source en 50
vhs hs_source 0 {hs*vlogic}
rhs hs_source hs 50

* quiet 50 ohm source and load
rsource in 0 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

.save v(out) i(vsupply) v(xeam.rail)

.control
tran 100p 10.06u 0 5n
meas tran icc_on avg i(vsupply) from=50n to=60n
let icc_on_ma = -1000*icc_on
echo "icc_on_ma = $&icc_on_ma"
meas tran icc_off avg i(vsupply) from=5.06u to=10.06u
let icc_ua = -1e6*icc_off
echo "icc_ua = $&icc_ua"

* the EAM's rail is off in power-down, so it must feed nothing into out
let rail_current = (v(xeam.rail) - v(out))/50
meas tran irail_off avg rail_current from=5.06u to=10.06u
let irail_off_ua = 1e6*irail_off
echo "irail_off_ua = $&irail_off_ua"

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
