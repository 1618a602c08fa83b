Stage-1 settling
================

The settle row asks the stage-1 residue, loaded by stage 2, to come within 0.1% (0.4 mV) of a 0.4 V
full-scale step within 11 ns of the start of p2. The first cut misses it at every corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - settle_ns (settle bench, schematic)
   * - 1
     - OTA with the stage-1 load of the plan (stage-2 caps, 2 fF a comparator, 20 fF of wire)
     - 11.74 at tt, 11.32 at ss_cold, 11.35 at ss_hot, 12.02 at ff_cold
   * - 2
     - Back-end input switches at a quarter size and top-plate switches at half size
     - 11.81 at tt (full-scale step 11.31, 1 mV overdrive 11.81), 11.38 at ss_cold, 11.29 at ss_hot,
       11.92 at ff_cold

The residue settles as a single pole with a time constant of about 2.3 ns at tt, where the loop bench
gives a 110 MHz crossover (1.45 ns). The difference is load that the loop bench does not carry: the six
stage-2 comparators have 8.4 um2 input devices, and each mid-rail switch on the residue adds its junction
and overlap charge, so the residue node carries about 0.8 pF a side instead of about 0.3 pF. The second
attempt took about 150 fF off each side, which helped the full-scale step, but the 1 mV overdrive case
starts later because the comparator decides late, and is now the worse case.

What remains is a design choice between smaller back-end comparators (their offset matters less than
stage 1's), more OTA current, and a loop bench that carries the real load. Incomplete linear settling is a
gain error of the residue, which the calibration measures along with the capacitor steps, so the
converter still works while this row is open.
