wadstack two-port S-parameters
.include spice/wadstack.spice
.param hs=1

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* logic pins; en is high from the start and held high for the operating point
* The 1 Tohm shunts and en high at the start let the first operating point converge with the
* switched supply: without them the npn13G2 self-heating gives NaN at tt, hs = 1.
.option rshunt=1e12
* Start the operating point from the enabled state, since from ngspice's own first guess it gives
* NaN in the self-heating in some mismatch samples.
.include benches/nodeset_enabled.spice
ven en_source 0 pwl(0 {vlogic} 1n {vlogic})
ren en_source en 50
vhs hs_source 0 {hs*vlogic}
rhs hs_source hs 50

* 50 ohm ports
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
* The port stands for the EAM and its termination, whose rail sits at vdd when enabled.
vport2 out 0 dc {vdd} ac 0 portnum 2 z0 50
* an EAM's junction beside its termination, for the second load; 1 aF for the first
ceam out 0 1e-18

xdut in out vcc 0 en hs wadstack

.control
tran 20p 40n
let logic_high = v(en_source)[length(v(en_source)) - 1]
alter @ven[pwl] = [ 0 $&logic_high 1 $&logic_high ]
.endc
.include build/rise_keep.ctl
* The AC operating point is taken with every npn13G2's self-heating off, because
* with it the operating point gives NaN in ngspice; the first pass is at ambient.
.include build/thermal.ctl
.control
set suffix = ""
sp dec 40 1meg 110g
let Rbase = 50
wrs2p sparam.s2p
.endc
.include benches/sparam_figures.ctl
.control
set suffix = "_eam"
alter ceam = 100f
sp dec 40 1meg 110g
.endc
.include benches/sparam_figures.ctl

* The same runs with every npn13G2 at its own temperature rise from the wake-up transient.
.include build/rise_apply.ctl
.control
set suffix = "_junction"
alter ceam = 1e-18
sp dec 40 1meg 110g
.endc
.include benches/sparam_figures.ctl
.control
set suffix = "_eam_junction"
alter ceam = 100f
sp dec 40 1meg 110g
.endc
.include benches/sparam_figures.ctl
.end
