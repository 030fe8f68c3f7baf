wadstack two-port S-parameters
.include spice/wadstack.spice
.param hs=1

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc 0.2

* logic pins; en wakes the driver at 1 ns, and is then held high for the operating point
ven en_source 0 pwl(0 0 1n 0 1.2n {vlogic})
ren en_source en 50
vhs hs_source 0 {hs*vlogic}
rhs hs_source hs 50

* 50 ohm ports
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

xdut in out vcc 0 en hs wadstack

.control
tran 20p 40n
let logic_high = v(en_source)[length(v(en_source)) - 1]
alter @ven[pwl] = [ 0 $&logic_high 1 $&logic_high ]
.endc
* The AC operating point is taken with every npn13G2's self-heating off, because
* with it the operating point gives NaN in ngspice; the figures are at ambient.
.include build/thermal.ctl
.control
sp dec 40 50meg 110g

let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
meas sp s21_10g_db find s21_db at=10e9
meas sp s21_1g_db find s21_db at=1e9
let s21_target = s21_1g_db - 3

* first fall below the 1 GHz level less 3 dB, interpolated
* Done by hand because meas when crashes ngspice 45 on sp data.
let freq = real(frequency)
let points = length(freq)
let index = 1
let bw_3db_ghz = -1
while index < points
  if (freq[index] > 1e9) & (s21_db[index] < s21_target) & (bw_3db_ghz < 0)
    let above = s21_db[index-1] - s21_target
    let below = s21_target - s21_db[index]
    let bw_3db_ghz = (freq[index-1] + (freq[index] - freq[index-1])*above/(above + below))/1e9
  end
  let index = index + 1
end
echo "bw_3db_ghz = $&bw_3db_ghz"

meas sp s11_30g_db max s11_db from=50e6 to=30e9

* Edwards-Sinsky mu, from port 1
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*s11_conj) + mag(s_1_2*s_2_1))
meas sp mu_min min mu

* supply resonance check at the 1 GHz tone
meas sp s21_max_low max s21_db from=0.3e9 to=2e9
meas sp s21_min_low min s21_db from=0.3e9 to=2e9
let s21_ripple_db = s21_max_low - s21_min_low
echo "s21_ripple_db = $&s21_ripple_db"

let Rbase = 50
wrs2p sparam.s2p
.endc
.end
