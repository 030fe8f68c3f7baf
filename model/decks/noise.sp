wadstack output noise for the model
.include header.spice
.include cells.spice
.include wadstack.spice
.include benches/eam_load.spice

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* en high from the start, high-swing range
.option rshunt=1e12
.include benches/nodeset_enabled.spice
ven en_source 0 dc {vlogic}
ren en_source en 50
vhs hs_source 0 dc {vlogic}
rhs hs_source hs 50

* 50 ohm source and load
vsource source 0 dc 0 ac 1
rsource source in 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

.include build/thermal.ctl
.control
set num_threads=1
* ngspice has no noise analysis with KLU
option sparse
noise v(out) vsource dec 10 50meg 100g
setplot noise1
let inoise_v_per_rthz = inoise_spectrum
let onoise_v_per_rthz = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_v_per_rthz onoise_v_per_rthz
.endc
.end
