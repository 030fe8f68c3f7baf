* Search the tone's EMF for a swing within 0.3 % of target at out, from $tone_level, over the last
* 2 ns of an 8 ns run whose tone starts at 2 ns; the deck sets tone_frequency, tone_step and target.
.control
let level = $tone_level
let pass = 0
while pass < 7
  alter @vtone[sin] = [ 0 $&level $tone_frequency 2e-9 ]
  tran $tone_step 8n 0 $tone_step
  * a failed meas keeps the old value
  let swing = -1
  meas tran swing pp v(out) from=6n to=8n
  if swing <= 0
    echo "tone_search: no swing at $tone_frequency Hz"
    quit 1
  end
  if abs(swing/target - 1) < 0.003
    break
  end
  let level = level*target/swing
  let pass = pass + 1
end
if abs(swing/target - 1) >= 0.003
  echo "tone_search: the search at $tone_frequency Hz ended at $&swing Vpp"
  quit 1
end
let stress_window = time ge 6e-9
.endc
