* wire_loads: estimated wiring outside the drawn core

* The input line's far-end termination returns into vbias about 100 um
* from the core's vbias port. This is an estimate of a parasitic, not a
* device, so it is a plain capacitor.
.subckt wire_loads vbias gnd
cwire_vbias vbias gnd 20f
.ends wire_loads
