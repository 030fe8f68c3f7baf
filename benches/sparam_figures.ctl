* figures of one sp run; $suffix names the pass
.control
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
meas sp s21_10g_db$suffix find s21_db at=10e9
meas sp s21_1g_db$suffix find s21_db at=1e9
let s21_target = s21_1g_db$suffix - 3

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
echo "bw_3db_ghz$suffix = $&bw_3db_ghz"

* low corner: the last fall below the same level on the way down from 1 GHz, interpolated
let index = 1
let low_corner_mhz = -1
while index < points
  if (freq[index] <= 1e9) & (s21_db[index-1] < s21_target) & (s21_db[index] >= s21_target)
    let below = s21_target - s21_db[index-1]
    let above = s21_db[index] - s21_target
    let low_corner_mhz = (freq[index-1] + (freq[index] - freq[index-1])*below/(above + below))/1e6
  end
  let index = index + 1
end
if low_corner_mhz < 0
  echo "sparam: S21 stays within 3 dB of its 1 GHz level down to the sweep's start"
  quit 1
end
echo "low_corner_mhz$suffix = $&low_corner_mhz"

meas sp s11_30g_db$suffix max s11_db from=50e6 to=30e9

* Edwards-Sinsky mu, from port 1
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*s11_conj) + mag(s_1_2*s_2_1))
meas sp mu_min$suffix min mu from=50e6 to=110e9

* supply resonance check at the 1 GHz tone
meas sp s21_max_low$suffix max s21_db from=0.3e9 to=2e9
meas sp s21_min_low$suffix min s21_db from=0.3e9 to=2e9
let s21_ripple_db = s21_max_low$suffix - s21_min_low$suffix
echo "s21_ripple_db$suffix = $&s21_ripple_db"

.endc
