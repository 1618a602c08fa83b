Stage-1 settling
================

The settle row asks the stage-1 residue, loaded by stage 2, to come within 0.1% (0.4 mV) of a 0.4 V
full-scale step within 11 ns of the start of p2. The settle bench drives stage 1 through its own sub-ADC
and DAC logic, with stage 2 and its sub-ADC (back-end comparator size) as the load.

Measurement
-----------

The first bench judged the residue against its own value at the fall of p2e, 12 ns after the start of
p2, so its figure could never pass about 12 ns. A single pole of 2.3 ns needs 15.9 ns to reach 0.1%, and
the bench read 11.6 to 11.9 ns. At ss_cold the full-scale step ended at 0.159 V where 0.4 V was due and
still read 11.38 ns. It also took its step six clocks after the supply ramp, while the start-up takes up
to 24 clocks.

The bench now ramps the supply and the bench bias mirror together in 50 ns and takes its first step 34
clocks after the ramp. Two cases share one run:

.. list-table::
   :header-rows: 1

   * - Case
     - Sampled in
     - Input before, then stepped
     - Residue due
   * - step
     - cycle 34, p1 from 910 ns
     - -0.4 V (code 0), then +0.4 V
     - +0.4 V (code 6)
   * - overdrive
     - cycle 36, p1 from 1000 ns
     - -0.4 V (code 0), then +0.251 V, 1 mV over the 250 mV threshold
     - -0.196 V (code 6) or +0.204 V (code 5)

The bench clock holds each stepped sample's amplify phase 40 ns longer, so p2 lasts about 52 ns and the
residue comes to rest before p2e falls. settle_ns is the later of the two cases, from the rise of p2 until
the residue stays within 0.4 mV of its settled value. The post script refuses a case when:

- the settled value (the mean of the phase's last 2 ns) differs by more than 0.1 mV from the mean of the
  2 ns that end 10 ns earlier, because the residue is still moving,
- the settled value is more than 40 mV from every residue that the input can give (a 40 dB OTA at a
  feedback factor of 0.15 leaves about 7% of gain error),
- the residue never leaves the band, or the record is missing, garbled or not finite.

The run starts at reltol 2e-3 with a 0.5 ns largest step, as the adc bench does, and pauses 1 ns before
cycle 34. From there to the end of cycle 36's amplify phase it runs at reltol 1e-4. The tests in
tests/test_benches.py show that a 2.3 ns pole held 52 ns reads 15.9 ns and that the same pole in a 12 ns
window is refused.

cm1_error_mv is the largest distance of the stage-1 output common mode from VCM at the fall of P2E, over
every conversion from 30 clocks after the ramp. The ends of the two held phases are not conversions at the
40 MS/s clock and are printed apart as cm1_held_mv.

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - settle_step_ns
     - settle_overdrive_ns
     - settle_ns
     - residue_step_v
     - cm1_error_mv
     - cm1_held_mv
   * - ``signoff sim signoff/kradc.toml settle --corner tt``
     - 14.85
     - 14.27 (code 5)
     - 14.85
     - 0.3963
     - 37.94
     - 46.09
   * - ``signoff sim signoff/kradc.toml settle --corner ss_cold``
     - 13.63
     - 13.63 (code 5)
     - 13.63
     - 0.4007
     - 19.93
     - 19.53
   * - ``signoff sim signoff/kradc.toml settle --corner tt``, replicas at the OTA density
     - 14.13
     - 14.08 (code 5)
     - 14.13
     - 0.4249
     - 53.36
     - 60.87
   * - ``signoff sim signoff/kradc.toml settle --corner ss_hot``, replicas at the OTA density
     - 15.98
     - 16.01 (code 5)
     - 16.01
     - 0.4135
     - 39.61
     - 46.68

Both runs are on the schematic with the stage-1 OTA at size 2, its CMFB closed in both phases and the
back-end comparators at size 0.5. They took 11 and 14 minutes beside five other simulations on eight cores.
Read against its value 12.1 ns after the rise of p2, as the first bench read it, the same tt record gives
11.59 ns, and the post script refuses that window because the residue still moves at its end.

The third run is on the bias replicas at the OTA density (see "Bias replicas"), with the stage-1 OTA
unchanged. Its stage-1 common mode settles 38.6 mV above VCM in the steady conversions before the steps,
23 mV higher than before, which is about what the 17 mV rise of the CMFB node against VBP gives through
the four fifths of the load on that node. The replica error had hidden an offset of the same sign in the
switched stage-1 CMFB, which is not found yet.

At tt the stage-1 common mode sat 15 to 16 mV above VCM in the steady conversions before the steps. In the
held phase of the overdrive case (code 5) it rose to 46 mV and then took several clocks to come back, 38
and 31 mV at the next two conversions. At ss_cold the stage-1 common mode fell to 0.56 V below VCM
during the start-up and was still moving when the first step was taken, from -12 mV at 30 clocks after
the ramp to -19 mV at 34 clocks. In its held overdrive phase the common mode rose by 32 mV, as at tt.

First-cut attempts
------------------

Both attempts below were read against the residue at the fall of p2e, so their figures are capped near
12 ns and are not settling times.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure of the first bench (schematic)
   * - 1
     - OTA with the stage-1 load of the plan (stage-2 caps, 2 fF a comparator, 20 fF of wire)
     - 11.74 at tt, 11.32 at ss_cold, 11.35 at ss_hot, 12.02 at ff_cold
   * - 2
     - Back-end input switches at a quarter size and top-plate switches at half size
     - 11.81 at tt, 11.38 at ss_cold, 11.29 at ss_hot, 11.92 at ff_cold

The first-cut residue settled as a single pole with a time constant of about 2.3 ns at tt, where the loop
bench gave a 110 MHz crossover (1.45 ns). The difference is load that the loop bench did not carry: the
six stage-2 comparators had 8.4 um2 input devices, and each mid-rail switch on the residue adds its
junction and overlap charge, so the residue node carried about 0.8 pF a side instead of about 0.3 pF.
Incomplete linear settling is a gain error of the residue, which the calibration measures along with the
capacitor steps, so the converter still works while this row is open.

Attempts on the honest bench
----------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - settle_ns (schematic)
   * - 3
     - Stage 1 at size 2: twice the tail, cascodes, loads and input pair, with its own bias levels from
       the shared replica
     - 13.50 at tt, 16.01 at ss_hot, 11.22 at ff_cold, ss_cold refused (clean-clone CI run of 64cb4d0)
   * - 4
     - The stage-1 pair at 0.2 um in place of 0.35 um, at the same width, and the VCMI replica redrawn
       at the back-end pair's density. The pair's gate capacitance on each summing node falls from about
       290 to 200 fF, beta rises, and the loop bench's stage-1 crossover goes from 80 to 101 MHz at tt
     - 10.43 at tt, 11.57 at ss_cold, 12.26 at ss_hot, 8.67 at ff_cold (clean-clone CI run of 0f48803)
