Record checks of the adc bench
==============================

The first adc post script fitted a sine of any amplitude and offset to the 32 codes and judged only the
peak error and the residual. A record stuck at code 128 then gave 0 LSB for both, and a sine at half the
due amplitude gave 0.44 LSB peak and 0.28 LSB rms (measurement tests), so a dead or half-gain converter
would have met the convert and residual rows. The measurement code also decoded a bit at mid-rail as 0 or
1, accepted bit lists of unequal length, gave NaN figures for codes that were not numbers, and held the end
values when the power window ran past the data.

The bench now refuses a record before it prints any fit figure, and every refusal stops the post script
with a message, so the run fails:

.. list-table::
   :header-rows: 1

   * - Refused
     - Rule
   * - a record that does not span
     - the largest code less the smallest is under 128, half of the 256 codes (a live -1 dBFS sine spans
       about 228)
   * - a small record
     - the fitted amplitude is under 57.04 LSB, half of the 114.08 LSB that the -1 dBFS sine (0.3565 V)
       is due
   * - a mid-rail bit
     - any DOUT bit between 20% and 80% of the supply where it is read
   * - a garbled record
     - codes or samples that are not numbers, bit lists of unequal length, a power window outside the data
   * - a rejected step
     - ngspice's 'XSPICE time is behind vtime' in run.log at or after reset release

The overall gain is printed as ``gain``, the fitted amplitude over 114.08 LSB. It holds the gain error
that the calibration leaves, which the sine fit would otherwise absorb.

Common mode
-----------

Each stage's output common mode is read where the next stage takes the residue: stages 1 and 3 at the
fall of P2E and stage 2 at the fall of P1E. The figure is the largest distance from VCM (0.6 V) over every
such instant after reset release. Note that it includes the conversion that calibration forces to the mid
code while the input is live, whose stage-1 residue can pass the back-end range.

Rejected steps
--------------

In a signoff deck run, ngspice's output goes to run.log in the run's own folder (spec/BENCH/CORNER under
the --out folder). The post script starts in the project's root after ngspice has exited, gets that folder
as SIGNOFF_DIR, and writes its own output to post.log beside it, so it can read the whole of run.log.
d_cosim reports a rejected step as ``Instance: a.xadc.alogic   Message: XSPICE time is behind vtime:``
with the simulated time on the next line (``XSPICE 6.09e-08``). The post script fails when that time is
at or after the rise of RST_N, or when the time can't be read, and a missing run.log fails the run too.
Messages during the reset hold are allowed, because the logic is held in reset there and the calibration
starts only at the release.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - cal_clocks
     - clocks
     - reset release to CAL_DONE
   * - fit_amplitude_lsb, fit_offset_lsb
     - LSB
     - sine fitted to the 32 codes
   * - gain
     -
     - fitted amplitude over 114.08 LSB
   * - peak_error_lsb, residual_lsb
     - LSB
     - peak and rms distance of the codes from the fitted sine
   * - power_mw
     - mW
     - VDD power over the record
   * - cm1_error_mv, cm2_error_mv, cm3_error_mv, cm_error_mv
     - mV
     - each stage's output common mode from VCM, and the worst of the three
