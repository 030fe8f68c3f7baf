# Model bench and noise bench failures

## ngspice's sp analysis stalls on the core's fixture

The model's first block run of the core used `sp` with twelve 50 ohm ports, each behind an ideal 1 F DC block, with the driver's DC paths behind 1 H chokes. On the extracted core at tt it ran for more than 5 minutes, and a run of only two frequency points did not finish in 300 s, while an `op` and an `ac` of the same fixture took 3 s. We did not find why. The deck now makes the core's Y matrix directly: twelve `ac` runs, each driving one port with 1 V while the others are held at 0 V, give one column each from the ports' branch currents. All twelve take about 14 s, and the model converts the matrix to S-parameters with scikit-rf.

## The 1 H chokes hold the wake-up

The first wake-up run of the model used the same fixture as the AC runs. In a transient the 1 H chokes keep their initial current for the whole 60 ns, so the cells never turned on. The wake-up run now uses the whole driver, with its own lines, choke and decoupling, and reads each cell's current from its top device.

## Noise analysis and KLU

ngspice refuses `.noise` with the KLU solver, which `signoff/wadstack.toml` sets for every run so that the extracted runs take half the time. The `noise` bench and the model's noise run therefore gave no figures. Both switch to Sparse (`option sparse`) in their control block before the analysis. CI does not run the `noise` bench, since no row uses its figures, so the fault showed only when the bench was run alone.

## The input block's two-port off the records' grid

With the input block measured as a two-port, `model/records.py` stopped with "All Networks must have same frequencies" in scikit-rf's circuit. The block's Touchstone grid ends a hair below 110 GHz, and `on_grid` clips the asked frequencies to it, so the interpolated two-port carried a grid that differed from the other elements' at its last point. The one-ports never showed it, because they are rebuilt on the asked grid from their impedance. The two-port is now rebuilt on the asked frequencies too, and a test gives the block a grid end just below the request. The model bench's own figures did not move (S21 error 0.14655 dB at slow_hot before and after).
