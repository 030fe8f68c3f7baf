# wadstack

wadstack is a burst-mode driver hard IP for the upstream electro-absorption modulator (EAM) of a 50G-PON ONU, on IHP SG13G2. It drives 2.0 Vpp into a 50 ohm EAM across 35 GHz from a 3.8 to 4.0 V supply, and powers down between bursts. It is a four-section distributed amplifier whose gain cells are stacks of three equal npn13G2, so each device carries a third of the swing and stays under its 1.6 V limit. Two 3.3 V pins control it: `en` wakes it from power-down, and `hs` selects the high-swing range (1) or the low-power range (0).

```
  in ──C_in── Lb/2 ──┬── Lb ──┬── Lb ──┬── Lb ──┬── Lb/2 ── 50 ohm ── vbias
                     │        │        │        │
                   cell1    cell2    cell3    cell4         each cell: Q1, Q2, Q3 stacked,
                     │        │        │        │           bases of Q2 and Q3 from va and vb
  supply ── 50 ohm ── Lc/2 ──┴── Lc ──┴── Lc ──┴── Lc ──┴── Lc/2 ──┬── line ── choke ── 4.5 ohm ── supply
                                                                  └── C_out ── out (50 ohm EAM)

  en, hs ── bias_gen ── vbias            vcc, en, vbias, line ── stack_bias ── supply, va, vb
  vcc ── 3 ohm ── 200 pF ── gnd          supply ── 3 ohm ── 100 pF ── gnd
```

| Block | Form | Ports | What it does |
|---|---|---|---|
| `gain_cell` | xschem leaf | `in out va vb gnd` | three npn13G2 (Nx = 8) stacked, 16.4 ohm rppd degeneration, 100 ohm rppd base feeds with 85 fF and 12 fF MIM on the upper bases |
| `stack_bias` | xschem leaf | `vcc supply line gnd en vbias va vb` | two stacked HV PMOS (6.6 mm each) that switch vcc onto `supply`, closed by `vbias` once the stack current flows and opened at once by `en`'s fall; a ladder hung from the line, never cut, that holds the upper bases at their shares of the stack |
| `bias_gen` | xschem leaf | `vcc gnd en hs vbias iref` | logic pins, a PTAT reference (the Vbe difference of an 8:1 npn pair) started by `en`, a diode-connected replica of Q1 whose rppd and rhigh emitter resistor holds the cell current over temperature and the resistor corners, and a follower that drives `vbias`; its `iref` output is unused since the third cut of `stack_bias` |
| `wadstack` | SPICE | `in out vcc gnd en hs` | both artificial lines (lumped, Q of 15), the rppd terminations, the choke and feed resistor fed from the switched `supply`, the DC blocks, the damped decoupling of vcc and of `supply`, the four cells and both bias blocks |

The lines and the choke use one inductor model (`spice/inductor_q.spice`) with a series and a parallel resistor, so that Q is 15 at 10 and 35 GHz for the line inductors and at 0.1 and 1 GHz for the 47 nH choke. Every other resistor and capacitor is the kit's. Estimated wiring capacitance sits in `spice/wire_loads.spice` until the core is drawn. The IP has no clocked logic, so it has no SystemVerilog, no OpenROAD flow and no logic fault.

## Results

All figures are from the schematic (no layout is extracted yet), from one `signoff run signoff/wadstack.toml` of the circuits before the third cut of `stack_bias` (the switched supply); two figures in a cell are for hs = 1 and hs = 0. The own rows come from the second review of the plan and are not met yet (see `signoff/pending`). The third cut has not had a whole sign-off run yet: its figures, from single benches at each corner, are in the note "stack_bias: stack devices pass 1.6 V at wake-up and shut-down", section Figures.

| Row | Figure | Limit | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|---|
| `s21_10g` | S21 at 10 GHz, hs = 1 | at least 10 | 11.2 | 10.3 | 11.6 | dB |
| `bw_3db` | -3 dB bandwidth, hs = 1 | at least 35 | 57.7 | 52 | 62.9 | GHz |
| `swing_hs` | swing at 1 GHz, hs = 1 | at least 2.0 | 2.01 | 2.01 | 2.01 | Vpp |
| `thd_hs` | THD at 2.0 Vpp, 1 GHz | at most 5 | 2 | 2.6 | 1.89 | % |
| `vce_peak` | peak Vce at 2.0 Vpp | at most 1.6 | 1.58 | 1.58 | 1.59 | V |
| `swing_lp` | swing at 1 GHz, hs = 0 | at least 1.0 | 1.01 | 1.01 | 1.01 | Vpp |
| `thd_lp` | THD at 1.0 Vpp, 1 GHz | at most 5 | 3.75 | 4.79 | 3.55 | % |
| `lp_ratio` | low-power over high-swing current | at most 55 | 50 | 50.3 | 49.2 | % |
| `power_hs` | supply power, hs = 1 | at most 600 (tt) | 231 |  |  | mW |
| `wakeup` | settling after en, hs = 1 / 0 | at most 20 | 13.4 / 14.6 | 15.8 / 17.4 | 12.6 / 13.4 | ns |
| `pd_current` | power-down current, 85 C, 4.0 V | at most 20 | 9.83 / 9.87 | 7.6 / 7.61 | 14.5 / 14.6 | uA |
| `burst` | bit errors, 50 Gb/s PRBS7 burst | 0 | 0 | 0 | 0 |  |
| `mos_peak` | largest MOS voltage over a burst | at most 3.6 | 3.42 | 3.29 | 3.54 | V |
| `stability` | least mu, 50 MHz to 110 GHz | at least 1 | 1.08 / 1.08 | 1.09 / 1.09 | 1.06 / 1.06 |  |
| `startup` | start-up current ratio | 0.95 to 1.05 | 1 | 1 | 1 |  |
| `s11_30g` | worst S11 up to 30 GHz (stretch) | at most -8 | -1 | -1.1 | -0.904 | dB |
| `pdown_vce` | peak Vce through power-down (own row) | at most 1.6 | 2.33 / 2.47 | 2.37 / 2.52 | 2.29 / 2.43 | V |
| `wakeup_vce` | peak Vce through wake-up (own row) | at most 1.6 | 2.77 / 2.55 | 2.97 / 2.7 | 2.65 / 2.41 | V |
| `burst_vce` | peak Vce over a burst (own row) | at most 1.6 | 2.96 | 3.15 | 2.84 | V |

Over ten fixed-seed mismatch samples at tt, the peak Vce at 2.0 Vpp lies between 1.575 and 1.594 V and S21 at 10 GHz between 11.03 and 11.23 dB (same run). Every burst judged 499 bits with no error and an eye height of 83 to 84 % of the swing (`burst` post script, same run). `noise` at tt gave a noise figure of 4.45 dB at 10 GHz (`signoff sim signoff/wadstack.toml noise --corner tt`).

The AC figures (`sparam`, `noise`) come from devices at the ambient temperature: their self-heating is turned off for the operating point, because the self-heating model's operating point does not converge with ngspice 45. The stack devices run 10 to 30 K above ambient in the tone and burst benches, which keep the full model. The S11 stretch row is set by the input DC block below 1 GHz: S11 is better than -14 dB from 1 to 30 GHz at tt.

## Layout

The core (four gain cells and both bias blocks, the ports of `.subckt core`) is drawn by one Magic script, `layout/core.tcl`, from the kit's KLayout PCells, which `layout/devices.py` writes one GDS at a time. `make layout` builds the GDS of the gain cell, `stack_bias`, `bias_gen` and the core into `build/layout/`, and `make plot` draws `doc/core_layout.png` from the core's GDS.

![core](doc/core_layout.png)

In each gain cell Q1, Q2 and Q3 share one column 7.5 um apart, each collector strapped to the emitter above it on Metal2, with Re under Q1, the base feeds on the left and C2 and C3 on the right. The cells sit 100 um apart, with `tap_in` on TopMetal2 at the bottom and `tap_out` at the top. `va` and `vb` reach the cells through a tree that splits twice, so that every cell sees the same length of bus. Each bias block is one row of devices with a channel of tracks above it. `bias_gen` stands on the cells' baseline, so its replica of Q1 is level with the cells' Q1 and in the same orientation, with the sink of three replica currents beside it. The eight-emitter side of its reference pair is drawn as two halves of four emitters on either side of the unit device, so that both sides share one centroid. The PMOS mirror units of `bias_gen` are interleaved about the reference with dummies at the ends. In `stack_bias` the supply switch stands beside the row: each of its two PMOS is an array of 66 devices in six rows of eleven, the lower one in its own n-well, with the sources and drains of each row on Metal3 bands that end on Metal4 and Metal5 buses 8 um wide. The outer buses rise to TopMetal2, where the core has its `vcc` and `supply` ports, so the switch's current does not pass through the block's tracks. `Ccascode`, 27 MIM of 70 by 70 um, lies over the row and the switch. `signoff/core.toml` checks each drawn block and the core, and holds the core to one row of its own.

| Cell | Area | DRC errors | LVS | Wiring capacitance (Magic, to all nets) |
|---|---|---|---|---|
| `gain_cell` | 2,768 um² | MIM.gR only (see below) | match | 83 fF in all; `in` 8.8 fF, `out` 11.7 fF |
| `stack_bias` | 248,978 um² | MIM.gR only | match | 4,415 fF in all; `supply` 811 fF |
| `bias_gen` | 77,144 um² | MIM.gR only | match | 2,169 fF in all |
| `core` | 541,913 um² | MIM.gR only | match | 6,673 fF in all; each `tap_in` 8.8 fF, each `tap_out` 15.1 to 15.4 fF |

The sign-off DRC places the four checked cells in one layout and adds up their MIM for the chip's recommended total (MIM.gR, 174,800 um²), so it counts 313,048 um². The core alone holds 156,620 um², most of it in `Ccascode`, which leaves about 18,000 um² of MIM for the rest of the chip. Every other rule passes in every cell.

| Row | Figure | Limit | tt | slow_cold | slow_hot | fast_hot | Unit |
|---|---|---|---|---|---|---|---|
| `cell_current` | each cell's current at the core's own bias, hs = 1, extracted core | 12 to 16 | 14.73 | 12.94 | 12.28 | 16.09 | mA |

The areas, DRC and LVS results are from `signoff run signoff/core.toml --only drc,lvs` of the switched-supply layout, and the capacitances from `signoff extract signoff/core.toml`, summed over the extracted netlists. The cell currents below are from the whole run before the switched supply was drawn, and have not been rerun on it. The fast_hot current is above its ceiling on the schematic too: the `core_current` deck, run by hand on the schematic netlist, gives 16.09 mA there and 14.73 mA at tt (see `signoff/pending`). The driver's benches still simulate the core's schematic with the estimated wire loads.

## Running it

```
python3 -m pip install numpy scikit-rf matplotlib pytest
make test
```

The first command installs the Python packages that the benches, the measurement code and its tests import. `make test` netlists the leaf cells from xschem, runs the unit tests and then the whole sign-off run, `signoff run signoff/wadstack.toml`, which simulates every bench at every corner and over the mismatch samples. `make` alone netlists the cells and runs the main benches at tt, printing their figures. The kit is taken from `$PDK_ROOT`, and ngspice, xschem and signoff must be on the path. `make layout` needs Magic on the path and a Python with KLayout's module (`KLAYOUT_PYTHON`, by default `$PYTHON_EXE`). `.ci/run` does all of this in a clean clone, with an empty HOME.

## Sign-off

`signoff` is a tool the project needs; `signoff help` describes it. The locked corners and rows are the specification's, copied into `signoff/wadstack.limits.toml`; `signoff/wadstack.toml` adds the cells, the benches and the project's own rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met yet, and every part of the specification that is not built yet, stands in `signoff/pending` with its figure and reason, and CI prints that list.

## Where things are

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | the top level, the inductor model and the wire loads |
| `benches/` | ngspice decks, the measurement code (`measure.py`), the device lists for the stress figures (`stress_probes.py`) and the PRBS7 source (`prbs7.py`) |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | unit tests of the measurement code; inputs we wrote are in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | the Magic script that draws the core, the device writer and the picture script |
| `doc/` | the design review, notes on design failures and the core's picture |
