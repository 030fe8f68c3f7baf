# Operating point of the whole driver fails

## What was seen

With every block at transistor level, the enabled operating point of `sparam`, `noise` and `thd` failed at tt and fast_hot ("Transient op failed, timestep too small") after gmin and source stepping. The log names a stack device (`xdut.xcell1.xq3`) and reports "The temperature limiting function received NaN". The same netlist converged with the npn13G2 self-heating switched off, and the transient benches, which start from power-down, ran at every corner. `.nodeset` hints on the line, `va`, `vb` and the stack nodes made some corners converge and not others, and once landed in a second state of the bias. An operating point taken right after a wake-up transient, with each device's `dtemp` set to its transient temperature rise and its `rth` set to zero, converged at five of six sparam runs and failed at tt in the low-power range. The same NaN is reported against the kit for ngspice with self-heating on.

## Fix

Every bench starts from power-down, whose operating point converges, and wakes the driver in a transient. The tone and burst benches keep the full self-heating model. The AC benches (`sparam`, `noise`) then hold `en` high and set every npn13G2's `rth` to zero before their operating point (`build/thermal.ctl`, written from the netlists by `benches/stress_probes.py`), which converged in all six sparam runs. Their small-signal figures are therefore those of devices at the ambient temperature, not at their junction temperature, which lies 10 to 30 K higher in the stack. This is a limitation of the AC figures, and it is stated with them.

The burst bench also stopped once with "timestep too small" during the wake-up at tt; a largest step of 2 ps cured it.

## NaN on the extracted core

### What was seen

On the extracted core the operating point still failed in four kinds of run, each time after "The temperature limiting function received NaN" and with every later node voltage NaN:

| Run | Start | Result |
|---|---|---|
| `signoff sim signoff/wadstack.toml burst --corner tt --samples 0` | power-down | no figure |
| `signoff sim signoff/wadstack.toml wakeup --corner fast_hot --samples 0 --at hs=0` | power-down | no figure |
| `signoff sim signoff/wadstack.toml sparam --corner tt --samples 10` | `en` high | samples 3, 7, 8 and 9 without figures |
| `signoff sim signoff/wadstack.toml thd --corner tt --samples 10` | `en` high | samples 3, 7 and 9 without figures |

### Cause

We took the operating point alone from each failing run's deck (its analyses replaced by `op`) and changed one thing at a time.

- The NaN comes from the npn13G2 self-heating and from nothing else. With every `rth` at zero, the power-down operating point of the burst deck at tt converges in the first Newton run, with no NaN and no gmin stepping.
- Any single device is enough. With self-heating on one npn13G2 and off on the other 23, 17 of the 24 devices alone bring the NaN in the burst deck at tt. At fast_hot, hs = 0, `Dshift` of `stack_bias` (Nx = 1, the largest `rth`, 11.4 kK/W) makes the operating point fail when it is the only device with self-heating.
- The NaN appears in the first Newton iteration from ngspice's own first guess. With the iteration limit `itl1` at 1 the burst deck still prints the message, while a transient operating point that skips the Newton run (`optran 0 0 0 100p 2n 0`) converges with no NaN. That first guess sets every junction to its critical voltage, so every npn13G2 starts at milliamperes and tens of milliwatts, while in power-down every device is in fact off. We did not trace which term of the model gives the first NaN on the device's temperature node (`t`).
- Once a temperature node is NaN, ngspice's limiting function sets it to zero only the first time (the message is printed once). Dynamic and true gmin stepping, source stepping and the transient operating point then all start from the poisoned solution and fail, which is the "timestep too small" at the end of each log.
- Which run fails depends on small details of the numerics rather than on the corner. The Sparse solver in place of KLU makes the burst at tt converge and sample 1 of sparam fail, and none of `gmin`, `pivrel`, `pivtol`, `srcsteps` and `noopiter` made both the burst at tt and sample 3 of sparam converge. A nodeset of its own converged state does not save the wakeup deck at fast_hot, hs = 0; with a nodeset ngspice still starts the junctions at their critical voltage.

### Fix

Both remedies act on the first guess only. The circuit, the full self-heating model of every transient and each bench's start are unchanged, and the operating point found is the same solution as before, within the solver's tolerance.

- Power-down start (`burst`, `wakeup`): every npn13G2 starts the operating point off (`alter @q.DEVICE.qnpn13g2[off] = 1`, `build/npn_off.ctl`, written by `benches/stress_probes.py`). `wakeup` sets the flags again after its `reset`, which drops them. Taken alone, the operating point now converges in all twelve power-down decks we tried (burst at the four corners, wakeup at the four corners and both ranges), against ten of twelve before, and where both converge it gives the same voltages on `line`, `va`, `vb`, `vbias` and the cascode gate within 10 nV. At some corners the NaN message remains and gmin stepping recovers from it.
- `en` high at the start (`sparam`, `thd`): the deck includes `benches/nodeset_enabled.spice`, nodesets on the 100 named nets of the driver from the enabled operating point of sparam at tt, hs = 1, taken with self-heating off (`benches/nodeset.py`, from the run folder of `signoff sim signoff/wadstack.toml sparam --corner tt --samples 10`; `make nodesets` writes it again, the same to 0.1 mV). Temperature nodes, device-internal nodes and unlabelled extracted nets are left out. With it, the operating point of the eight sparam decks at the four corners and both ranges converges as before, and the Newton run converges with no NaN at tt and slow_cold.

### Figures

Every figure below is from the run named in its row, on the extracted core with the fix.

| Run | Figures |
|---|---|
| `burst --corner tt --samples 0` | 6 bit errors of 499, eye height 61.8 %, `burst_vce` 2.033 V (Q3 of cell 3), `mos_peak` 3.828 V (`Mreference` of `bias_gen`) |
| `wakeup --corner fast_hot --samples 0 --at hs=0` | wake-up 15.6 ns, `wakeup_vce` 1.552 V; the largest MOS voltage printed, which no row judges, is 3.615 V |
| `sparam --corner tt --samples 9`, samples 3, 7, 8, 9 | S21 at 10 GHz 11.664, 11.556, 11.652, 11.578 dB; bandwidth 59.8, 59.7, 60.8, 58.1 GHz |
| `thd --corner tt --samples 9`, samples 3, 7, 9 | peak Vce at 2.0 Vpp 1.545, 1.537, 1.537 V; THD 2.08, 2.03, 2.31 % (high-swing) and 4.08, 3.90, 4.52 % (low-power) |

The runs that converged before give the same figures. In `sparam --corner tt` the nominal S21 at 10 GHz is 11.631 dB and the bandwidth 60.08 GHz before and after (hs = 0: 10.854 dB both times), and samples 1, 2, 4, 5 and 6 agree within 0.0001 dB and 0.0002 GHz (`--samples 10` before, `--samples 9` after). All nine thd samples give figures, with a peak Vce of 1.535 to 1.555 V. For `thd --corner tt --samples 9` (nominal), `burst --corner fast_hot --samples 0` and `wakeup --corner slow_hot --samples 0 --at hs=1` we also ran each run's deck again with ngspice, in a folder of its own, with the nodesets or the off flags taken out. Each pair agrees in every printed digit: THD 2.091 and 3.925 %, peak Vce 1.5396 V and 237.8 mW for thd; 0 bit errors of 499, eye height 82.63 %, `burst_vce` 2.241 V and `mos_peak` 3.591 V for the burst; a wake-up of 19.2 ns and `wakeup_vce` 1.669 V for the wakeup, as in "stack_bias: stack devices pass 1.6 V at wake-up and shut-down", under "On the extracted core".

The burst at tt now has figures and misses its rows on bit errors, `mos_peak` and `burst_vce`. These are results of the design, not faults of the simulation: `burst_vce` is the steady-burst peak of Q3 described in "stack_bias: stack devices pass 1.6 V at wake-up and shut-down", under "Cause of what still fails", and `mos_peak` is on `Mreference` of `bias_gen`. The bit errors at tt were not looked into.

## The same NaN in startup and core_current

After the enable-edge fix and the start-up kick of `bias_gen`, the second run of `startup` (supply up, `en` rising at 1 us) gave no figure at fast_hot: its power-down operating point ended in "timestep too small" after the same NaN (`signoff run signoff/wadstack.toml` of commit 4131f72). Its enable run now sets every npn13G2 off as well, before and after the `reset`, as `wakeup` does, and gives a current ratio of 1.0005 at fast_hot (`signoff sim signoff/wadstack.toml startup --corner fast_hot`).

The core's own bench `core_current` had not measured anything since the switched supply gave the core a `supply` port: its core instance still had the old port list, and ngspice stopped with "Too few parameters for subcircuit type core". With the port added, its power-down start stalled in gmin stepping at fast_hot on the unmerged extraction for over 15 minutes, and an enabled start gave the NaN at slow_hot and fast_hot. The bench now holds `en` high, puts the core one level down as `xdut.xcore` so that `build/thermal.ctl` applies, and takes the operating point with the self-heating off. Its cell current is therefore that of devices at the ambient temperature: 12.07 to 15.99 mA over the four corners (CI run of commit ef6a72d).

## The same NaN in pdown with the DC-coupled output

With the output DC-coupled and loaded by the EAM's switched termination, the enabled operating point of `pdown` at tt (85 C, 4.0 V, both ranges) gave the same NaN in the self-heating, then "timestep too small", and no figure (`.ci/run` on a clean clone of commit e7ae62b). The other three corners converged. `pdown` now starts from the stored enabled nodeset, as `sparam` and `thd` do; the nodeset predates the DC-coupled output, and a first guess needs no more. `signoff sim signoff/wadstack.toml pdown --corner CORNER --samples 0` then gave figures at all four corners: 11.9 to 19.3 uA in power-down and at most 1.424 V on a stack device.
