* wadstack: four-section stacked distributed amplifier with enable-gated bias

.include inductor_q.spice
.include wire_loads.spice
.include core.spice

.subckt wadstack in out vcc gnd en hs

* input DC block, 2 x 7.35 pF
* Each plate hides about 30 fF to substrate on its bottom plate, which faces the line. Three
* plates or more cost the bandwidth at slow_hot, and the block recharges through 100 ohm
* whenever vbias rises.
xcin in in_dc gnd cap_rfcmim w=70u l=70u m=2

* input line
xlin0 in_dc tap_in1 inductor_q inductance=113.5p f1=10g f2=35g
xlin1 tap_in1 tap_in2 inductor_q inductance=227p f1=10g f2=35g
xlin2 tap_in2 tap_in3 inductor_q inductance=227p f1=10g f2=35g
xlin3 tap_in3 tap_in4 inductor_q inductance=227p f1=10g f2=35g
xlin4 tap_in4 in_end inductor_q inductance=113.5p f1=10g f2=35g

* Both terminations are rppd, which holds within 10 % over heat and corner. Of rsil they
* rose by a third at slow_hot and lifted S21 below a few GHz.

* far-end termination into vbias, so it carries only base current
xrterm_in in_end vbias gnd rppd w=20u l=3.58u m=1 b=0

* collector line, back-terminated into the switched supply
xrterm_out supply col_end gnd rppd w=20u l=3.58u m=1 b=0
xlout0 col_end tap_out1 inductor_q inductance=113.5p f1=10g f2=35g
xlout1 tap_out1 tap_out2 inductor_q inductance=227p f1=10g f2=35g
xlout2 tap_out2 tap_out3 inductor_q inductance=227p f1=10g f2=35g
xlout3 tap_out3 tap_out4 inductor_q inductance=227p f1=10g f2=35g
xlout4 tap_out4 line inductor_q inductance=65p f1=10g f2=35g

* line padding to 91 fF a section with the cell and its wiring
* The output taps need none: the cell with Nx 10, its dividers from the collector and their
* plates carry about 90 fF. The last tap takes 15 fF more for the output's pi section.
* These plates stay cap_cmim: the kit's RF model starts at 7 um plates, and their bottom plate
* sits on gnd, where the substrate parasitic of cap_rfcmim has nothing across it.
xpad_in1 tap_in1 gnd cap_cmim w=2.58u l=2.58u m=1
xpad_in2 tap_in2 gnd cap_cmim w=2.58u l=2.58u m=1
xpad_in3 tap_in3 gnd cap_cmim w=2.58u l=2.58u m=1
xpad_in4 tap_in4 gnd cap_cmim w=2.58u l=2.58u m=1
xpad_out4 tap_out4 gnd cap_cmim w=3.2u l=3.2u m=1

* choke and feed
* The feed resistor sets the line's level and so the stack's span: 10.7 ohm drops about 0.6 V at
* the high-swing current, which keeps Q3 of the output cell under 1.6 V at 4.0 V and 0 C. It is
* 40 um wide to spread its 35 mW.
* 48 nH, for the low corner with the cell current held near 14 mA at every corner
xchoke line feed inductor_q inductance=48n f1=0.1g f2=1g
xrfeed feed supply gnd rsil w=40u l=60u m=1 b=0

* DC-coupled output
* The end is a pi section of 65 pH, a 24 fF plate on line and 125 pH to the pad, sized for the
* EAM's 100 fF beside its 50 ohm as well as for 50 ohm alone. The core's line port adds a few fF:
* the ladder's top resistor is drawn at the port, so the track behind it carries vb.
xpad_line line gnd cap_cmim w=4u l=4u m=1
xlout_pad line out inductor_q inductance=125p f1=10g f2=35g

* damped vcc decoupling, 28 x 7.35 pF
* The 3 ohm in series damps the bench feed's 0.5 nH near 1 GHz.
xrdamp vcc decouple gnd rsil w=20u l=7.29u m=1 b=0
xcdec decouple gnd cap_cmim w=70u l=70u m=28

* damped decoupling of the switched supply, 14 x 7.35 pF
xrdamp_supply supply supply_decouple gnd rsil w=20u l=7.29u m=1 b=0
xcdec_supply supply_decouple gnd cap_cmim w=70u l=70u m=14

* cells and bias
xcore tap_in1 tap_in2 tap_in3 tap_in4 tap_out1 tap_out2 tap_out3 tap_out4 line va vb vbias vcc supply gnd en hs core

* estimated wiring and the output pad
xwires vbias out gnd wire_loads

.ends wadstack
