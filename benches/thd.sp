wadstack 1 GHz tone, swing, distortion and stress
.include spice/wadstack.spice
.include benches/eam_load.spice
.include build/stress.save
* The 1 Tohm shunts and en high at the start let the operating point converge with the
* switched supply: without them the npn13G2 self-heating gives NaN at tt.
.option method=gear reltol=1e-4 rshunt=1e12
* Start the operating point from the enabled state, since from ngspice's own first guess it gives
* NaN in the self-heating in some mismatch samples.
.include benches/nodeset_enabled.spice

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* logic pins; en is high from the start, and every run applies the tone at 25 ns
ven en_source 0 pwl(0 {vlogic} 1n {vlogic})
ren en_source en 50
vhs hs_source 0 dc {vlogic}
rhs hs_source hs 50

* 1 GHz tone from 50 ohm, 50 ohm load
vtone tone 0 dc 0 sin(0 0 1g 25n)
rtone tone in 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

.save v(out) v(vcc) v(supply) i(vsupply) v(xeam.rail) v(xdut.tap_in1)

.control
set wr_singlescale
set wr_vecnames

* tone searched for just above 2.0 Vpp
* The swing is taken across the EAM's 50 ohm, since its termination's rail carries some of the
* tone. Every figure comes from 15 to 23 ns after the tone starts, once the stack has settled.
let target = 2.01
let level = 0.5
let pass = 0
while pass < 7
  alter @vtone[sin] = [ 0 $&level 1e9 25e-9 ]
  tran 2p 48n 0 2p
  let eam = v(out) - v(xeam.rail)
  meas tran swing pp eam from=40n to=48n
  if abs(swing/target - 1) < 0.003
    break
  end
  let level = level*target/swing
  let pass = pass + 1
end
echo "vout_hs_vpp = $&swing"
echo "tone_hs_v = $&level"
set level_hs = $&level
meas tran icc_hs avg i(vsupply) from=40n to=48n
set icc_hs = $&icc_hs
let power_hs_mw = -1000*icc_hs*mean(v(supply))
echo "power_hs_mw = $&power_hs_mw"

* the share of the supply current that reaches the line through the EAM's termination
let rail_current = (v(xeam.rail) - v(out))/50
meas tran irail_hs avg rail_current from=40n to=48n
let irail_hs_ma = 1000*irail_hs
echo "irail_hs_ma = $&irail_hs_ma"

* DC levels at the pins: the output's mean, and the first tap's, which the input block couples to
meas tran out_dc_v avg v(out) from=40n to=48n
meas tran input_cm_v avg v(xdut.tap_in1) from=40n to=48n
meas tran vcc_low min v(vcc) from=40n to=48n
meas tran vcc_high max v(vcc) from=40n to=48n
let vcc_ripple_mv = 1000*(vcc_high - vcc_low)
echo "vcc_ripple_mv = $&vcc_ripple_mv"
wrdata tone_hs.dat v(out) v(xeam.rail)
* stress over the last eight cycles of the steady tone
let stress_window = time ge 40e-9
.endc
.include build/stress.ctl
.control
echo "vce_peak_v = $&vce_peak"
echo "vce_worst: $vce_worst"
set mos_hs = $&mos_peak

* least Vce, for the saturation margin
echo "vce_least_v = $&vce_least"

* 2.0 Vpp level plus 3 dB
let level = $level_hs*1.4125
alter @vtone[sin] = [ 0 $&level 1e9 25e-9 ]
tran 2p 48n 0 2p
let eam = v(out) - v(xeam.rail)
meas tran swing_clip pp eam from=40n to=48n
echo "vout_clip_vpp = $&swing_clip"
wrdata tone_clip.dat v(out) v(xeam.rail)
let stress_window = time ge 40e-9
.endc
.include build/stress.ctl
.control
echo "vce_clip_v = $&vce_peak"
echo "vce_clip_worst: $vce_worst"

* low-power range, searched for just above 1.0 Vpp
alter vhs dc = 0
let target = 1.01
let level = $level_hs/2
let pass = 0
while pass < 7
  alter @vtone[sin] = [ 0 $&level 1e9 25e-9 ]
  tran 2p 48n 0 2p
  let eam = v(out) - v(xeam.rail)
  meas tran swing pp eam from=40n to=48n
  if abs(swing/target - 1) < 0.003
    break
  end
  let level = level*target/swing
  let pass = pass + 1
end
echo "vout_lp_vpp = $&swing"
echo "tone_lp_v = $&level"
meas tran icc_lp avg i(vsupply) from=40n to=48n
let lp_ratio_pct = 100*icc_lp/$icc_hs
echo "lp_ratio_pct = $&lp_ratio_pct"
wrdata tone_lp.dat v(out) v(xeam.rail)
let stress_window = time ge 40e-9
.endc
.include build/stress.ctl
.control
echo "vce_lp_v = $&vce_peak"
let mos_all = mos_peak
if $mos_hs > mos_peak
  let mos_all = $mos_hs
end
echo "mos_peak_v = $&mos_all"
.endc
.end
