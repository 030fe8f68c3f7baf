core cell current at the core's own bias

* The taps of the input line meet vbias through the line's far-end termination, as in the
* driver, and the collector line is held 0.3 V under the supply, as after the choke and feed.
.param vline_dc={vdd - 0.3}
.option method=gear reltol=1e-4

vsupply vcc 0 {vdd}
vline line 0 {vline_dc}

* en and hs rise at 1 ns, so the core wakes from power-down as in the driver's benches
ven en 0 pwl(0 0 1n 0 1.2n {vlogic})
vhs hs 0 pwl(0 0 1n 0 1.2n {vlogic})

rterm in_end vbias 50
vmeter1 line tap_out1 dc 0
vmeter2 line tap_out2 dc 0
vmeter3 line tap_out3 dc 0
vmeter4 line tap_out4 dc 0
* The switched supply stays open: the line has its own source here, and the switch would only
* add its current to the bias overhead that vsupply measures.
xcore in_end in_end in_end in_end tap_out1 tap_out2 tap_out3 tap_out4 line va vb vbias vcc supply 0 en hs core

.save vmeter1#branch vmeter2#branch vmeter3#branch vmeter4#branch vsupply#branch v(vbias)

.control
set num_threads=1
tran 10p 60n 0 10p
meas tran i1 avg vmeter1#branch from=50n to=60n
meas tran i2 avg vmeter2#branch from=50n to=60n
meas tran i3 avg vmeter3#branch from=50n to=60n
meas tran i4 avg vmeter4#branch from=50n to=60n
meas tran isupply avg vsupply#branch from=50n to=60n
meas tran vbias_settled avg v(vbias) from=50n to=60n
let cells = vector(4)
let cells[0] = i1
let cells[1] = i2
let cells[2] = i3
let cells[3] = i4
let icell_ma = 250*(i1 + i2 + i3 + i4)
let spread_pct = 100*(vecmax(cells) - vecmin(cells))/mean(cells)
let ibias_ma = -1000*isupply
echo "icell_ma = $&icell_ma"
echo "cell_spread_pct = $&spread_pct"
echo "ibias_ma = $&ibias_ma"
echo "vbias_v = $&vbias_settled"
.endc
.end
