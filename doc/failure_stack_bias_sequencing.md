# stack_bias: stack devices pass 1.6 V at wake-up and shut-down

## What was seen

The first cut of `stack_bias` cut its ladder at the top, the middle and the foot, each switch driven from `iref`, with an anchor PMOS holding the foot level. In its block bench at tt, Q1 reached 1.74 V at the start of the wake-up ramp and 1.92 V after shut-down, and Q3 reached 2.07 V. In the whole driver the block also put about 0.6 pF of switch and compensation capacitance on the line's output node (S21 rippled by 3 dB below 2 GHz and fell to a 30 GHz bandwidth), and with the bias generator of that time the enabled operating point did not converge.

## Cause

While one of three cuts is partly on it sets the ladder current, and the other two pull `va` or `vb` toward a rail. After the cut, `va` kept its operating level on the bypass capacitors while Q2's emitter floated up with no current. The switch drives hung NMOS drains on nodes that reach the line, so at 4.0 V a drain-to-bulk voltage passed 3.6 V.

## Fix

The ladder was redrawn. A 140 ohm rppd sits between the line and the top switch, so the switch is hidden from the line at RF. The top and middle cuts are PMOS switches whose gates are pulled from their sources through 40 kohm by copies of `iref`; a diode-connected PMOS takes the drop between the top gate and its NMOS drive, so no NMOS drain reaches the line. There is no foot switch: the bottom of the ladder is two diodes to gnd, which also park `va` and discharge it within a few ns after the cut. The compensation capacitors were dropped, and the level-shift bypasses are 5 pF so that `va` reaches its operating level within the wake-up budget.

## The first two attempts

Both kept the cut ladder of the first cut and failed on the rows `wakeup_vce`, `pdown_vce` and `burst_vce`.

1. The redrawn ladder above, with `iref` made of a 20 uA copy of the reference plus a current that follows `vbias` (see the bias generator's note), so the ladder opens once the stack current has gone. In the whole driver at slow_cold, Q3 of every cell reaches 2.46 V at 14 ns into the wake-up: the stacks draw base current from `vb` (then held only by the 4 uA keep-alive) before `iref` is large enough to close the ladder, and `vb` sags to 1.9 V. After shut-down Q3 rests at 1.57 V at 3.8 V (about 1.8 V at 4.0 V), because `vb` parks at 0.68 of vcc. The sign-off figures are 2.41 to 2.97 V through wake-up, 2.29 to 2.52 V through an `en` fall, and 2.84 to 3.15 V over a burst.
2. A 40 uA copy of the reference in `iref`, 35 kohm gate resistors and a keep-alive that parks `vb` at 0.74 of vcc. Q3 then reached 2.76 V at 9.5 ns at slow_cold, worse than before: the middle switch now closes before the top one, whose drive passes through the diode-connected level PMOS, and pulls `vb` down to 1.8 V onto the uncharged lower ladder. This attempt was not kept.

## Third attempt: a switched collector supply

The two attempts above cut the ladder and failed on the way its nodes were handed over. The third cut leaves the ladder alone and switches the collector supply instead.

### What was built

Two stacked HV PMOS (6.6 mm each, L = 0.45 um) connect vcc to a new node `supply`, which feeds the back termination of the collector line and the choke with its feed resistor. The lower device is a cascode in its own well, with its gate at 0.27 of vcc from a 3 Mohm divider and 200 pF of MIM, so neither device sees more than about 2.5 V when the switch is off. The ladder hangs from `line` with no cut and no keep-alive, so in power-down the line and both bases rest low and no stack carries current. A 2 Mohm rhigh from vcc to `supply` gives the node a DC path and holds the idle line where the ladder's three diodes start to conduct (1.8 V at fast_hot).

The switch gate is held at vcc by 30 kohm. When enabled it is pulled down through one npn diode (so that no NMOS drain can reach vcc, and the PMOS sees about 3.1 V of gate drive) by an HV NMOS of 1000 um whose gate is `vbias`, in series with a 50 um HV NMOS gated by `en`. The switch therefore closes only once the stack current has started, with several mA of gate current on the edge and about 100 uA held. At `en`'s fall the series NMOS opens at once, and a 3 pF capacitor from the `en` pin kicks the gate of a 400 um PMOS that pulls the switch gate to within 0.15 V of vcc in 1.5 ns. The stack current, which bias_gen lets decay over about 70 ns, then discharges `supply` and the line while it still flows. A second damped decoupling (14 x 7.35 pF behind 3 ohm) sits on `supply`. The block's ports became `vcc supply line gnd en vbias va vb`; `iref` is no longer used.

The ladder keeps its form. The two switch resistances were folded into the resistors, `Cbottom` went from 5 to 2 pF so that `va` keeps up with the line while the supply rises, and the top and level resistors were set to 220 and 380 ohm, which lowers `vb` and `va` and balances the three devices better at 4.0 V.

### Faults found on the way

- With the switch gate on a 2 Mohm park path, 200 kohm of pull-up left the gate 0.3 V below vcc, and the switch's leakage held the idle line at 1.8 V. The pull-up is now 30 kohm and the park 1 Mohm.
- The kick PMOS first had its well on the kick node, and its source-well diode recharged the node within 0.5 ns: the switch gate rose only from 0.72 to 1.05 V, the line stayed up after `en` fell, and Q1 reached 2.2 V at fast_hot. The well is now on vcc.
- Closing the switch on `en` rather than on `vbias` raised the line before the stack current flowed, and the output cell reached 1.63 V at slow_cold (hs = 1). With no current in a stack, Q1 carries `va` less a small Vbe, so the line must not rise before the current does.
- With the supply decaying to 0 through a 100 kohm bleed, the wake-up took 20.8 ns at slow_cold (hs = 0), because the line has further to rise. With the idle line held by 2 Mohm from vcc it takes 19.4 to 19.6 ns.
- A PMOS follower of `vbias` at the foot of the ladder, meant to make `va` follow the range change, was dropped: its source-gate drop was 1.06 to 1.28 V at ss and 0 C, which put `va` 0.1 to 0.2 V too high, and its threshold spread would move `va` by more than 0.1 V over the corners.
- With the switch closed on `vbias`, the stack current in the THD bench's window is about 3 % lower than in the first cut, and at slow_cold THD in the low-power range rose from 4.79 to 5.32 % (see below). A smaller or a larger NMOS on `vbias` did not help.

### Figures

Every figure below is from the schematic, one `signoff sim signoff/wadstack.toml BENCH --corner CORNER --samples 0` of this cut per bench and corner; two figures in a cell are for hs = 1 and hs = 0. The pdown bench runs at 85 C and 4.0 V at every corner, as its rows ask.

| Row | Bench | Limit | tt | slow_cold | slow_hot | fast_hot | First cut, slow_cold |
|---|---|---|---|---|---|---|---|
| `pdown_vce` (V) | pdown | at most 1.6 | 1.222 / 1.444 | 1.276 / 1.426 | 1.276 / 1.426 | 1.249 / 1.445 | 2.37 / 2.52 |
| `wakeup_vce` (V) | wakeup | at most 1.6 | 1.613 / 1.543 | 1.598 / 1.485 | 1.601 / 1.641 | 1.601 / 1.622 | 2.97 / 2.70 |
| `burst_vce` (V) | burst | at most 1.6 | 2.066 | 1.891 | no figure | 2.159 | 3.15 |
| `wakeup` (ns) | wakeup | at most 20 | 11.8 / 16.6 | 14.6 / 19.4 | 16.4 / 21.4 | 10.4 / 15.2 | 15.8 / 17.4 |
| `pd_current` (uA) | pdown | at most 20 | 10.43 / 10.39 | 8.01 / 7.89 | 8.01 / 7.89 | 15.75 / 15.49 | 7.6 / 7.61 |
| `mos_peak` (V) | burst | at most 3.6 | 3.490 | 3.398 | no figure | 3.571 | 3.29 |
| `s21_10g` (dB) | sparam | at least 10 | 11.03 | 10.23 | 8.98 | 11.45 | 10.3 |
| `bw_3db` (GHz) | sparam | at least 35 | 58.5 | 52.5 | 13.1 | 63.6 | 52 |
| `vce_peak` (V), 2.0 Vpp | thd | at most 1.6 | 1.535 | 1.525 | 1.574 | 1.538 | 1.58 |
| `thd_hs` (%) | thd | at most 5 | 1.99 | 2.65 | 3.70 | 1.90 | 2.6 |
| `thd_lp` (%) | thd | at most 5 | 4.02 | 5.32 | 7.92 | 3.84 | 4.79 |
| `lp_ratio` (%) | thd | at most 55 | 49.6 | 49.6 | 51.1 | 49.2 | 50.3 |
| `power_hs` (mW) | thd | at most 600 (tt) | 229.5 | 188.5 | 171.6 | 260.3 | |

The bursts at tt, slow_cold and fast_hot judged 499 bits each with no error, with an eye height of 83 to 88 % of the swing. The burst at slow_hot stopped with "timestep too small" in Q2 of the input cell at 15 ns, during the wake-up, as the first cut's burst did at that corner (see the tool notes). The first cut's figures in the last column are those of the README's results table. The sparam rows at slow_hot also fail in the first cut (9.11 dB and 12.9 GHz, same bench) and come from the cell current that bias_gen sets there. THD at slow_hot and the wake-up time at slow_hot were not run on the first cut, so those two are not compared.

In the same fast_hot rerun of pdown (hs = 1) the switch gate stays between 0.73 V and vcc, the cascode gate between 1.04 and 1.23 V, and the switch's middle node between 1.19 and 3.95 V. The kick node, the gate of the pull-up PMOS, is thrown 2.1 V above vcc by `en`'s rise (6.1 V at 1.2 ns), because the 40 um clamp cannot take the 3 pF capacitor's charge within the 200 ps edge; the pull-up PMOS's drain is at vcc then, so no MOS sees more than 2.2 V from it. The node that sees most is the pull-down's drain, 3.48 V at 4.9 ns, when `vbias`'s rise couples into it through the 1000 um NMOS; over the fast_hot burst the largest MOS voltage is 3.57 V on that device, 30 mV under the limit.

### On the extracted core

The figures above are from the schematic with the earlier `bias_gen` and an rsil Re. With the PTAT reference, the 16.4 ohm rppd Re and the drawn core, `signoff sim signoff/wadstack.toml sparam thd wakeup startup burst noise gain_cell_block --corner slow_hot` gave a peak Vce at 2.0 Vpp of 1.560 V, `wakeup_vce` 1.548 and 1.669 V (hs = 0 and 1), `burst_vce` 1.829 V and a wake-up of 19.2 and 22.8 ns (hs = 1 and 0). The extracted wake-up is slower than the schematic's (11.6 and 14.2 ns in the same deck): at slow_hot in the low-power range the switch gate passes 2.0 V only 30 ns after `en` rises, because the `vbias`-gated pull-down then runs near its threshold. The same run gave 21 bit errors in the burst at slow_hot, whose window starts 20 ns after `en`, and THD of 5.35 % in the low-power range. A stronger pull-down, or one gated by a level above `vbias`, is the next step for all three.

The extracted core also showed that the operating points of the benches can give NaN in the npn13G2 self-heating while the supply switch is open. The benches that need no power-down start (`sparam`, `noise`, `thd`, `pdown`) start enabled, and every bench carries shunts of 1 Tohm (10 Gohm in `burst`) from each node to ground.

### Cause of what still fails

`pdown_vce` is met at every corner. The switch opens within about 2 ns of `en` falling, and the stack current, still flowing, takes `supply` and the line down: at fast_hot the line is at 2.5 V 3 ns after `en` falls, with 17 mA still in each cell, and at 1.1 V after 10 ns, when the cells carry about 1 mA (pdown bench, hs = 1, rerun to 400 ns with the nodes saved). The line then rests near 1 V with no current in the stacks.

`wakeup_vce` is missed by 1 to 41 mV. The worst devices are Q1 of the output cell in the low-power range and Q3 (Q1 at slow_hot) in the high-swing range, and runs with a settled 1 GHz tone put Q1 at 1.66 V in the low-power range at slow_hot, so the ladder's settled DC levels set most of the peak. A ladder hung from the line gives `va` and `vb` fixed shares of the line, but Q1's share should fall as the line rises: the line is about 0.2 V higher at 4.0 V than at 3.8 V and another 0.2 V higher in the low-power range (less drop in the feed), while Q1's emitter and Vbe fall in the low-power range. With 220 and 380 ohm at the top and the level resistor, Q1 of the output cell reaches 1.62 to 1.64 V in the low-power range at 4.0 V, and the worst device of the high-swing range 1.60 to 1.61 V; moving the shares either way trades one against the other (160 and 500 ohm gave 1.53 and 1.57 V at slow_cold but 1.71 to 1.76 V at 4.0 V). The four cells' base currents, about 0.3 mA from each of `va` and `vb` at hs = 1 and slow_cold as estimated from the ladder's drops, are a third of the ladder's current, which is another reason the shares move with the range. The ladder current cannot simply be raised, because its resistors are also the line's load at RF.

`burst_vce` is set by the steady burst, not by the ends of it. Over 24 to 36 ns at slow_cold Q3 of the output cell reached 1.84 V on an earlier step of this cut (rerun with the nodes saved; the final 1.89 V names the same device), and the first cut showed the same (1.84 V in the input cell and 1.96 V in the output cell over that window, burst bench rerun with the nodes saved). At the peaks of the PRBS7 pattern the cell's current falls to nearly zero (Q1's emitter at 5 mV), the emitter of Q3 is held only by capacitance, and Q3 takes the line's whole excursion. Sequencing cannot change this. At tt the figure is 2.07 V for the same reason.

Two binding rows got worse. THD in the low-power range at slow_cold went from 4.79 to 5.32 % (limit 5 %): the switch closes only as `vbias` rises, and in the THD bench's window (28 to 32 ns after `en`) the stack current is about 3 % lower than in the first cut (same tone, short runs at slow_cold: 0.103 against 0.106 V on Q1's emitter). We think the stacks start to heat later, but have not separated the cause further. Closing the switch on `en` instead restores it in the same short runs, but breaks `wakeup_vce` (above). The wake-up in the low-power range takes 19.4 ns at slow_cold and 21.4 ns at slow_hot: there `vbias` is still rising 25 ns after `en` (seen at slow_cold), and the line must now rise as well.

### Next

- Make `va` follow Q1's emitter rather than the line, for example by returning the ladder's foot to a level that tracks `vbias` through a matched npn rather than a PMOS, so that one ladder serves both ranges and both ends of the supply. This is the change that `wakeup_vce` needs.
- Take the steady burst's Q3 peak to the gain cell: a larger C3, or a feed for Q3's base that follows the line at the pattern's high frequencies, so that Q3's emitter is not left on its capacitance when the cell cuts off. The burst bench's drive (0.53 V) gives 2.1 Vpp at the output, a little over the 2.0 Vpp of the tone benches.
- A faster `vbias` at wake-up would restore both the THD in the low-power range and the wake-up margin at slow_hot; that belongs to bias_gen.
- `iref` is not used by this cut, so bias_gen's copy of it, and its `vbias` sense branch, can go.

## Fourth attempt: a stronger enable device under the pull-down

### What was built

The third cut pulls the switch gate down through Mcurrent (1000 um, gate on `vbias`) above Menable (50 um, gate on `en` through 20 kohm and 200 kohm). On the extracted core Menable's drop, 0.04 to 0.17 V while the switch gate falls from 3.5 to 1.0 V (copies of the wake-up deck at slow_cold with the nodes saved), sat in Mcurrent's source, so the pull-down lost that much gate drive, and more through the body effect, just where `vbias` stands only 0.1 to 0.2 V above the HV NMOS threshold. Menable is now 150 um and Renable 6.7 kohm. The drop is about halved (0.02 to 0.05 V against 0.04 to 0.10 V at hs = 0 in the same copies), and `enable_gate` charges the wider gate with the former time constant, so Menable still cuts the path at once when `en` falls. With 3.6 V on `en` the divider gives 3.48 V on `enable_gate`. Mcurrent keeps its size and its gate: `vbias` carries no more load than before, and the pull-down still acts only as `vbias` rises, once the stack current starts.

In the layout Menable is three parts of 50 um beside the enable divider, and Renable a new 0.5 by 12.8 um rppd in the device list. After `make netlists`, `signoff run signoff/core.toml --only lvs` and `--only drc` both pass.

### What any switch drive can give

Before drawing, we bounded the gain. In copies of the wake-up deck on the extracted third cut, a 20 ohm switch pulled the switch gate to 0.8 V as soon as `vbias` passed 0.8 V, the earliest that the stack current allows. The supply then reached 3.5 V 3.1 to 3.6 ns sooner than with the third cut's pull-down, but the wake-up hardly moved: 24.8 and 22.8 ns at slow_cold, 22.2 and 17.8 ns at slow_hot (hs = 0 and 1), against 24.8, 23.2, 22.8 and 19.2 ns.

| Copy of the wake-up deck: supply at 3.5 V (ns after `en`) | slow_cold, hs = 0 | slow_cold, hs = 1 | slow_hot, hs = 1 |
|---|---|---|---|
| Third cut | 23.4 | 21.9 | 17.9 |
| Fourth cut | 22.2 | 21.0 | not run |
| Menable above Mcurrent (first step below) | 21.8 | 20.6 | 16.2 |
| Ideal switch at `vbias` = 0.8 V | 19.8 | 18.8 | 14.6 |

The third cut's copies at hs = 1 ran a tone of 0.30 V instead of 0.56 V. The rest of the wake-up is `vbias`. At slow_cold it stays under 0.1 V for 12.7 ns (hs = 0) and 14.0 ns (hs = 1) after `en` rises, and passes 0.8 V at 18.8 and 17.9 ns. With either drive the output comes within 1 dB of its settled level only once `vbias` is within 3.4 to 6.9 % of its settled value (copies with Menable above Mcurrent, both corners and ranges).

### Faults found on the way

- The first step put Menable (100 um) above Mcurrent as a cascode, with Mcurrent's source on gnd. It reached the bound above within 0.2 ns in the copies of the wake-up deck, but `signoff sim signoff/wadstack.toml pdown --corner fast_hot` put 1.97 V on Dlevel (hs = 1) and 3.67 V on Menable (hs = 0), against at most 1.32 and 3.45 V for the third cut in the same deck. We think that as a cascode Menable keeps Mcurrent saturated, at its full current, until `enable_gate` has fallen to about a threshold, so after `en` falls the pull-down fights the kicked pull-up through Dlevel; in the third cut's order the rising `drive` node throttles Mcurrent at once. We did not separate the cause of Menable's 3.67 V. Menable went back under Mcurrent.

### Figures

Every figure is from the extracted core. The fourth cut's figures come from `signoff sim signoff/wadstack.toml BENCH --corner CORNER --samples 0` at this commit. The third cut's come from the same command before the change (wake-up at slow_cold), or from its extracted core run through this attempt's signoff decks (wake-up at slow_hot, the bursts, pdown and thd). Two figures in a cell are for hs = 1 and hs = 0.

| Row | Bench | Corner | Limit | Third cut | Fourth cut |
|---|---|---|---|---|---|
| `wakeup` (ns), hs = 0 only | wakeup | tt | at most 20 | 20.2 | 20.6 |
| `wakeup` (ns) | wakeup | slow_cold | at most 20 | 23.2 / 24.8 | 23.0 / 24.8 |
| `wakeup` (ns) | wakeup | slow_hot | at most 20 | 19.2 / 22.8 | 18.2 / 22.4 |
| `wakeup_vce` (V) | wakeup | slow_cold | at most 1.6 | 1.650 / 1.459 | 1.651 / 1.467 |
| `wakeup_vce` (V) | wakeup | slow_hot | at most 1.6 | 1.669 / 1.548 | 1.671 / 1.566 |
| `mos_peak_v` (V) | wakeup | slow_cold | at most 3.6 | 3.691 / 3.694 | 3.691 / 3.694 |
| `mos_peak_v` (V) | wakeup | slow_hot | at most 3.6 | 3.459 / 3.617 | 3.458 / 3.616 |
| `burst` (bit errors of 499) | burst | slow_cold | 0 | 98 | 76 |
| `burst` (bit errors of 499) | burst | slow_hot | 0 | 137 | 52 |
| eye height (% of swing) | burst | slow_cold | | 9.4 | 19.6 |
| eye height (% of swing) | burst | slow_hot | | 12.0 | 34.2 |
| `burst_vce` (V) | burst | slow_cold | at most 1.6 | 1.822 | 1.828 |
| `burst_vce` (V) | burst | slow_hot | at most 1.6 | 1.822 | 1.829 |
| `mos_peak` (V) | burst | slow_cold | at most 3.6 | 3.697 | 3.697 |
| `mos_peak` (V) | burst | slow_hot | at most 3.6 | 3.919 | 3.919 |
| `pdown_vce` (V) | pdown | fast_hot | at most 1.6 | 1.224 / 1.321 | 1.425 / 1.321 |
| `pd_current` (uA) | pdown | fast_hot | at most 20 | 19.19 / 19.08 | 19.19 / 19.08 |
| `mos_peak_v` (V) | pdown | fast_hot | at most 3.6 | 3.445 / 3.375 | 3.448 / 3.448 |
| `thd_lp` (%) | thd | slow_cold | at most 5 | 4.432 | 4.433 |
| `thd_hs` (%) | thd | slow_cold | at most 5 | 2.346 | 2.347 |
| `vce_peak` (V), 2.0 Vpp | thd | slow_cold | at most 1.6 | 1.538 | 1.539 |
| `lp_ratio` (%) | thd | slow_cold | at most 55 | 51.20 | 51.20 |
| `mos_peak_v` (V) | thd | slow_cold | at most 3.6 | 3.003 | 3.004 |

The bursts judged 499 bits each. The first step, with Menable above Mcurrent, gave 73 and 35 errors at slow_cold and slow_hot in the same bench, but it is not kept (above). The thd bench starts enabled, so the change does not reach it, and its figures agree to the last digit but one.

### Cause of what still fails

`wakeup` and `burst` are set by `vbias`, not by the switch. Even the ideal switch leaves 24.8 ns at slow_cold and 22.2 ns at slow_hot in the low-power range, and `vbias` does not move for 9.6 to 14.0 ns after `en` rises at the slow corners (copies of the wake-up deck). The burst's window starts 20 ns after `en`, when the output is still 7.2 dB under its settled level at slow_cold (hs = 1, copy with Menable above Mcurrent), so the errors fall but no drive of the switch can take them to 0.

At tt the low-power wake-up went from 20.2 to 20.6 ns (`--at hs=0`; `wakeup_vce` 1.506 and 1.515 V). In copies of the wake-up deck the two envelopes stay within 0.5 dB of each other: the fourth cut is 0.3 to 0.5 dB nearer its settled level at 17 to 19 ns after `en`, when its supply rises sooner, and 0.05 to 0.1 dB further at 20 to 21 ns, where the envelope crosses 1 dB, so the crossing moves later. Neither meets the row.

`wakeup_vce` and `burst_vce` are unchanged, for the causes given under the third attempt.

`mos_peak` passes 3.6 V only in bias_gen: its reference mirror NMOS reaches 3.92 V at slow_hot and 3.70 V at slow_cold over the burst, its range NMOS 3.62 V and its high-swing leg PMOS 3.69 V in the wake-up runs, the same as in the third cut to within 1 mV. In stack_bias the largest are Mcurrent's 3.46 V at slow_hot in the wake-up and Menable's gate at 3.45 V at fast_hot in pdown.

`pdown_vce` is still met, but at fast_hot (hs = 1) the worst device is now Dlevel at 1.42 V, where the third cut's worst was 1.22 V in bias_gen. We think that Menable, with less drop, lets Mcurrent carry more current through Dlevel while the kicked pull-up raises the switch gate after `en` falls. The crossing runs of commit e3ca5dc (`make crossings`) then put Dlevel at 1.884 V in the pdown bench at all four ff crossings with wcs passives (hs = 1), against no pdown miss in the crossing runs of commit 8662ae0, before this attempt, the enable-edge fix and the start-up kick of bias_gen. With the third cut's 50 um Menable and 20 kohm Renable put back on commit da19be9 (a scratch copy, not kept), the same crossing (ff_wcs_0c_4v0) gives a `pdown_vce` of 1.469 V at hs = 1 and runs at hs = 0 too, but the burst then has 10 and 16 bit errors at slow_cold and slow_hot (`signoff sim` of `pdown` with the crossing corners and of `burst`). We keep the 150 um Menable, because `burst` is a row at every locked corner, and list the crossing. Limiting the current through Dlevel after `en` falls is the next step there.

### Next

- A `vbias` that starts within a few ns of `en` at the slow corners is what the wake-up and the burst need; that belongs to bias_gen.
- The MOS voltages over 3.6 V are in bias_gen's reference, mirror and range devices.
