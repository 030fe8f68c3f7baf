* core: the drawn part of the driver, the four gain cells and both bias blocks

.subckt core tap_in1 tap_in2 tap_in3 tap_in4 tap_out1 tap_out2 tap_out3 tap_out4 line va vb vbias vcc supply gnd en hs

* gain cells
xcell1 tap_in1 tap_out1 va vb gnd gain_cell
xcell2 tap_in2 tap_out2 va vb gnd gain_cell
xcell3 tap_in3 tap_out3 va vb gnd gain_cell
xcell4 tap_in4 tap_out4 va vb gnd gain_cell

* bias
xbias vcc gnd en hs vbias iref bias_gen
xstack vcc supply line gnd en vbias va vb stack_bias

.ends core
