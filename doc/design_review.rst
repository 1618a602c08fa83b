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
     - ota_gain_db (gain bench over +-0.4 V), residual_mismatch_lsb. The per-stage offset budget check is
       not built yet.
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
     - RTL code-stream test (sequence and latencies), adc bench at tt with 1 ns bridge delays
       (``make bridge1ns``). The logic bench at 0 and 1 ns against the model is not built yet.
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
     - settle_ns at ss_hot (schematic now; the extracted MDAC is not built yet), dm_phase_margin_deg at
       ff_cold.
   * - C1
     - Summing the measured steps from code 0 turned stage-1 gain error into an output offset. With a
       40 dB OTA at beta 0.2 every step is about 61 back-end LSBs, and zero input read 247 instead of 256.
     - serious
     - The sum is anchored at the centre code: D = 192 + S[k1] - S[3] + 16 k2 + 4 k3 + k4.
     - RTL code-stream case gain40db (zero input reads 128 on DOUT with every step 61).
