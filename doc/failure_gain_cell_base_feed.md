# gain_cell: feed of the upper bases

The gain cell was sized in its own testbench, with one cell, a 100 ohm rsil load to the line and a resistive ladder from the collector that stands in for stack_bias. Two assumptions about the feed of `va` and `vb` did not hold there. Both results are from schematic simulation at tt unless a corner is named.

## Ladder taps

With the ladder taps at 20 % and 60 % of the output swing (0.4 : 0.4 : 0.2 of 750 ohm), the devices do not share the swing equally at 1 GHz.

| Taps (va, vb) | Q1, Q2, Q3 share of the output at 1 GHz | Spread | Peak Vce at 1.0 V peak output |
|---|---|---|---|
| 20 %, 60 % | 0.487, 0.404, 0.319 | 21 % | 1.60 V (Q1) |
| 12 %, 52 % | 0.408, 0.404, 0.398 | 1.4 % | 1.52 V (Q1) |

The cause is the emitter impedance of Q2 and Q3, about 8 ohm each at 14 mA (1/gm, the model's 3.6 ohm of emitter resistance and the base resistance over beta). The 10 mA peak of signal current puts about 80 mV on each emitter in phase with the output, on top of the base swing, so both upper emitters swing about 8 % of the output more than their bases. We moved the taps down by that amount, to 12 % and 52 % (ladder 0.48 : 0.40 : 0.12). stack_bias needs the same ratio. The spread at 1 GHz stays within 4.1 % at slow_cold and fast_hot with these taps.

## Capacitance on va and vb

C2 and C3 come out at 120 fF and 18 fF, which are about 130 and 870 ohm at 10 GHz. That is no lower than the ladder's few hundred ohm, so up to 10 GHz the upper bases still follow whatever `va` and `vb` do, and C2 and C3 only trim the shares. With a purely resistive ladder the spread at 10 GHz is 2.5 %. A capacitor from each of `va` and `vb` to ground moves it as follows (tt, Q3 takes the extra swing).

| Capacitance on va and on vb | Spread at 10 GHz | Spread at 35 GHz |
|---|---|---|
| 0 | 2.5 % | 21 % |
| 10 fF | 8 % | 29 % |
| 20 fF | 16 % | 38 % |
| 50 fF | 38 % | 56 % |

Larger base resistors (1 and 2 kohm of rppd, with C2 and C3 searched again) were tried in exploratory runs to isolate the bases. They did not remove the dependence: with 200 fF on the feeds the spread from 2 to 5 GHz reached 25 to 40 %, and each kohm costs about 30 mV of base-current drop. The cell keeps 100 ohm feeds.

This is open. In the full amplifier the four cells share `va` and `vb`, the feeds carry wiring capacitance, and a ladder hung from one point of the collector line cannot follow each cell's collector in phase at 10 GHz. Either the feeds reach every cell with under about 10 fF and in phase with its collector, or each cell needs its own high-frequency reference for its upper bases. One such reference is a capacitive divider from the cell's own collector in the ratio of the ladder, which would add about 25 fF to the collector line. It changes the architecture and has not been tried.
