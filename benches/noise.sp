wadstack output noise and noise figure
.include spice/wadstack.spice
.include benches/eam_load.spice
.param hs=1

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* logic pins; en is high from the start and held high for .noise
* The 1 Tohm shunts and en high at the start let the first operating point converge with the
* switched supply: without them the npn13G2 self-heating gives NaN at tt, hs = 1.
.option rshunt=1e12
ven en_source 0 pwl(0 {vlogic} 1n {vlogic})
ren en_source en 50
vhs hs_source 0 {hs*vlogic}
rhs hs_source hs 50

* 50 ohm source and load
vsource source 0 dc 0 ac 1
rsource source in 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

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
* ngspice has no noise analysis with KLU, which the configuration sets for every run
option sparse
noise v(out) vsource lin 1 10g 10g
set suffix = ""
.endc
.include benches/noise_figures.ctl

* The same run with every npn13G2 at its own temperature rise from the wake-up transient.
.include build/rise_apply.ctl
.control
noise v(out) vsource lin 1 10g 10g
set suffix = "_junction"
.endc
.include benches/noise_figures.ctl
.end
