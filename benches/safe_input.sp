wadstack 1 GHz tone at one input level, for the largest input that keeps every npn13G2 under 1.6 V
.include spice/wadstack.spice
.include benches/eam_load.spice
.include build/stress.save
.param level=0.5
.option method=gear reltol=1e-4 rshunt=1e12

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* logic pins; en high from the start, tone from 25 ns as in the thd bench
ven en_source 0 pwl(0 {vlogic} 1n {vlogic})
ren en_source en 50
vhs hs_source 0 dc {vlogic}
rhs hs_source hs 50

* 1 GHz tone of the given EMF amplitude from 50 ohm, 50 ohm load
vtone tone 0 dc 0 sin(0 {level} 1g 25n)
rtone tone in 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

.save v(out) v(vcc) v(supply) i(vsupply)

.control
tran 2p 33n 0 2p
meas tran vout_vpp pp v(out) from=29n to=33n
let stress_window = time ge 29e-9
.endc
.include build/stress.ctl
.control
echo "vce_peak_v = $&vce_peak"
echo "vce_worst: $vce_worst"
.endc
.end
