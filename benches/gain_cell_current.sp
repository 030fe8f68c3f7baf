gain_cell current at the schematic bias

* Levels of the gain_cell block bench at tt, high-swing range
.param vbias_dc=1.17 va_dc=2.25 vb_dc=3.35 vline_dc={vdd - 0.3}

vbias in 0 dc {vbias_dc}
vva va 0 dc {va_dc}
vvb vb 0 dc {vb_dc}
vline line 0 dc {vline_dc}
vout_meter line out dc 0

xcell in out va vb 0 gain_cell

.option method=gear reltol=1e-4
.save v(out) v(xcell.e1) vout_meter#branch

.control
set num_threads=1
* Current from a quiet transient, not from an operating point that may fall back silently
tran 10p 2n 0 10p
meas tran icell_a avg vout_meter#branch from=1n to=2n
meas tran ve1_v avg v(xcell.e1) from=1n to=2n
let icell_ma = 1000*icell_a
echo "icell_ma = $&icell_ma"
echo "ve1_v = $&ve1_v"
.endc
.end
