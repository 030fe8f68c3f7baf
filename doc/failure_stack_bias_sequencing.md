# stack_bias: stack devices pass 1.6 V at wake-up and shut-down

## What was seen

The first cut of `stack_bias` cut its ladder at the top, the middle and the foot, each switch driven from `iref`, with an anchor PMOS holding the foot level. In its block bench at tt, Q1 reached 1.74 V at the start of the wake-up ramp and 1.92 V after shut-down, and Q3 reached 2.07 V. In the whole driver the block also put about 0.6 pF of switch and compensation capacitance on the line's output node (S21 rippled by 3 dB below 2 GHz and fell to a 30 GHz bandwidth), and with the bias generator of that time the enabled operating point did not converge.

## Cause

While one of three cuts is partly on it sets the ladder current, and the other two pull `va` or `vb` toward a rail. After the cut, `va` kept its operating level on the bypass capacitors while Q2's emitter floated up with no current. The switch drives hung NMOS drains on nodes that reach the line, so at 4.0 V a drain-to-bulk voltage passed 3.6 V.

## Fix

The ladder was redrawn. A 140 ohm rppd sits between the line and the top switch, so the switch is hidden from the line at RF. The top and middle cuts are PMOS switches whose gates are pulled from their sources through 40 kohm by copies of `iref`; a diode-connected PMOS takes the drop between the top gate and its NMOS drive, so no NMOS drain reaches the line. There is no foot switch: the bottom of the ladder is two diodes to gnd, which also park `va` and discharge it within a few ns after the cut. The compensation capacitors were dropped, and the level-shift bypasses are 5 pF so that `va` reaches its operating level within the wake-up budget.

## Still open

The rows `wakeup_vce`, `pdown_vce` and `burst_vce` are not met. Two attempts are recorded.

1. The redrawn ladder above, with `iref` made of a 20 uA copy of the reference plus a current that follows `vbias` (see the bias generator's note), so the ladder opens once the stack current has gone. In the whole driver at slow_cold, Q3 of every cell reaches 2.46 V at 14 ns into the wake-up: the stacks draw base current from `vb` (then held only by the 4 uA keep-alive) before `iref` is large enough to close the ladder, and `vb` sags to 1.9 V. After shut-down Q3 rests at 1.57 V at 3.8 V (about 1.8 V at 4.0 V), because `vb` parks at 0.68 of vcc. The sign-off figures are 2.41 to 2.97 V through wake-up, 2.29 to 2.52 V through an `en` fall, and 2.84 to 3.15 V over a burst.
2. A 40 uA copy of the reference in `iref`, 35 kohm gate resistors and a keep-alive that parks `vb` at 0.74 of vcc. Q3 then reached 2.76 V at 9.5 ns at slow_cold, worse than before: the middle switch now closes before the top one, whose drive passes through the diode-connected level PMOS, and pulls `vb` down to 1.8 V onto the uncharged lower ladder. This attempt was not kept.

A third attempt should close the top switch before the middle one (a level device in the middle drive too, or a delay), and hold `vb` with a stronger source during the few ns before the ladder closes.
