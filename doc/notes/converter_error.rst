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

After the input pair changes
----------------------------

The back-end OTAs then took a 30 um input pair with 1 um cascodes (backend_gain.rst), and stage 1 a
0.2 um pair. Decoding the tt record of the clean-clone CI run of that state (``python3 model/stages.py
build/signoff/kradc/spec/adc/tt``) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - peak error, residual
     - 2.91 LSB, 0.74 LSB rms
   * - stage gains 1, 2, 3 (ideal 4)
     - 3.798, 3.794, 3.775
   * - stage-1 residue fit
     - 14.9 mV rms, 9 of 89 conversions more than 25 mV off, the worst by 65.5 mV
   * - flash decisions off the fitted stage-3 residue
     - 73 conversions, the worst by 184 mV
   * - calibration steps, quarter back-end LSBs (ideal 256)
     - 212 from the codes, 204 to 215 from the fitted stages
   * - residual parts: calibration, stage 1, stage 2, stage 3, flash, rounding
     - 0.43, 0.38, 0.82, 0.19, 0.54, 0.19 LSB rms

The back-end gains rose from 3.59 and 3.58 to 3.79 and 3.78, but the residual stayed where it was and the
peak grew from 1.93 to 2.91 LSB. The worst sample (code 213) takes -1.80 LSB from the flash and +1.47 LSB
from stage 2. The stage-2 part is still the largest, although its gain is now within the 3.80 that the
budget asks, so stage 2's error is no longer a gain error alone. The flash misses and the stage-1 fit
residue both grow with the output common modes, which sit 69 to 112 mV from VCM in this run, so the
common-mode error of every stage is the next thing to remove.

With the extracted core
-----------------------

Decoding the tt record of the clean-clone CI run of commit bca518d, with the extracted stage-1 core and
the back-end CMFB capacitors joined on the early amplify phase (``python3 model/stages.py
build/signoff/kradc/spec/adc/tt``), gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - peak error, residual
     - 2.50 LSB, 1.20 LSB rms
   * - stage gains 1, 2, 3 (ideal 4)
     - 3.729, 3.684, 3.561
   * - stage-1 residue fit
     - 14.9 mV rms, 6 of 89 conversions more than 25 mV off, the worst by 27.5 mV
   * - flash decisions off the fitted stage-3 residue
     - 73 conversions, the worst by 338 mV
   * - calibration steps, quarter back-end LSBs (ideal 256)
     - 204 from the codes, 183 to 194 from the fitted stages
   * - residual parts: calibration, stage 1, stage 2, stage 3, flash, rounding
     - 0.64, 0.40, 1.26, 0.33, 0.65, 0.23 LSB rms

The stage-2 part is again the largest. Stage 2's gain in the converter is 3.68, against 3.75 in the backend
bench at tt, which drives stage 2 at VCM. In the converter stage 2 takes stage 1's residue with its common
mode about 47 mV above VCM, and the part of that offset that reaches stage 2's summing nodes while it
amplifies takes drain-source voltage from its input pair. The stage-1 common mode is therefore the next
thing to remove for the stage-2 part as well.

Attempts on the converter rows
------------------------------

convert_typ, convert, residual_lsb and residual_mismatch_lsb are set by the sum of the stage errors, so
each attempt below is the change that was made to the largest error part of its time, and each figure
is the adc bench at tt in the clean-clone CI run of the commit named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Peak, residual at tt
   * - 1
     - CMFB loop closed in both phases (before it, 2.56 LSB and 1.22 LSB rms)
     - 3.05 LSB, 1.13 LSB rms (scratch run of the same state)
   * - 2
     - Load replica enlarged and matched to the OTA finger width (the CI run recorded in e82114b)
     - 1.93 LSB, 0.74 LSB rms, convert_typ met
   * - 3
     - Back-end 30 um pair with 1 um cascodes, stage 1 a 0.2 um pair (0f48803)
     - 2.91 LSB, 0.74 LSB rms
   * - 4
     - Back-end CMFB capacitors joined on the early amplify phase, extracted stage-1 core (bca518d)
     - 2.50 LSB, 1.20 LSB rms
   * - 5
     - Stage 1's CMFB-side Cs switches on P2E, and each comparator pair on its own tail switch (adc
       bench at tt on commit 7b6f63c, ``signoff sim signoff/kradc.toml adc --corner tt --samples 0``)
     - 1.72 LSB, 0.69 LSB rms, convert_typ met

Decoding that run with model/stages.py gives stage gains of 3.720, 3.789 and 3.747 (3.729, 3.684 and 3.561
before), an overall gain of 0.872, and residual parts of 0.51, 0.47, 0.85, 0.22, 0.44 and 0.30 LSB rms
(calibration, stage 1, stage 2, stage 3, flash, rounding). The back-end gains rose with the split-tail
comparators, whose kick on the residue lines is smaller. The stage-1 common mode is still 50 mV from VCM
at stage 2's sampling instant, and the stage-2 part is still the largest.
