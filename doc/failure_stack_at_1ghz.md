# The stack at 1 GHz

## What was seen

`thd` set its 2.0 Vpp on `out` to ground and took every figure 4 to 8 ns after the tone started. The EAM's termination returns to the module's switched rail, which carries about 34 mVpp of the tone, so the 50 ohm saw less than 2.0 Vpp, and the stack had not settled in that window. With the swing taken across the 50 ohm (`out` less the rail) and the figures 15 to 23 ns after the tone starts, the extracted core of commit abc4223 gave these peaks at 2.0 Vpp (single-corner `signoff sim` runs of `thd`):

| Corner | Peak Vce | Device |
|---|---|---|
| fast_hot | 1.608 V | Q3 of cell 4 |
| fast_hot at 0 C | 1.658 V | Q3 of cell 4 |
| slow_hot | 1.601 V | Q3 of cell 4 |
| slow_hot at 0 C | 1.623 V | Q3 of cell 4 |
| tt / slow_cold | 1.576 / 1.544 V | |

The locked corners leave out the cold at the high supply, so our own row `vce_peak_cold` holds `thd` at 0 C on the slow and the fast corner.

## Cause

The output cell does not split its stack into thirds at 1 GHz. At fast_hot the DC Vce of its Q3, Q2 and Q1 were 1.182, 1.130 and 1.038 V, and their swings 0.883, 0.688 and 0.832 Vpp, so Q3 had both the largest DC share and the largest swing. Three things add up on Q3:

- the DC drop of the line inductors puts the output cell's collector, and so its Q3, 46 mV above cell 1's, while the ladder gives every cell the same bases;
- the ladder's rises reach Q3 and Q2 through Rtop and Rmiddle in about 60 and 36 % of each volt, and from 0.1 to 2.4 GHz the foot multiplier turns inductive, so va's share of the line's swing rises from 0.11 to 0.19 and vb's falls from 0.525 to 0.497;
- in the tone Qshift rectifies, vb falls by about 35 mV, and DC moves from Q2 onto Q3.

## Attempts

Each attempt is a copy of the `thd` netlist on the extracted core of commit abc4223 with the devices changed, driven at the fixed EMF that gives 2.0 Vpp in the unchanged circuit, with fast transistors at 0 C and 4.0 V (1.658 V unchanged). Where an attempt moved va or vb, `band` ran on the same copy.

| Attempt | Peak Vce | Why not kept |
|---|---|---|
| Rtop 20 % shorter | 1.602 V, Q3 | Q3 still over |
| Rmiddle 50 % longer | 1.601 V, Q2 | the peak moves to Q2 |
| Rbottom five times | 1.615 V, Q3 | Q3 still over |
| Feed resistor 1 ohm more | 1.647 V | too little alone |
| Foot multiplier up (va 29 mV higher) | 1.644 V | too little alone |
| Rtop 27 % shorter, foot up, Rinject 7 % longer | 1.567 V | `vce_band` 1.655 V at fast_hot, Q2 at 0.1 GHz |
| 5 pF on the foot; 0.5 pF across Rfoot_top; 80 fF across Rtop | 1.683, 1.674, 1.642 V | worse, or too little |
| Feed 10.2 ohm, Qshift 1.28, Rtop 10 % shorter | 1.562 V | `vce_band` 1.613 V |
| Feed 10.7 ohm, Qshift 1.28 | 1.575 V | kept |
| Feed 10.7 ohm, Qshift above 1.28 | 1.568 V | `vce_band` 1.594 V, too near |

## Fix

The feed resistor is 10.7 ohm of rsil (40 by 60 um, was 5.3 ohm): it drops about 0.6 V at the high-swing current and lowers the line, and so the span of every stack, by about 0.3 V at 4.0 V. Rshift_base is 12.4 kohm (was 16 kohm), so Qshift multiplies its Vbe by 1.28 (was 1.22) and gives Q2 back its share of the lower span. The core was drawn again (zero DRC errors, LVS match) and the enabled nodeset stored again.

In the CI run of commit 07792c0 the peak at 2.0 Vpp is 1.486, 1.475, 1.528 and 1.514 V at tt, slow_cold, slow_hot and fast_hot, and 1.532 and 1.575 V at slow_hot and fast_hot at 0 C. `lp_ratio` is 54.83 % at fast_hot and `vce_band` 1.505 to 1.582 V in the high-swing range. Of the listed misses, in the same run, with in brackets the figures of single-corner runs on the extracted core of commit e7786d2, whose circuit abc4223 keeps: `long_run` 30 to 35 errors (41 at tt and fast_hot), `data_vce` 1.604 V at fast_hot (1.662 V), `data_current` 3.124 mA (3.126 mA), `burst_vce` 1.683 V at fast_hot (1.703 V) and `wakeup_vce` 1.634 V at slow_hot, hs = 0 (1.627 V, abc4223). None is worse by a tenth.

The lower line also cuts the ladder's current by about a quarter, and by a third at slow_cold, where it carries about 0.33 mA against 4 x 43 uA of the cells' base current; `band` and the data rows cover the ladder's shares, and no row holds its current alone.

## The C2 and C3 fault

With the new levels, the planted fault that exchanges C2 and C3 took `vce_band` only to 1.589 V and so was no longer caught. `band` now prints the largest deviation from a third of any stack device's share of its own cell's swing at 5 GHz, in the driver into 50 ohm, and our own row `share_5g` holds it at 20 %. The clean driver gives 8.6 to 14.9 % over the four corners (single-corner `signoff sim` runs of `band`), and a copy of the extraction with the fault 42 to 46 %. The fault is aimed at that row.
