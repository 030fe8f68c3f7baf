* wire_loads: estimated wiring capacitance of the core until it is extracted

* Each line tap has about 100 um of top-metal strap to its cell, about
* 10 fF. The va and vb buses run past all four cells, about 500 um each.
* These are estimates of parasitics, not devices, so they are plain
* capacitors; they leave this file when the core is drawn and extracted.
.subckt wire_loads tap_in1 tap_in2 tap_in3 tap_in4 tap_out1 tap_out2 tap_out3 tap_out4 va vb vbias gnd
cwire_in1 tap_in1 gnd 10f
cwire_in2 tap_in2 gnd 10f
cwire_in3 tap_in3 gnd 10f
cwire_in4 tap_in4 gnd 10f
cwire_out1 tap_out1 gnd 10f
cwire_out2 tap_out2 gnd 10f
cwire_out3 tap_out3 gnd 10f
cwire_out4 tap_out4 gnd 10f
cwire_va va gnd 50f
cwire_vb vb gnd 50f
cwire_vbias vbias gnd 20f
.ends wire_loads
