# Output network with the kit's RF capacitor model and a pad

## What was seen

The DC blocks and the line padding were `cap_cmim`, a capacitor and 55 mOhm, and `out` had no pad. With the blocks as `cap_rfcmim` (substrate terminal on gnd) and 40 fF of pad at `out`, `sparam` at hs = 1 on the extracted core gave:

| Corner | S21 at 10 GHz | Bandwidth |
|---|---|---|
| tt | 10.85 dB | 24.0 GHz |
| slow_hot | 9.50 dB | 16.3 GHz |

Each 70 by 70 um plate of `cap_rfcmim` carries 44 fF of bottom-plate oxide in series with 89 fF and 475 ohm to substrate, about 30 fF at 35 GHz, so the four-plate output block put about 0.12 pF on the output node beside the pad. The kit caps a plate at 75 by 75 um (5,625 um²), and the substrate capacitance of a plate has a fixed part of about 50 fF, so larger plates do not help much.

## What was tried

All runs are copies of the `sparam` deck at slow_hot, hs = 1, on the extracted core of commit cef98f6.

| Output network | Bandwidth at slow_hot |
|---|---|
| four-plate block, pad on `out` | 16.3 GHz |
| four-plate block behind 60, 100 or 150 pH from `line` | 18.8, 20.4, 23.1 GHz |
| four-plate block, then 60, 100 or 150 pH to the pad | 18.1, 19.4, 20.7 GHz |
| no block, pad on `line` | 27.3 GHz |
| no block, 50, 100, 150, 200 or 300 pH from `line` to the pad | 30.9, 42.8, 37.2, 33.6, 30.1 GHz |

The slow_hot response already stands 1.45 dB down at 10 GHz and 2.1 to 2.8 dB down from 20 to 45 GHz without any of this, so a little more capacitance on the line's end moves the -3 dB point far down.

## Fix

The output block is gone: `out` is the collector line's end through a 100 pH section of the line inductor model, which makes the pad's 40 fF and the 75 fF of core wiring on `line` a pi section. The output is DC-coupled, so the EAM's network sets what `out` sees at DC (README, pins).

A termination rail that stays up through power-down was tried first, in a copy of `pdown` at fast_hot, 85 C, 4.0 V, hs = 1, with 50 ohm to a constant 3.45 V. It held the line at 3.39 V with no stack current, the ladder drew 1.11 mA from the rail, and Q1 of the fourth cell rested at 1.86 V collector to emitter. The benches therefore return the termination to the supply through the module's switch, which follows `en` and is open in power-down. A first model of that switch pulled the rail to 0 V in power-down. The supply's 2 Mohm hold resistor in `stack_bias` then drained into the rail, and the power-down current at fast_hot rose from 19.38 to 20.19 uA. With the switch open in power-down it is 19.32 uA.

The rail's termination feeds about 8 mA of the stack current through `out` (`thd` at slow_hot: 8.07 mA). That lifted the line by about 35 mV and the peak Vce at 2.0 Vpp from 1.563 to 1.584 V at slow_hot, so the feed resistor went from 4.5 to 5.4 ohm to put the line back. The peak is then 1.578 V at slow_hot and 1.550 V at slow_cold (`thd`), still above the old 1.563 V at slow_hot, so the rest of the rise comes from the stack's shares with the block gone, which we did not trace further.

## The rail's edge at wake-up

With the termination's switch following `en` within 1 ns, `wakeup` at slow_hot in the low-power range put 1.614 V on Q1 of the first cell, where the AC-coupled output had given 1.565 V. The rail lifted the line through 50 ohm at once, from about 1.8 to 2.7 V, several ns before the stack current flowed, so Q1 sat with its base low and its collector high. With a 5 ns time constant the line rises with the supply switch instead: 1.592 V there and 1.568 V at slow_cold (hs = 0), the same wake-up times, and no bit error in `burst` at the slow corners. A slower switch also asks less of the module.

## Results

`signoff sim signoff/wadstack.toml sparam --corner CORNER --samples 0`, hs = 1, with the input block as a two-plate `cap_rfcmim` and the pad:

| Corner | S21 at 10 GHz | Bandwidth |
|---|---|---|
| slow_hot | 10.11 dB | 45.2 GHz |

The other corners are in the README's table from the CI run.
