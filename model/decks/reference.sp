wadstack on transistors, the two-port the model is compared against
.include header.spice
.include cells.spice
.include wadstack.spice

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

* 50 ohm ports
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
* The port stands for the EAM and its termination, whose rail sits at vdd when enabled.
vport2 out 0 dc {vdd} ac 0 portnum 2 z0 50

xdut in out vcc 0 en hs wadstack

* self-heating off for the operating point, as in the sparam bench and the model's core run
.include build/thermal.ctl
.control
set num_threads=1
sp dec 40 50meg 110g
let Rbase = 50
wrs2p reference.s2p
.endc
.end
