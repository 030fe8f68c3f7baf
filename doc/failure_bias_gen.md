# bias_gen: replica loop, reference and vbias impedance

## What was seen

The first cut set `vbias` with a feedback loop: a replica of Q1 under a Vbe/R self-biased reference, an HV NMOS follower driving `vbias`, and 3 pF on `vbias`. Its block bench (`bias_gen_block`, since removed) and the first whole-driver runs showed four faults.

- The replica's Vce reached 2.2 V at tt and 2.4 V at fast_hot while `en` rose, because the start-up kick lifted the follower's gate before the replica conducted.
- A MOS reached 3.65 V at fast_hot. The kick capacitor from the mirror gate to the inverted `en` lifted the gate about 0.13 V above a rail that already sat at 3.52 V in power-down.
- In the whole driver S21 peaked by 3 dB and S11 rose to -2 dB near 300 MHz. The input line's termination returns into `vbias`, and the node's impedance there was about 75 ohm.
- With the self-heating models the enabled operating point found a second state of the self-biased core (`vbias` at 1.68 V, the reference at twice its current).

A second pass kept the loop and made a 60 pF `vbias` capacitor its dominant pole, with a current boost for the wake-up. The boost pulled the mirror rail down, the reference collapsed, and the boost never stopped: the cell current overshot by 100 to 200 %. That version was dropped.

## Fix

`vbias` no longer comes from a loop. A diode-connected replica (npn13G2 Nx = 1 with 690 ohm of rsil) carries 1/34 of the cell current through a diode-connected HV NMOS, and a wide HV NMOS follower of the same type drives `vbias` from that node, so the two gate-source drops cancel. The reference is a Vbe over 18.75 kohm of rppd, held by an npn and an HV NMOS follower in a local loop fed from the `en` pin, so it has one operating point and needs no kick. `vbias` carries 22 pF of MIM and a 3.3 kohm rppd to gnd, which biases the follower and discharges `vbias` over about 70 ns after `en` falls. The rail is one Vbe below vcc with a 1 Mohm bleed, so no PMOS sees more than about 3.45 V in power-down. `iref` is the sum of a 20 uA copy of the reference and a copy of a current that an HV NMOS with its gate on `vbias` passes, so it stays on until the stack current has gone.

## Later faults of the redesign

- A 47.5 kohm reference from the rail let the cell current move by -27 % at slow_cold and +25 % at fast_hot, and THD at slow_cold rose to 6.3 % (9.6 % in the low-power range). The Vbe over R reference keeps the supply current within -15 % and +10 % of tt.
- Its sensing npn sat at 1.65 V at slow_cold with a 20 kohm collector resistor; a diode-connected npn in its place holds it near 1 V.
- At `en` rise the channel charge of the mirror's park PMOS (0.45/10 um) kicked the mirror gate 0.24 V above the rail, and a mirror PMOS saw 3.64 V at fast_hot. A 0.45/1 um device leaves 3.40 V.
- The low-power range drew 55.03 % of the high-swing current at slow_cold (limit 55 %). The low-power leg went from 11 to 10 units and the high-swing leg from 10 to 11, which keeps the high-swing current.
