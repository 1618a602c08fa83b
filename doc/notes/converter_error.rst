Converter error after calibration
=================================

The first whole-converter runs calibrated in 56 clocks at every corner, but the 32-sample sine missed the
convert and residual rows: 2.56 LSB peak and 1.22 LSB rms at tt, 1.80 and 0.87 at ss_hot, 2.97 and 1.58 at
ff_cold, and 7.17 and 2.61 at ss_cold. The same codes came out with 1 ns bridge delays, so the logic timing
was not the cause.

Common mode left open
---------------------

An adc run at tt with every stage code and residue saved showed the cause. The CMFB of kradc_ota corrected
only while a stage sampled, so while a stage amplified its output common mode drifted to between 0.61 and
1.18 V. Stage 3 left saturation, its residue reached 45 mV where 80 to 100 mV was due, and the flash, whose
two input pairs then sat 0.5 V apart in common mode, read that residue as above its +200 mV threshold. The
CMFB loop now stays closed in both phases (cmfb.rst).

What remains
------------

``make stages CORNER=tt`` runs the adc bench and decodes it with model/stages.py, which fits each stage's
transfer and splits the error of every output code by stage (stage_decoder.rst). On the cells with the
closed CMFB (adc bench at tt, ``signoff sim signoff/kradc.toml adc --corner tt``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - peak error, residual
     - 3.05 LSB, 1.13 LSB rms
   * - overall gain
     - 0.84
   * - stage gains 1, 2, 3 (ideal 4)
     - 3.76, 3.59, 3.58
   * - common mode at the next stage's sampling instant, stages 1, 2, 3
     - 69, 48, 54 mV from VCM
   * - residual parts: calibration, stage 1, stage 2, stage 3, flash, rounding
     - 0.77, 0.36, 1.31, 0.29, 0.60, 0.22 LSB rms

An earlier state of the same change at ss_cold gave stage gains of 3.69, 3.66 and 3.39 and 1.14 LSB rms,
with the stage-2 part again the largest (1.18 LSB rms).

The calibration measures stage 1's six steps in back-end units, so stage 1's gain and capacitor errors
drop out, but the correction weighs k2 and k3 at exactly 16 and 4. A stage-2 gain 10% low makes each
stage-2 code step 1.6 back-end LSBs short, which leaves a sawtooth over every stage-2 bin, and that is
the stage-2 part above. The plan's budget of 0.38 mV rms for it needs each back-end gain at 3.80 or more
(backend_gain.rst, which splits the 10% into finite OTA gain, feedback through the input pair's
gate-drain overlap and settling). The common modes must also come within their 10 mV, because the
two-pair comparators read a residue whose common mode is off its taps' as a moved threshold.
