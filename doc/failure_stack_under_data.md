# The stack across the band and under data

## What was seen

The stack held 1.6 V in the 1 GHz tone that the specification names, and nowhere else. On the extracted core of commit 50db055 (bench `band` at tt), per volt of output, Q3 of cells 3 and 4 carried 0.64 to 0.67 V from 10 to 25 GHz while Q2 carried 0.1 to 0.2 V, and Q1 carried 0.85 V at 0.1 GHz. With DC Vce of about 1.14, 1.12 and 0.97 V (Q3, Q2, Q1) that is 1.86 V at 2.0 Vpp. Tones at 2.0 Vpp (bench `tones`) put 1.670, 1.759 and 1.765 V on Q3 of cell 4 at 5, 12.5 and 25 GHz. In PRBS7 at the EMF that gives 2.0 Vpp (bench `long_run`, its data before the run) Q3 of cell 3 reached 2.018 V and the cells swung from 2.0 to 28.4 mA, 3.54 mA per emitter at Nx 8.

## Cause

The upper bases were fed through 100 ohm from va and vb, which all four cells share. Above a few GHz each base therefore followed a shared node that droops, not its own cell's collector, and C2 and C3 did little. At 0.1 GHz the ladder's va node had only its 2 pF to ground, about 800 ohm, so va swung with half the line and Q1 took the rest. The cells' current also swung further than the budget: the input taps overshoot on the source's 8 ps edges.

## Fix

Each upper base is a capacitive divider from its own cell's collector: C3top (51 fF) from `out` to b3 over C3 (50 fF), and C2top (6.4 fF) to b2 over C2 (85 fF). Above about 1.5 GHz the bases follow their own collector. Below, they follow va and vb through 600 ohm. The ladder's level shift and its foot are Vbe multipliers (Qshift, then 1.22, and Qfoot, 1.58, over a diode), so their drop brings no AC impedance with it and the shares hold down to 0.1 GHz without a large capacitor; about 2 mA is injected into the foot from `supply` to keep its impedance small. The cells are Nx 10, 70 fF across Re lifts the gain above 20 GHz, and bias_gen holds the cell current within 4 % of 14 mA over the corners.

On the extracted core of commit e7786d2 (single-corner `signoff sim` runs), the band's estimate into 50 ohm is 1.548, 1.528, 1.561 and 1.583 V at tt, slow_cold, slow_hot and fast_hot in the high-swing range, and at most 1.537 V in the low-power range. The tones at tt give 1.556, 1.510 and 1.479 V.

## Faults found on the way

- With 100 fF across Re, mu fell to 0.63 at 67 GHz at tt (0.09 into the EAM's load): the capacitive emitter gives the cells' inputs a negative resistance near the input line's cut-off. With 70 fF mu is at least 1.204 at every corner and in both ranges, and the bandwidth at slow_hot is 50.8 GHz (45.9 GHz into the EAM). 50 fF gave 36.6 GHz into the EAM at slow_hot.
- The foot injection first carried 2.9 mA (3.2 mA at fast_hot) in both ranges, and `lp_ratio` reached 56.1 % at fast_hot. Rinject is now 450 ohm (about 2 mA) and the low-power leg 0.485 of the high-swing current: 54.8 %.
- With no injection at all (Rinject taken out of a copy of the extraction) the foot's own impedance, which scales with the ladder's resistors, took va's share up and `vce_band` to 1.62 to 1.69 V (Q3 of cell 4 near 2 GHz).
- The output cells' taps carry 23.6 fF of wiring with the dividers' plates, against 15.1 fF before, so the output padding went and only the last tap keeps a plate for the pi section.
- The gain cell's block bench holds va and vb on an ideal resistive ladder with no other cell, and with the new cell it gives Q1 0.51 of the swing at 10 GHz (21.7 % from a third), while in the driver the output cell's shares deviate 8 % at fast_hot. The row `share_10g` stays pending, and the fault that exchanges C2 and C3 was aimed at `vce_band`, which it took to 1.60 to 1.67 V (a copy of the extraction with the two capacitors exchanged); since the change for the 1 GHz tone it is aimed at `share_5g` (note on the stack at 1 GHz).

## What stays open

The figures in this section are from the extracted core of commit e7786d2; the project's pending list holds those of the latest CI run.

**Data at 2.0 Vpp.** At fast_hot the output cell's DC span is 3.38 V, so equal and flat shares already give about 1.52 V, and the data's edges swing the cells from 0.1 to 3.1 mA per emitter. The three attempts, each on the extracted core of commit e7786d2 or a copy of its extraction with one device changed, long_run at fast_hot:

| Attempt | Peak Vce | Current per emitter |
|---|---|---|
| Dividers, multiplier ladder, Nx 10, held current, Ce 70 fF | 1.662 V | 3.126 mA |
| Ce 50 fF | 1.657 V | 3.079 mA |
| 10 ohm in each Q1 base | 1.651 V | 3.062 mA |

At tt the first gives 1.605 V and 2.952 mA. What would meet the rows is a stack span that does not grow with the supply (a line rail at a fixed level, as the plan for one level through power-down has it) and an input whose taps do not overshoot on 8 ps edges.

**Wake-up.** Q1 of cell 1 reaches 1.607 V at slow_cold in the low-power range about 9 ns after `en` rises: the cell current is still ramping under the 5 GHz tone while va already stands at its level, so Q1 carries va less a small Vbe; the steady tone gives at most 1.44 V. The attempts were the new ladder with 2.9 mA of foot injection (1.613 V at tt in the high-swing range), the injection cut to 2 mA (1.590 V at tt, 1.607 V at slow_cold, hs = 0), and the foot multiplier lowered from 1.58 to 1.56, which lowers va by 16 mV but takes `vce_band` to 1.604 V at fast_hot and was not kept.

**The burst's fixed drive.** 0.53 V of EMF puts 1.664 V on a stack device at slow_hot and 1.703 V at fast_hot, because S21 at 10 GHz still spreads from 11.4 to 13.1 dB over the corners.
