# Layout failures

The core is drawn by one Magic script from the kit's KLayout PCells. These are the failures we met on the way, in
`signoff run signoff/core.toml` (drawn checks) unless said otherwise.

## Gain cell

| Seen | Cause | Fix |
|---|---|---|
| nSDB.e (24) and CntB.h1 (48) on the base and collector contacts of every npn13G2 | The device script erased every text of the PCells, and the kit's deck finds an npn13G2 (and a substrate tie) by its text on TEXT (63/0). Unrecognised, the device's own contacts break the generic rules. | Keep the texts on TEXT and erase only those on other layers. Magic reads TEXT as comments, so they name no net. |
| pSD.b between the stacked devices | Devices 7.2 um apart leave 0.09 um between their pSD. | A pitch of 7.5 um, which leaves 0.39 um. |
| LVS: ports `in` and `gnd` shorted | The first draft took `in` down on Metal3 across the Metal3 part of the gnd bus. | `in` runs on TopMetal2 and the gnd bus is Metal2 only. |
| LVS: Q1's base on a net of its own, `in` only on TopMetal2 | Magic writes no TopVia2 into a via area under 1.9 um on a side (0.9 um cut, 0.5 um border), so the stack from Q1's base stopped at TopMetal1. | Via areas of at least 2.0 by 2.2 um wherever TopVia2 is meant. |
| TM1.b between the two MIM top plates | C2's top plate spans 0.09 to 8.91 um of the 9 um MIM, not 0.49 to 8.51 as C3's, and came 1.58 um from C3's. | C2 moved 0.3 um down. |
| TM1.b between the two MIM top plates, once C3 had shrunk to 2.8 um | The 2.8 um MIM's top plate starts 0.14 um into it, not 0.49 um as the 3.5 um one's, so it came 1.53 um from C2's. | C3 moved 0.2 um up, 1.73 um from C2's plate. |
| M2.e (space beside a Metal2 line wider than 0.39 um, 0.24 um) between each device's emitter strip and the collector strap above it, 3 in the gain cell and 12 in the core; the kit's deck, in sign-off and in its own script (`run_drc.py`, all but the density rules), gives no marker for it, while a KLayout space check of the merged Metal2 finds all 15 | The strap's plate started 0.23 um above the strip, the plain Metal2 space (M2.b) with a margin, but the strip and the plate are both wide lines. | The plate starts 0.24 um above the strip. |

## Bias blocks

| Seen | Cause | Fix |
|---|---|---|
| LU.a (26) in bias_gen | The mirror PMOS share one n-well over about 120 um with a single tie at its end, and the rule wants a tie within 20 um of every PMOS. | Well ties among the mirror units, placed symmetrically about the reference, and at both ends. |
| LU.b in bias_gen | The logic NMOS stood 59 um from the nearest substrate tie. | Substrate ties beside the reference NMOS and the logic NMOS. |
| Cell current of the extracted core 1.7 % above the schematic's, 14.98 against 14.73 mA at tt and 16.48 against 16.09 mA at fast_hot (`core_current`, and the same deck on the schematic netlist) | The replica's and the sink's rsil were drawn in five segments of 19 um. Each segment adds the contact resistance of its two ends, about 5 % more on each resistor, and a larger replica resistor raises `vbias`. Split into the same five segments, the schematic gave the extracted current within 1 uA at tt and fast_hot. | Each rsil in one segment of 95 um. The extracted core then gives the schematic's current at every corner, and the channel of `bias_gen` stands 23 um higher. |

## Switched-supply stack_bias

| Seen | Cause | Fix |
|---|---|---|
| M1.d and V1.c at the top contact of `Rcascode_top`; LVS: `cascode_gate` split, one end of the 743 um rhigh on a net of its own | The script's segment length was `round($l / $segments / 0.005)` on whole numbers, and Tcl divides integers to an integer: 743 / 15 gave 49 um, not 49.535 um, so the top contact's Via1 sat 0.5 um under the segment's end. Earlier lengths (338 / 13, 676 / 13, 147 / 3) divide evenly and hid it. | The length is taken as a double before the division. |
| MIM.gR (recommended total MIM area of 174,800 um²) in every checked cell, at a total of 313,048 um² | The sign-off DRC places the four checked cells side by side in one layout and adds up their MIM, so the core's MIM is counted twice over with its blocks. The core alone holds 156,620 um², 132,300 um² of it in `Ccascode` (27 of 70 by 70 um). | `signoff/core.toml` lists only the gain cell and the core, so the core's MIM is counted once, under the rule. It still leaves about 18,000 um² of MIM for the rest of the chip, so `Ccascode` wants a smaller or denser capacitor. |

## Extracted core in the driver's benches

| Seen | Cause | Fix |
|---|---|---|
| `share_10g` at 6.3 % on the drawn gain cell against 2.5 % on the schematic at tt, and 12.1 % at fast_hot once Re was 16.4 ohm (`gain_cell_block`) | The drawn wiring adds about 8 fF at Q3's collector and some at its base, and a smaller Re lowers Q1's share of the 10 GHz swing. | C3 from 18 to 12 fF (2.8 um) and C2 from 120 to 85 fF (7.5 um), in the schematic and the layout. The spread is then 1.7 to 7.0 % over the four corners. |
| `mos_peak` 3.62 V in `pdown` at tt: `range_low` of `bias_gen` kicked 0.24 V above the rail as `en` rose | In the routing channel the `enable_gate` track ran beside the `range_low` track, 12.2 fF of coupling into a node held only by 200 kohm. | `enable_gate` takes the track next to `en`, which swings with it; the coupling fell to 3.4 fF and the peak to 3.45 V. |
| `wakeup` at slow_hot, hs = 0: `Mrange` at 3.62 V, `range_low` 0.13 V above the rail and `range_gate` 0.13 V below gnd as `en` rose | The remaining 3.4 fF from `enable_gate` into `range_low` was the Metal2 rise of `Mrange_enable`'s gate, 1.3 um beside the rise of `Mrange`'s drain up to the channel; the `disable` rise stood as close to the `range_gate` rise (2.3 fF). | A substrate tie on each side of `Mrange`, whose gnd rise screens the pair: 0.27 and 0.34 fF. The run's peak fell to 3.445 V, in `stack_bias`; see "bias_gen: replica loop, reference and vbias impedance", section "Enable edge kicks in power-down". |
| `thd` stopped by its 20 minute limit at slow_hot and fast_hot; `sparam` took 56 s against 13 s on the schematic | Magic lists every finger of every MOS as a device, 1,532 of them with the switched supply, and ngspice's Sparse solver slowed on the coupling capacitors. | `layout/merge_fingers.py` joins the fingers on the same nets into one device with m, and the benches use the KLU solver. `sparam` then took 15 s with the same figures. |
