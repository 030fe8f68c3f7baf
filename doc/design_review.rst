Design review
=============

The plan was reviewed twice before design work, and the switched collector supply of the third ``stack_bias`` once more before it was built. Each finding below names the case that failed, its severity, what the design does about it, and the bench, row or test that would show the fault. Figures named here come from the schematic runs listed in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Collector loads sized for one cell (8.3, 16.7, 25 ohm). In the line every top collector sees 100 ohm at 1 GHz, so Q3 takes about 0.7 V and reaches 1.9 V.
     - serious
     - C2 and C3 sized in a one-cell bench loaded with 100 ohm, for about 20, 60 and 100 ohm at the three collectors.
     - ``thd.vce_peak_v`` (row ``vce_peak``) at every corner and over mismatch; the gain cell's block bench prints each device's share at 1, 10 and 35 GHz.
   * - 2
     - A static 4 kohm base feed at 1 GHz pulls Q2's share from 0.67 to 0.36 V, and Q3 reaches 1.84 V at slow_cold.
     - serious
     - ``stack_bias`` hangs its ladder from the collector line, so ``va`` and ``vb`` follow about 13 % and 55 % of the line's swing below 1 GHz. Its Thevenin resistance is a few hundred ohm.
     - ``thd.vce_peak_v`` at every corner and over mismatch.
   * - 3
     - An npn follower making ``vbias`` from vcc sits at 2.5 to 2.9 V; a replica driving it at 1.75 V.
     - serious
     - ``vbias`` comes from an HV NMOS follower; the replica is diode-connected, so its Vce is one Vbe. ``vb`` comes from the ladder.
     - ``vce_peak_v`` of every transient bench covers every npn13G2 of the driver, bias blocks included.
   * - 4
     - The bench's 0.5 nH feed and 50 pF of decoupling resonate at 1.0 GHz with 50 ohm; vcc rings 0.4 to 0.5 V peak.
     - serious
     - 200 pF of MIM (28 units) in series with 3 ohm of rsil.
     - ``sparam`` prints ``s21_ripple_db`` from 0.3 to 2 GHz and ``thd`` prints ``vcc_ripple_mv``.
   * - 5
     - Q1's emitter swings about 0.2 V in antiphase, so each device carries 0.4 V; with the span following vcc one device passes 1.6 V.
     - serious
     - A 4.5 ohm rsil feed resistor in series with the choke.
     - ``thd.vce_peak_v`` and ``thd.vce_least_v`` at every corner.
   * - 6
     - In power-down Q1's base floats on 20 pF; avalanche at fast_hot turns the stack on to about 1 mA.
     - serious
     - ``vbias`` has 3.3 kohm to gnd in every state, and the keep-alive ladder parks ``va`` and ``vb``.
     - ``pdown.icc_ua`` (row ``pd_current``), taken 5 to 10 us after an ``en`` fall.
   * - 7
     - 56 mA switched off in 4 ns lifts the line 0.5 V through the 47 nH choke; at ``en`` rise the dip saturates Q3.
     - serious
     - The stack current follows ``vbias``, which falls through 3.3 kohm on 22 pF (about 70 ns) and rises through the follower in about 5 ns.
     - ``burst`` and ``wakeup`` print ``vce_peak_v`` and ``mos_peak_v`` over the whole run; row ``mos_peak``.
   * - 8
     - The benches could not fail on 4 to 7: ``pdown`` never saw an ``en`` fall, ``burst`` counted any open eye as good.
     - serious
     - ``pdown`` passes through an ``en`` fall; ``burst`` needs each bit 0.5 V beyond the eye's midpoint and ends with ``en`` falling; ``wakeup`` toggles ``hs`` with the tone on.
     - The benches themselves; the measurement's tests include a 0.9 Vpp eye that must fail every bit.
   * - 9
     - Re of 21.4 ohm gives 35.8 mS and 9.6 to 10.7 dB at 10 GHz at slow_cold.
     - moderate
     - Re is 18.4 ohm.
     - ``sparam.s21_10g_db`` (rows ``s21_10g`` and ``s21_mismatch``).
   * - 10
     - Overdrive clips at 2.8 Vpp with Q1 cut off, and every device passes 1.6 V at 4.0 V.
     - moderate
     - None in the circuit; ``thd`` drives the 2.0 Vpp level plus 3 dB and prints ``vce_clip_v``, and the datasheet will state the largest input.
     - ``thd.vce_clip_v`` (printed, no row).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With both ends of the ladder cut, its middle leg still ties ``va`` to ``vb``, so both rest near 2.0 V and Q3 rests above 2 V.
     - serious
     - A third switch opens the leg between ``vb`` and ``va``; the keep-alive parks ``vb`` near 2.8 V and ``va`` near 1.4 V.
     - Row ``pdown_vce`` (``pdown.vce_peak_v``, at most 1.6 V).
   * - 2
     - Q1 passes 1.6 V at both ends of a burst, because the upper bases stay driven while no current flows.
     - serious
     - ``iref`` follows ``vbias``, so the ladder opens only once the stack current has gone, and ``va`` then falls to its park level through the bottom diodes. Not yet enough: see the pending list.
     - Rows ``wakeup_vce``, ``pdown_vce`` and ``burst_vce``.
   * - 3
     - A resistive ladder cannot give the DC levels and the swing shares together, and its diodes cut off in the troughs.
     - serious
     - The level-shift diodes are bypassed by 5 pF MIM, so only the resistors divide the swing; the shares were set to about 13 % and 55 %.
     - ``thd.vce_peak_v`` at every corner.
   * - 4
     - No assembled core is drawn, so the extracted rows would miss the wiring between the cells.
     - serious
     - Not built yet. The drawn ``core`` cell will hold the four gain cells, both bias blocks and their wiring, and ``wadstack`` will use its extracted netlist for the S21 and bandwidth rows.
     - Pending (``core``).
   * - 5
     - ``wakeup`` can pass with a small tone while the driver cannot yet deliver its swing.
     - serious
     - ``wakeup`` sets its 5 GHz tone, per run, for a settled 2.0 Vpp (``hs`` = 1) or 1.0 Vpp (``hs`` = 0).
     - Row ``wakeup``.
   * - 6
     - The stability of the ``vbias`` replica loop is never shown.
     - serious
     - There is no such loop now: ``vbias`` comes from an open-loop source follower of a diode-connected replica.
     - ``wakeup`` and ``burst`` show the ``vbias`` step response in the whole driver.

Review of the first cut
-----------------------

The first cut met every locked row at tt, slow_cold and fast_hot on the schematic. A review of it added the corner slow_hot and found six faults. Figures named in the fix column come from single-corner ``signoff sim`` runs of the commit that made the fix; the README gives those of the whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow_hot the cell current was 10.5 mA, S21 at 10 GHz 9.1 dB, the bandwidth 12.9 GHz, the peak Vce at 2.0 Vpp 1.645 V and THD in the low-power range 6.7 %.
     - serious
     - Two causes. The Vbe over R reference fell hot and at the wcs resistor corner: ``bias_gen`` now has a PTAT reference and a replica resistor of rppd and rhigh, which hold the cell current within 12.1 to 16.0 mA over the four corners (``core_current`` on the extracted core, CI run of commit ef6a72d). The emitter resistor and the line terminations were rsil, which is a third high at slow_hot, so gm fell and S21 below a few GHz rose: they are rppd now, and Re is 16.4 ohm. On the extracted core S21 at 10 GHz is 10.3 dB and the bandwidth 46.2 GHz at slow_hot, and THD in the low-power range 4.6 %. The peak Vce is finding 4.
     - Rows ``s21_10g``, ``bw_3db``, ``thd_lp`` and ``vce_peak`` at the new corner slow_hot; the core's own row ``cell_current``.
   * - 2
     - In ``wakeup`` at slow_hot Q3 of the output cell sat at 2.0 to 2.37 V for about 8 ns with 1 to 10 mA flowing, because only the keep-alive supplied the base currents before the ladder closed.
     - serious
     - This was the third recorded attempt on these rows. ``stack_bias`` now switches the collector supply with two stacked HV PMOS and hangs its ladder from the line without cuts, after a review of that plan (next table), so in power-down the line, the bases and the emitters rest near 0. ``pdown_vce`` is met. The wake-up peak (Q1 or Q3 of the output cell, 1.6 to 1.7 V) and the burst's steady peaks (Q3 of the output cell when the PRBS7 runs cut the cell off, 1.8 to 2.2 V) still pass 1.6 V; both rows stand in the pending list with their figures, and the note on ``stack_bias`` gives the cause and the next step. A fourth attempt, a stronger pull-down of the switch gate, left both peaks unchanged (1.65 to 1.67 V and 1.83 to 2.24 V in the CI run of commit ef6a72d).
     - Rows ``wakeup_vce``, ``pdown_vce`` and ``burst_vce``.
   * - 3
     - ``burst`` stopped at slow_hot with "timestep too small" in Q1 of the first cell during the wake-up.
     - serious
     - The burst's step limit went from 2 to 1 ps; the run then completes at slow_hot. Its power-down operating point later gave NaN in the self-heating at tt on the extracted core; every npn13G2 now starts that operating point off. In the CI run of commit ef6a72d the burst runs at every corner with no bit error.
     - Rows ``burst``, ``burst_vce`` and ``mos_peak`` at slow_hot, which fail if the run stops.
   * - 4
     - The peak Vce at 2.0 Vpp was 1.584 to 1.594 V against 1.6 V, with Q2 of the last cell the worst device, and Q3 rested at 1.53 V in power-down at slow_hot.
     - serious
     - The ladder was set again for the switched supply, and the gain cell now has a 16.4 ohm rppd Re and 85 fF on Q2's base. On the extracted core the peak at 2.0 Vpp is 1.560 V at slow_hot (``signoff sim`` of ``thd``); the README gives every corner and the mismatch samples. The 1.55 V aim is not reached at every corner.
     - Row ``vce_peak`` at every corner and over mismatch; the gain cell's own row ``share_10g`` holds the three devices' 10 GHz shares within 10 % of a third.
   * - 5
     - Wake-up took 19.4 ns (hs = 1) and 20.0 ns (hs = 0) at slow_hot against 20 ns, about 4 ns of it before ``vbias`` moved.
     - moderate
     - The new reference runs at 100 uA into a mirror input of 10 um, so the mirror gate moves 2.5 times faster, and the follower is twice as wide. ``bias_gen`` alone gave 14.8 and 12.6 ns at slow_hot on the schematic. On the extracted core with the switched supply the wake-up was 19.2 and 22.8 ns there, and 23 to 25 ns at slow_cold. A bound run with an ideal switch showed the switch is not the limit: ``vbias`` did not move for 10 to 14 ns after ``en``, because the follower's gate climbs on the low-range mirror's current. A start-up kick on that gate brings the wake-up to 19.0 and 21.8 ns at slow_cold and 18.0 and 20.4 ns at slow_hot (hs = 1 and 0, CI run of commit ef6a72d); the low-power range still misses at both slow corners and the row stands in the pending list.
     - Row ``wakeup`` at every corner.
   * - 6
     - ``sparam`` and ``noise`` turned self-heating off for their operating point, so their devices sat 10 to 30 K below their junction temperature.
     - moderate
     - Both benches run a second pass with each npn13G2's ``dtemp`` set to its own temperature rise at the end of the wake-up transient, and print its figures with the suffix ``_junction``. At tt the stack runs up to 27 K above ambient, S21 at 10 GHz falls by 0.05 dB and the noise figure rises by 0.12 dB.
     - Printed beside every AC figure; ``rise_peak_k`` gives the largest rise.

Review of the switched supply
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At shut-down ``vbias`` decays while the switch is still on, and the ladder's 1 mA then drains the line for 18 ns: Q1 passes 1.6 V at near-zero current (``va`` at 1.9 V gives 1.73 V).
     - serious
     - ``en``'s fall opens the switch within about 2 ns (a 3 pF kick from the pin onto a 400 um pull-up PMOS), so the stack current, which decays over about 70 ns, takes ``supply`` and the line down while it still flows.
     - Row ``pdown_vce`` at every corner; ``burst.vce_peak_v``.
   * - 2
     - The cascode PMOS's gate on a few-uA divider is kicked from 1.80 to 3.65 V by the upper gate's ramp, with ``supply`` still at 0: 3.73 V gate to drain.
     - serious
     - The cascode gate sits at 0.27 of vcc and carries 200 pF of MIM; it stays between 1.0 and 1.25 V through both edges.
     - Row ``mos_peak``; ``wakeup.mos_peak_v`` and ``pdown.mos_peak_v``.
   * - 3
     - The gate pull-down NMOS sees 4.0 V drain to source and drain to gate in power-down.
     - serious
     - One npn diode sits between the switch gate and the pull-down, and a 1 Mohm park holds its node under 3.4 V, so no NMOS drain reaches vcc.
     - As for 2.
   * - 4
     - A 1.5 ohm switch needs about 25 mm and 68 pC of gate charge, 23 mA for a 3 ns edge; held, that current would break ``lp_ratio`` and the power.
     - moderate
     - The switch is 6.6 mm per device (about 2.5 ohm at ss and 85 C) with 100 pF of damped decoupling on ``supply``. The gate current is large only on the edges: the pull-down's current source sees only 30 kohm of static load.
     - Rows ``s21_10g``, ``thd_hs``, ``lp_ratio`` and ``power_hs``.
   * - 5
     - Without the cuts, ``vb`` rises by about 0.16 V and Q2 reaches about 1.68 V.
     - moderate
     - The switches' resistance is folded into the ladder's resistors, and the top and level resistors were set again for both ranges and both ends of the supply. Equal thirds in both ranges were not reached (see the stack_bias note).
     - Rows ``vce_peak`` and ``wakeup_vce``.


Review of the drawn core
------------------------

The drawn core was measured under the data it will carry: long runs of identical bits, the burst's edge, the kit's RF capacitor model and a pad. Its findings are the first four lines. The changed plan for the output network then went to one fresh reviewer, with the specification alone, and its findings are lines R1 to R9. The core was then measured across the band, under data at the specification's swing and into an EAM's capacitance; those findings are lines 5 to 8, and line 9 came from the runs of the new plan's drawn core. The changed plan for the stack (the cell's dividers, the ladder of Vbe multipliers, the output's pi section and the held cell current) went to a second fresh reviewer with the specification and the plan's netlists, and its findings are lines S1 to S9; it simulated the schematic, since the layout of that plan was not drawn yet. Figures in the fix column come from single-corner ``signoff sim`` runs on the extracted core, and the README gives those of the whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A run of 72 identical bits in the burst's PRBS7 falls back 90 to 93 % of the way to the eye's midline at every corner, and 10 to 15 of the next 100 bits lie inside the 0.5 V guard band. The choke into the two terminations (about 85 MHz), the output block (about 55 MHz) and the input block (about 110 MHz) each set a low corner.
     - serious
     - The output block is gone (line R3 below), so the fall-back is now 64 to 67 % and 36 to 49 of the 172 judged bits are errors (CI run of commit 5f8a4e1). A 150 nH choke with the same DC drop gives 0, 11, 16 and 0 errors at tt, slow_cold, slow_hot and fast_hot, but the line then settles with L/R = 4.8 ns and the burst's edge takes 28 ns at slow_cold; a 22 pF input block with its own line section gives 0 errors at tt and a 21.4 ns wake-up at slow_cold. Both stay out (long-run note), and the row is open.
     - Own row ``long_run`` (bench ``long_run``), pending; ``long_run.long_run_droop_pct`` is printed.
   * - 2
     - Every burst starts with a step at the EAM: at slow_hot the output, averaged over 200 ps, dips to -0.11 V and rises to +0.73 V within 22 ns of ``en``.
     - moderate
     - With the output DC-coupled no block recharges. The EAM's voltage (``out`` less its termination's rail) moves with the line's rise and the rail's switch, and settles with the choke's L/R.
     - ``wakeup`` and ``burst`` print ``edge_excursion_v`` and ``edge_settle_ns``; no row.
   * - 3
     - The top level's capacitors had no plate parasitics and ``out`` no pad. With both blocks as ``cap_rfcmim`` and 40 fF of pad the bandwidth is 24.4 GHz at tt and 16.6 GHz at slow_hot.
     - serious
     - The input block is ``cap_rfcmim`` with its substrate terminal on gnd. The padding stays ``cap_cmim``, since its plates are below the RF model's 7 um and their bottom plates sit on gnd. The pad is 40 fF in ``spice/wire_loads.spice`` (80 um octagon on TopMetal2 over TopMetal1). The output block is removed and ``out`` hangs from the line's end through 100 pH, which with the pad and the line node's wiring forms a pi section: 45.2 GHz and 10.11 dB at 10 GHz at slow_hot. The output is DC-coupled (output network note).
     - Rows ``s21_10g``, ``bw_3db`` and ``stability`` at every corner; the model's agreement row ``model_s21``.
   * - 4
     - ``wakeup`` took 21.8 ns at slow_cold and 20.4 ns at slow_hot in the low-power range.
     - serious
     - ``Mmirror_kick`` in ``bias_gen`` pulls the mirror gate on as ``en`` rises, so the follower's gate climbs from the start (bias_gen note, late mirror): 18.2 and 17.2 ns at slow_cold and slow_hot in the low-power range with the new output network (CI run of commit 5f8a4e1). The power-down current at fast_hot rose by 0.13 uA.
     - Row ``wakeup`` at every corner in both ranges.
   * - R1
     - With the EAM's termination on a rail at vcc, the EAM sits at about -0.3 V and the 2.0 Vpp swing takes it to about +0.7 V, forward-biased for part of every cycle, whichever way it is turned.
     - serious
     - Not fixed. A rail 1.2 V away from the line's level costs either 24 mA of DC from the supply into the load (the low-power ratio fails) or a rail above vcc, which in power-down would hold the line above the supply; a bias tee in the module needs ``out`` to keep its level through power-down, which needs a power-down state of ``stack_bias`` that holds the line up with no stack current. Stated in the datasheet.
     - ``burst``, ``wakeup`` and ``pdown`` print ``eam_max_v`` and ``eam_min_v``; pending (``eam_bias``).
   * - R2
     - At ``en``'s fall the choke's current kicks the line, and a rail that is pulled down at once puts about +3.1 V forward across the EAM; a rail that falls late leaves Q1 above 1.6 V with no current.
     - serious
     - In the benches the module's switch opens at ``en``'s fall and the rail floats on its 100 pF, so the load neither holds the line up nor pulls it down; the datasheet states that timing as the interface. Over the whole burst the EAM saw between -1.90 and +0.97 V (fast_hot, CI run of commit 5f8a4e1). Rail timings later than ``en`` were not swept.
     - ``burst`` and ``pdown`` print the EAM's voltage over the ``en`` fall; rows ``burst_vce`` (pending), ``pdown_vce`` and ``mos_peak``.
   * - R3
     - The end of a 72-bit run cuts the cells off while the baseline is low, and Q3 passes 1.6 V; ``long_run`` judged bits only.
     - serious
     - ``long_run`` prints the stress over its burst: 2.07 to 2.37 V over the corners (CI run of commit 5f8a4e1). The stack's limit under data is the next change to the cell and the ladder.
     - ``long_run.vce_peak_v``, printed; ``burst_vce`` pending.
   * - R4
     - The plan's fall-back figures (68 %, 48 %, 29 %) were below what the input block alone gives by hand (62.5 % with 14.7 pF), and the plan's later fixes could not reach the row.
     - moderate
     - Partly wrong: the long-run bench measures 64 to 67 % with the 47 nH choke and 46 to 49 % with 150 nH, below the hand figure, because the input line's DC path runs through ``vbias`` as well as 100 ohm. The row is our own, not a locked one, and stays pending with its figures.
     - Row ``long_run``.
   * - R5
     - A rail switched in 1 ns that is also the termination's AC ground needs amperes at each edge; the bench's ideal rail hid this, and power-down safety rests on the module.
     - moderate
     - Partly: the bench's rail now has a 1 ohm switch and 100 pF of decoupling, and follows ``en`` with a 5 ns time constant, which asks less of the module and keeps Q1 at 1.592 V instead of 1.614 V in the low-power wake-up at slow_hot, since the rail no longer lifts the line before the stack current flows. The dependence on the module remains until the line can stay up in power-down (line R1).
     - ``pdown`` (``pd_current``, ``pdown_vce``) with the switch open; pending (``eam_bias``).
   * - R6
     - The edge figure took ``out`` alone, only at ``en``'s rise, averaged over 2.54 ns, and had no limit.
     - moderate
     - The edge figures now take ``out`` less the rail. The average stays one period of the signal carried, since a one-bit average of data shows the data; the ``en`` fall is covered by the EAM's extremes over the whole burst. The edge is printed, with no row.
     - ``wakeup`` and ``burst`` (``edge_excursion_v``, ``edge_settle_ns``, ``eam_max_v``, ``eam_min_v``).
   * - R7
     - S21 at 10 GHz at slow_hot keeps 0.09 dB of margin into 50 ohm; 100 fF of EAM and an ESD pair of about 46 fF at the pad take it under 10 dB.
     - moderate
     - Not fixed here. The EAM's capacitance, an ESD choice and the margin belong to the next change, with its EAM-load rows.
     - Pending (``eam_load``).
   * - R8
     - Counting the rail's current with the supply's could cancel leakage in the power-down figure.
     - minor
     - ``pd_current`` is the bench supply's current, which also feeds the module's switch; the switch is open in power-down, and ``pdown`` prints the rail's current into ``out`` apart (``irail_off_ua``).
     - Row ``pd_current``.
   * - R9
     - The padding plates are below the RF model's 7 um.
     - minor
     - They stay ``cap_cmim`` (line 3).
     - ``spice/wadstack.spice``.
   * - 5
     - In the steady 5 GHz tone of ``wakeup`` at 2.0 Vpp, Q3 of the output cell reached 1.67 V at slow_hot; across the band, per volt of output, Q3 of cells 3 and 4 carried 0.64 to 0.67 V from 10 to 25 GHz and Q1 0.85 V at 0.1 GHz, about 1.78 V at 2.0 Vpp.
     - serious
     - The upper bases sat behind 100 ohm on va and vb, which all four cells share, and va's 2 pF was no AC ground at 0.1 GHz. Each upper base is now a divider from its own cell's collector (C3top 51 fF over C3 50 fF, C2top 6.4 fF over C2 85 fF), fed from va and vb through 600 ohm, and the ladder's level shift and foot are Vbe multipliers, flat with frequency without a large capacitor. The band's estimate is 1.528 to 1.583 V into 50 ohm at the four corners (high-swing range) and tones at tt give 1.556, 1.510 and 1.479 V at 5, 12.5 and 25 GHz. ``wakeup_vce`` moved to the wake-up ramp (line 9).
     - Own rows ``vce_band`` (bench ``band``) and ``vce_tones`` (bench ``tones``, tt); ``wakeup_vce``, pending.
   * - 6
     - In a PRBS7 burst each cell's current swung from 1 to 32 mA, 4 mA per emitter at Nx 8, and Q3 of cells 3 and 4 reached 2.0 V; the fixed drive gave 2.05 V of eye swing at tt and 2.19 V at fast_hot.
     - serious
     - Partly fixed. The cells are Nx 10 and their current is held within 4 % of 14 mA over the corners (was 12.1 to 16.0 mA). At the EMF for 2.0 Vpp the peak is 1.605 and 1.662 V at tt and fast_hot, with 2.95 and 3.13 mA per emitter; at fast_hot the DC span of the output cell leaves about 80 mV over equal shares. A 10 ohm base resistor and a 50 fF Ce were tried (failure note on the stack under data). The burst's fixed drive still gives 1.66 to 1.70 V at slow_hot and fast_hot, since S21 at 10 GHz spreads from 11.4 to 13.1 dB.
     - Own rows ``data_vce`` and ``data_current`` (bench ``long_run``, its data before the run), pending; ``burst_vce``, pending.
   * - 7
     - With 100 fF beside the 50 ohm load, the bandwidth fell to 23.7 GHz and S21 at 10 GHz to 9.93 dB at slow_hot; the core's ``line`` port carried 75.5 fF of wiring.
     - serious
     - The ladder's top resistor is drawn last in stack_bias, beside the port, so the track behind it carries vb; the port carries 8.8 fF. The line's end is a pi section of 65 pH, a 24 fF plate on ``line`` and 125 pH to the pad. Into the EAM's load the bandwidth is 45.9 GHz and S21 at 10 GHz 11.21 dB at slow_hot.
     - Own rows ``s21_10g_eam`` and ``bw_3db_eam`` (second load of ``sparam``), every corner.
   * - 8
     - The leaf schematics were devices joined by net labels, with no drawn wire.
     - moderate
     - The three leaves are drawn with wires, the stack from ``out`` down to ground and the ladder as a ladder, and ``make schematics`` exports each to a PNG in ``doc/``.
     - LVS of the core against the netlists of the drawn schematics (``signoff/core.toml``).
   * - 9
     - With Ce at 100 fF, mu fell to 0.63 at 67 GHz at tt; and Q1 reaches 1.607 V about 9 ns after ``en`` at slow_cold in the low-power range, while the cell current ramps up and va already stands at its level.
     - serious
     - Ce is 70 fF (mu at least 1.204 at every corner, both ranges). The wake-up peak is open (failure note on the stack under data).
     - Row ``stability``; ``wakeup_vce``, pending.
   * - S1
     - ``mos_peak`` on the schematic: the drain of Mcurrent in stack_bias reaches 3.643 V at slow_hot and 3.603 V at fast_hot 2 to 3 ns after ``en`` rises, kicked by its gate as ``vbias`` rises from the -0.19 V to which the data pulls it in power-down.
     - serious
     - Not changed. On the extracted core the burst gives 3.590 V at slow_hot (10 mV of margin), as before this change.
     - Row ``mos_peak`` at every corner.
   * - S2
     - ``lp_ratio`` at fast_hot is 55.8 %: the foot's injection through Rinject carries 3.2 mA at bcs and 4.0 V in both ranges.
     - serious
     - Rinject is 450 ohm (about 2 mA) and the low-power leg is 0.485 of the high-swing current (was 0.496): 54.80 % at fast_hot, with THD in the low-power range at 4.65 %.
     - Row ``lp_ratio`` at every corner.
   * - S3
     - Under data the stack passes 1.6 V (1.727 V at fast_hot) and the cells pass 3 mA per emitter (3.21 mA), with the cell current at 15.2 mA, since the replica still matched Nx 8.
     - serious
     - The replica's and the sink's emitter resistors were trimmed for Nx 10 (13.6 to 14.2 mA over the corners in ``core_current``); the data rows are still missed (line 6).
     - Own rows ``data_vce`` and ``data_current``, pending.
   * - S4
     - ``vce_band`` with the EAM's 100 fF reaches 1.705 to 1.786 V (Q2 of cell 3 at 35 GHz), where the output has rolled off and the third tap swings 1.3 times ``out``.
     - moderate
     - The row holds the specification's 50 ohm load, and ``band`` prints the estimate into the EAM apart (``vce_band_eam_v``, 1.58 to 1.72 V at the four corners); the datasheet states it. It is an estimate at full swing at 35 GHz, where 50 Gb/s NRZ carries little.
     - Own row ``vce_band``; ``band.vce_band_eam_v`` printed.
   * - S5
     - The plan's benches could not run: the layout still held the Nx 8 cell, and the stored enabled nodeset held the old core's nets.
     - moderate
     - The core is drawn again (DRC clean, LVS match) and ``make nodesets`` stored the new enabled operating point.
     - ``signoff/core.toml``; every bench on the extracted core.
   * - S6
     - The whole IP's MIM, core and top level, is about 371,500 um², 2.1 times a whole chip's recommended total; the kit's deck sees only the core's 155,800 um².
     - moderate
     - Not fixed here; this change adds about 2,400 um² (Cshift's new place and the cells' capacitors, less Cbottom and the output padding).
     - None yet.
   * - S7
     - Qshift carries only 0.20 mA at slow_cold, and in PRBS7 at the 2.0 Vpp EMF it is cut off for 40 % of the data.
     - moderate
     - Not changed: Cshift (5 pF) carries the ladder's swing current across it, and the foot stays on.
     - ``band`` and the data rows; not covered by a row of its own.
   * - S8
     - The idle ``supply`` sits at 0.63 V in power-down at fast_hot, with or without Rinject, not near 3 Vbe as Dinject's note said.
     - minor
     - The note is mended: Dinject takes a Vbe off the drop across Rinject.
     - ``xschem/stack_bias.sch``.
   * - S9
     - The low corner at tt is 107.6 MHz, against the choke's note of 105 MHz.
     - minor
     - The note is mended.
     - ``sparam`` prints ``low_corner_mhz``.
   * - 10
     - Across the 50 ohm in the steady 1 GHz tone, Q3 of the output cell reached 1.658 V at fast transistors, 0 C, 4.0 V.
     - moderate
     - 10.7 ohm feed, Qshift 1.28 (note on the stack at 1 GHz).
     - Own rows ``vce_peak_cold`` and ``share_5g``.
