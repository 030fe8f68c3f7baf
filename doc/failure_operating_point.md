# Operating point of the whole driver fails

## What was seen

With every block at transistor level, the enabled operating point of `sparam`, `noise` and `thd` failed at tt and fast_hot ("Transient op failed, timestep too small") after gmin and source stepping. The log names a stack device (`xdut.xcell1.xq3`) and reports "The temperature limiting function received NaN". The same netlist converged with the npn13G2 self-heating switched off, and the transient benches, which start from power-down, ran at every corner. `.nodeset` hints on the line, `va`, `vb` and the stack nodes made some corners converge and not others, and once landed in a second state of the bias. An operating point taken right after a wake-up transient, with each device's `dtemp` set to its transient temperature rise and its `rth` set to zero, converged at five of six sparam runs and failed at tt in the low-power range. The same NaN is reported against the kit for ngspice with self-heating on.

## Fix

Every bench starts from power-down, whose operating point converges, and wakes the driver in a transient. The tone and burst benches keep the full self-heating model. The AC benches (`sparam`, `noise`) then hold `en` high and set every npn13G2's `rth` to zero before their operating point (`build/thermal.ctl`, written from the netlists by `benches/stress_probes.py`), which converged in all six sparam runs. Their small-signal figures are therefore those of devices at the ambient temperature, not at their junction temperature, which lies 10 to 30 K higher in the stack. This is a limitation of the AC figures, and it is stated with them.

The burst bench also stopped once with "timestep too small" during the wake-up at tt; a largest step of 2 ps cured it.
