* eam_load: the EAM's 50 ohm termination, returned to the supply through the module's switch

* The module switches its termination rail from the supply with the burst enable, so in power-down
* the load does not hold the line up. The switch is about 1 ohm when closed and open when off, and
* follows the bench's en source with a 1 ns time constant; the rail carries 100 pF of decoupling.
* The switch's current is drawn from the bench's supply node, so the supply current counts it.
.subckt eam_load out en_source supply gnd
rlag en_source rail_enable 1k
clag rail_enable gnd 1p
bswitch supply rail i = v(supply, rail)*v(rail_enable)/{vlogic}
crail rail gnd 100p
rtermination out rail 50
.ends eam_load
