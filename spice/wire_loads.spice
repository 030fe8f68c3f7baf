* wire_loads: estimated wiring and pad outside the drawn core

* These are estimates of parasitics, not devices, so they are plain capacitors.
.subckt wire_loads vbias out gnd

* The input line's far-end termination returns into vbias about 100 um
* from the core's vbias port.
cwire_vbias vbias gnd 20f

* The output pad, an 80 um octagon (the kit's bond-pad size, about 5,300 um2) of TopMetal2 over
* TopMetal1. The kit's bond-pad model adds no capacitance, so we take TopMetal1's area
* capacitance to substrate from the kit's Magic extraction rules (5.65 aF/um2, 30 fF) and
* add about 10 fF of fringe along its 265 um edge.
cpad_out out gnd 40f

.ends wire_loads
