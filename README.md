# wadstack

wadstack is a burst-mode driver hard IP for the upstream electro-absorption modulator (EAM) of a 50G-PON ONU, on IHP SG13G2. It drives 2.0 Vpp into a 50 ohm EAM across 35 GHz from a 3.8 to 4.0 V supply, and powers down between bursts. It is a four-section distributed amplifier whose gain cells are stacks of three equal npn13G2, so each device carries a third of the swing and stays under its 1.6 V limit. Two 3.3 V pins control it: `en` wakes it from power-down, and `hs` selects the high-swing range (1) or the low-power range (0).

```
  in ──C_in── Lb/2 ──┬── Lb ──┬── Lb ──┬── Lb ──┬── Lb/2 ── 50 ohm ── vbias
                     │        │        │        │
                   cell1    cell2    cell3    cell4         each cell: Q1, Q2, Q3 stacked, bases of
                     │        │        │        │           Q2 and Q3 divided from its own collector
  supply ── 50 ohm ── Lc/2 ──┴── Lc ──┴── Lc ──┴── Lc ──┴── 65 pH ──┬── line (24 fF) ── choke ── 10.7 ohm ── supply
                                                                   └── 125 pH ── out (pad) ── EAM, 50 ohm to the switched rail

  en, hs ── bias_gen ── vbias            vcc, en, vbias, line ── stack_bias ── supply, va, vb
  vcc ── 3 ohm ── 200 pF ── gnd          supply ── 3 ohm ── 100 pF ── gnd
```

| Block | Form | Ports | What it does |
|---|---|---|---|
| `gain_cell` | xschem leaf | `in out va vb gnd` | three npn13G2 (Nx = 10) stacked, 16.4 ohm rppd degeneration with 70 fF across it, and each upper base a capacitive divider from the cell's own collector (C3top 51 fF over C3 50 fF, C2top 6.4 fF over C2 85 fF), fed from va and vb through 600 ohm of rppd |
| `stack_bias` | xschem leaf | `vcc supply line gnd en vbias va vb` | two stacked HV PMOS (6.6 mm each) that switch vcc onto `supply`, closed by `vbias` once the stack current flows and opened at once by `en`'s fall; a ladder hung from the line, never cut, that holds the upper bases at their shares of the stack below a few GHz; its top resistor is drawn at the `line` port, its level shift and its foot are Vbe multipliers, and about 2 mA is injected into the foot from `supply` |
| `bias_gen` | xschem leaf | `vcc gnd en hs vbias iref` | logic pins, a PTAT reference (the Vbe difference of an 8:1 npn pair) started by `en`, a diode-connected replica of Q1 whose rhigh emitter resistor and 16 kohm base resistor hold the cell current within 4 % of 14 mA over the corners, and a follower that drives `vbias`, whose gate a start-up kick lifts as the reference comes up, while a second kick pulls the mirror on as `en` rises; its `iref` output is unused since the third cut of `stack_bias` |
| `wadstack` | SPICE | `in out vcc gnd en hs` | both artificial lines (lumped, Q of 15), the rppd terminations, the choke and feed resistor fed from the switched `supply`, the input DC block (`cap_rfcmim`), the pi section of 65 pH, a 24 fF plate and 125 pH that takes the line's end to the output pad, the damped decoupling of vcc and of `supply`, the four cells and both bias blocks |

The lines and the choke use one inductor model (`spice/inductor_q.spice`) with a series and a parallel resistor, so that Q is 15 at 10 and 35 GHz for the line inductors and at 0.1 and 1 GHz for the 48 nH choke. Every other resistor and capacitor is the kit's; the input DC block is the kit's RF model `cap_rfcmim`, whose bottom plate carries its substrate parasitic, and the small padding plates stay `cap_cmim`, being below that model's 7 um and grounded on their bottom plate. They sit on the input taps, the last output tap and `line`; the other output taps need none, since the Nx 10 cell and its dividers carry their 91 fF. The four cells and both bias blocks form the drawn `core` (`spice/core.spice`), and every bench simulates its extraction; `spice/wire_loads.spice` holds what is not drawn: the wire from the core's `vbias` port to the input line's termination, and the output pad (40 fF, an estimate for the kit's 80 um pad, since its bond-pad model adds no capacitance). The IP has no clocked logic, so it has no SystemVerilog, no OpenROAD flow and no logic fault.

The gain cell as drawn in xschem; `make schematics` exports the three leaves to `doc/gain_cell.png`, `doc/stack_bias.png` and `doc/bias_gen.png`. Above about 1.5 GHz each upper base follows its own collector through C3top or C2top, so the three devices share the swing whatever the taps do; below that the bases follow `va` and `vb` through 600 ohm.

![gain cell](doc/gain_cell.png)

## Pins and coupling

| Pin | Coupling | DC level | What the other side must do |
|---|---|---|---|
| `in` | AC, 14.7 pF on chip | the taps sit at `vbias` less the base currents' drop, about 1.14 V at tt | a 50 ohm source on the same die (no pad); its DC level is free, and data may be present in power-down |
| `out` | DC, through the 125 pH section and a 40 fF pad | the collector line's level, about vcc - 0.55 V when enabled | the EAM's 50 ohm termination returns to the supply through a switch in the module that closes as `en` rises (a 5 ns time constant in the benches) and opens, not pulled down, when `en` falls |
| `en` | 3.3 V logic, 200 ps edges | pulled down on chip | high: enabled |
| `hs` | 3.3 V logic | pulled down on chip | high: high-swing range, low: low-power range |
| `vcc`, `gnd` | supply | 3.8 to 4.0 V | `vcc` rises from 0 V in 200 us or more, since faster ramps with `en` high put more than 3.6 V on the supply switch (row `startup_mos`) |

The output is DC-coupled because an on-chip block of the size that the low frequencies need carries, in the kit's RF model, about 30 fF of substrate capacitance per plate on the output node, which took the bandwidth at slow_hot to 16 GHz (`doc/failure_output_network.md`). The benches load `out` with `benches/eam_load.spice`, the termination on the module's switched rail; the supply current they report includes that switch's current. The EAM's own bias is not settled: with the termination on the supply, `out` less the rail sits at about -0.55 V at tt and the 2.0 Vpp swing passes 0 V (`eam_max_v` and `eam_min_v` in `burst`, `wakeup` and `pdown`), see `signoff/pending`.

## Results

Every figure below is from the extracted core (Magic's capacitance extraction, MOS fingers joined) inside the top level's lumped lines, or, where the last column says model, from the behavioural model on block runs of that extracted core at the same corner. Typ is the tt figure, and Min and Max the least and greatest over the four corners or the mismatch samples. The datasheet (`doc/datasheet.md`) has the same table with the noise figure, the peak Vce at 3 dB over the 2.0 Vpp level, the model's other figures and the curves.

<!-- characteristics: generated by model/characteristics.py; do not edit -->
Figures from the CI run (`.ci/run`, clean clone, empty HOME) of commit 07792c0.

| Row | Condition | Limit | Min | Typ | Max | tt | slow_cold | slow_hot | fast_hot | Unit | From |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `s21_10g`, S21 at 10 GHz, high-swing range | hs=1 | at least 10 | 11.35 | 12.49 | 13.04 | 12.49 | 11.74 | 11.35 | 13.04 | dB | extracted |
| `bw_3db`, -3 dB bandwidth, high-swing range | hs=1 | at least 35 | 50.48 | 63.24 | 67.38 | 63.24 | 54.04 | 50.48 | 67.38 | GHz | extracted |
| `swing_hs`, output swing into 50 ohm at 1 GHz, high-swing range |  | at least 2 | 2.007 | 2.015 | 2.015 | 2.015 | 2.012 | 2.007 | 2.014 | V | extracted |
| `thd_hs`, THD at 2.0 Vpp and 1 GHz, high-swing range |  | at most 5 | 1.739 | 2.117 | 3.095 | 2.117 | 1.739 | 2.178 | 3.095 | % | extracted |
| `vce_peak`, peak collector-emitter voltage of any npn13G2 at 2.0 Vpp, high-swing range |  | at most 1.6 | 1.475 | 1.486 | 1.528 | 1.486 | 1.475 | 1.528 | 1.514 | V | extracted |
| `wakeup`, time from enable rising until the 5 GHz output stays within 1 dB of its settled level | hs=0 | at most 20 | 12.4 | 14.4 | 17.2 | 14.4 | 17.2 | 16.8 | 12.4 | ns | extracted |
| `wakeup`, time from enable rising until the 5 GHz output stays within 1 dB of its settled level | hs=1 | at most 20 | 9.4 | 11 | 13.8 | 11 | 13.8 | 13 | 9.4 | ns | extracted |
| `pd_current`, power-down supply current at 85 C and 4.0 V | hs=0 temp=85 vdd=4.0 | at most 20 | 8.73 | 12.35 | 19.49 | 12.35 | 8.73 | 8.73 | 19.49 | uA | extracted |
| `pd_current`, power-down supply current at 85 C and 4.0 V | hs=1 temp=85 vdd=4.0 | at most 20 | 8.786 | 12.42 | 19.58 | 12.42 | 8.786 | 8.786 | 19.58 | uA | extracted |
| `swing_lp`, output swing into 50 ohm at 1 GHz, low-power range |  | at least 1 | 1.01 | 1.01 | 1.01 | 1.01 | 1.01 | 1.01 | 1.01 | V | extracted |
| `thd_lp`, THD at 1.0 Vpp and 1 GHz, low-power range |  | at most 5 | 3.208 | 3.666 | 4.748 | 3.666 | 3.208 | 3.756 | 4.748 | % | extracted |
| `lp_ratio`, low-power supply current at 1.0 Vpp over high-swing supply current at 2.0 Vpp, same corner |  | at most 55 | 52.74 | 53.21 | 54.83 | 53.21 | 52.74 | 53.49 | 54.83 | % | extracted |
| `power_hs`, supply power at 2.0 Vpp, high-swing range |  | at most 600 | 246.1 | 246.1 | 246.1 | 246.1 |  |  |  | mW | extracted |
| `burst_tt`, bit errors in a 50 Gb/s PRBS7 burst after wake-up, typical corner |  | at most 0 | 0 | 0 | 0 | 0 |  |  |  |  | extracted |
| `burst`, bit errors in a 50 Gb/s PRBS7 burst after wake-up |  | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |  | extracted |
| `mos_peak`, largest voltage across any two terminals of any MOS device over a whole burst, power-down to power-down |  | at most 3.6 | 3.421 | 3.421 | 3.59 | 3.421 | 3.562 | 3.59 | 3.589 | V | extracted |
| `stability`, least Edwards-Sinsky mu factor from 50 MHz to 110 GHz | hs=0 | at least 1 | 1.204 | 1.206 | 1.21 | 1.206 | 1.21 | 1.209 | 1.204 |  | extracted |
| `stability`, least Edwards-Sinsky mu factor from 50 MHz to 110 GHz | hs=1 | at least 1 | 1.207 | 1.208 | 1.213 | 1.208 | 1.213 | 1.212 | 1.207 |  | extracted |
| `startup`, supply current after a slow supply ramp with en high, over that after en rises with the supply up | vcc from 0 V in 200 us, en high | at least 0.95, at most 1.05 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |  | extracted |
| `vce_peak_mismatch`, peak collector-emitter voltage at 2.0 Vpp over mismatch samples | 10 mismatch samples | at most 1.6 | 1.482 |  | 1.495 |  |  |  |  | V | extracted |
| `s21_mismatch`, S21 at 10 GHz over mismatch samples, high-swing range | hs=1 10 mismatch samples | at least 10 | 12.44 |  | 12.5 |  |  |  |  | dB | extracted |
| `model_s21`, model S21 at 10 GHz against the transistors, high-swing range |  | at most 0.5 | 0.1599 | 0.1755 | 0.1758 | 0.1755 | 0.1645 | 0.1599 | 0.1758 | dB | model |
| `s11_30g` (stretch), worst S11 up to 30 GHz, high-swing range | hs=1 | at most -8 | -1.438 | -1.281 | -1.088 | -1.281 | -1.438 | -1.418 | -1.088 | dB | extracted |
| `eye_model` (stretch), PRBS7 eye height at 50 Gb/s on the model, as a share of the swing |  | at least 60 | 82.75 | 87.71 | 90.72 | 87.71 | 90.18 | 90.72 | 82.75 | % | model |
| `pdown_vce`, peak collector-emitter voltage of any npn13G2 through an enable fall into power-down | hs=0 temp=85 vdd=4.0 | at most 1.6 | 1.321 | 1.358 | 1.397 | 1.358 | 1.397 | 1.397 | 1.321 | V | extracted |
| `pdown_vce`, peak collector-emitter voltage of any npn13G2 through an enable fall into power-down | hs=1 temp=85 vdd=4.0 | at most 1.6 | 1.354 | 1.37 | 1.37 | 1.37 | 1.363 | 1.363 | 1.354 | V | extracted |
| `wakeup_vce`, peak collector-emitter voltage of any npn13G2 through wake-up and a range change | hs=0 | at most 1.6 | 1.536 | 1.546 | 1.634 | 1.546 | 1.614 | 1.634 | 1.536 | V | extracted |
| `wakeup_vce`, peak collector-emitter voltage of any npn13G2 through wake-up and a range change | hs=1 | at most 1.6 | 1.59 | 1.59 | 1.63 | 1.59 | 1.59 | 1.63 | 1.598 | V | extracted |
| `burst_vce`, peak collector-emitter voltage of any npn13G2 over a whole burst, power-down to power-down |  | at most 1.6 | 1.644 | 1.65 | 1.683 | 1.65 | 1.644 | 1.657 | 1.683 | V | extracted |
| `share_10g`, largest deviation of a stack device's share of the cell's swing from a third, at 10 GHz | | at most 10 | | | | | | | | % | not measured |
| `cell_gm`, transconductance of a gain cell at 1 GHz, from the model's run of the drawn core |  | at least 34, at most 56 | 40.3 | 45.63 | 49.79 | 45.63 | 41.35 | 40.3 | 49.79 | mS | model |
| `long_run`, bit errors in a run of 72 identical bits and the 100 bits after it, 50 Gb/s PRBS7 at 2.0 Vpp after wake-up |  | at most 0 | 30 | 31 | 35 | 31 | 33 | 30 | 35 |  | extracted |
| `vce_band`, peak collector-emitter voltage of any stack device estimated from its swing across 0.1 to 35 GHz | hs=0 | at most 1.6 | 1.425 | 1.425 | 1.513 | 1.425 | 1.426 | 1.513 | 1.461 | V | extracted |
| `vce_band`, peak collector-emitter voltage of any stack device estimated from its swing across 0.1 to 35 GHz | hs=1 | at most 1.6 | 1.505 | 1.565 | 1.582 | 1.565 | 1.505 | 1.546 | 1.582 | V | extracted |
| `share_5g`, largest deviation of a stack device's share of its cell's swing from a third, at 5 GHz, in the driver into 50 ohm |  | at most 20 | 8.627 | 10.57 | 14.78 | 10.57 | 8.627 | 9.453 | 14.78 | % | extracted |
| `vce_tones`, peak collector-emitter voltage of any npn13G2 in tones of 5, 12.5 and 25 GHz at 2.0 Vpp |  | at most 1.6 | 1.468 | 1.468 | 1.468 | 1.468 |  |  |  | V | extracted |
| `data_vce`, peak collector-emitter voltage of any stack device in 50 Gb/s PRBS7 at 2.0 Vpp |  | at most 1.6 | 1.507 | 1.521 | 1.604 | 1.521 | 1.507 | 1.553 | 1.604 | V | extracted |
| `data_current`, largest current per emitter of any gain cell in 50 Gb/s PRBS7 at 2.0 Vpp |  | at most 3 | 2.834 | 2.953 | 3.124 | 2.953 | 2.834 | 2.839 | 3.124 | mA | extracted |
| `vce_peak_cold`, peak collector-emitter voltage of any npn13G2 at 2.0 Vpp, high-swing range, 4.0 V and 0 C | temp=0 | at most 1.6 | 1.532 |  | 1.575 |  |  | 1.532 | 1.575 | V | extracted |
| `s21_10g_eam`, S21 at 10 GHz into 50 ohm beside 100 fF, high-swing range | hs=1 | at least 10 | 11.18 | 12.33 | 12.9 | 12.33 | 11.56 | 11.18 | 12.9 | dB | extracted |
| `bw_3db_eam`, -3 dB bandwidth into 50 ohm beside 100 fF, high-swing range | hs=1 | at least 35 | 45.35 | 53.75 | 56.03 | 53.75 | 50.56 | 45.35 | 56.03 | GHz | extracted |
| `startup_mos`, largest voltage across any two terminals of any MOS device while the supply ramps from 0 in 200 us with en high | vcc from 0 V in 200 us, en high | at most 3.6 | 3.265 | 3.265 | 3.546 | 3.265 | 3.265 | 3.385 | 3.546 | V | extracted |
<!-- end of characteristics -->

The core's own row `cell_current` (the cell current of the core alone, 12 to 16 mA) gives 14.16, 13.63, 13.89 and 14.02 mA at tt, slow_cold, slow_hot and fast_hot in the same run's `signoff run signoff/core.toml`. That CI run took 16.2 minutes on 8 cores, with SIGNOFF PASS for the core and SIGNOFF OPEN for the driver, whose open rows are `wakeup_vce`, `burst_vce`, `share_10g` and our own `long_run`, `data_vce` and `data_current` (see `signoff/pending`); `share_10g` has no value in the table because the gain cell's block bench failed a measurement at fast_hot. The driver's spec check took 776 s and its faults 82 s. Both planted circuit faults and the layout fault were caught in it.

The same run printed the burst's edge and the low corner. The EAM's voltage (out less its termination's rail), averaged over one tone period in `wakeup` or one PRBS7 period in `burst`, settles within 50 mV of its final level 8.5 to 15.0 ns after `en` rises at every corner and in both ranges, before the burst's judged window opens at 20 ns; its largest excursion from the final level is -1.19 to -1.60 V, as the line climbs from its power-down level. S21 falls 3 dB below its 1 GHz level at 114 to 126 MHz in the high-swing range, set by the input block and the choke. In `long_run` the 72-bit run falls back 58 to 68 % of the way to the midline and 30 to 35 of the 172 judged bits are errors (`doc/failure_long_run.md`).

`sparam`, `noise`, `core_current` and the model's AC runs take their operating point with the npn13G2 self-heating off, because with it the enabled operating point of the extracted core can give NaN in ngspice. `sparam` and `noise` then run a second pass with every npn13G2 at its own temperature rise from the wake-up transient (`dtemp`), and print those figures with the suffix `_junction`. The power-down starts of `wakeup`, `burst` and `startup` set every npn13G2 off as the first guess of their operating point, and `sparam`, `thd` and `pdown` start from a stored enabled operating point (`benches/nodeset_enabled.spice`, made by `make nodesets`); `long_run` does both, its tone search from the enabled operating point and its burst from power-down; `doc/failure_operating_point.md` gives the cause. The S11 stretch row is set by the input DC block below 1 GHz.

## The model

The behavioural model (`model/`, Python with numpy and scikit-rf) is one command bench, `model`, that runs at every corner. It first runs ngspice on blocks of the extracted core at that corner (`model/decks/`): an AC run of the core at its operating point, one 50 ohm port on each of its twelve ports (the eight line taps, `vbias`, `line`, `supply` and `vcc`), with the driver's own DC paths around it behind ideal 1 H chokes; a DC sweep of the four tap inputs about their operating point; the cells' current step as `en` rises; `.noise` of the whole driver; and one AC run of the whole driver on transistors, which the model is compared against. A further AC run measures the impedance of each kit resistor and capacitor of the top level, and the input DC block, whose RF model has a substrate terminal, as a two-port from two runs.

The model then builds the two lumped lines from the inductances of `spice/wadstack.spice` and the Q = 15 equations of `inductor_q`, loads each tap pair with that cell's two-port (the 2x2 block of the core's Y matrix at its own taps), hangs the bias ports' own admittances on `vbias`, `line` and `supply`, and adds the measured terminations, padding, input DC block, choke, feed and decoupling, the output's pi section with its plate and the capacitors of `spice/wire_loads.spice` (the pad among them). It writes the driver's two-port as `wadstack_CORNER.s2p` in its run folder. Compression is a quasi-static Hammerstein model: the cells' static transfer from the sweep, applied to the tap voltages, followed by the linear network for each harmonic. Wake-up is the gain envelope as the cells' current comes up, and the eye is 50 Gb/s PRBS7 through the model's S21 and its compression, with the output noise from `.noise` added as Gaussian noise from a fixed seed (an estimate, since ngspice's devices are silent in transient).

## Layout

The core (four gain cells and both bias blocks, the ports of `.subckt core`) is drawn by one Magic script, `layout/core.tcl`, from the kit's KLayout PCells, which `layout/devices.py` writes one GDS at a time. `make layout` builds the GDS of the gain cell, `stack_bias`, `bias_gen` and the core into `build/layout/`, and `make plot` draws `doc/core_layout.png` from the core's GDS.

![core](doc/core_layout.png)

In each gain cell Q1, Q2 and Q3 share one column 7.5 um apart, each collector strapped to the emitter above it on Metal2, with Re under Q1 and Ce under Re's strap, and the base feeds on the left. On the right each base rises on a via stack to a TopMetal1 strip across the top plates of its two capacitors: C2 and C3 stand on a Metal5 plate on gnd, and C2top and C3top on a plate that rises to `out` on TopMetal2 across the cell's top. In `stack_bias` the ladder's top resistor is the row's last device, next to the `line` port, so the track behind it carries `vb` and `line` carries only a few fF. The cells sit 100 um apart, with `tap_in` on TopMetal2 at the bottom and `tap_out` at the top. `va` and `vb` reach the cells through a tree that splits twice, so that every cell sees the same length of bus. Each bias block is one row of devices with a channel of tracks above it. `bias_gen` stands on the cells' baseline, so its replica of Q1 is level with the cells' Q1 and in the same orientation, with the sink of three replica currents beside it. The eight-emitter side of its reference pair is drawn as two halves of four emitters on either side of the unit device, so that both sides share one centroid. The PMOS mirror units of `bias_gen` are interleaved about the reference with dummies at the ends. In `stack_bias` the supply switch stands beside the row: each of its two PMOS is an array of 66 devices in six rows of eleven, the lower one in its own n-well, with the sources and drains of each row on Metal3 bands that end on Metal4 and Metal5 buses 8 um wide. The outer buses rise to TopMetal2, where the core has its `vcc` and `supply` ports, so the switch's current does not pass through the block's tracks. `Ccascode`, 27 MIM of 70 by 70 um, lies over the row and the switch. `signoff/core.toml` checks the gain cell and the core, and holds the core to one row of its own.

| Cell | Area | DRC errors | LVS | Wiring capacitance (Magic, to all nets) |
|---|---|---|---|---|
| `gain_cell` | 3,163 um² | 0 | match | 93.8 fF in all |
| `core` | 582,367 um² | 0 | match | 7,018 fF in all; each `tap_in` 10.5 fF, each `tap_out` 23.6 fF (24.0 fF for the third), `line` 8.8 fF |

The areas, DRC and LVS results and the total wiring capacitances are from `signoff run signoff/core.toml` in the CI run of commit 07792c0, and the per-port capacitances are sums over that run's extracted netlist. The DRC deck adds up the MIM area of every listed cell against its limit for a whole chip (MIM.gR, 174,800 um²), so `signoff/core.toml` lists only the gain cell and the core; the core holds 155,731 um² of MIM (the merged MIM layer of that run's GDS), 132,300 um² of it in `Ccascode`. The MIM of the top level (decoupling and DC blocks, not drawn) would take a chip past that limit, so a smaller `Ccascode` or a MOS capacitor in its place is still to be looked at.

The benches simulate Magic's extraction of the core with the fingers of each MOS joined into one device (`layout/merge_fingers.py`, 1,547 fingers into 39 devices in the CI run of commit 07792c0). The sign-off tool checks that netlist against the schematic and against Magic's capacitance. With the KLU solver (`[spice]` in `signoff/wadstack.toml`) this brings the extracted runs back to about the time of the schematic ones.

## Running it

```
python3 -m pip install numpy scikit-rf matplotlib pytest
make test
```

The first command installs the Python packages that the benches, the measurement code and its tests import. `make test` netlists the leaf cells from xschem, draws and extracts the core, runs the unit tests and then both sign-off runs: `signoff run signoff/core.toml` (DRC, LVS, extraction, the core's own row and the layout fault) and `signoff run signoff/wadstack.toml`, which simulates every bench at every corner and over the mismatch samples on the extracted core. `make` alone builds all of that and runs the main benches at tt, printing their figures. `make crossings` runs the short benches at the crossed corners and writes `doc/crossings.md`. `make records` runs the model bench at the four corners and writes the model's long records (linearity from 0.1 to 10 GHz, the PRBS7 spectrum and the eye) to `build/records`, `make curves` draws the datasheet's curves into `doc/curves/` from those and from a wake-up run at tt, `make safe-input` runs the 1 GHz tone at fast_hot on a grid of input levels for the datasheet's largest safe input. `make schematics` exports the leaf schematics to PNG, with Debian's `librsvg2-bin` and `pngquant`. The kit is taken from `$PDK_ROOT`, and ngspice, xschem and signoff must be on the path. `make layout` needs Magic on the path and a Python with KLayout's module (`KLAYOUT_PYTHON`, by default `$PYTHON_EXE`). `.ci/run` does all of this in a clean clone, with an empty HOME.

## Sign-off

`signoff` is a tool the project needs; `signoff help` describes it. The locked corners and rows are the specification's, copied into `signoff/wadstack.limits.toml`; `signoff/wadstack.toml` adds the cells, the benches and the project's own rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met yet, and every part of the specification that is not built yet, stands in `signoff/pending` with its figure and reason, and CI prints that list.

## Where things are

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols, and the script that exports them to PNG |
| `spice/` | the top level, the inductor model and the wire loads with the output pad |
| `benches/` | ngspice decks, the EAM's load on its switched rail (`eam_load.spice`), the measurement code (`measure.py`), the device lists for the stress figures and the stack's vectors (`stress_probes.py`), the tone search of `tones` (`tone_search.ctl`) and the PRBS7 sources with and without the 72-bit run (`prbs7.py`) |
| `model/` | the behavioural model, its bench (`bench.py` and the block decks in `decks/`), its long records, the datasheet's curves and the characteristics table |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | unit tests of the measurement code and the model; inputs we wrote are in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | the Magic script that draws the core, the device writer, the picture script and the finger merge of the extraction |
| `doc/` | the datasheet and its curves, the design review, notes on design failures, the crossing runs and the core's picture |
