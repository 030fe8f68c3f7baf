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

## Slow and hot corner

At slow_hot (ss, wcs, 85 C, 4.0 V) the cell current fell to 10.6 mA against 14.5 mA at tt and 16.0 mA at fast_hot. The Vbe over rppd reference loses 13 % from 27 to 85 C and 10 % at the wcs resistor corner, and the replica lost another 5 to 8 %: the follower's Vgs exceeded that of Mlevel by 66 mV at ss and 104 mV at ff, because the two ran at current densities 2.5 times apart. At 10.6 mA the low-power range gave 6.7 % THD at 1.0 Vpp, and wake-up took 19.4 ns (hs = 1) and 20.0 ns (hs = 0), about 4 ns of it before `vbias` moved.

The reference is now the Vbe difference of an 8:1 npn pair over 560 ohm of rppd. Each side is a copy of the former Vbe loop, fed from `enable_gate` by its own 25 kohm, so the two collector currents match and the pair needs no start-up. The replica's emitter resistor is 60 % rhigh and 40 % rsil. The rhigh corner (±25 %) then cancels the rppd corner of the reference against the rsil corner of the cell's emitter resistor, and the PTAT reference cancels the remaining temperature slope, since rhigh falls and rsil rises with temperature. An npn (Nx = 3) under the replica sinks three replica currents from `vbias`, so the follower and Mlevel run at the same current density in both ranges, and a 2.5 kohm base resistor gives the replica the drop that the cells' base current makes in the input termination. The reference runs at 100 uA into a 10 um mirror input, which pulls the mirror gate down 2.5 times faster, and the follower is twice as wide.

Two steps failed on the way.

- Feeding both sides of the pair from the `en` pin itself gave them a volt of headroom and the exact 8:1 difference, but the AC operating point of `sparam` at tt, hs = 0 then failed with "timestep too small" in every variant we tried. The feeds come from `enable_gate` again, with `Ren` cut from 20 to 5 kohm, so they keep about 0.6 V of headroom.
- With the low-power leg at 19 um the low-power range drew 54.1 % of the high-swing current at slow_hot, because the replica now loses less of the low-power current to the Vbe offset between Q1 and the replica. The low-power leg went to 18 um and the high-swing leg to 23.1 um, which gives 51.8 % there.
- A diode from the rail to the follower's drain matched its Vds to that of Mlevel and removed most of the ff excess of the follower's Vgs, but it also made that operating point fail, so it was dropped.

The cell current is now 14.9 mA at tt, 13.1 mA at slow_cold, 12.4 mA at slow_hot and 16.2 mA at fast_hot (transient operating point of the whole driver, hs = 1, Q1 emitter voltage over its rsil at each corner).

S21 at 10 GHz and the bandwidth at slow_hot do not follow the bias current. With the former bias_gen and its reference resistor shortened, a cell current of 10.7, 12.4, 14.2 and 17.0 mA gave 9.11, 9.21, 9.25 and 9.14 dB at 10 GHz and a bandwidth of 12.0 to 12.9 GHz (`sparam` deck at slow_hot, hs = 1). The cell's gm at 14 mA is 30.4 mS at slow_hot against 40.0 mS at tt (`gain_cell_block`), because its rsil emitter resistor is 14 % high at wcs and 18 % high at 85 C. The rsil terminations of both lines rise by as much, which lifts S21 below a few GHz, so the 1 GHz level that sets the -3 dB point is about 2 dB above the 10 GHz level. The peak Vce at 2.0 Vpp at slow_hot (1.63 to 1.66 V over the same currents, Q2 or Q3 of the cell at the idle end) is set by the share of `va` and `vb`, not by the cell current.

## Enable edge kicks in power-down

In power-down the internal rail sits one Vbe below vcc, 3.38 V at slow_hot, and it is also the level of the mirror gate and of `range_low`. Every MOS whose other terminal rests at gnd then keeps only about 0.2 V from the specification's 3.6 V, so any kick above the rail at an `en` edge is a fault.

### What was seen

| Run (commit 8662ae0) | mos_peak_v | Device and terminals |
|---|---|---|
| `burst`, slow_hot, hs = 1 | 3.919 V | `Mreference`, mirror gate to gnd, 2 ns after `en` rises |
| `burst`, slow_cold, hs = 1 | 3.697 V | `Mreference`, mirror gate to gnd |
| `wakeup`, slow_hot, hs = 0 | 3.617 V | `Mrange`, `range_low` to `range_gate`, as `en` rises |

### Causes

- Nothing drives `high_leg`, the sources of the high-swing mirror units, in power-down: `Mrange_switch` and `Mhigh` are both off, and the node floats. Its level is left to leakage and the benches' shunts: 0.42 V in `burst` (10 Gohm shunts), near the rail in `wakeup` (1 Tohm). When `Mrange_switch` opened about 1.5 ns after `en`, `high_leg` rose 2.8 V in 0.8 ns. The mirror gate couples to it through 101 fF of drawn wiring and the gate-source capacitance of the eleven `Mhigh` units, and only the 100 uA of `Mreference` pulls the gate down, since the diode-connected `Mmirror` does not conduct with its gate above the rail. The gate reached 3.92 V, 0.63 V above the rail. We found this in a copy of the `burst` deck at slow_hot that writes every saved node.
- In the low-power range `range_low` is held at the rail only through 200 kohm. Its Metal2 rise stood 1.3 um from the `enable_gate` rise of `Mrange_enable` all the way up to the routing channel, 3.4 fF, and `en` lifted it 0.13 V above the rail. The `disable` rise beside the `range_gate` rise (2.3 fF) pulled `range_gate` 0.13 V below gnd as `disable` fell.

### Fix

- `Mpark_high`, an HV PMOS of 0.45/1 um from the rail to `high_leg` with its gate on `enable_gate`, holds `high_leg` at the rail in power-down, so it does not move when the range switch opens. It is as small as `Mpark`: enabled at slow_hot its gate is only about 0.57 V below the rail, and it leaks into the low-power leg. With it alone, the low-power supply current of `wakeup` at slow_hot rose by 0.5 uA of 28.7 mA (same copy of the deck).
- In the layout a substrate tie stands on each side of `Mrange`, and a well tie on each side of `Mpark_high`, so no `enable_gate` or `disable` rise runs beside a range node or the mirror gate. The couplings fell to 0.27 fF (`enable_gate` to `range_low`) and 0.34 fF (`disable` to `range_gate`). DRC and LVS of the core pass (`signoff run signoff/core.toml --only drc,lvs`).

A first layout put `Mpark_high` between `Mpark` and `Mrange_switch`. Its `enable_gate` rise then coupled 3.4 fF into the mirror gate, and the high-swing wake-up at slow_hot took 19.6 ns instead of 19.2 ns.

### Results

| Run | Before (8662ae0) | After | Worst device after |
|---|---|---|---|
| `burst`, slow_hot: mos_peak_v | 3.919 V | 3.594 V | `Mfollower`, `vbias` to the rail |
| `burst`, slow_cold: mos_peak_v | 3.697 V | 3.289 V | `Mfollower`, `vbias` to the rail |
| `burst`, fast_hot: mos_peak_v | 3.591 V | 3.560 V | `Mfollower`, `vbias` to the rail |
| `wakeup`, slow_hot, hs = 1: mos_peak_v | 3.459 V | 3.459 V | `Mcurrent` of `stack_bias` |
| `wakeup`, slow_hot, hs = 0: mos_peak_v | 3.617 V | 3.445 V | `Mcurrent` of `stack_bias` |
| `pdown`, fast_hot, hs = 1 / 0: mos_peak_v | 3.445 / 3.375 V | 3.440 / 3.375 V | `Mrange` |
| `wakeup`, slow_hot, hs = 1 / 0: settle_ns | 19.2 / 22.8 | 19.2 / 22.8 | |
| `wakeup`, slow_hot, hs = 1 / 0: icc_settled_ma | 55.00 / 28.69 | 55.00 / 28.69 | |
| `pdown`, fast_hot, hs = 1 / 0: icc_ua | 19.19 / 19.09 | 19.23 / 19.20 | |

All runs are `signoff sim signoff/wadstack.toml BENCH --corner CORNER --samples 0` on the extracted core. The `burst` at slow_hot also drew 57.3 mA over its data window instead of 76.4 mA, and its bit errors fell from 137 to 22 of 499. The row `wakeup` at slow_hot, hs = 0, and the rows `burst`, `burst_vce` and `wakeup_vce` were missed before and are still missed. The core's own current row (`core_current` in `signoff/core.toml`) stops at tt before and after the change: the bench's core instance has no `supply` port. The settled supply currents of `wakeup` above stand in for it. The power-down current at fast_hot rose by up to 0.12 uA. We did not trace the path; with `high_leg` held at the rail, the eleven `Mhigh` units now sit at zero gate voltage in power-down, as the `Mlow` units always did.

The worst MOS in `burst` is now `Mfollower`, with the power-down rail on its drain and `vbias` on its source; at fast_hot it was already the worst before. The data that reaches the input before `en` pulls `vbias` about 0.2 V below gnd through the input DC block and the line's termination. At slow_hot this pair gave 3.590 V before (the copy of the deck that saves the nodes) and 3.594 V after, which leaves 6 mV of margin. The likely cause of the 4 mV is the new ties' rail rises beside an `enable_gate` rise: the extracted coupling from `enable_gate` to the rail went from 9.9 to 19.5 fF.

## Late `vbias` after `en` rises

### What was seen

We reran the `wakeup` deck at slow_cold, hs = 0, on the extracted core of commit b28d900, in a copy that writes every saved node of bias_gen. Times are from the `en` edge.

| Node | Before | With Mkick (copy of the deck, device added to the same extraction) |
|---|---|---|
| `reference_gate` at 2.0 V | 4.0 ns | 4.2 ns |
| `mirror_gate` down to 2.0 V | 6.3 ns | 7.4 ns |
| `replica_gate`, lowest | -0.26 V | -0.11 V |
| `replica_gate` at 0.5 V | 10.1 ns | 3.5 ns |
| `replica_gate` at 1.8 V | 16.6 ns | 12.6 ns |
| `vbias` at 0.1 V | 13.1 ns | 6.9 ns |
| `vbias` at 0.8 V | 18.9 ns | 14.9 ns |
| `vbias` at 0.95 V | 23.1 ns | 19.1 ns |

The reference is up within about 4 ns. The time is lost on `replica_gate`, the follower's gate. Once the clamp lets go nothing holds it, and the fall of `mirror_gate` pulls it to -0.26 V through 66 fF of wiring and the drain overlap of the mirror units. Mlow passes no current until `mirror_gate` is a PMOS threshold under the rail, and then its 180 uA charges about 0.8 pF at 0.22 V/ns. `vbias` trails the gate by one follower Vgs, about 1 V at slow_cold, so it does not move until the gate has climbed 1.2 V from its lowest point.

### Fix

Mkick, an HV NMOS of 4/0.45 um from the rail to `replica_gate` with its gate on `reference_gate`, lifts the follower's gate as the reference comes up and lets go at a threshold under `reference_gate`, about 1.0 V at slow_cold against a settled `replica_gate` of 2.0 V. Settled, its Vgs is 0.05 V at slow_cold and 0.15 V at fast_hot, so it is off (copies of the deck at both corners, hs = 0). From there Mlow takes the gate up as before, so the stack current still ramps over about 5 ns. In power-down its gate is at gnd and its source at one small Vbe, so it adds no path to the supply current. It is small because the reference's 25 kohm feed charges its gate.

In the layout Mkick stands beside Mreference. A first layout put it beside the follower, and the long `reference_gate` route added about 70 fF to that node (31 fF to gnd, 28 fF to the rail, 13 fF to `mirror_gate`): the reference slowed and the wake-up at slow_cold took 23.4 and 26.0 ns (hs = 1 and 0) instead of 19.8 and 24.6 ns. DRC and LVS of the core pass with the kept layout (`signoff run signoff/core.toml --only drc,lvs`).

### Results

`signoff sim signoff/wadstack.toml wakeup --corner slow_cold --samples 0` on the extracted core, before (b28d900) and after:

| Figure, slow_cold | hs = 1 before | hs = 1 after | hs = 0 before | hs = 0 after |
|---|---|---|---|---|
| settle_ns | 19.8 | 19.0 | 24.6 | 21.8 |
| mos_peak_v | 3.213 | 3.219 | 3.258 | 3.207 |
| vce_peak_v | 1.652 | 1.652 | 1.463 | 1.462 |
| settled supply current (mA) | 52.62 | 52.62 | 26.93 | 26.94 |

At slow_hot the same command gives, after the change, a settle_ns of 18.0 and 20.4 (hs = 1 and 0), mos_peak_v of 3.461 and 3.429 V and a settled supply current of 55.00 and 28.70 mA; we did not rerun slow_hot at b28d900. `signoff sim signoff/wadstack.toml pdown --corner fast_hot --samples 0` gives 19.38 and 19.36 uA in power-down (hs = 1 and 0) and a mos_peak_v of 3.448 V. The same deck at hs = 1 with Mkick taken out of the extraction gives 19.37 uA, so Mkick adds 0.01 uA. At tt the wake-up takes 15.2 and 17.6 ns (hs = 1 and 0), with mos_peak_v of 3.331 and 3.281 V; there the row `wakeup_vce` is missed at hs = 1 (1.667 V), which we did not compare with b28d900. We did not run `wakeup` at fast_hot or the core's own current row.

The row `wakeup` at slow_cold, hs = 0, is still missed by 1.8 ns, and at slow_hot, hs = 0, by 0.4 ns. What remains is the climb of `replica_gate` from the kick's let-go point, which Mlow's current sets, and the fall of `mirror_gate`, which 100 uA sets.

## Late mirror after `en` rises

### What was seen

With Mkick the low-power wake-up still took 21.8 ns at slow_cold and 20.4 ns at slow_hot. We reran the `wakeup` deck at slow_cold, hs = 0, on the extracted core of commit cef98f6, in a copy that writes the nodes of bias_gen. Times are from the `en` edge.

| Node, slow_cold, hs = 0 | Before |
|---|---|
| `reference_gate` at 2.0 V | 4.5 ns |
| mirror gate a PMOS threshold under the rail (2.0 V) | 8.4 ns |
| `replica_gate` at 1.0 V, Mkick's let-go point | 7.6 ns |
| `replica_gate` at 1.8 V | 13.7 ns |
| `vbias` at 0.8 V, where the cells begin to conduct | 15.9 ns |
| `vbias` at 0.97 V, about where the output comes within 1 dB | 21.6 ns |

The mirror gate does not move until the reference conducts, about 3 ns after `en`, and then falls from the rail at about 0.2 V/ns on the reference's 100 uA. Mlow passes nothing until the gate is a threshold under the rail, so `replica_gate` waits at Mkick's let-go point for about 4 ns. Once the cells conduct, `vbias` still takes about 6 ns for its last 0.2 V: the follower charges about 40 pF (`Cvbias`, the input DC block through the termination, and the gate of `Mcurrent` in stack_bias) with a time constant of about 4 ns.

### Attempts

All three were probed in copies of the same deck, with the changed devices written into a copy of the same extraction (so without their own wiring), at hs = 0.

1. A stronger kick of the follower's gate. Mkick (10 um) took its gate from a new node, pulled up from the rail by a 0.45/1 um PMOS while `disable` is low and pulled down by a 10 um NMOS on `vbias`, so that it held `replica_gate` near the rail less a threshold until the cells began to conduct. The wake-up took 19.0 ns at slow_cold and 17.4 ns at slow_hot, but the follower's current pulled the rail down by 0.45 V, which held the mirror gate above the rail and off for longer. At fast_hot the peak Vce of the wake-up rose from 1.564 V (the CI run of ef6a72d) to 1.608 V, over the 1.6 V limit, and the pull-up draws about 35 uA from the rail whenever the driver is on. With the mirror kick below added, slow_cold took 15.6 ns; we did not run that pair at any other corner, and dropped it for the Vce at fast_hot, the static current and its four devices.
2. A kick of the mirror gate: an HV PMOS of 2/0.5 um from the mirror gate to `disable`, with its gate on `replica_gate`. The wake-up took 18.2 ns at slow_cold and 11.8 ns at fast_hot, where the peak Vce was 1.561 V. The mirror gate still took 4 ns to reach 2.0 V: the device was too small to pull it past the mirror's threshold while `replica_gate` was near gnd.
3. The same PMOS at 8/0.5 um, which we kept: 17.4 ns at slow_cold, 16.4 ns at slow_hot and 11.0 ns at fast_hot, with a peak Vce of 1.564 and 1.559 V at the hot corners, and settled supply currents at slow_cold and slow_hot equal to those before within 0.01 %.

### Fix

`Mmirror_kick`, an HV PMOS of 8/0.5 um in the mirror's n-well, runs from the mirror gate to `disable`, with its gate on `replica_gate`. As `en` rises, `disable` falls and the clamp lets go of `replica_gate`, which is near gnd, so the PMOS pulls the mirror gate down towards a threshold above `replica_gate`, past the mirror's own threshold, before the reference conducts. Mlow (and Mhigh in the high-swing range) then charge `replica_gate`, and the mirror gate follows it up until the PMOS lets go, near the mirror's threshold, where the reference takes over. It limits itself: it cannot hold the mirror gate lower than a threshold above `replica_gate`, so the extra current stops as the follower's gate rises, and the stack current still ramps over about 5 ns. Settled, the mirror gate stands 0.33 V below `replica_gate` at slow_cold and 0.22 V above it at fast_hot, well under a PMOS threshold, so the device is off. In power-down both the mirror gate and `disable` rest at the rail, so it passes nothing; after `en` falls it can only pull the mirror gate towards `disable`, which never rises above the rail.

In the layout it stands between the mirror's last dummy and `Mpark`, in the same n-well. DRC and LVS of the core pass (`signoff run signoff/core.toml --only drc,lvs`).

### Results

`signoff sim signoff/wadstack.toml wakeup --corner CORNER --samples 0 --at hs=H` on the extracted core, before (the figures of the rows above and of the section before this one) and after:

| Figure | Before | After |
|---|---|---|
| settle_ns, slow_cold, hs = 0 / 1 | 21.8 / 19.0 | 17.8 / 14.4 |
| settle_ns, slow_hot, hs = 0 / 1 | 20.4 / 18.0 | 16.8 / 13.6 |
| vce_peak_v, slow_cold, hs = 0 / 1 | 1.462 / 1.652 | 1.460 / 1.652 |
| vce_peak_v, slow_hot, hs = 0 / 1 | 1.565 / 1.671 | 1.564 / 1.672 |
| mos_peak_v, slow_cold, hs = 0 / 1 | 3.207 / 3.219 | 3.298 / 3.279 |
| mos_peak_v, slow_hot, hs = 0 / 1 | 3.429 / 3.461 | 3.440 / 3.507 |
| settled supply current, slow_cold, hs = 0 / 1 (mA) | 26.94 / 52.62 | 26.94 / 52.62 |
| settled supply current, slow_hot, hs = 0 / 1 (mA) | 28.70 / 55.00 | 28.69 / 55.00 |

`signoff sim signoff/wadstack.toml pdown --corner fast_hot --samples 0` gives 19.51 and 19.49 uA in power-down (hs = 1 and 0), against 19.38 and 19.36 uA before, with a pdown_vce of 1.424 and 1.321 V and a mos_peak_v of 3.448 V. The row holds, but the power-down current rose by 0.13 uA, and we have not found the path. In power-down the new PMOS is on with no voltage across it, and its gate, `replica_gate`, rests at 0.38 V. A copy of the `pdown` deck (fast_hot, hs = 1) that averages nodes over the same window finds the mirror gate, `disable` and the rail all at 3.3503 V, so the mirror is not pulled under the rail. The remaining suspects are the new device's own leakage, from its channel at the rail into `replica_gate` and the clamp, and the larger n-well. A copy with the device taken out of the extraction failed its operating point, so neither is confirmed.

In the high-swing wake-up at slow_hot the worst MOS is now `Mgate_up` of stack_bias (3.507 V), since the switch closes earlier while that block's own enable kick is still up; before it was `Mcurrent` at 3.461 V. The rows `wakeup_vce` at hs = 1 were missed before and are still missed by the same amount.

`signoff sim signoff/wadstack.toml burst --corner slow_hot --samples 0` gives a mos_peak_v of 3.591 V (3.594 V before), no bit errors and a burst_vce of 1.836 V (1.835 V before, a row still missed).

We did not run `wakeup` at tt or fast_hot on the drawn change (the probe copy gave 11.0 ns at fast_hot, hs = 0), `burst` at the other corners, `thd` (`lp_ratio`) or the core's own current row. The device passes no current once settled, and the settled supply currents above did not move, so we expect `lp_ratio` and the cell current to stay where they were, but that is not a run.

The CI run of commit 5f8a4e1, whose output is DC-coupled, ran all of these: the wake-up takes 8.8 to 18.2 ns over the four corners in both ranges, `lp_ratio` is 50.7 to 52.1 %, the core's cell current 12.07 to 15.99 mA, and the power-down current at fast_hot 19.32 and 18.93 uA (hs = 1 and 0).
