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

The lines and the choke use one inductor model (`spice/inductor_q.spice`) with a series and a parallel resistor, so that Q is 15 at 10 and 35 GHz for the line inductors and at 0.1 and 1 GHz for the 47 nH choke. Every other resistor and capacitor is the kit's. The four cells and both bias blocks form the drawn `core` (`spice/core.spice`), and every bench simulates its extraction; `spice/wire_loads.spice` keeps only the wire from the core's `vbias` port to the input line's termination, which is not drawn. The IP has no clocked logic, so it has no SystemVerilog, no OpenROAD flow and no logic fault.

## Results

Every figure below is from the extracted core (Magic's capacitance extraction, MOS fingers joined) of this commit, from single-bench runs at each corner: `signoff sim signoff/wadstack.toml sparam thd pdown startup gain_cell_block` (with the mismatch samples) and `signoff sim signoff/wadstack.toml burst thd wakeup --samples 0`. Two figures in a cell are for hs = 1 and hs = 0. "no figure" is a run whose operating point gave NaN in the npn13G2 self-heating (see `signoff/pending`). CI runs the same benches in one `signoff run`: `.ci/run` of commit 5fb0dbe on a clean clone took 22 minutes on 8 cores, with SIGNOFF OPEN from both configurations and the same open rows.

| Row | Figure | Limit | tt | slow_cold | slow_hot | fast_hot | Unit |
|---|---|---|---|---|---|---|---|
| `s21_10g` | S21 at 10 GHz, hs = 1 | at least 10 | 11.63 / 10.85 | 10.66 / 9.95 | 10.30 / 9.49 | 12.45 / 11.53 | dB |
| `bw_3db` | -3 dB bandwidth, hs = 1 | at least 35 | 60.1 / 55.2 | 49.0 / 47.4 | 46.2 / 42.9 | 65.4 / 64.2 | GHz |
| `swing_hs` | swing at 1 GHz, hs = 1 | at least 2.0 | 2.01 | 2.01 | 2.01 | 2.01 | Vpp |
| `thd_hs` | THD at 2.0 Vpp, 1 GHz | at most 5 | 2.09 | 2.35 | 2.39 | 2.15 | % |
| `vce_peak` | peak Vce at 2.0 Vpp | at most 1.6 | 1.540 | 1.538 | 1.563 | 1.525 | V |
| `swing_lp` | swing at 1 GHz, hs = 0 | at least 1.0 | 1.01 | 1.01 | 1.01 | 1.01 | Vpp |
| `thd_lp` | THD at 1.0 Vpp, 1 GHz | at most 5 | 3.92 | 4.43 | 4.62 | 3.82 | % |
| `lp_ratio` | low-power over high-swing current | at most 55 | 50.7 | 51.2 | 52.2 | 51.2 | % |
| `power_hs` | supply power, hs = 1 | at most 600 (tt) | 238 |  |  |  | mW |
| `wakeup` | settling after en | at most 20 | 17.8 / 20.2 | 23.2 / 24.8 | 19.2 / 22.8 | 12.6 / no figure | ns |
| `pd_current` | power-down current, 85 C, 4.0 V | at most 20 | 12.1 / 12.1 | 8.58 / 8.59 | 8.58 / 8.59 | 19.2 / 19.1 | uA |
| `burst` | bit errors, 50 Gb/s PRBS7 burst | 0 | no figure | 98 | 137 | 0 |  |
| `mos_peak` | largest MOS voltage over a burst | at most 3.6 | no figure | 3.70 | 3.92 | 3.59 | V |
| `stability` | least mu, 50 MHz to 110 GHz | at least 1 | 1.091 / 1.091 | 1.113 / 1.112 | 1.124 / 1.123 | 1.075 / 1.074 |  |
| `startup` | start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |  |
| `s11_30g` | worst S11 up to 30 GHz (stretch) | at most -8 | -1.28 | -1.43 | -1.42 | -1.09 | dB |
| `pdown_vce` | peak Vce through power-down (own row) | at most 1.6 | 1.26 / 1.31 | 1.29 / 1.30 | 1.29 / 1.30 | 1.22 / 1.32 | V |
| `wakeup_vce` | peak Vce through wake-up (own row) | at most 1.6 | 1.67 / 1.51 | 1.65 / 1.46 | 1.67 / 1.55 | 1.65 / no figure | V |
| `burst_vce` | peak Vce over a burst (own row) | at most 1.6 | no figure | 1.82 | 1.82 | 2.24 | V |
| `share_10g` | 10 GHz share spread in a cell (own row) | at most 10 | 1.67 | 3.33 | 4.67 | 6.95 | % |
| `cell_current` | cell current, core alone (core's own row) | 12 to 16 | 14.51 | 12.43 | 12.91 | 16.71 | mA |

Over the ten fixed-seed mismatch samples at tt, S21 at 10 GHz lies between 11.53 and 11.67 dB and the peak Vce at 2.0 Vpp between 1.534 and 1.555 V, in the samples that ran (six and seven of ten). `cell_current` is from `signoff sim signoff/core.toml core_current` and `share_10g` from `gain_cell_block` on the drawn gain cell.

`sparam` and `noise` take their operating point with the npn13G2 self-heating off, because with it that operating point gives NaN in ngspice. Each then runs a second pass with every npn13G2 at its own temperature rise from the wake-up transient (`dtemp`), and prints those figures with the suffix `_junction`: at tt the stack runs up to 29 K above ambient and S21 at 10 GHz falls by about 0.05 dB. The S11 stretch row is set by the input DC block below 1 GHz.

## Layout

The core (four gain cells and both bias blocks, the ports of `.subckt core`) is drawn by one Magic script, `layout/core.tcl`, from the kit's KLayout PCells, which `layout/devices.py` writes one GDS at a time. `make layout` builds the GDS of the gain cell, `stack_bias`, `bias_gen` and the core into `build/layout/`, and `make plot` draws `doc/core_layout.png` from the core's GDS.

![core](doc/core_layout.png)

In each gain cell Q1, Q2 and Q3 share one column 7.5 um apart, each collector strapped to the emitter above it on Metal2, with Re under Q1, the base feeds on the left and C2 and C3 on the right. The cells sit 100 um apart, with `tap_in` on TopMetal2 at the bottom and `tap_out` at the top. `va` and `vb` reach the cells through a tree that splits twice, so that every cell sees the same length of bus. Each bias block is one row of devices with a channel of tracks above it. `bias_gen` stands on the cells' baseline, so its replica of Q1 is level with the cells' Q1 and in the same orientation, with the sink of three replica currents beside it. The eight-emitter side of its reference pair is drawn as two halves of four emitters on either side of the unit device, so that both sides share one centroid. The PMOS mirror units of `bias_gen` are interleaved about the reference with dummies at the ends. In `stack_bias` the supply switch stands beside the row: each of its two PMOS is an array of 66 devices in six rows of eleven, the lower one in its own n-well, with the sources and drains of each row on Metal3 bands that end on Metal4 and Metal5 buses 8 um wide. The outer buses rise to TopMetal2, where the core has its `vcc` and `supply` ports, so the switch's current does not pass through the block's tracks. `Ccascode`, 27 MIM of 70 by 70 um, lies over the row and the switch. `signoff/core.toml` checks the gain cell and the core, and holds the core to one row of its own.

| Cell | Area | DRC errors | LVS | Wiring capacitance (Magic, to all nets) |
|---|---|---|---|---|
| `gain_cell` | 2,768 um² | 0 | match | 83 fF in all; `in` 8.8 fF, `out` 11.7 fF |
| `core` | 541,913 um² | 0 | match | 6,673 fF in all; each `tap_in` 9.5 fF, each `tap_out` 15.1 fF |

The areas, DRC and LVS results are from `signoff run signoff/core.toml` in CI, and the capacitances from `signoff extract signoff/core.toml`, summed over the extracted netlist. The DRC deck adds up the MIM area of every listed cell against its limit for a whole chip (MIM.gR, 174,800 um²), so `signoff/core.toml` lists only the gain cell and the core; the core holds 156,620 um² of MIM, 132,300 um² of it in `Ccascode`. The MIM of the top level (decoupling and DC blocks, not drawn) would take a chip past that limit, so a smaller `Ccascode` or a MOS capacitor in its place is still to be looked at.

The benches simulate Magic's extraction of the core with the fingers of each MOS joined into one device (`layout/merge_fingers.py`, 1,532 fingers into 37 devices). The sign-off tool checks that netlist against the schematic and against Magic's capacitance. With the KLU solver (`[spice]` in `signoff/wadstack.toml`) this brings the extracted runs back to about the time of the schematic ones.

## Running it

```
python3 -m pip install numpy scikit-rf matplotlib pytest
make test
```

The first command installs the Python packages that the benches, the measurement code and its tests import. `make test` netlists the leaf cells from xschem, draws and extracts the core, runs the unit tests and then both sign-off runs: `signoff run signoff/core.toml` (DRC, LVS, extraction, the core's own row and the layout fault) and `signoff run signoff/wadstack.toml`, which simulates every bench at every corner and over the mismatch samples on the extracted core. `make` alone builds all of that and runs the main benches at tt, printing their figures. `make crossings` runs the short benches at the crossed corners and writes `doc/crossings.md`. The kit is taken from `$PDK_ROOT`, and ngspice, xschem and signoff must be on the path. `make layout` needs Magic on the path and a Python with KLayout's module (`KLAYOUT_PYTHON`, by default `$PYTHON_EXE`). `.ci/run` does all of this in a clean clone, with an empty HOME.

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
| `layout/` | the Magic script that draws the core, the device writer, the picture script and the finger merge of the extraction |
| `doc/` | the design review, notes on design failures, the crossing runs and the core's picture |
