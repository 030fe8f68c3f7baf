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
| `in` | AC, 14.7 pF on chip | the taps sit at `vbias` less the base currents' drop, about 1.16 V at tt | a 50 ohm source on the same die (no pad); its DC level is free, and data may be present in power-down |
| `out` | DC, through the 125 pH section and a 40 fF pad | the collector line's level, about vcc - 0.3 V when enabled | the EAM's 50 ohm termination returns to the supply through a switch in the module that closes as `en` rises (a 5 ns time constant in the benches) and opens, not pulled down, when `en` falls |
| `en` | 3.3 V logic, 200 ps edges | pulled down on chip | high: enabled |
| `hs` | 3.3 V logic | pulled down on chip | high: high-swing range, low: low-power range |
| `vcc`, `gnd` | supply | 3.8 to 4.0 V | |

The output is DC-coupled because an on-chip block of the size that the low frequencies need carries, in the kit's RF model, about 30 fF of substrate capacitance per plate on the output node, which took the bandwidth at slow_hot to 16 GHz (`doc/failure_output_network.md`). The benches load `out` with `benches/eam_load.spice`, the termination on the module's switched rail; the supply current they report includes that switch's current. The EAM's own bias is not settled: with the termination on the supply, `out` less the rail sits at about -0.3 V and the 2.0 Vpp swing passes 0 V (`eam_max_v` and `eam_min_v` in `burst`, `wakeup` and `pdown`), see `signoff/pending`.

## Results

Every figure below is from the extracted core (Magic's capacitance extraction, MOS fingers joined) inside the top level's lumped lines, or, where the last column says model, from the behavioural model on block runs of that extracted core at the same corner. Typ is the tt figure, and Min and Max the least and greatest over the four corners or the mismatch samples. The datasheet (`doc/datasheet.md`) has the same table with the noise figure, the largest safe input, the model's other figures and the curves.

<!-- characteristics: generated by model/characteristics.py; do not edit -->
Figures from the CI run (`.ci/run`, clean clone, empty HOME) of commit 5f8a4e1.

| Row | Condition | Limit | Min | Typ | Max | tt | slow_cold | slow_hot | fast_hot | Unit | From |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `s21_10g`, S21 at 10 GHz, high-swing range | hs=1 | at least 10 | 10.1 | 11.44 | 12.28 | 11.44 | 10.45 | 10.1 | 12.28 | dB | extracted |
| `bw_3db`, -3 dB bandwidth, high-swing range | hs=1 | at least 35 | 45.19 | 60.16 | 65.56 | 60.16 | 48.03 | 45.19 | 65.56 | GHz | extracted |
| `swing_hs`, output swing into 50 ohm at 1 GHz, high-swing range |  | at least 2 | 2.006 | 2.009 | 2.011 | 2.009 | 2.008 | 2.006 | 2.011 | V | extracted |
| `thd_hs`, THD at 2.0 Vpp and 1 GHz, high-swing range |  | at most 5 | 2.093 | 2.093 | 2.373 | 2.093 | 2.342 | 2.373 | 2.153 | % | extracted |
| `vce_peak`, peak collector-emitter voltage of any npn13G2 at 2.0 Vpp, high-swing range |  | at most 1.6 | 1.534 | 1.55 | 1.578 | 1.55 | 1.55 | 1.578 | 1.534 | V | extracted |
| `wakeup`, time from enable rising until the 5 GHz output stays within 1 dB of its settled level | hs=0 | at most 20 | 11.8 | 14.6 | 18.2 | 14.6 | 18.2 | 17.2 | 11.8 | ns | extracted |
| `wakeup`, time from enable rising until the 5 GHz output stays within 1 dB of its settled level | hs=1 | at most 20 | 8.8 | 11.2 | 14.4 | 11.2 | 14.4 | 13.4 | 8.8 | ns | extracted |
| `pd_current`, power-down supply current at 85 C and 4.0 V | hs=0 temp=85 vdd=4.0 | at most 20 | 8.362 | 11.91 | 18.93 | 11.91 | 8.362 | 8.362 | 18.93 | uA | extracted |
| `pd_current`, power-down supply current at 85 C and 4.0 V | hs=1 temp=85 vdd=4.0 | at most 20 | 8.591 | 12.19 | 19.32 | 12.19 | 8.591 | 8.591 | 19.32 | uA | extracted |
| `swing_lp`, output swing into 50 ohm at 1 GHz, low-power range |  | at least 1 | 1.009 | 1.01 | 1.01 | 1.01 | 1.009 | 1.009 | 1.01 | V | extracted |
| `thd_lp`, THD at 1.0 Vpp and 1 GHz, low-power range |  | at most 5 | 3.808 | 3.901 | 4.59 | 3.901 | 4.396 | 4.59 | 3.808 | % | extracted |
| `lp_ratio`, low-power supply current at 1.0 Vpp over high-swing supply current at 2.0 Vpp, same corner |  | at most 55 | 50.68 | 50.68 | 52.11 | 50.68 | 51.1 | 52.11 | 51.14 | % | extracted |
| `power_hs`, supply power at 2.0 Vpp, high-swing range |  | at most 600 | 238.6 | 238.6 | 238.6 | 238.6 |  |  |  | mW | extracted |
| `burst_tt`, bit errors in a 50 Gb/s PRBS7 burst after wake-up, typical corner |  | at most 0 | 0 | 0 | 0 | 0 |  |  |  |  | extracted |
| `burst`, bit errors in a 50 Gb/s PRBS7 burst after wake-up |  | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |  | extracted |
| `mos_peak`, largest voltage across any two terminals of any MOS device over a whole burst, power-down to power-down |  | at most 3.6 | 3.318 | 3.441 | 3.59 | 3.441 | 3.318 | 3.59 | 3.563 | V | extracted |
| `stability`, least Edwards-Sinsky mu factor from 50 MHz to 110 GHz | hs=0 | at least 1 | 1.549 | 1.549 | 1.662 | 1.549 | 1.577 | 1.662 | 1.55 |  | extracted |
| `stability`, least Edwards-Sinsky mu factor from 50 MHz to 110 GHz | hs=1 | at least 1 | 1.551 | 1.551 | 1.664 | 1.551 | 1.578 | 1.664 | 1.552 |  | extracted |
| `startup`, supply current after a slow supply ramp with en high, over that after en rises with the supply up |  | at least 0.95, at most 1.05 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |  | extracted |
| `vce_peak_mismatch`, peak collector-emitter voltage at 2.0 Vpp over mismatch samples | 10 mismatch samples | at most 1.6 | 1.543 |  | 1.559 |  |  |  |  | V | extracted |
| `s21_mismatch`, S21 at 10 GHz over mismatch samples, high-swing range | hs=1 10 mismatch samples | at least 10 | 11.27 |  | 11.53 |  |  |  |  | dB | extracted |
| `model_s21`, model S21 at 10 GHz against the transistors, high-swing range |  | at most 0.5 | 0.1182 | 0.1218 | 0.1466 | 0.1218 | 0.1338 | 0.1466 | 0.1182 | dB | model |
| `s11_30g` (stretch), worst S11 up to 30 GHz, high-swing range | hs=1 | at most -8 | -1.426 | -1.283 | -1.097 | -1.283 | -1.426 | -1.419 | -1.097 | dB | extracted |
| `eye_model` (stretch), PRBS7 eye height at 50 Gb/s on the model, as a share of the swing |  | at least 60 | 85.58 | 89.8 | 91.52 | 89.8 | 91.52 | 90.53 | 85.58 | % | model |
| `pdown_vce`, peak collector-emitter voltage of any npn13G2 through an enable fall into power-down | hs=0 temp=85 vdd=4.0 | at most 1.6 | 1.309 | 1.319 | 1.329 | 1.319 | 1.309 | 1.309 | 1.329 | V | extracted |
| `pdown_vce`, peak collector-emitter voltage of any npn13G2 through an enable fall into power-down | hs=1 temp=85 vdd=4.0 | at most 1.6 | 1.343 | 1.4 | 1.424 | 1.4 | 1.343 | 1.343 | 1.424 | V | extracted |
| `wakeup_vce`, peak collector-emitter voltage of any npn13G2 through wake-up and a range change | hs=0 | at most 1.6 | 1.539 | 1.539 | 1.592 | 1.539 | 1.568 | 1.592 | 1.54 | V | extracted |
| `wakeup_vce`, peak collector-emitter voltage of any npn13G2 through wake-up and a range change | hs=1 | at most 1.6 | 1.659 | 1.673 | 1.682 | 1.673 | 1.659 | 1.682 | 1.664 | V | extracted |
| `burst_vce`, peak collector-emitter voltage of any npn13G2 over a whole burst, power-down to power-down |  | at most 1.6 | 1.846 | 2.051 | 2.253 | 2.051 | 1.852 | 1.846 | 2.253 | V | extracted |
| `share_10g`, largest deviation of a stack device's share of the cell's swing from a third, at 10 GHz |  | at most 10 | 1.672 | 1.672 | 6.949 | 1.672 | 3.334 | 4.673 | 6.949 | % | extracted |
| `cell_gm`, transconductance of a gain cell at 1 GHz, from the model's run of the drawn core |  | at least 34, at most 56 | 38.32 | 43.91 | 49.08 | 43.91 | 39.22 | 38.32 | 49.08 | mS | model |
| `long_run`, bit errors in a run of 72 identical bits and the 100 bits after it, 50 Gb/s PRBS7 at 2.0 Vpp after wake-up |  | at most 0 | 36 | 40 | 49 | 40 | 48 | 49 | 36 |  | extracted |
<!-- end of characteristics -->

The core's own row `cell_current` (the cell current of the core alone, 12 to 16 mA) gives 13.99, 12.07, 12.62 and 15.99 mA at tt, slow_cold, slow_hot and fast_hot in the same run's `signoff run signoff/core.toml`. That CI run took 31.0 minutes on 8 cores, with SIGNOFF PASS for the core and SIGNOFF OPEN for the driver, whose open rows are `wakeup_vce` (high-swing range), `burst_vce` and our own `long_run` (see `signoff/pending`); the driver's spec check took 1,450 s and its faults 169 s. Both planted circuit faults and the layout fault were caught in it.

The same run printed the burst's edge and the low corner. The EAM's voltage (out less its termination's rail), averaged over one tone period in `wakeup` or one PRBS7 period in `burst`, settles within 50 mV of its final level 11.1 to 15.5 ns after `en` rises at every corner and in both ranges, before the burst's judged window opens at 20 ns; its largest excursion from the final level is -0.64 to -1.11 V, as the line climbs from its power-down level. S21 falls 3 dB below its 1 GHz level at 103 to 119 MHz, set by the input block and the choke. In `long_run` the 72-bit run falls back 64 to 67 % of the way to the midline and 36 to 49 of the 172 judged bits are errors (`doc/failure_long_run.md`).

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
| `gain_cell` | 2,768 um² | 0 | match | 75.0 fF in all |
| `core` | 548,818 um² | 0 | match | 6,784 fF in all; each `tap_in` 9.5 fF, each `tap_out` 15.1 fF |

The areas, DRC and LVS results and the total wiring capacitances are from `signoff run signoff/core.toml` in the CI run of commit ef6a72d, and the per-tap capacitances are sums over that run's extracted netlist (`signoff extract signoff/core.toml`). The DRC deck adds up the MIM area of every listed cell against its limit for a whole chip (MIM.gR, 174,800 um²), so `signoff/core.toml` lists only the gain cell and the core; the core holds 156,620 um² of MIM, 132,300 um² of it in `Ccascode`. The MIM of the top level (decoupling and DC blocks, not drawn) would take a chip past that limit, so a smaller `Ccascode` or a MOS capacitor in its place is still to be looked at.

The benches simulate Magic's extraction of the core with the fingers of each MOS joined into one device (`layout/merge_fingers.py`, 1,532 fingers into 37 devices). The sign-off tool checks that netlist against the schematic and against Magic's capacitance. With the KLU solver (`[spice]` in `signoff/wadstack.toml`) this brings the extracted runs back to about the time of the schematic ones.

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
