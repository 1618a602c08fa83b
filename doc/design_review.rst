Design review
=============

Before any circuit existed, concrete cases were worked through the plan at the worst corner.
Each fault below was shown with numbers, and the plan was changed. No limit was eased; the OTA gain row
was widened to the whole back-end range. The last column names the test or run that covers each fault,
or says plainly that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A +150 mV comparator 44 mV high and a stage-1 OTA offset of 58 mV at the output put the inner
       residue at 0.426 V, past the 0.4 V back-end range, and the code 2.3 LSB off.
     - serious
     - Residue budget 0.2 V + 4 x threshold error + Voff/beta within 0.4 V, with 6 mV comparator and 3 mV
       OTA sigma as design targets. The gain row holds over +-0.4 V.
     - ota_gain_db (gain bench over +-0.4 V), residual_mismatch_lsb, and the per-stage offset budget
       row residue_budget_v (budget bench).
   * - R2
     - A minimum-length transmission gate passing 0.55 V at ss_cold is about 20 kohm, which puts a pole
       under the loop crossover and slows sampling and calibration.
     - serious
     - One bootstrapped device per stage-1 unit cap, and long low-threshold devices in every other
       mid-rail switch (kradc_sw).
     - switch bench (resistance sweep at ss_cold), settle_ns, dm_phase_margin_deg, residual_lsb at ss_cold.
   * - R3
     - The SR latches held the last decision, so the DAC started from the previous code and kicked the
       OTA the wrong way, and could short VREFP to VREFN.
     - serious
     - Comparator outputs are cleared while the stage samples, and the DAC drive closes no reference
       switch until a decision exists. Phases of 12.1 ns with 0.4 ns gaps.
     - settle bench through the live sub-ADC and DAC logic, previous code at the other end, and a 1 mV
       overdrive case.
   * - R4
     - Codes taken from -3 to 3 put mid-scale at code 98 and clipped the negative peak to 0.
     - serious
     - Every stage code is a count from 0, so D spans 0 to 511 with mid-scale at 256.
     - RTL code-stream test with inputs at and beyond full scale (tests/cases), convert_typ.
   * - R5
     - The force code and tap select changed on the clock edge that is also a phase boundary, so a
       bridge delay could move a sample by up to 8 LSB in the measured step.
     - serious
     - Phase latches: the force code passes in p1, the tap select and cal_en in p2, and the force
       enable drops one conversion after cal_en. The logic changes the tap select on the clock's fall.
     - RTL code-stream test (sequence and latencies), adc bench with 1 ns bridge delays and at tt with
       10 ps (``make bridge10ps``). The logic bench at 0 and 1 ns against the model is not built yet.
   * - R6
     - At ss_cold the stage-1 comparator decided about 0.3 ns after the sampling edge, 13 mV of
       threshold error at the input's slope.
     - minor
     - The stage-1 comparator clock CK1 is advanced by the aperture delay measured at tt.
     - aperture bench at tt and ss_cold, residual_lsb at ss_cold.
   * - R7
     - Calibration could start while the common-mode loops were still settling.
     - minor
     - RST_N is held for the reset hold time (worst measured start-up plus 4 clocks, at most 32).
     - startup_clocks on the whole macro (worst 24 clocks, at ss_cold and ss_hot), so the adc bench holds
       reset for 28 clocks; cal_clocks (56).
   * - R8
     - A whole-converter run of 140 clocks took 20 to 30 minutes on one thread, over the default time-out,
       and CI did not fit its aim.
     - serious
     - Run time measured first on a short stage-1 run, the adc run cut to about 100 clocks with an
       explicit time-out, faults aimed at short benches.
     - Run time measured in doc/notes/run_time.rst: 38 us per device and timepoint, five times the
       plan's figure, so an adc run takes about 50 minutes and CI over an hour. Still open against the
       30-minute aim.
   * - R9
     - 600 MHz GBW at tt fell to a 96 MHz loop crossover at ss_hot, so 0.1% settling needed 11.6 ns.
     - serious
     - Loop crossover target of 110 MHz at ss_hot on the extracted network (about 750 MHz GBW at tt).
     - settle_ns at ss_hot, on the schematic and on the extracted core (signoff/kradc_mdac1_core.toml),
       dm_phase_margin_deg at ff_cold.
   * - C1
     - Summing the measured steps from code 0 turned stage-1 gain error into an output offset. With a
       40 dB OTA at beta 0.2 every step is about 61 back-end LSBs, and zero input read 247 instead of 256.
     - serious
     - The sum is anchored at the centre code: D = 192 + S[k1] - S[3] + 16 k2 + 4 k3 + k4.
     - RTL code-stream case gain40db (zero input reads 128 on DOUT with every step 61).

Review of the first cut
-----------------------

The first whole-converter cut was read as a designer reads it, with one adc run at tt that saved every
stage code and residue. Each fault below was seen in those files or runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Thirty-two codes stuck at 128 gave 0 LSB of peak error and residual, and a sine at half the
       amplitude gave 0.44 and 0.28 LSB, so a dead converter met the convert and residual rows.
     - serious
     - A record whose codes span less than 128 or whose fitted amplitude is under 57 LSB is refused.
       The overall gain is printed and held by its own row.
     - tests/test_measure.py (stuck, half-amplitude and model-made low-gain records), the gain row.
   * - F2
     - The settling time was measured against the residue at the end of its own phase, so it could never
       exceed about 12 ns. A 2.3 ns pole read 11.6 ns where 15.9 ns is due.
     - serious
     - The step is taken after the start-up, its amplify phase is held 40 ns longer, and the figure is
       judged against the settled residue. The run fails when the residue is still moving or is not the
       residue due.
     - tests/test_benches.py (a 2.3 ns pole reads 15.9 ns, a 12 ns window is refused), settle_ns.
   * - F3
     - The ideal 20 uA source pushed IBIAS to 5.6 V during the supply ramp, and started a bias block that
       a real source leaves at zero current.
     - minor
     - Every bench feeds IBIAS through a kit mirror from the ramped supply (benches/bias_source.inc).
       The README states the compliance that the input needs.
     - startup_clocks at every corner with that source.
   * - F4
     - Each common mode was judged against its own last sample in a run exactly 32 clocks long, so a stuck
       level or a dead bias read as settled.
     - serious
     - The run lasts 48 clocks, and each common mode is judged against VCM, each bootstrap capacitor and
       the bias current against their settled values, with a check that those have settled.
     - tests/test_benches.py (a stuck level, a 30-clock drift, a dead bias and a short run fail),
       startup_clocks.
   * - F5
     - The loop bench biased the CMFB node from ideal sources, loaded each residue with 32 fF and read a
       loop with no crossover as 180 degrees.
     - serious
     - The loop and gain benches reach the switched operating point by a clocked transient first, use
       kradc_sw and the real next-stage load, and print nothing for a loop that never reaches 1.
     - loop and gain benches at every corner. A copy with the CMFB capacitors removed gave no figure.
   * - F6
     - The CMFB corrected only while a stage sampled, so the output common modes drifted to between
       0.6 and 1.18 V while the stages amplified, and stage 3 left saturation.
     - serious
     - Cc stays on the outputs in both phases and Cs joins it while the stage amplifies, with most of the
       load current under the CMFB and the tail in saturation.
     - cm_error_mv (adc, every corner and three mismatch draws), settle_cm_mv, residual_lsb.
   * - F7
     - CI took 85 minutes, and failed after 114 minutes beside two other simulations.
     - serious
     - The first matrix ordering at ss_cold is kept sparse by a 1 Tohm node shunt, the whole-converter
       decks keep ngspice's usual truncation-error tolerance, and the adc and startup benches solve with
       KLU (doc/notes/run_time.rst).
     - CI log, CI time in the README.
   * - F8
     - Non-finite codes, a mid-rail bit, bit lists of unequal length and a power window outside the data
       were accepted.
     - minor
     - Each is refused with a message.
     - tests/test_measure.py.
   * - F9
     - 'XSPICE time is behind vtime' appeared during the reset hold at ss_cold and ss_hot.
     - minor
     - The adc post script fails when the message appears at or after reset release. With the node shunt
       and the usual truncation tolerance of F7, the CI runs at tt, ss_cold and ss_hot printed no such
       message, but the run at ff_cold printed it 95 times after reset release and was refused. Each
       rejection followed a DCLK crossing, and with the bridges and the logic at a 1 ns delay in place of
       10 ps the same deck printed none (doc/notes/run_time.rst), so the benches now use 1 ns.
     - tests/test_measure.py, adc bench at every corner.
   * - F10
     - The calmux bench used a stand-in ladder and the ladder bench loaded the taps with stage 1 alone,
       and stream_failures had no row.
     - minor
     - The benches use kradc_ladder, every comparator on the taps and the calmux.
     - calmux and ladder benches, the stream_failures row.
   * - F11
     - The advance of CK1 and the comparator's aperture were printed apart, with lumped clock loads, and
       no row held their difference.
     - minor
     - One bench measures both with the macro's clock loads and prints the stage-1 sampling skew.
     - the skew row at every corner.
   * - F12
     - The residue line carried about 0.8 pF a side, so the honest settling time was near 16 ns.
     - serious
     - Back-end comparators at half of stage 1's input area, stage 1 with twice the OTA current, and a
       0.2 um stage-1 input pair for less gate capacitance on the summing nodes.
     - settle_ns on the schematic and on the extracted core (signoff/kradc_mdac1_core.toml),
       dm_phase_margin_deg.

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Quarter-area back-end comparators put the inner stage-2 residue at 0.461 V at ss_cold.
     - serious
     - Half of stage 1's area, with the common mode held to 10 mV.
     - the residue budget row at 3 sigma.
   * - G2
     - The common-mode error is the replica's gate error over the CMFB devices' share of the load current,
       21 to 28 mV with a quarter share and a tail in triode.
     - serious
     - Four fifths of each load under the CMFB, the tail in saturation, and a load replica of 48 um2
       whose sinks match the OTA's finger width (about 1 mV of gate error at one sigma).
     - cm_error_mv and settle_cm_mv.
   * - G3
     - A doubled stage-1 tail under the first-cut pair ran 18% short on the shared replica.
     - serious
     - Stage 1's tail, cascodes and loads are scaled whole. Its 0.2 um pair and the back end's 30 um pair
       have gate voltages within 2 to 20 mV of each other, and the VCMI replica is drawn at the back-end
       pair's density and finger width.
     - settle_ns, cm_error_mv.
   * - G4
     - Seven adc runs and four start-up runs came to about 475 core-minutes.
     - serious
     - About 160 timepoints a clock in place of 490, and no extra cost at ss_cold (F7).
     - CI log, CI time in the README.
   * - G5
     - The per-cap bootstrapped switches and the calibration plate switches sit on the stage-1 plates
       outside the drawn core.
     - minor
     - Every device with a terminal on a plate or summing node goes inside kradc_mdac1_core.
     - settle_ns on the extracted core (signoff/kradc_mdac1_core.toml), with DRC and LVS of the drawn
       core. Every converter run of signoff/kradc.toml simulates the extracted core.
   * - D1
     - The README named no reference voltages, input common mode or input source, on which the stage-1
       decisions depend.
     - minor
     - The README gives the levels and input source that the converter benches use.
     - adc, startup, settle, aperture and clkgen benches.
