# The supply ramp with en high

## What was seen

`startup` ramped `vcc` from 0 V in 10 us with `en` high, and only its current ratio was judged. Nothing held the MOS devices during the ramp. Single-corner runs of `startup` on the extracted core of commit abc4223, with the largest MOS voltage taken over the ramp, gave:

| Ramp | slow_hot | fast_hot |
|---|---|---|
| 50 us | 3.642 V | |
| 100 us | 3.537 V | |
| 200 us | 3.381 V, Mlower | 3.547 V, an NMOS of bias_gen |

At fast_hot the bias_gen device reads the same whatever the ramp. The limit is 3.6 V across any two terminals.

## Cause

With `en` high, `Ccascode` (about 200 pF on the Rcascode divider, about 0.1 ms) holds the gate of the switch's lower PMOS, Mlower, while `middle` and so its source follow `vcc`. A fast ramp therefore puts nearly the whole supply from gate to source.

## Fix

The circuit is unchanged. The least rise time of `vcc` from 0 V is an operating condition, 200 us with `en` high. `startup` ramps at that rate and prints the largest MOS voltage over the ramp, and our own row `startup_mos` holds it to 3.6 V at every corner. In the CI run of commit 07792c0 it gave 3.546 V at fast_hot and 3.385 V at slow_hot. A faster ramp would need a smaller `Ccascode` or a clamp across Mlower's gate and source. Neither was tried.
