Back-end stage gains
====================

Stages 2 and 3 (kradc_mdac) are flip-around stages with four unit caps a side, 30 fF in stage 2 and
20 fF in stage 3, around a size-1 kradc_ota. The calibration measures only stage 1, and the correction
weighs the stage-2 and stage-3 codes at exactly 16 and 4 back-end LSBs, so every back-end gain error
stays in the output code.

Bound from the error budget
---------------------------

A flip-around stage scales its input and its DAC step alike. Within a stage-2 bin the back end reads
the stage-2 input with g2 / 4 of the due slope. At each stage-2 code change the sum gains 16 LSBs, and
the stage's DAC step s2 takes only 16 s2 / Vref of them away. Over a bin the two make up for each other,
so the calibrated gain is kept, and what is left is a sawtooth over each stage-2 bin, of height

    c2 = 16 (1 - s2 / Vref)

in back-end LSBs, and in the same way c3 = 4 (1 - s3 / Vref) over each stage-3 bin. The calibration
takes its steps at stage-1 residues of +-0.2 V, in the middle of a stage-2 bin, so the steps do not
carry it. For a busy input the stage-2 input is spread evenly over its bins, so each sawtooth has an
rms of 1 / sqrt(12) of its height. One back-end LSB is 1.5625 mV at the input, and the 0.38 mV rms that
the error budget gives the stage-2 gain error then requires

    1.5625 mV x sqrt(c2^2 + c3^2) / sqrt(12) <= 0.38 mV, that is sqrt(c2^2 + c3^2) <= 0.842

With stage 3 exact, the stage-2 gain must be at least 3.79 (5.3% low at most). With both stages low by
the same fraction, each must be at least 3.80 (5.1%). Stage 3 weighs a quarter as much, so a stage-3
gain of 3.70 leaves stage 2 at least 3.80. The bench prints c2, c3 and the rms at the input
(``backend_error_mv``) from the measured steps.

The backend bench
-----------------

benches/backend.sp runs stage 2 on the clocks of kradc_clkgen, biased by kradc_bias from the bench bias
mirror, loaded by stage 3 with its sub-ADC, and stage 3 loaded by the flash. Stage 2 is driven through
50 ohm with eight fixed differential levels (-147.5, -87.5, -47.5, -10, 20, 47.5, 52.5 and 147.5 mV)
through its own sub-ADC and DAC, which puts its residue near +-0.19 V in codes 2, 3 and 4. The levels
are first taken at the 25 ns clock, from clock 26, after the 24 clocks that the bias and the common
modes need at ss_cold. They are then taken again in cycles whose two phases are each held 40 ns longer,
so that both residues come to rest. You run it with::

    signoff sim signoff/kradc.toml backend --corner tt --out build/work/NAME

benches/backend_post.py reads each residue where the next stage samples it (stage 2 at the fall of
P1E, stage 3 at the fall of P2E), each stage code 5 ns earlier and each stage input where the stage
sampled it. It fits residue = gain x input - step (k - 3) + offset to each stage, once at the clock
and once after the held phases.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``gain2``, ``gain3``
     - fitted gain at the next stage's sampling instant
   * - ``dac_gain2``, ``dac_gain3``
     - 4 x step / Vref, with Vref read from VREFP and VREFN
   * - ``gain2_held``, ``gain3_held``
     - the same after the held phase
   * - ``settle_loss2_pct``, ``settle_loss3_pct``
     - 1 - gain / held gain
   * - ``ota_gain2_db``, ``ota_gain3_db``
     - held residues over the differential summing-node voltage
   * - ``beta2_whole``, ``beta3_whole``
     - the feedback factor that would explain the whole held loss as finite OTA gain
   * - ``cm2_error_mv``, ``cm3_error_mv``
     - largest output common mode from VCM at the sampling instants
   * - ``step2_error_lsb``, ``step3_error_lsb``, ``backend_error_mv``
     - c2, c3 and their rms at the input

The post script refuses a run in which a phase does not swing between the rails, the record ends
before the last held cycle, a code bit is between 20% and 80% of the supply where it is read, the
stage-2 residues do not reach past +-0.15 V, a held residue moved by more than 0.1 mV in its last
10 ns, a residue lies more than 80 mV from 4 x input - (k - 3) Vref, a fit misses its points by more
than 5 mV rms, or a value is not finite. Each refusal was tried on a copy of a tt record altered to
break it (cut at 1700 ns, a held residue ramped by 0.02 mV/ns, a sample set to NaN, the residues
halved, a code bit held at mid-rail), and each copy was refused.

Note that the bench drives stage 2 at VCM, while stage 1 delivers its residue 50 to 70 mV off it.
The bench reference is about 381 mV, because the ladder current drops 10 mV in each 10 ohm source,
and the DAC steps are judged against it.

Where the 10% goes
------------------

On the cells before the change the bench gives stage gains of 3.62 and 3.60 at tt, close to the 3.59 and
3.58 that the stage decoder fits to a whole-converter run. The loss splits into three parts.

.. list-table::
   :header-rows: 1

   * - Part, tt
     - Stage 2
     - Stage 3
   * - finite OTA gain, 1 / (1 + A beta)
     - 3.4%
     - 4.2%
   * - feedback through the input pair's gate-drain overlap
     - 3.6%
     - 5.0%
   * - settling in the amplify phase
     - 2.8%
     - 0.9%
   * - total, 1 - gain / 4
     - 9.6%
     - 10.1%

A is the held residue over the summing-node voltage (48.6 and 48.7 dB). Beta is Cu / (4 Cu + Cin), with
Cu from the budget bench (30.1 and 19.9 fF) and Cin = 159 fF, the input capacitance of a size-1 OTA with
its open top-plate switch, from a 100 MHz AC run at the amplify-phase operating point. That gives 0.108
and 0.083, where the held gains alone would need 0.050 and 0.036.

The remainder after finite gain is not divided by A, and it is about 1.1 fF against Cu in both stages
(3.6% of 30 fF, 5.0% of 20 fF). That is a capacitance from a summing node to a node that follows its
own output. The input device's gate-drain overlap (about 22 fF at 60 um) reaches the cascode source x1,
which follows the output by 4.9% at tt, because the 0.5 um NMOS cascode has an intrinsic gain near 20
at its small drain-source voltage. It acts as a second feedback capacitor beside the flip cap.

Settling is set by the loop bandwidth. The loop bench puts the stage-2 differential crossover at 52 MHz
at tt, a time constant of 3.1 ns, and the held cycles show the residue error falling by 0.73 per ns
(3.2 ns), so the 11.9 ns to the next stage's sampling edge, less the DAC, leave about 2.7%. Each stage-2
output carries the OTA's own cascode junctions, Cc and Cs, stage 3's sampling caps and the six sub-ADC
comparators. Stage 3 drives only the flash and settles to 0.9%. The output common mode rises by 100 to
150 mV at the start of each amplify phase and falls with a similar time constant, and it still ends 31
and 39 mV from VCM at tt. The offsets of the fits (-0.8 and -0.2 mV) show that charge injection does not
move the gain.

Change
------

kradc_ota has four parameters for the input pair and the NMOS cascodes. Their defaults are the back
end's values, and stage 1 sets its own.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Before
     - Back end
   * - ``wpair``, input pair width
     - 60 um
     - 30 um
   * - ``lpair``, input pair length
     - 0.35 um
     - 0.35 um
   * - ``wcasn``, NMOS cascode width
     - 60 um
     - 60 um
   * - ``lcasn``, NMOS cascode length
     - 0.5 um
     - 1 um

The half-width pair halves both the input capacitance (87 to 90 fF, beta 0.145 and 0.119) and the
overlap. The 1 um cascode keeps x1 where it was (292 mV at tt, because the longer device has the lower
threshold) and follows the output by 3.9% in place of 4.9%, and it raises the OTA gain by about 2 dB.
A 120 um cascode at 1 um did the same for the static parts but loaded the output more and settled
slower (backend_tt2 below).

The pair runs at twice the current density, so its gate-source voltage rises by about 25 mV and the
tail, which VCMI from the shared replica sets, falls from 124 to 86 mV at tt in an operating-point deck.
The offset sigma rises by about sqrt(2), from 1.37 to about 1.94 mV, while beta rises by 1.35 and 1.43
times, so the offset over beta in the residue budget moves by +2.1 mV in stage 2 and -0.6 mV in stage 3
at 3 sigma, and stage 3 keeps the worst budget.

Results
-------

Each row is one run of ``signoff sim signoff/kradc.toml backend --corner CORNER --out build/work/RUN``
on this tree, with kradc_bias as committed with the VCMI start-up lift.

.. list-table::
   :header-rows: 1

   * - Run, corner, back-end OTA
     - ``gain2``, held
     - ``settle_loss2_pct``
     - ``gain3``, held
     - ``settle_loss3_pct``
     - ``ota_gain2_db``
     - ``backend_error_mv``
   * - backend_tt1, tt, before
     - 3.616, 3.722
     - 2.83
     - 3.597, 3.630
     - 0.92
     - 48.55
     - 0.754
   * - backend_tt2, tt, 30 um pair, 120 um cascode at 1 um
     - 3.728, 3.856
     - 3.33
     - 3.755, 3.812
     - 1.47
     - 50.74
     - 0.534
   * - backend_tt3, tt, as changed
     - 3.735, 3.855
     - 3.12
     - 3.776, 3.818
     - 1.12
     - 50.51
     - 0.525
   * - backend_ssc2, ss_cold, 120 um cascode
     - 3.776, 3.875
     - 2.56
     - 3.793, 3.843
     - 1.31
     - 51.44
     - 0.475
   * - backend_ssc3, ss_cold, as changed
     - 3.783, 3.873
     - 2.33
     - 3.804, 3.845
     - 1.07
     - 51.16
     - 0.460
   * - backend_ssh2, ss_hot, 120 um cascode
     - 3.572, 3.832
     - 6.79
     - 3.646, 3.774
     - 3.40
     - 47.63
     - 0.861
   * - backend_ssh3, ss_hot, as changed
     - 3.614, 3.832
     - 5.68
     - 3.694, 3.791
     - 2.57
     - 47.42
     - 0.771

The static loss of stage 2 at tt fell from 7.0% to 3.6% and that of stage 3 from 9.3% to 4.5%, as
predicted: finite gain 2.0% and 2.4% with A = 50.5 dB and the new beta, and about 0.45 fF of overlap
feedback. The error at the input fell from 0.754 to 0.525 mV rms at tt and is 0.460 mV at ss_cold and
0.771 mV at ss_hot, which all still miss the 0.38 mV budget. The output common mode at the sampling instants is 44 and 63 mV from VCM
at tt and 14 and 16 mV at ss_cold.

The loop bench was run on a copy of its tt deck with the back-end values on its stage-2 and stage-3
OTAs. As changed it gives a differential margin of
88.5 deg (stage 2, crossover 50.2 MHz, stage 3 58.5 MHz) and a common-mode margin of 104.2 deg, against
60 and 45 deg. With the 120 um cascode it gave 87.7 and 106.0 deg and a stage-2 crossover of 48.1 MHz.
The cells before the change (``signoff sim signoff/kradc.toml loop --corner tt --out
build/work/backend_loop``) gave 91.9 and 93.3 deg, with the stage-2 crossover at 51.5 MHz.

What is left
------------

Settling now sets the gain. At tt stage 2 loses 3.1% in its 12 ns, and at ss_hot, where the loop is
slower, 5.7%, so the stage-2 gain there is 3.61 and the error 0.77 mV. With the static loss at 4.2% at
ss_hot, the budget leaves about 1% for settling there. The loop is about 1.3 times slower at ss_hot than
at tt, so that takes a stage-2 differential crossover near 80 MHz at tt, against about 50 MHz now. A larger back-end OTA does not reach it by itself, because a wider pair brings
back the input capacitance and the overlap feedback. The ways left are a lighter output (stage 3's
sampling switches and caps, the six sub-ADC comparators, Cc and Cs and the cascode junctions), a denser
or shorter input pair, which needs a VCMI for the back end so that its tail is not starved, or weights
for the back-end codes that the calibration measures. The ff_cold corner and a whole-converter run of
this change are not in this note yet.

The back-end values are now kradc_ota's defaults, so every bench that instantiates a back-end OTA
carries them, and stage 1 passes its own. The VCMI replica in kradc_bias was then redrawn at the
back-end pair's density (bias_replica.rst), which gives the back-end tail its drain voltage back. On
that state the backend bench at tt gives gains of 3.743 and 3.778, a stage-2 settling loss of 2.5% and
0.511 mV rms at the input, against the 0.38 mV of the ``backend_error_mv`` row (``signoff sim
signoff/kradc.toml backend --corner tt``).
