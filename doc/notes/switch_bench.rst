Switch bench
============

The resistance sweep first fell back to gmin and source stepping and took 5.5 minutes, because the
unit-cap plates floated at time zero. The clocks now start in p2, so the DAC stand-ins hold the plates,
and a run takes about 40 s. In the calibration settling bench the tap reference was first read at 0.9 ns,
inside the kick of p2's falling edge, so the error already included the opening transient (0.16 mV). The
taps are now read at 0.4 ns and the plates at the start of p1's fall.
