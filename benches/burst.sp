wadstack 50 Gb/s PRBS7 burst from power-down to power-down
.include spice/wadstack.spice
.include benches/eam_load.spice
.include build/stress.save
.include build/stack_current.save
.include build/prbs7.spice
.param hs=1 data_amplitude=0.53
* With reltol 1e-4 ngspice stops with "timestep too small" in bias_gen's npn devices about 4 ns
* after en rises, and the power-down operating point needs the 10 Gohm shunts to converge.
.option method=gear reltol=1e-3 rshunt=1e10

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* en rises at 5 ns and falls at 36 ns, when the data ends
ven en_source 0 pwl(0 0 5n 0 5.2n {vlogic} 36n {vlogic} 36.2n 0)
ren en_source en 50
vhs hs_source 0 {hs*vlogic}
rhs hs_source hs 50

* data from 50 ohm, 50 ohm load
rdata data in 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

.save v(out) v(en) i(vsupply) v(xeam.rail)

* Every npn13G2 starts the operating point off, as it is in power-down. From ngspice's own first
* guess, each junction at its critical voltage, the self-heating gives NaN and the operating point
* fails at some corners.
.include build/npn_off.ctl

.control
set wr_singlescale
set wr_vecnames
* With a 2 ps step limit ngspice stops at slow_hot with "timestep too small" in Q1 during wake-up.
tran 1p 100n 0 1p
wrdata burst.dat v(out) v(en) v(xeam.rail)
.endc
.include build/stack_vce.ctl
.include build/stack_current.ctl
.control
wrdata stack.dat $stack_vectors $current_vectors
meas tran icc_burst_ma avg i(vsupply) from=25n to=35n
meas tran icc_after avg i(vsupply) from=95n to=100n
let icc_after_ua = -1e6*icc_after
echo "icc_after_ua = $&icc_after_ua"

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
