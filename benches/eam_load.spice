* eam_load: the EAM's 50 ohm termination, returned to the module's rail

* The module takes its termination rail from the supply through a switch that follows the burst
* enable, so in power-down the load does not hold the line up. Here the rail follows the bench's
* en source with a 1 ns time constant.
.subckt eam_load out en_source supply gnd
rlag en_source rail_enable 1k
clag rail_enable gnd 1p
brail rail gnd v = v(supply)*v(rail_enable)/{vlogic}
rtermination out rail 50
.ends eam_load
