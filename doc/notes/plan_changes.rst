Changes to the block plan
=========================

The blocks follow the plan's table, with these changes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Change
     - Reason
   * - kradc_clkgen
     - Ports ``VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CK1 DCLK``: P2E and CK1 added.
     - Stage 2 samples with bottom-plate timing as stage 1 does, so it needs P2E. CK1 is the stage-1
       comparator clock, advanced by the comparator's aperture delay.
   * - kradc_calmux
     - Ports ``VDD VSS T3 T5 T7 T9 T11 T13 OUTP1..4 OUTN1..4 SEL1..6 CALEN P1 P2 RUN``.
     - The six calibration thresholds use only six taps, each side taking the mirror tap of the other. The
       phase latches for SEL and CALEN are inside the cell, and RUN (the latched CALEN inverted) enables
       the input switches.
   * - kradc_daclogic
     - Ports ``VDD VSS T1..6 TB1..6 F1..6 FEN PS PA PAB`` and the drive outputs ``SP SPB SN SNB SZ SZB``
       for each of the three DAC caps.
     - The comparator complements tell a cleared comparator from a decision, so no reference switch
       closes early. The reference switches need both polarities.
   * - kradc_dacdrive (new)
     - The back-end stages' DAC drive, the same as kradc_daclogic without the force latches and mux.
     - The force path is needed in stage 1 only, and dropping it from stages 2 and 3 removes about 480
       transistors from the whole-converter run (see run_time.rst).
   * - kradc_sw (new)
     - A transmission gate of long, low-threshold devices, ports ``A B ON ONB VDD VSS`` and a ``size``
       parameter that scales both devices.
     - One switch cell serves every mid-rail node (flip, back-end inputs, zero level, top plate, reset).
       The back-end input and reset switches are a quarter size and the top-plate switches half size,
       to take load off the residue and summing nodes.
   * - kradc_ota
     - One cell for all three stages, with parameters ``size`` (2 in stage 1, 1 in stages 2 and 3) and
       ``cside`` (the side of Cc and Cs, 50 fF in stage 1 and 40 fF in the back end).
     - Stage 1 gets twice the current at the same densities, so the shared replica in kradc_bias sets the
       levels of both sizes. The stage-1 OTA draws 0.46 mW at tt (gain bench).
   * - kradc_cmp, kradc_subadc, kradc_flash
     - A ``size`` parameter that scales the input pairs, 1 for stage 1 and 0.5 for sub-ADCs 2 and 3 and
       the flash.
     - Half-size back-end comparators halve the gate load that six comparators put on each residue line.
       The plan places their larger offset inside the residue budget once the common mode holds, which
       the budget bench does not show yet (residue_budget.rst).
   * - kradc_mdac
     - Port ``PAE`` added after ``PAB``: the early amplify phase, P1E in stage 2 and P2E in stage 3. The
       OTA joins its CMFB's Cs to the outputs on that phase.
     - Cs must leave the outputs before the next stage's comparators latch and pull charge off them
       (cmfb.rst, "Common-mode offset from the next stage's comparators").
   * - kradc_ota, kradc_mdac1_core, kradc_mdac1
     - Port ``P2E`` added to kradc_ota after ``P2``: the phase of the CMFB-side switches of Cs, with a
       local inv_4 for its complement. Stage 1 passes its early amplify phase, and kradc_mdac1_core and
       kradc_mdac1 take ``P2E`` from the clock generator. The back end passes ``PAE`` to both ports.
     - Opening only the CMFB-side switches before stage 2's comparators latch leaves Cs's far plate
       floating, so their kick no longer lands across Cs, while the output-side switches, which see the
       signal, still open on P2 after stage 2 has sampled (cmfb.rst).
   * - kradc_cmp
     - Each pair (input and threshold) has its own 4 um tail switch, with 10 um x 0.84 um inputs and a
       5.3 um x 0.3 um latch NMOS.
     - The split tail cuts the common-mode term of the threshold error, at the same clock load
       (residue_budget.rst, "Present comparator").
