# Long runs of identical bits

## What was seen

An ONU must carry 72 consecutive identical bits. The `long_run` bench runs the burst from power-down with a run of 72 ones inserted after the wake-up window, at the source EMF that gives 2.0 Vpp at 1 GHz at that corner, and judges the run's 72 bits and the 100 after it against the 0.5 V guard band about the midline of the data before the run. With the AC-coupled output of commit cef98f6 the run fell back 92 to 97 % of the way to the midline and 69 to 72 of the 172 bits were errors at every corner.

## Cause

Three high-pass corners sit in the driver's path: the 47 nH choke with its feed into the two 50 ohm terminations, the 29.4 pF output block into 100 ohm and the 14.7 pF input block into 100 ohm, each with a time constant of 1.5 to 2.9 ns against a run of 1.44 ns. Each of them costs something else when it is made larger:

- A larger output block puts more substrate capacitance of the kit's RF capacitor model on the output node (output network note).
- A larger input block puts the same on the input line, and it recharges through the source and the termination whenever `vbias` rises, which slows the wake-up.
- A larger choke stretches the line's recovery after the stack current steps up at wake-up, since the line settles with L over about 31 ohm, and a Q of 15 adds series resistance that the supply range cannot afford unless the feed resistor shrinks.

## Attempts

All are `long_run` (and `wakeup` for the edge) on the extracted core, one corner at a time. Errors count the 172 judged bits; the fall-back is the run's fall toward the midline as a share of its first bit's distance from it. The edge is the time from `en` until the EAM's voltage, averaged over one tone period, stays within 50 mV of its final level (`wakeup`, slow_cold, hs = 0). The errors of attempt 1 are from the termination rail's 1 ns lag (commit f97f19f), the edges of attempts 1 and 2 from its present 5 ns lag, and the 75 and 100 nH runs below from the 1 ns lag.

| Attempt | Errors tt / slow_cold / slow_hot / fast_hot | Fall-back | Cost |
|---|---|---|---|
| 1. Output DC-coupled, 47 nH choke, 5.4 ohm feed (kept) | 40 / 48 / 49 / 38 | 64 to 67 % | none; edge 15.5 ns |
| 2. 150 nH choke, 1.5 ohm feed, same DC drop | 0 / 11 / 16 / 0 | 46 to 49 % | edge 28.1 ns at slow_cold |
| 3. As 2, with a 22 pF input block whose substrate capacitance is made a line node by 60 pH before it and a full 227 pH section after it | 0 at tt | 40 % at tt | wake-up 21.4 ns at slow_cold, hs = 0 (limit 20); bandwidth 40.5 GHz at slow_hot |

Between attempts 1 and 2, a 75 nH choke (4.3 ohm feed) gave 20, 32 and 38 errors at tt, slow_cold and slow_hot with an edge of 19.9 ns at slow_cold and 18.5 ns at slow_hot (hs = 0), and a 100 nH choke (3.4 ohm feed) gave 7 errors at tt and an edge of 23.4 ns at slow_cold.

Attempt 1 is kept, because it is the only one that keeps the wake-up and settles the burst's edge before the judged window opens 20 ns after `en`. Attempt 2's choke and attempt 3's block both meet the row at tt, and each breaks one of those.

## What would meet it

The choke is needed only for the DC. A feed of the collector line whose current follows the cells' current would carry the wake-up's current step, so a large choke would no longer slow the edge. The input block needs a bias on its line side that does not move at a burst edge, so that a larger block need not recharge at wake-up. Both change `stack_bias` and `bias_gen` and their layout, and neither is built.
