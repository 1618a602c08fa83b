Converter error after calibration
=================================

The first whole-converter runs calibrate in 56 clocks at every corner run so far, but the 32-sample sine
misses the convert and residual rows: 2.56 LSB peak and 1.22 LSB rms at tt (adc bench, 28-clock hold),
1.80 and 0.87 at ss_hot, 2.97 and 1.58 at ff_cold, and 7.17 and 2.61 at ss_cold (clean-clone CI run). The same codes come out with 1 ns
bridge delays, so the logic timing is not the cause.

What was seen: at ss_hot the largest errors (about 1.5 LSB) fall near the stage-1 thresholds, and the fitted
amplitude is 99 LSB where 114 is due, an overall gain of 0.87. At ff_cold the fitted amplitude is 113 LSB,
the codes flatten at 18 and 238 near the sine's peaks, and the middle codes are off by up to 2.3 LSB. A
gain error of about 5% in each of stages 2 and 3 (a 40 dB OTA at the real feedback factor) would give both
an overall gain error and back-end code jumps at stage-2 transitions, which the stage-1 calibration does not
remove, but this has not been checked against the model yet.

The next step is the behavioural model of the plan, fed with the block figures of the same corner, to tell
these causes apart before the circuit is changed.
