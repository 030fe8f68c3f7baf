gain_cell block bench

* the cell as drawn in the core, with its wiring capacitance
.include build/extracted/gain_cell.spice

* Line level 0.3 V under the supply, as after the feed resistor and choke
.param vbias_dc=1.17 vline_dc={vdd - 0.3} va_dc=2.25 vb_dc=3.35 vsig_pk=0.5
.param ladder_ohm=750 tap_va=0.12 tap_vb=0.52 base_wire_cap=0

* Input source on the vbias level, far-end termination to vbias
vbias vbn 0 dc {vbias_dc}
vsig sig vbn dc 0 ac 1 sin(0 {vsig_pk} 1e9)
rsource sig in 50
xrterm in vbn 0 rsil w=10e-6 l=70.2e-6 m=1 b=0
vin_meter in inc dc 0

* Output load to the line
* The fixture choke carries the DC so that the collector sits at the line level.
vline line 0 dc {vline_dc}
xrload out line 0 rsil w=10e-6 l=141.7e-6 m=1 b=0
lchoke line out 10u
vout_meter out oc dc 0
iprobe 0 out dc 0 ac 0

* Ladder from the output, as stack_bias
* Taps of 12 % and 52 % rather than 20 % and 60 % give equal shares at 1 GHz, because
* the emitter impedance of Q2 and Q3 (about 8 ohm at 14 mA) adds to each base swing.
rladder_top out vb {ladder_ohm*(1 - tap_vb)}
rladder_mid vb xmid {ladder_ohm*(tap_vb - tap_va)}
vshift_upper xmid va dc {vb_dc - (tap_vb - tap_va)*(vline_dc - vb_dc)/(1 - tap_vb) - va_dc}
rladder_low va xlow {ladder_ohm*tap_va}
vshift_lower xlow 0 dc {va_dc - tap_va*(vline_dc - vb_dc)/(1 - tap_vb)}

* Wiring on va and vb
* The shares above a few GHz follow whatever va and vb do, so this stays 0 unless a
* sensitivity run sets it.
cwire_va va 0 {base_wire_cap}
cwire_vb vb 0 {base_wire_cap}

xcell inc oc va vb 0 gain_cell

.option method=gear reltol=1e-4
.save v(in) v(inc) v(oc) v(sig) v(out) v(va) v(vb) v(vbn) v(xcell.n1) v(xcell.n2) v(xcell.e1)
+ vin_meter#branch vout_meter#branch

.control
set num_threads=1
let r_top = @rladder_top[resistance]
let r_mid = @rladder_mid[resistance]
let r_low = @rladder_low[resistance]
let r_total = r_top + r_mid + r_low

* vbias for both ranges
dc vbias 0.9 1.4 2m
let icell = vout_meter#branch
meas dc vbias_hs_v find v(vbn) when icell=14m
meas dc vbias_lp_v find v(vbn) when icell=7m
echo "vbias_hs_v = $&vbias_hs_v"
echo "vbias_lp_v = $&vbias_lp_v"
set vbias_hs = $&vbias_hs_v
set vbias_lp = $&vbias_lp_v
destroy all

* Equal DC Vce at 14 mA
* Two passes move the ladder's level shifts so that each device takes a third of the span.
alter vbias dc = $vbias_hs
foreach pass 1 2
  op
  let span = v(out) - v(xcell.e1)
  let dn1 = v(xcell.e1) + span/3 - v(xcell.n1)
  let dn2 = v(xcell.e1) + 2*span/3 - v(xcell.n2)
  let dvlower = dn1 + r_low*dn2/r_top
  let dvupper = dn2*r_total/r_top - dvlower
  let vupper = @vshift_upper[dc] + dvupper
  let vlower = @vshift_lower[dc] + dvlower
  alter vshift_upper dc = $&vupper
  alter vshift_lower dc = $&vlower
  destroy all
end

* Operating point at 14 mA
op
let va_v = v(va)
let vb_v = v(vb)
let ve1_v = v(xcell.e1)
let vce1_dc_v = v(xcell.n1) - v(xcell.e1)
let vce2_dc_v = v(xcell.n2) - v(xcell.n1)
let vce3_dc_v = v(out) - v(xcell.n2)
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
echo "ve1_v = $&ve1_v"
echo "vce1_dc_v = $&vce1_dc_v"
echo "vce2_dc_v = $&vce2_dc_v"
echo "vce3_dc_v = $&vce3_dc_v"
destroy all

* Cell current from a quiet transient
alter @vsig[sin] = [ 0 0 1e9 ]
tran 1p 1n 0 1p
meas tran icell_a avg vout_meter#branch from=0.5n to=1n
let icell_ma = 1000*icell_a
echo "icell_ma = $&icell_ma"
destroy all
alter vbias dc = $vbias_lp
tran 1p 1n 0 1p
meas tran icell_lp_a avg vout_meter#branch from=0.5n to=1n
let icell_lp_ma = 1000*icell_lp_a
echo "icell_lp_ma = $&icell_lp_ma"
destroy all
alter vbias dc = $vbias_hs

* Low-frequency transconductance
ac lin 1 100e6 100e6
let gm_ms = 1000*mag(vout_meter#branch)/mag(v(inc))
echo "gm_ms = $&gm_ms"
destroy all

* Shares of the output swing and input capacitance
foreach frequency_ghz 1 10 35
  ac lin 1 {$frequency_ghz}G {$frequency_ghz}G
  let share1 = mag(v(xcell.n1) - v(xcell.e1))/mag(v(out))
  let share2 = mag(v(xcell.n2) - v(xcell.n1))/mag(v(out))
  let share3 = mag(v(out) - v(xcell.n2))/mag(v(out))
  let share_mean = (share1 + share2 + share3)/3
  let dev1 = abs(share1/share_mean - 1)
  let dev2 = abs(share2/share_mean - 1)
  let dev3 = abs(share3/share_mean - 1)
  let dev12 = (dev1 + dev2 + abs(dev1 - dev2))/2
  let share_dev = (dev12 + dev3 + abs(dev12 - dev3))/2
  let share_dev_pct = 100*share_dev
  echo "share1_{$frequency_ghz}g = $&share1"
  echo "share2_{$frequency_ghz}g = $&share2"
  echo "share3_{$frequency_ghz}g = $&share3"
  echo "share_dev_{$frequency_ghz}g_pct = $&share_dev_pct"
  let cin_ff = 1e15*imag(vin_meter#branch/v(inc))/(2*pi*frequency)
  echo "cin_{$frequency_ghz}g_ff = $&cin_ff"
  let gain = mag(v(out)/(v(sig) - v(vbn)))
  set gain_{$frequency_ghz}g = $&gain
  destroy all
end

* Output capacitance and conductance
alter @vsig[acmag] = 0
alter @iprobe[acmag] = 1
foreach frequency_ghz 10 35
  ac lin 1 {$frequency_ghz}G {$frequency_ghz}G
  let cout_ff = 1e15*imag(vout_meter#branch/v(oc))/(2*pi*frequency)
  echo "cout_{$frequency_ghz}g_ff = $&cout_ff"
  destroy all
end
ac dec 10 1e9 200e9
let gout = real(vout_meter#branch/v(oc))
let gout_min_ms = 1000*vecmin(gout)
echo "gout_min_ms = $&gout_min_ms"
destroy all
alter @iprobe[acmag] = 0
alter @vsig[acmag] = 1

* 1 GHz tone, 1.0 V peak at the output
* The amplitude from the small-signal gain is corrected once for compression.
let amplitude = 1.0/$gain_1g
foreach pass 1 2
  alter @vsig[sin] = [ 0 $&amplitude 1e9 ]
  tran 1p 6n 0 1p
  meas tran vout_max max v(out) from=4n to=6n
  meas tran vout_min min v(out) from=4n to=6n
  let vout_pk_v = (vout_max - vout_min)/2
  set amplitude_next = "$&amplitude/$&vout_pk_v"
  if $pass = 1
    destroy all
  end
  let amplitude = $amplitude_next
end
let vce1 = v(xcell.n1) - v(xcell.e1)
let vce2 = v(xcell.n2) - v(xcell.n1)
let vce3 = v(out) - v(xcell.n2)
meas tran vce1_peak_v max vce1 from=4n to=6n
meas tran vce2_peak_v max vce2 from=4n to=6n
meas tran vce3_peak_v max vce3 from=4n to=6n
meas tran vce1_low_v min vce1 from=4n to=6n
meas tran vce2_low_v min vce2 from=4n to=6n
meas tran vce3_low_v min vce3 from=4n to=6n
meas tran icell_tone_a avg vout_meter#branch from=4n to=6n
let icell_tone_ma = 1000*icell_tone_a
echo "vout_pk_v = $&vout_pk_v"
echo "vce1_peak_v = $&vce1_peak_v"
echo "vce2_peak_v = $&vce2_peak_v"
echo "vce3_peak_v = $&vce3_peak_v"
echo "vce1_low_v = $&vce1_low_v"
echo "vce2_low_v = $&vce2_low_v"
echo "vce3_low_v = $&vce3_low_v"
echo "icell_tone_ma = $&icell_tone_ma"
.endc
.end
