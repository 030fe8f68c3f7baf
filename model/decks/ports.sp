wadstack core at its operating point, as a 12-port for the model
.include header.spice
.include cells.spice
.include fixture.spice
.include benches/eam_load.spice

* supply through the bench feed
vsupply supply 0 {vdd}
lsupply supply supply_r 0.5n
rsupply supply_r vcc_feed 0.2

* en high from the start, high-swing range
.option rshunt=1e12
ven en_source 0 dc {vlogic}
ren en_source en 50
vhs hs_source 0 dc {vlogic}
rhs hs_source hs 50

* One AC source on each core port through an ideal DC block; the 0 V sources short the
* ports that are not driven, so each run gives one column of the core's Y matrix.
vport1 port1 0 dc 0 ac 0
vport2 port2 0 dc 0 ac 0
vport3 port3 0 dc 0 ac 0
vport4 port4 0 dc 0 ac 0
vport5 port5 0 dc 0 ac 0
vport6 port6 0 dc 0 ac 0
vport7 port7 0 dc 0 ac 0
vport8 port8 0 dc 0 ac 0
vport9 port9 0 dc 0 ac 0
vport10 port10 0 dc 0 ac 0
vport11 port11 0 dc 0 ac 0
vport12 port12 0 dc 0 ac 0
cblock1 port1 tap_in1 1
cblock2 port2 tap_in2 1
cblock3 port3 tap_in3 1
cblock4 port4 tap_in4 1
cblock5 port5 tap_out1 1
cblock6 port6 tap_out2 1
cblock7 port7 tap_out3 1
cblock8 port8 tap_out4 1
cblock9 port9 vbias 1
cblock10 port10 line 1
cblock11 port11 supply 1
cblock12 port12 vcc 1

xdut tap_in1 tap_in2 tap_in3 tap_in4 tap_out1 tap_out2 tap_out3 tap_out4 vbias line supply vcc
+ vcc_feed offset 0 en hs out core_fixture
xeam out en_source supply 0 eam_load
voffset offset 0 dc 0

* The operating point is taken with every npn13G2's self-heating off, as in the sparam bench.
.include build/thermal.ctl
.control
set num_threads=1
set filetype=ascii
* ngspice's sp analysis stalls on this fixture, so the columns come from plain AC runs.
foreach port 1 2 3 4 5 6 7 8 9 10 11 12
  alter @vport{$port}[acmag] = 1
  ac dec 40 50meg 110g
  write ports_{$port}.raw vport1#branch vport2#branch vport3#branch vport4#branch vport5#branch vport6#branch vport7#branch vport8#branch vport9#branch vport10#branch vport11#branch vport12#branch
  alter @vport{$port}[acmag] = 0
  destroy all
end
.endc
.end
