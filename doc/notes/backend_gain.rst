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

Short pair and long cascode (tried, not kept)
---------------------------------------------

A back-end OTA with its 30 um input pair at 0.2 um in place of 0.35 um, NMOS cascodes of 2 um in place
of 1 um and the four VCMI replica devices of kradc_bias at 0.25 um (Bias replicas) meets the
``backend_error_mv`` row at tt, with 0.337 mV rms at the input and a stage-2 gain of 3.839. At ss_hot
the same OTA gave 0.491 mV with the replica at 0.2 um, so the row stays unmet there. The cells are not
changed, for the reasons at the end of this section.

At the back end's 100 uA a side, the 0.2 um pair has 46 fF of gate capacitance against 74 fF for the
0.35 um one, and 9% more gm (DC and 100 MHz AC scratch deck of one pair, tt). Beta rises from about
0.14 to 0.16 in stage 2 and from 0.11 to 0.14 in stage 3, and stage 2's loop crossover rises from
54 to 67 MHz. The short pair has less output resistance, so the OTA gain fell by 1.5 dB. The 2 um
cascode gives most of it back, and its source follows the output less, which cuts the feedback
through the pair's gate-drain overlap. Its larger gate capacitance on the cascode source takes 7 to
8 degrees of differential margin in stages 2 and 3 and lowers stage 2's crossover to 62 MHz.

Each change below adds to the one before it, and each was run on a copy of this tree that held its
cells. The backend figures are from ``signoff sim signoff/kradc.toml backend --corner CORNER -j 1
--out build/work/back/RUN``, and the loop figures from ``signoff sim signoff/kradc.toml loop --corner
tt -j 1 --out build/work/back/RUN`` (stage 2's crossover and margin, and the least differential
margin of the three stages). The ss_hot row of the cells before is from the converter's results table
(kradc, Results). Changes 1 to 3 have the replica at 0.2 um. No change moves the converter's supply
current, except the size-1.5 OTA, which adds 100 uA to each back-end tail (about 0.24 mW at 1.2 V,
estimated from the tails).

.. list-table::
   :header-rows: 1

   * - Change, run
     - Corner
     - ``backend_error_mv``
     - ``gain2``, ``gain3``
     - ``cm2_error_mv``, ``cm3_error_mv``
     - ``settle_loss2_pct``
     - Stage-2 crossover, margin, least margin
   * - cells before, base_backend_tt, base_loop_tt
     - tt
     - 0.516
     - 3.749, 3.773
     - 2.14, 15.63
     - 2.52
     - 54.0 MHz, 88.8 deg, 88.8 deg
   * - cells before
     - ss_hot
     - 0.746
     - 3.63
     -
     -
     -
   * - 1: 0.2 um pair, a1_backend_tt, a1_loop_tt
     - tt
     - 0.391
     - 3.809, 3.793
     - 2.54, 16.85
     - 0.96
     - 66.5 MHz, 88.3 deg, 88.0 deg
   * - 1, a1_backend_ss_hot
     - ss_hot
     - 0.526
     - 3.737, 3.751
     - 5.67, 16.53
     - 2.04
     -
   * - 2: change 1 with 2 um NMOS cascodes, a2_backend_tt, a2_loop_tt
     - tt
     - 0.348
     - 3.835, 3.822
     - 2.99, 16.65
     - 0.84
     - 61.7 MHz, 81.0 deg, 79.6 deg
   * - 2, a2_backend_ss_hot
     - ss_hot
     - 0.491
     - 3.760, 3.779
     - 6.54, 16.35
     - 2.01
     -
   * - 2, a2_backend_ss_cold
     - ss_cold
     - 0.300
     - 3.845, 3.844
     - 5.34, 3.33
     - 0.77
     -
   * - 3: change 2 with the back-end OTAs at size 1.5 (300 uA), a3_backend_tt, a3_loop_tt
     - tt
     - 0.364
     - 3.823, 3.772
     - 4.40, 15.26
     - 0.21
     - 72.1 MHz, 79.9 deg, 79.6 deg
   * - 3, a3_backend_ss_hot
     - ss_hot
     - 0.481
     - 3.772, 3.734
     - 7.35, 14.33
     - 0.82
     -
   * - change 2 with the replica at 0.35 um, a2r_backend_tt
     - tt
     - 0.337
     - 3.838, 3.834
     - 11.89, 30.31
     - 1.05
     -
   * - the same, a2r_backend_ss_hot
     - ss_hot
     - 0.531
     - 3.747, 3.795
     - 17.25, 30.93
     - 2.70
     -
   * - change 2 with the replica at 0.25 um, a2h_backend_tt
     - tt
     - 0.337
     - 3.839, 3.829
     - 7.22, 23.34
     - 0.91
     -

Change 2 with the replica at 0.25 um is the best of the three. It is the only one that meets the row
at tt, and it costs no current. Change 3 settles in a quarter of the time, but the wider pair lowers
beta and brings back half the overlap feedback, so the held gain falls by as much as settling gains
(``gain2_held`` 3.831 against 3.867 at tt, 3.803 against 3.837 at ss_hot). It gains 0.010 mV at
ss_hot and loses 0.016 mV at tt for 0.24 mW.

Its cells cost common mode and offset. The back-end tail sits 19 mV lower than before at tt, and
the backend bench's common modes rise from 2.14 and 15.63 mV to 7.22 and 23.34 mV at tt, so stage 3
moves further from the 10 mV of ``cm_error_mv``. The short pair has 57% of the gate area, and the
back-end OTA's offset sigma rises from 1.68 to 2.70 mV in the budget bench's 48 draws at tt (replica
at 0.2 um), more than the area alone would give. Beta rises too, but less, so ``residue_budget_v`` at
tt goes from 0.440 to 0.452 V, set by stage 3 (0.4401, 0.4420 and 0.4517 V in stages 1 to 3,
``signoff sim signoff/kradc.toml budget --corner tt -j 1 --out build/work/back/a2_budget_tt``). The
stage-1 OTA's least gain at ss_hot falls from 41.1 to 40.63 dB over +-0.382 V (``signoff sim
signoff/kradc.toml gain --corner ss_hot -j 1 --out build/work/back/a2h_gain_ss_hot``), because the
higher VCMI lifts stage 1's tail by 13 mV.

At ss_hot the stage-2 gain of change 2 is 3.760 and its DAC gain 3.752, against the 3.79 to 3.80 that
the row needs. The static loss is 4.1% (``gain2_held`` 3.837) and settling takes 2.0%. The held OTA
gain is 46.2 dB at ss_hot against 50.3 dB at tt, so finite gain alone takes about 3% there. More
output resistance on the PMOS side, where the loads and cascodes share VBP and VBCP with stage 1, is
the next step.

Design failures
---------------

Stage-1 OTA gain at ss_hot with the replica at 0.2 um
  With the VCMI replica drawn as the new back-end pair, the gain bench at ss_hot printed no figure. The
  stage-1 residue reached -0.3801 and +0.3799 V against the +-0.38 V that the bench requires, and the
  least segment gain was 39.95 dB at +-0.333 V (``signoff sim signoff/kradc.toml gain --corner ss_hot
  -j 1 --out build/work/back/a2_gain_ss_hot``). VCMI rose by 35 mV, stage 1's tail by 29 mV, and its
  pair lost that much drain-source voltage under a cascode whose bias did not move. The replica at
  0.25 um gives 40.63 dB.

Starved back-end tail with the replica at 0.35 um
  With the replica left at 0.35 um, the 0.2 um back-end pair puts its tail 33 mV lower (79 mV at tt,
  67 mV at ss_cold), out of saturation. The backend bench gave 0.337 mV at tt, but the common modes
  rose to 11.89 and 30.31 mV, and at ss_hot the slower settling gave 0.531 mV (a2r runs above). The
  replica at 0.25 um cuts the tail's loss from 33 to 19 mV at tt.

Stage-3 common mode
  No change brings stage 3 under 10 mV. In the tt record of change 2, stage 2's summing nodes sit
  within 3 mV of VCMI (543 mV) while it amplifies, and stage 3's sit 17 to 25 mV below it. Stage 3's
  summing nodes fall by 28 mV as P1E opens its top-plate switches, and by a further 50 mV when stage
  3's sub-ADC latches and pulls the stage-2 lines down by about 150 mV in common mode, which happens
  while P1 is still falling and stage 3's input switches are not yet open. Stage 2's input comes from
  the bench's quiet 50 ohm source. The kick on the input switches is the likely cause, and it is not
  traced further here.

The change is not kept. It meets the row at tt only, it moves stage 3 further from the common-mode row
and the residue budget further from 0.4 V, and its replica is shared with stage 1, whose OTA gain at
ss_hot it brings within 0.63 dB of the 40 dB row. Its cells were not run at ss_hot, ss_cold or ff_cold
in the backend bench with the 0.25 um replica, nor in the loop bench, the budget bench or a converter
run. After these three attempts the row stays open with the present cells (0.516 mV at tt and 0.746 mV
at ss_hot). More output resistance on the PMOS side at ss_hot, and stage 3's common mode, come first.
