core cell current at the core's own bias

* The taps of the input line meet vbias through the line's far-end termination, as in the
* driver, and the collector line is held 0.3 V under the supply, as after the choke and feed.
.param vline_dc={vdd - 0.3}
* The 1 Tohm shunts help the enabled operating point converge, as in the driver's benches.
.option rshunt=1e12 klu

vsupply vcc 0 {vdd}
vline line 0 {vline_dc}

* en and hs high
ven en 0 dc {vlogic}
vhs hs 0 dc {vlogic}

rterm in_end vbias 50
vmeter1 line tap_out1 dc 0
vmeter2 line tap_out2 dc 0
vmeter3 line tap_out3 dc 0
vmeter4 line tap_out4 dc 0

* The switched supply stays open: the line has its own source here, and the switch would only
* add its current to the bias overhead that vsupply measures.
* The core sits one level down, as xdut.xcore in the driver, so the generated device lists apply.
.subckt holder in_end tap_out1 tap_out2 tap_out3 tap_out4 line va vb vbias vcc supply gnd en hs
xcore in_end in_end in_end in_end tap_out1 tap_out2 tap_out3 tap_out4 line va vb vbias vcc supply gnd en hs core
.ends holder
xdut in_end tap_out1 tap_out2 tap_out3 tap_out4 line va vb vbias vcc supply 0 en hs holder

* The operating point is taken with every npn13G2's self-heating off, as in the sparam bench,
* since with it the enabled operating point gives NaN at slow_hot and fast_hot. The current is
* therefore that of devices at the ambient temperature.
.include build/thermal.ctl
.control
set num_threads=1
op
let cells = vector(4)
let cells[0] = vmeter1#branch
let cells[1] = vmeter2#branch
let cells[2] = vmeter3#branch
let cells[3] = vmeter4#branch
let icell_ma = 250*(cells[0] + cells[1] + cells[2] + cells[3])
let spread_pct = 100*(vecmax(cells) - vecmin(cells))/mean(cells)
let ibias_ma = -1000*vsupply#branch
let vbias_v = v(vbias)
echo "icell_ma = $&icell_ma"
echo "cell_spread_pct = $&spread_pct"
echo "ibias_ma = $&ibias_ma"
echo "vbias_v = $&vbias_v"
.endc
.end
