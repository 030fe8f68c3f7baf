# Gain and bandwidth at slow_hot

## What was seen

At the slow_hot corner (ss, wcs passives and HBT, 85 C, 4.0 V) the schematic gave 9.1 dB of S21 at 10 GHz and a -3 dB bandwidth of 12.9 GHz, against at least 10 dB and 35 GHz. Holding the cell current at 12.4 to 17 mA with a new reference in `bias_gen` did not move either figure: S21 stayed between 9.11 and 9.25 dB and the bandwidth between 12.0 and 12.9 GHz (`sparam` at slow_hot, hs = 1, with the reference resistor of the former `bias_gen` shortened step by step).

## Cause

The gain cell's emitter resistor and both line terminations were rsil. Its sheet resistance is 14 % high at the wcs corner and its value rises by 3100 ppm/K, so at slow_hot Re was 24.6 ohm instead of 18.4 ohm (an op run of the resistor alone). The cell's degenerated gm fell from 40.0 to 30.4 mS (`gain_cell_block`). The terminations rose as much, which lifted S21 below a few GHz, so the 1 GHz level that the -3 dB point is taken from stood about 2 dB above the 10 GHz level.

## Fix

Re is now an rppd of 40 by 2.56 um, and each termination an rppd of 20 by 3.58 um. Their value moves by -8 to +8 % over the corners and the temperature range. The resistors of the replica in `bias_gen` that copy Re (`Rreplica`, `Rsink_emitter`) became rppd too, so the replica still tracks the cell. On the schematic, `sparam` at hs = 1 then gave 11.49 dB and 60.9 GHz at tt, 10.60 dB and 53.8 GHz at slow_cold, 10.33 dB and 50.6 GHz at slow_hot, and 12.29 dB and 68.0 GHz at fast_hot (`signoff sim signoff/wadstack.toml sparam --schematic`, one corner at a time).
