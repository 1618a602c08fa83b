Stage decoder
=============

``model/stages.py`` reads an adc run folder (adc.dat and adc_stage.dat) and tells you which stage a code
error comes from. A run of ``signoff sim signoff/kradc.toml adc --corner tt --out OUT`` leaves the two
tables in OUT/spec/adc/tt, and you run the decoder on that folder::

    python3 model/stages.py OUT/spec/adc/tt

It decodes every conversion after reset release, fits each stage's transfer, rebuilds the calibration
steps and splits the error of each code of the 32-sample record by stage.

Decoding
--------

Each stage code is the count of comparators that fired, read in the middle of the half period in which it
is held. Samples are followed through the pipeline as the clock takes them:

.. list-table::
   :header-rows: 1

   * - Stage
     - Decides
     - Code read
     - Residue taken
   * - 1
     - just before the fall of P1E
     - middle of the next P2
     - fall of P2E, half a period after the sample
   * - 2
     - fall of P2E
     - middle of the next P1
     - fall of P1E, one period after the sample
   * - 3
     - fall of P1E
     - middle of the next P2
     - fall of P2E, one and a half periods after the sample
   * - flash
     - fall of P2E
     - middle of the next P1
     -

Samples are numbered as the calibration logic numbers them. The first sample taken with cal_en low is
sample 54, and the 54 before it are the calibration conversions (six thresholds, each a spare, four at
code j-1 and four at code j). Stage 1's code is the forced one up to sample 54, and its input is the tap
pair's nominal threshold during calibration and the bench's sine (0.3565 V at 18.75 MHz, zero phase at time
zero) after it. The output code of sample n is read at the fall of P1E of sample n + 3, in the middle of
the cycle in which DOUT holds it. A bit between 20% and 80% of the supply where it is read stops the
decoder.

Output
------

The first table gives each stage's fitted transfer. Stages 2 and 3 are fitted as
residue = gain x input - step (k - 3) + offset, and stage 1 with a level of its own for each code, because
its levels are what the calibration measures. Stage 1's fit also finds the delay of its sampling instant after the
fall of P1E from the slope of the sine, which holds the source's RC and the switch's aperture. The rms and peak columns are the residue's distance from that
fit, and "missed" counts decisions off the ideal thresholds, with the largest distance of a missed input
from its threshold.

The steps table gives each step as the calibration arithmetic of the model finds it from the decoded codes
(which is what the logic holds) and as the fitted stage-1 levels and back-end gains predict it, both in
quarter back-end LSBs. A noiseless run knows each step only to 4 quarter units. The decoder also checks
that every DOUT equals the model's correction of the decoded codes, and prints the count that do not.

The code table gives every record code with its residual after the sine fit and the parts of that residual.
With gains g1, g2 and g3 and the fitted levels L1, L2 and L3, the code less 128 and g1 g2 g3 vin / 64 LSB
is exactly the sum of:

.. list-table::
   :header-rows: 1

   * - Part
     - Source
   * - calibration
     - the digital stage-1 level S[k1] against g2 g3 (L1[k1] - L1[3]) in back-end units
   * - stage1
     - stage 1's residue off its fit, times g2 g3
   * - stage2
     - the k2 weight of 16 against g3 (L2[k2] - L2[3]), and stage 2's residue off its fit, times g3
   * - stage3
     - the k3 weight of 4 against L3[k3] - L3[3], and stage 3's residue off its fit
   * - flash
     - the residue of stage 3 against the middle of the flash bin
   * - rounding
     - the rounding of the corrected code to 8 bits, with the clamp at 0 and 255

Each part has its own share of the fitted sine removed, so the parts of a code add up to its residual and
the last line gives each part's rms beside residual_lsb. Note that a stage-3 gain other than 4 shows up as
the k2 weight, because stage 3 then counts each stage-2 DAC step as more or fewer than 16 back-end LSBs,
and that it also moves the measured steps.

Checks
------

The tests write run folders from the model (``stages.write_model_run``) with the bench's clock, reset,
calibration schedule and latency, and the decoder must find the stage gains, offsets, uneven stage-1 steps
and the model's own calibration steps back. The forced mid-code conversion (sample 54) and any input
beyond the 0.4 V back-end range are left out of the fits.
