wadstack 50 Gb/s PRBS7 with a run of 72 ones after wake-up, at the EMF that gives 2.0 Vpp
.include spice/wadstack.spice
.include benches/eam_load.spice
.include build/long_run.spice
.include build/stress.save
.include build/stack_current.save
.param hs=1 data_amplitude=0 en_start=1
* The tone search takes thd's options and the burst takes burst's (set again after reset): the
* 1 Tohm shunts for the enabled operating point, and from power-down reltol 1e-3, without which
* ngspice stops with "timestep too small", and the 10 Gohm shunts.
.option method=gear reltol=1e-4 rshunt=1e12
* The tone search starts from the enabled operating point, as thd does. The nodesets stay through
* reset; with the off flags the burst's power-down operating point is still that of burst.
.include benches/nodeset_enabled.spice

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* en high throughout for the tone search; for the burst it rises at 5 ns
ven en_source 0 pwl(0 {en_start*vlogic} 5n {en_start*vlogic} 5.2n {vlogic})
ren en_source en 50
vhs hs_source 0 {hs*vlogic}
rhs hs_source hs 50

* 1 GHz tone in series with the data, from 50 ohm, into the EAM's switched termination
vtone tone data dc 0 sin(0 0 1g 25n)
rdata tone in 50
xdut in out vcc 0 en hs wadstack
xeam out en_source supply 0 eam_load

.save v(out) v(en) v(data)

.control
set wr_singlescale
set wr_vecnames

* search the tone for a swing just above 2.0 Vpp, over the last four cycles, as thd does
let target = 2.01
let level = 0.5
let pass = 0
while pass < 7
  alter @vtone[sin] = [ 0 $&level 1e9 25e-9 ]
  tran 2p 33n 0 2p
  * a failed meas keeps the old value
  let swing = -1
  meas tran swing pp v(out) from=29n to=33n
  if swing <= 0
    echo "long_run: no swing from the tone"
    quit 1
  end
  if abs(swing/target - 1) < 0.003
    break
  end
  let level = level*target/swing
  let pass = pass + 1
end
if abs(swing/target - 1) >= 0.003
  echo "long_run: the tone search ended at $&swing Vpp"
  quit 1
end
echo "tone_vpp = $&swing"
echo "emf_v = $&level"
set emf = $&level

* burst from power-down at that EMF
alterparam data_amplitude = $&level
alterparam en_start = 0
reset
.endc
* reset drops the devices' off flags, so they are set again
.include build/npn_off.ctl
.control
option reltol=1e-3 rshunt=1e10
tran 1p 50n 0 1p
let data_emf = -1
meas tran data_emf max v(data) from=5n to=50n
if abs(data_emf/$emf - 1) > 1e-3
  echo "long_run: the data source carries $&data_emf V, not the searched EMF"
  quit 1
end
wrdata long_run.dat v(out) v(en)
.endc
.include build/stack_vce.ctl
.include build/stack_current.ctl
.control
wrdata stack.dat $stack_vectors $current_vectors

* stress over the burst, since the run's end cuts the cells off while the baseline is low
let stress_window = time ge 0
.endc
.include build/stress.ctl
.control
echo "vce_peak_v = $&vce_peak"
echo "vce_worst: $vce_worst"
echo "mos_peak_v = $&mos_peak"
echo "mos_worst: $mos_worst"
.endc
.end
