Design review
=============

Each finding R1 to R7 was raised against the plan, with its failing case, before design work, and the plan was fixed before any circuit was drawn. The cases C1 onward come from a second reading of the plan and were checked here by the shortest simulation that shows them. The table says which test or run covers each finding, and whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 headroom at 1.62 V
     - ss, -40 C, 1.62 V: the input needs vcm near 1.0 V, so a 1 V differential step from zero would drive one output to about 1.45 V and leave 0.17 V for M3 and M5. A settle bench that measures to its own final value would pass a clipped step.
     - high
     - The reference line steps by 125 mV at the start of amplify, so each output moves only 0.25 V around vcm. The headroom is checked as one joint inequality with the body effect, and the pair moves to nfet_01v8_lvt only if it fails.
     - ``make headroom`` (nascol/headroom.py) and tests/test_headroom.py hold every device of the core at VDS above VDSsat plus 50 mV with the outputs at vcm and at vcm +- 0.25 V, at the 30 grid points on the lines of cgm_bias. On the sized core every point passes, the least margin being 11.2 mV (M3, ss, -40 C, 1.62 V) from ``make headroom`` on commit c404d20, with the CMFB in the amplify state (doc/bias.md, Headroom on the bias block's lines). The hand-sized first cut at ff, 125 C, 1.62 V with 1.8 times the bias current, on the bench's references, left M7 66 mV short, and that case stays as a test that must fail. The settle bench and the settling_step row belong to the benches part and are not built yet.
   * - R2 CMFB node without a DC path
     - Any bench on cds_column: the SC CMFB leaves the sink gates floating at DC, and a gain of about 3,900 from that node to the output common mode parks the outputs at a rail.
     - high
     - fc_ota and cds_column bring out cmfb as a labelled port. Benches hold it through 1 Tohm from a common-mode servo, run 10 refresh cycles first and print cm_start_mv.
     - The cmfb port exists on fc_ota, is labelled on metal4 in the top cell and matches in signoff's lvs. The agreement and headroom benches hold it through 1 Tohm from a common-mode servo with the CMFB in the amplify state (doc/fc_ota.md, CMFB in the amplify state). ``make cmfb`` runs the preamble of 10 refresh cycles from outputs 200 mV above vcm and prints the error after each cycle. All 20 corners (five processes, -40 C and 125 C, 1.62 V and 1.98 V) end within 5 mV of vcm on commit 5001eb6. On the extracted cell 10 of the 20 do not (nascol:case:cmfb_extracted). cm_start_mv belongs to the benches of cds_column, which are not built yet.
   * - R3 no source-bulk axis in the tables
     - cgm_bias at tt, 27 C: a table at VSB = 0 predicts the constant-gm current about 40% high, so the agreement test misses at every corner and hides the swapped-corner fault.
     - high
     - The sweeps add a VSB axis and store gmb. A listed miss carries its error and fails when it grows.
     - The tables sweep VSB of 0, 0.1, 0.2, 0.3, 0.45 and 0.6 V (doc/tables.md). tests/test_tables.py compares gm/ID, gm/gds and VA with a direct operating point within 1% at VSB of 0.1 V (ss, 125 C), 0.2 V (tt, 27 C), 0.45 V (ff, -40 C) and 0.3 V (pfet_01v8, tt, 27 C), and requires vth to rise at every VSB step for both types. nascol/cgm_bias.py solves the loop with MN2 at its own VSB. In `make agree` the sized block reads 2.502 uA in ngspice and 2.501 uA predicted at tt, 27 C, while with MN2's bulk on its source ngspice reads 3.262 uA and a VSB = 0 lookup 3.263 uA, 30% high (doc/bias.md). Every bias line agrees within 6.2 mV at the five corners, and the swapped-corner fault moves each by 27 mV to 52 mV.
   * - R4 one-sided start-up check
     - ff or ss at -40 C: a started bias settles at 0.74 to 0.80 of its 27 C current and fails a 90% bound, while a run that converged to zero current passes against itself.
     - medium
     - The startup deck solves the on-state with .nodeset as its reference, both ramps must settle within 5% of it, the reference must exceed half the prediction, and the start-up leg must carry under 1% afterwards.
     - ``make startup`` (nascol/startup.py) solves the on-state by .nodeset as its reference and requires every case to settle within 5% of it, the reference to exceed half of the tables' prediction, and the injector to carry under 1% afterwards. tests/test_startup.py holds each bound just inside and outside. The signoff bench xschem/benches/startup.sch applies the same judgement (nascol/startup_bench.py, which ``make startup`` imports) with the prediction from a committed file that CI regenerates. In signoff's startup row all 30 points start on the sized cgm_bias, on the schematic until the block is laid out, with the reference between 0.972 and 1.031 of the prediction (doc/bias.md, commit 356c303).
   * - R5 starved folding branch
     - A 0.25 V input step steers the whole 8 uA tail into one folding node fed by 6 uA, M5 cuts off and each output slews at Ip / (2 CLeff).
     - medium
     - Ip is at least 1.25 Itail, and the slew budget uses the per-side rate.
     - The headroom run checks Ip against 1.25 Itail at both crossing corners (1.331 at both on the schematic's netlist, with Itail 7.5 uA and Ip 10 uA). nascol/cds.py takes the per-side slew rate as min(Itail, Ip) / (2 CLeff): with Ip above Itail each output moves with Itail / 2, so Ip / (2 CLeff) holds only for a starved branch. It gives 5.42 V/us and 513 ns for a 0.5 V step per side slewed whole at ss, 125 C, with Cc and Cr both on the output (doc/equations.md). No transient bench measures it yet.
   * - R6 CI time budget
     - About 685 signoff runs were costed at 3 to 4 s of model parsing each.
     - low (partly refuted)
     - signoff's decks include the model files directly and one operating point takes 0.17 s of CPU. The spec step is budgeted as counted runs times one run's CPU, a transient short form over 2 s of CPU is shortened first, and our own decks use the same include form.
     - CI prints the time of each step. The spec step has no benches yet, so its budget is not measured yet.
   * - R7 offset estimate without the OTA's own offset
     - The OTA offset reaches the input as Vos / 4, about 0.95 mV for a sigma of 3.8 mV, half the offset row.
     - low
     - cds.py includes the term, and the pair is sized for matching as well as for gm.
     - The first-cut pair size and its Pelgrom estimate are in doc/fc_ota.md. nascol/cds.py refers the OTA offset to the column input as Vos Cf / Cs and gives 3.43 mV and 0.86 mV for the first cut, and tests/test_cds.py holds both figures. The offset bench is not built yet.
   * - C1 switches near vcm at 1.62 V
     - ss, -40 C, 1.62 V: the case said that a minimum transmission gate at vcm = 1.0 V is below threshold on both sides. Our run (``python3 -m nascol.switch``) gives 245 kohm at 1.0 V, under the 1.45 Mohm that clears Cf to 0.1% in 1 us, but 4.0 Mohm at 0.85 V, and the limit is crossed at 0.771 V and 0.907 V. A wider gate (4.2 um each) stays under 351 kohm, a minimum low-threshold gate under 84 kohm, and a gate driven 0.5 V beyond the rails under 13 kohm. The first-cut vcm at 1.62 V is 0.90 V (doc/fc_ota.md), inside the failing range, so the case holds for the plan.
     - high
     - Every switch that passes vcm, vbcm, an output or a summing node is built from nfet_01v8_lvt and pfet_01v8_lvt (W of at least 0.42 um), and must pass the switch run over its own node range, with the limit set by its own capacitor and time, before layout.
     - tests/test_switch.py holds the dead zone of the minimum gate and compares the on-resistance with an RC discharge. The eight switches of the CMFB are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, and ``nascol size`` runs each across its own nodes at every grid point against the limit that its refresh capacitor and the 200 ns preamble phase set. The 0.42 um gates read 80.1 kohm at most (ss, -40 C, 1.62 V, 0.817 V) against 678 kohm (doc/sizing.md, CMFB), and tests/test_cmfb_sizing.py compares that run with the single-gate run of nascol.switch. The same run sizes the two autozero gates of cds_column against the limit that Cf at the point's capacitor corner and the 1 us autozero phase set, and against the autozero loop (F1). Their 1 um gates read 23.7 kohm at most (ss, -40 C, 1.62 V, 0.817 V) against 1254 kohm, on commit 95ed90a (doc/sizing.md, Column slice), and tests/test_column_sizing.py holds the choice just past its limit and compares the run with nascol.switch. No transient bench shows Cf cleared in the autozero phase yet, so the case stays on the pending list (nascol:case:switch_ron).
   * - C2 loop closed inside cds_column
     - The phase margin row runs on the extracted cds_column, whose feedback through Cf runs from each output to the opposite input inside the cell. A probe at outp or outn sits between the cell and CL, outside the loop, and no deck reaches a net inside a subcircuit.
     - high
     - cds_column brings out fbp and fbn, the output ends of Cf and of the autozero switches. Every other bench ties them to outp and outn, and ac_loop places its probes there.
     - No simulation is needed to show the failing case, because ngspice cannot address an inner net of an instance. cds_column is drawn with fbp and fbn as ports, and tests/test_schematic.py holds Cf and the autozero gate of each side between its summing node and fb port in the netlist. The ac_loop bench (xschem/benches/ac_loop.sch) breaks the loop there with a Middlebrook probe in each half, driven in antiphase, and signoff runs the phase_margin row on it at all 30 points: 86.82 deg to 87.29 deg on the schematic, on commit 7a405a9. ``make loop-check`` breaks the same loop at the same ports with 1e15 H and 1 F (xschem/benches/ac_loop_lc.sch) at tt, 27 C, 1.8 V and agrees within 0.45 deg and 14.7% in crossover, the part that the inductor break leaves out of the load (doc/cds_column.md, Loop).
   * - C3 summing nodes unset in the AC benches
     - ss, -40 C, 1.62 V, phi_az low: with the autozero gates off nothing but leakage and gmin sets the summing nodes, so the pair runs at the wrong common mode while the output common mode, which a servo holds, looks right.
     - high (measured smaller than stated)
     - cds_column brings out sump and sumn. ac_loop and noise hold them at their amplify-phase level through 1 Gohm in series with 1e13 H from a servo, print in_cm_mv, and print no figure when they are more than 30 mV off.
     - tests/test_review_c3.py runs the first-cut core with fixed bias lines and off low-threshold gates. The summing nodes settle at 0.810 V, half of vdd, set by the gmin of the junctions, against 0.900 V when held, while both output common modes read 0.900 V. The tail current falls 4.4% and gm of M1 4.1%. The tail node drops from 184 mV to 112 mV, and M0 stays just in saturation at this vcm, so the tail does not collapse as the case said. cds_column is drawn with sump and sumn as ports. The ac_loop bench holds them through 1 Gohm in series with 1e13 H and reads in_cm_mv within 0.5 uV of vcm at all 30 points of the phase_margin row on commit 7a405a9. tests/test_loopcheck.py runs the bench with the summing nodes held 29.5 mV and 30.5 mV off vcm and requires the loop figures in the first case and none in the second, so a run with the nodes off fails the row. The noise bench, which must hold them the same way, is not built yet (nascol:bench:noise).
   * - C4 ramps start the bias without its start-up leg
     - ss, -40 C, 1.62 V: the displacement current of a fast supply ramp can start the constant-gm loop even when the start-up leg never conducts, so a startup bench with ramps alone passes a dead leg.
     - medium (partly confirmed)
     - The startup bench adds a start at full vdd from the zero-current state (vbp at vdd, vbn at 0 V by .ic, without uic) and started = 1 needs every case.
     - tests/test_review_c4.py runs a constant-gm core with no start-up leg and 0.1 pF on vbp. The 1 ns and 10 us ramps start it (4.64 uA), as the case said. The 1 ms ramp starts it too, because this core leaves its zero-current state by itself once vdd passes about 1.2 V. The start from the zero-current state without uic stays at 1.5 pA, and with uic at 3.9 pA, because the supply step pushes vbp above vdd. Only the case without ramps separates a working leg from a dead one here, which supports the fix. The two claims that this core does not show are kept as expected failures in the test. The startup bench requires the zero-current case at every point of the row. On the sized cgm_bias with its pull-up deleted (tests/faults/startup_no_pullup.patch) signoff and ``make startup`` both report 20 of 30 points that never start (commit b13de2a), and the 1 ns ramp alone would not have started it at any -40 C or 27 C point either.
   * - D1 a uic start passes a leg that a real ramp cannot start
     - ss, -40 C, 1.62 V: with uic the supply steps across every capacitance at the first time point, which is a fast ramp again, so a leg with no DC pull-up passes a start that a 1 ms ramp or a true zero-current state would fail.
     - high (simulated)
     - The cases are a 1 ns ramp, a 1 ms ramp and a start at full vdd from the zero-current state by .ic without uic. A test patch that removes the leg's DC path must give started = 0.
     - The startup bench in signoff runs exactly these cases at 30 points, as ``make startup`` does outside it. tests/faults/startup_no_pullup.patch removes the pull-up that is the leg's DC path. tests/test_startup.py requires the check to fail on it, and signoff's faults check requires it to fail the startup row. tests/faults/startup_stays_on.patch keeps the injector on and fails the 1% bound, and fails the startup row too. tests/test_review_c4.py found that on a core without any leg the uic start stayed dead in its 1.2 ms, against D1's reading, and keeps that claim as an expected failure.
   * - D2 summing-node servo sets the noise figure
     - tt, 27 C, 1.8 V: below about 1.6 kHz a plain 1 Gohm from the servo takes the summing nodes over from Cf, so the noise gain climbs toward the open-loop gain and the integral reads several times high.
     - medium (simulated)
     - The servo path is 1 Gohm without noise in series with 1e13 H, which conducts at DC only. The noise figure is the output integral divided by the closed-loop gain of 4.
     - The ac_loop bench uses this path. A copy of its deck with the 1e13 H set to 0 H, run once at tt, 27 C, 1.8 V on commit 7a405a9, reads a loop gain of 9.76 dB at 1 Hz instead of 57.38 dB, with the crossover and the phase margin unchanged (doc/cds_column.md, Loop). tests/test_loopcheck.py requires at least 40 dB less on that copy. The noise bench is not built yet (nascol:bench:noise), so the noise figure itself is not measured.
   * - D3 vcm that follows vdd
     - A vcm that follows vdd at 0.5 V/V is copied onto the output common mode at every refresh, so one output moves 0.49 V per volt of supply and the rejection is about 12 dB. An .ac run in the amplify phase cannot see that path.
     - low (reasoned)
     - vcm comes from a copy of the pair's VGS at the pair's current density on a resistor drop of the tail's VDSsat plus 70 mV, which does not follow vdd.
     - cgm_bias makes vcm that way (doc/bias.md). ngspice at tt, 27 C reads 0.790 V, 0.796 V and 0.801 V at 1.62 V, 1.8 V and 1.98 V, 0.03 V/V, and 0.767 V to 0.834 V over the five corners. The psrr bench with two short rows is not built yet (nascol:bench:psrr), and the headroom of the core on this vcm is not run yet.
   * - E1 VDS axis ends at 1.5 V
     - On the lines of cgm_bias vcm is near 0.80 V, so at 1.98 V the pair stands at \|VDS\| above 1.5 V at every point, where the lookup refused, and no candidate could be solved at half the grid.
     - high (simulated)
     - The VDS axis runs to 2.0 V, and a test checks that the largest VDS solved at 1.98 V lies inside it.
     - The tables sweep VDS from 0.05 V to 0.6 V in 50 mV steps and on to 2.0 V (doc/tables.md). tests/test_fc_ota.py solves the core on the predicted lines of cgm_bias at the 15 points at 1.98 V, at rest and spread, and reads 1.655 V at most on the sized core of commit a11b30c (M2, ss, -40 C, outputs spread, 1.678 V on the first cut), inside the axis and beyond the old end, as the case said.
   * - E2 a full candidate grid cannot be solved
     - 30 candidates a device over six roles is about 7e8 cores, each solved at 60 points, years of solving against a few minutes of CI.
     - high (counted)
     - Currents first, each device screened alone, only M3 with M5 and M7 with M9 enumerated together, the full solve on 100 or fewer survivors, and a stated solve count above which the tool fails.
     - ``make size`` (nascol/size.py) fixes the tail current in whole mirror units from the settling target, screens 17370 device points alone, assembles 12096 cores per current level from the kept groups and solves 100 in full. The default run makes 12150 solves against search.solve_limit = 80000 of the design file, and took 38 s on commit 8dfe0a5 (doc/sizing.md, Search) and 43 s as the size step of the clean-clone CI run of commit d83babd. tests/test_size.py fails the counter just past its limit and a run whose limit is too small for one pass.
   * - E3 candidates solved on another core's bias lines
     - A tail candidate on the first-cut vbn line runs at 1.9 uA to 46 uA instead of 7.5 uA, so a ranking by current favours few fingers, and the loop that resizes the legs has no bound.
     - high (computed)
     - Each candidate is solved on the lines that legs copying its own devices would make. Only RB, the diode lengths and the mirror fingers carry between passes, and the loop fails after five passes, naming the sizes that repeat.
     - nascol/batch.py solves the legs of every candidate with its own M0, M1, M3, M5 and M9, its own mirror fingers and its own vcm resistor, and tests/test_batch.py holds the legs within 2 uV of cgm_bias.predict_block. RB does not depend on the core and the diode lengths carry. A pass also ends when its choice holds every target on the lines of its own legs, which the default run reaches in one pass and a design file with a gain of 2 in two, where the lengths alone went back and forth. tests/test_size.py holds the pass cap just inside and just past, and a pass that returns to earlier lengths fails naming them.
   * - E4 a short-cascode patch on the sizing cannot fail the gain row
     - With the cascodes forced to 0.15 um no candidate meets the gain target, so the tool writes nothing and signoff runs the committed sizes, which pass.
     - medium-high (reasoned)
     - The patch changes the sized schematic, and its build regenerates the netlist and the layout.
     - Built: tests/faults/short_cascode.patch cuts L of M5 to M8 to 0.15 um in xschem/fc_ota.sch, and its [[fault]] rebuilds the netlist, the layout and the ac_open deck. On commit 7daebea signoff caught it with spec:gain, at 42.23 dB with the outputs spread at fs, 125 C, 1.62 V, and all 30 runs below 60 dB (doc/fc_ota.md, Short-cascode fault). The layout generator first left every other gate of such short devices open, and now straps the gate contacts on both sides of the diffusion. The tool does refuse such a design: in the default run the next shorter NMOS cascode (8 fingers at L 1.5 um against the chosen 10 at 2 um) already falls short of the gain target, with 70.58 dB against 71 dB at fs, 125 C, 1.62 V (doc/sizing.md, Devices).
   * - E5 the refresh capacitors load the outputs in phi2
     - Cc and Cr both hang on each output in amplify, 100 fF at the first values, so a UGF on CL alone reads about 25% high once the CMFB is clocked, and the settling budget is about 8% optimistic.
     - medium (computed)
     - The effective load in amplify is CL + Cwire + Cc + Cr, in fc_ota.py and cds.py.
     - nascol/size.py settles on CL + Cf (1 - beta) + Cc + Cr + Cwire and gives the open-loop UGF on CL + Cwire + Cc + Cr (ugf_hz of build/sizing/predictions.csv). The search loads each output with the design file's allowance for Cc and Cr, and the figures of the chosen core are solved again with the CMFB's own capacitors at the largest capacitor corner (doc/sizing.md, CMFB). fc_ota.py's slew figure adds cds.CR. The first cut's settling estimate at ss, 125 C grows from 476 ns to 513 ns (doc/equations.md). The agreement and headroom benches and `make ac-grid` stand the CMFB in the amplify state with both capacitors across each output (doc/fc_ota.md, CMFB in the amplify state), and the agreement's UGF prediction counts them from the netlist. The ac_open bench clocks the extracted cell the same way (doc/fc_ota.md, ac_open bench).
   * - F1 autozero gates inside the OTA's loop
     - ss, -40 C, 1.62 V, phi_az high: 0.42 um gates leave 50.4 deg.
     - medium
     - ``nascol size`` widens the gates until the predicted autozero loop holds 60 deg.
     - ac_loop_az, ``make loop-check``, narrow_autozero_gates fault.
