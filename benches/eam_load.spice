* eam_load: the EAM's 50 ohm termination, returned to the supply through the module's switch

* The module switches its termination rail from the supply with the burst enable, so in power-down
* the load does not hold the line up. The switch is about 1 ohm when closed and open when off, and
* follows the bench's en source with a 5 ns time constant; the rail carries 100 pF of decoupling.
* With a 1 ns time constant the rail lifted the line before the stack current flowed, and Q1 of
* the first cell reached 1.614 V in the low-power wake-up at slow_hot, against 1.592 V.
* The switch's current is drawn from the bench's supply node, so the supply current counts it.
.subckt eam_load out en_source supply gnd
rlag en_source rail_enable 5k
clag rail_enable gnd 1p
bswitch supply rail i = v(supply, rail)*v(rail_enable)/{vlogic}
crail rail gnd 100p
rtermination out rail 50
.ends eam_load
