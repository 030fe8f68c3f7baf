wadstack stack at 5, 12.5 and 25 GHz, 2.0 Vpp into the EAM's termination
.include spice/wadstack.spice
.include benches/eam_load.spice
.include build/stress.save
.option method=gear reltol=1e-4 rshunt=1e12
* Start the operating point from the enabled state, as thd does.
.include benches/nodeset_enabled.spice

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* logic pins, en high from the start, high-swing range
ven en_source 0 pwl(0 {vlogic} 1n {vlogic})
ren en_source en 50
vhs hs_source 0 dc {vlogic}
rhs hs_source hs 50

* tone from 50 ohm, started at 2 ns
vtone tone 0 dc 0 sin(0 0 5g 2n)
rtone tone in 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

.save v(out)

* 5 GHz
.control
let target = 2.01
set tone_level = 0.5
set tone_frequency = 5e9
set tone_step = 2p
.endc
.include benches/tone_search.ctl
.control
echo "vout_5g_vpp = $&swing"
echo "tone_5g_v = $&level"
set tone_level = $&level
.endc
.include build/stress.ctl
.control
echo "vce_5g_v = $&vce_peak"
echo "vce_5g_worst: $vce_worst"
set vce_5g = $&vce_peak

* 12.5 GHz
set tone_frequency = 12.5e9
set tone_step = 1p
.endc
.include benches/tone_search.ctl
.control
echo "vout_12g5_vpp = $&swing"
echo "tone_12g5_v = $&level"
set tone_level = $&level
.endc
.include build/stress.ctl
.control
echo "vce_12g5_v = $&vce_peak"
echo "vce_12g5_worst: $vce_worst"
set vce_12g5 = $&vce_peak

* 25 GHz
set tone_frequency = 25e9
set tone_step = 0.5p
.endc
.include benches/tone_search.ctl
.control
echo "vout_25g_vpp = $&swing"
echo "tone_25g_v = $&level"
.endc
.include build/stress.ctl
.control
echo "vce_25g_v = $&vce_peak"
echo "vce_25g_worst: $vce_worst"

* the worst of the three tones
let vce_tones = vce_peak
if $vce_5g > vce_tones
  let vce_tones = $vce_5g
end
if $vce_12g5 > vce_tones
  let vce_tones = $vce_12g5
end
echo "vce_tones_v = $&vce_tones"
.endc
.end
