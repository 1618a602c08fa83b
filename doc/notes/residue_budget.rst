Residue budget
==============

The inner residue of a stage spans plus or minus 0.2 V. A threshold error of the stage's sub-ADC moves it
by four times that error, and the OTA's input offset moves it by the offset over the stage's feedback
factor beta in its amplify phase. The sum must stay inside the plus or minus 0.4 V back-end range:

    0.2 V + 4 x (threshold error) + (OTA input offset) / beta <= 0.4 V

The budget bench prints this sum at 3 sigma for each stage (``residue_budget1_v`` to
``residue_budget3_v``) and the worst of the three (``residue_budget_v``), all in V. The flash has no
residue, so it has no figure of its own.

.. list-table::
   :header-rows: 1

   * - Stage
     - Sub-ADC comparator
     - OTA
     - Unit cap
   * - 1
     - kradc_cmp, size 1
     - kradc_ota, size 2
     - 6.27 um cap_cmim (60 fF)
   * - 2
     - kradc_cmp, size 0.5
     - kradc_ota, size 1
     - 4.42 um cap_cmim (30 fF)
   * - 3
     - kradc_cmp, size 0.5
     - kradc_ota, size 1
     - 3.6 um cap_cmim (20 fF)

Running the bench
-----------------

The bench is a command, ``python3 benches/budget.py``, and runs once at each corner:

::

    signoff sim signoff/kradc.toml budget --corner tt

It writes two decks in its run folder. Both take the corner's header with every model section replaced
by its mismatch section, as a ``--samples`` run of a plain deck does, and a fixed seed of their own (11
for the comparators, 12 for the OTAs). Every device instance draws its own mismatch, so one deck holds
all draws of a kind, and the draws are the same at every corner.

Comparator draws
----------------

The comparator deck holds 24 comparators of each size, each on its own sources as in the offset bench:
50 ohm inputs, thresholds from 1 kohm sources decoupled like ladder taps, the clock through 50 ohm and
11 fF on each output. All 48 flip points at the +250 mV threshold are bisected together over plus or
minus 64 mV in 8 steps (0.5 mV), first with the input common mode at the taps' 0.6 V and then 10 mV
above it, which is as far from its taps as the common-mode row lets a residue sit. A draw fails the
bench when its search never moved one of its bounds (the flip point lies outside the search) or when its
outputs end a decision less than half the supply apart.
The offset bench refuses a draw in the same two cases and prints ``offset_mv = nan``, which fails its
row. On a copy of the configuration whose offset deck searched only plus or minus 1 mV, 35 of the 40
draws at tt were refused as outside the search, and the row was reported as not measured.

The threshold error of a comparator size at 3 sigma is

    |mean at the taps| + |shift of the mean at +10 mV| + 3 x (larger sigma) + 2 mV

The magnitudes cover both thresholds of a symmetric pair and a residue common mode on either side of
the taps. The 2 mV is the ladder and kickback allowance of the design review. The ladder bench holds
the kick left at a sampling edge on its own row. Stage 1 adds 1.05 mV, because its sub-ADC samples the
moving input at 42 mV/ns and 25 ps is allowed for the skew between the comparator clock and the sampling
edge. The aperture bench gives up to 24 ps with the present comparator (ss_cold). The back-end sub-ADCs
latch on a held residue.

The mean at the taps includes the kick of each comparator into the bench's own 50 ohm source, which the
offset bench also shows. It is kept as a systematic term.

OTA draws
---------

The OTA deck holds 48 OTAs of each size, biased by kradc_bias from the bench bias mirror, in the
amplify phase (P2 high) with their inputs about VCMI. The CMFB node of each OTA is held through
100 Mohm at its output common mode minus (VCM - VBP), which is the voltage that Cs and Cc carry once
the switched loop has settled. Each OTA sits in a resistive loop of beta 0.1 (1 Mohm in, 9 Mohm back),
and two operating points, at 0 and 4 mV of drive, give its gain and offset from
vout = gain x (vin + offset), with vin and vout taken at its own pins.

A unity loop was not used, because it puts the inputs at VCM, 0.1 to 0.15 V above VCMI, where the input
pair loses its drain-source voltage. An open-loop DC sweep found no operating point at ss_cold, where
gmin and source stepping failed and the transient operating point stopped on a time step too small.
The loop keeps every output near VCM. An OTA fails the bench with a gain under 10 or an output common
mode more than 0.1 V from VCM.

The feedback factor is

    beta = Cu / (4 Cu + Cin)

Cu is measured by an AC run on one cap_cmim of each stage's size at the corner. Cin is the capacitance
of one OTA input with its open top-plate switch (kradc_sw, size 0.5), from a differential 100 MHz AC
current into the two inputs at the operating point, averaged over the draws of that size. Wires and
the plates' own parasitics are not counted, so the measured beta is an upper bound.

Draw counts
-----------

The standard error of a sigma taken from N draws is about 1 / sqrt(2 (N - 1)) of it: 15% for 24 draws
and 10% for 48. The comparator search costs 16 transients of 48 comparators, about 4 minutes on one
thread, and sets the run time. An OTA draw costs only a share of two operating points, so the OTAs get
twice the draws. At 24 draws, one standard error of the comparator sigma moves a stage's budget by
about 15 to 18 mV, so a figure within that of 0.4 V is not a clear pass or fail.

Results
-------

Each figure below is from ``signoff sim signoff/kradc.toml budget --corner CORNER`` on a copy of the
configuration with the budget bench added, on the cells of this tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Size-1 comparator mean and sigma at the taps (mV)
     - 6.83, 8.46
     - 4.33, 7.13
   * - Size-1 shift of the mean at +10 mV common mode (mV)
     - 12.10
     - 15.87
   * - Size-0.5 comparator mean and sigma at the taps (mV)
     - 4.42, 10.15
     - 2.46, 9.06
   * - Size-0.5 shift of the mean at +10 mV common mode (mV)
     - 10.17
     - 13.46
   * - Threshold error at 3 sigma, stage 1 and back end (mV)
     - 46.95, 47.03
     - 44.23, 45.09
   * - OTA offset sigma, size 2 and size 1 (mV)
     - 0.93, 1.37
     - 0.96, 1.37
   * - OTA input capacitance, size 2 and size 1 (fF)
     - 323, 167
     - 326, 169
   * - Unit caps, stages 1 to 3 (fF)
     - 59.8, 30.1, 19.9
     - 65.7, 33.0, 21.8
   * - Beta, stages 1 to 3
     - 0.106, 0.105, 0.081
     - 0.112, 0.110, 0.085
   * - ``residue_budget1_v`` (V)
     - 0.414
     - 0.403
   * - ``residue_budget2_v`` (V)
     - 0.428
     - 0.419
   * - ``residue_budget3_v`` (V)
     - 0.440
     - 0.430
   * - ``residue_budget_v`` (V)
     - 0.440
     - 0.430

A run took 6.8 minutes at tt and 6.4 minutes at ss_cold on one thread each, with the two corners running
side by side. The comparator deck took about 4.4 minutes and the OTA deck about 2.

The budget misses the 0.4 V range at every corner run. Against the plan's targets (26 mV of threshold
error for stage 1, beta about 0.15 to 0.2), the threshold error is near twice as large and beta about
half:

- The common-mode term of the two-pair StrongARM is 10 to 16 mV for a 10 mV common-mode step, as large
  as the whole offset sigma. The plan's 26 mV for stage 1 had no such term.
- The comparator sigma is 7 to 8.5 mV at size 1 and 9 to 10 mV at size 0.5 in these 24 draws, against
  6 and 8.5 mV. The offset bench's own 24 seeds at tt give 5.9 mV at size 1 (``signoff sim signoff/kradc.toml
  offset --corner tt --samples 24``), so part of the gap is the spread of a 24-draw estimate.
- The OTA input capacitance (about 325 fF at size 2 and 168 fF at size 1) is larger than 4 Cu in stages
  2 and 3, so beta is 0.08 to 0.11. Stage 3, with 20 fF caps, has the lowest beta and the worst budget.

Each millivolt of threshold error costs 4 mV of residue and each millivolt of OTA offset 9 to 12 mV.
Stage 3 at tt must come down by 40 mV. That takes 10 mV less threshold error, which is the whole
common-mode term, or a beta of 0.15 (24 mV less) together with 4 mV less threshold error. Stage 1 at tt
needs 3.6 mV less threshold error.

The OTA figures in the table above predate the later input-pair changes of kradc_ota. With the present
OTAs the budget bench gives OTA offset sigmas of 2.19 and 1.68 mV and input capacitances of 219 and 95 fF
at tt (size 2 and size 1), and betas of 0.131, 0.140 and 0.115 (run of the trial below, whose OTAs are
the present ones). The converter's results table in the README holds the present budget figures.

Comparator common-mode term
---------------------------

With one tail for both pairs of kradc_cmp, a common-mode step D of the residue raises the input pair's
overdrive by nearly D, while the threshold pair's stays. For square-law devices the flip point then moves
by about D x (threshold) / (input-pair overdrive). At the 250 mV threshold and about 0.2 V of overdrive
that is 12 mV for the 10 mV that the common-mode row allows. The term is systematic. The comparator alone
on nominal devices (no mismatch), in the budget bench's own sources, shows the same shift as the mismatch
draws: 12.1 mV at tt and 15.9 mV at ss_cold for size 1, against 12.10 and 15.87 mV in the draws.

Two changes cut the term. Longer and narrower input devices at the same gate area raise the overdrive,
and the shift falls as the length grows. A tail switch for each pair does more. The input pair's source
then follows its own common mode, and its tail switch takes up most of the step, so the input pair's
current and gm hardly change. The remaining 6 mV at tt hardly depends on the input devices' length.
Each row below is from a deck that holds the comparator alone on nominal devices and on the budget
bench's sources, with the flip search refined to 10 steps. Its decision delay is taken at 10 mV beyond each
variant's own flip point, from the clock's mid-point to an output's.

.. list-table::
   :header-rows: 1

   * - Input devices, tail switch
     - Mean at the taps, size 1, tt (mV)
     - Shift at +10 mV, size 1 and 0.5, tt (mV)
     - Shift at +10 mV, size 1 and 0.5, ss_cold (mV)
     - Decision, size 1 and 0.5, ss_cold (ns)
   * - 14 um x 0.6 um, one 8 um tail
     - 8.1
     - 12.1, 10.1
     - 15.9, 13.5
     - 0.485, 0.479
   * - 8.4 um x 1 um, one 8 um tail
     - 0.3
     - 10.0, 8.6
     - 13.1, 11.6
     -
   * - 5.6 um x 1.5 um, one 8 um tail
     - -5.9
     - 7.9, 7.1
     - 11.8, 10.6
     -
   * - 4.2 um x 2 um, one 8 um tail
     - -8.9
     - 6.0, 6.1
     - 9.8, 9.4
     -
   * - 14 um x 0.6 um, one 16 um tail
     - 14.3
     - 10.5, 9.1
     - 13.8, 12.0
     -
   * - 14 um x 0.6 um, one 4 um tail
     - 1.9
     - 14.5, 11.8
     - 18.4, 15.9
     -
   * - 14 um x 0.6 um, two 4 um tails
     - 5.6
     - 5.5, 6.3
     - 8.1, 8.9
     - 0.527, 0.499
   * - 14 um x 0.6 um, two 8 um tails
     - 10.7
     - 6.3, 6.8
     - 8.6, 9.4
     - 0.473, 0.471
   * - 10 um x 0.84 um, two 6 um tails
     - 3.6
     - 6.1, 6.8
     - 8.4, 9.1
     - 0.508, 0.521
   * - 8.4 um x 1 um, two 4 um tails
     - 0.1
     - 6.0, 6.6
     - 8.0, 8.9
     - 0.558, 0.574
   * - 8.4 um x 1 um, two 6 um tails
     - 0.9
     - 6.4, 6.8
     - 8.5, 9.1
     - 0.530, 0.558

The mean at the taps is the kick into the bench's 50 ohm source, and it falls with the longer devices.
The split tail costs decision time, because each tail switch carries the current of one pair alone.
The aperture bench reads about 10% less than this scratch deck (0.436 ns for the shared tail at ss_cold),
so a variant must stay near 0.53 ns here to hold the 0.5 ns row.

A kradc_cmp with 8.4 um x 1 um input devices on two 6 um tail switches, one for each pair, was tried.
Against the shared tail, the budget bench's comparator deck (24 draws, seed 11, tt) gives:

.. list-table::
   :header-rows: 1

   * - Input devices, tail switch
     - Size-1 mean, shift, sigma (mV)
     - Size-0.5 mean, shift, sigma (mV)
     - Threshold error, stage 1 and back end (mV)
   * - 14 um x 0.6 um, one 8 um tail
     - 6.83, 12.10, 8.46
     - 4.42, 10.17, 10.15
     - 46.95, 47.03
   * - 14 um x 0.6 um, two 4 um tails
     - 6.58, 5.63, 11.23
     - 5.50, 6.35, 6.88
     - 48.54, 34.51
   * - 8.4 um x 1 um, two 4 um tails
     - 1.02, 6.10, 9.65
     - 1.54, 6.65, 6.21
     - 38.71, 28.82
   * - 10 um x 0.84 um, two 6 um tails
     - 4.52, 6.19, 10.64
     - 3.29, 6.73, 6.47
     - 45.27, 31.43
   * - 8.4 um x 1 um, two 6 um tails
     - 1.88, 6.46, 10.09
     - 1.79, 6.87, 6.29
     - 41.23, 29.55

A split-tail comparator has one device more, so its draws are not the shared tail's. The change of
sigma between the two kinds (up by a fifth at size 1, down by a third at size 0.5) therefore mixes the
geometry with the draws. Only the split-tail rows share their draws. The two 4 um tails give the lowest
threshold error but a decision of about 0.50 ns at ss_cold (0.558 ns in the deck above), so the 6 um tails
were the ones tried in the benches.

The trial, against the cells as they are, is in the table below. The shared-tail budgets are those of the
converter's results table (kradc, Results), as are its skew and kickback figures. Its shifts are the
budget bench's at tt and ss_cold on that cell, and its decision time and static trip at ss_cold are from
an aperture run on that cell stopped after the decision. Its static trip at tt is from Stage-1 sampling
skew, section Results.

.. list-table::
   :header-rows: 1

   * - Figure
     - Shared tail, 14 um x 0.6 um
     - Split tail, 8.4 um x 1 um
     - Command
   * - ``residue_budget_v`` at tt, ss_cold, ss_hot, ff_cold (V)
     - 0.440, 0.428, 0.424, 0.477
     - 0.417, 0.398, 0.409, 0.437
     - ``signoff sim signoff/kradc.toml budget --corner CORNER -j 1``
   * - Shift at +10 mV common mode, size 1 and 0.5, tt (mV)
     - 12.10, 10.17
     - 6.46, 6.87
     - the same, tt
   * - Shift at +10 mV common mode, size 1 and 0.5, ss_cold (mV)
     - 15.87, 13.46
     - 8.56, 9.34
     - the same, ss_cold
   * - ``offset_sigma_mv``, 40 draws at tt (mV)
     - 6.06
     - 7.23
     - ``signoff sim signoff/kradc.toml offset --corner tt --samples 40 -j 1``
   * - ``decision_ns`` at tt and ss_cold (ns)
     - not run, 0.436
     - 0.305, 0.489
     - ``signoff sim signoff/kradc.toml aperture --corner CORNER -j 1``
   * - ``sample_skew_ps`` at tt (ps)
     - 16.0
     - 30.3
     - the same, tt
   * - Static trip of the +50 mV comparator, tt and ss_cold (mV)
     - 60.7, 58.4
     - 54.6, 53.7
     - the same
   * - ``ladder_kickback_mv`` at tt and ss_cold (mV)
     - 0.023, 0.023
     - 0.015, 0.016
     - ``signoff sim signoff/kradc.toml ladder --corner CORNER -j 1``
   * - Gate capacitance of one input, size 1, clock low and high, tt (fF)
     - 23.3, 105.8
     - 17.4, 104.6
     - AC current at 100 MHz
   * - Gate capacitance of one input, size 0.5, clock low and high, tt (fF)
     - 12.0, 53.2
     - 9.1, 52.9
     - the same
   * - Clock load of one comparator, tt (fF)
     - 18.0
     - 26.0
     - the same

The gate capacitance that a comparator puts on a residue line or a tap is from a 100 MHz AC current into
one input at its operating point, with the clock held low (tail off) and high (decided). The longer
devices have less overlap, so the clock-low figure falls by a quarter and the decided one by 1%. The two
6 um tails add 50% of gate to the clock load (18.0 fF to 26.0 fF a comparator at tt, from the same AC
measurement on CK), which the clock generator's phases would drive in every bank. The clock bench was
not run with this load.

This split-tail comparator was not kept. It met the budget at ss_cold only, left the decision at
ss_cold 11 ps inside its 0.5 ns row, nearly doubled the sampling skew at tt, raised the offset sigma over
the 6 mV design target, and added 44% to the clock load of every comparator bank. Stage 1 was then the
worst stage at every corner (0.417 V at tt), set by three times its 10.1 mV sigma in the 24 draws and
52 mV of OTA offset over beta. It is attempt 1 in the table below.

Latch offset
------------

The comparator's offset does not come mostly from its input pairs. On the nominal deck of the section
above, a 10 mV source in series with the gate of one device moves the flip point at the +250 mV
threshold by the amounts below (split tail, 10 um x 0.84 um inputs and a 3 um x 0.3 um latch NMOS, tt).
The threshold sigma of each device is the kit's, 3.9 mV um over the root of the gate area for an LV NMOS
and 2.2 mV um for an LV PMOS.

.. list-table::
   :header-rows: 1

   * - Device
     - Flip move for 10 mV, size 1 and 0.5 (mV)
     - Threshold sigma of one device, size 1 (mV)
   * - Input device on the conducting side (XM1)
     - 13.1, 13.3
     - 1.35
   * - Latch NMOS (XM5)
     - 9.8, 9.2
     - 4.11
   * - Tail switch (XM0A)
     - 4.3, 2.8
     - 5.41
   * - Latch PMOS (XM7)
     - 2.9, 3.6
     - 4.31
   * - Precharge of DA (XM11)
     - 0.1, 0.0
     - 8.6

At a 250 mV threshold each pair is nearly steered to one side, so the input pairs hand little gain to DA
and DB before the latch NMOS pair starts to regenerate. Its mismatch then reaches the input almost one
to one, whatever its length, and is the largest term. The tail switches of a split tail come next,
because a current ratio between the two pairs moves the flip point by that ratio times the pairs'
steered current over their slope. That term falls as the pairs' overdrive rises, which is why the split
tail raised the size-1 sigma and not the size-0.5 one. A latch NMOS of 5.3 um x 0.3 um keeps the 1.6
um2 of the former 4 um x 0.4 um pair and decides about 25 ps sooner at ss_cold.

On the same deck at ss_cold, the decision of a size-1 comparator at 10 mV beyond its own flip point was
0.491 ns with the shared tail, 0.503 ns with the 3 um x 0.3 um latch, 0.520 ns at 5.3 um x 0.3 um,
0.531 ns at 6.5 um x 0.3 um and 0.545 ns at 4 um x 0.4 um (all split tails with 10 um x 0.84 um inputs).
The aperture bench reads 8 to 11% less than this deck, so 0.53 ns is as slow as a variant can be.

Attempts
--------

Each attempt changed kradc_cmp alone, for every bank. The figures are ``residue_budget_v`` with the
worst stage in parentheses, from ``signoff sim signoff/kradc.toml budget --corner CORNER --out FOLDER -j
1`` at tt and ff_cold, the worst corner. The shared tail is the cell before attempt 1.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change to kradc_cmp
     - tt (V)
     - ff_cold (V)
     - Threshold error at tt, stage 1 and back end (mV)
   * - none
     - shared 8 um tail, 14 um x 0.6 um inputs, 4 um x 0.4 um latch NMOS
     - 0.440 (1)
     - 0.477 (1)
     - 46.95, 47.03
   * - 1
     - two 6 um tails, 8.4 um x 1 um inputs
     - 0.417 (1)
     - 0.437
     - 41.23, 29.55
   * - 2
     - two 4 um tails, 10 um x 0.84 um inputs, 3 um x 0.3 um latch NMOS
     - 0.418 (1)
     - 0.431 (1)
     - 41.52, 35.59
   * - 3
     - as attempt 2 with a 5.3 um x 0.3 um latch NMOS
     - 0.409 (1)
     - 0.424 (1)
     - 39.15, 31.97

The comparator deck of the budget bench gives these terms for attempts 2 and 3 (mean at the taps, shift
at +10 mV common mode and the larger sigma, in mV):

.. list-table::
   :header-rows: 1

   * - Attempt, corner
     - Size 1
     - Size 0.5
   * - 2, tt
     - 3.42, 5.92, 9.85
     - 3.77, 6.65, 7.73
   * - 2, ff_cold
     - 7.21, 6.65, 9.16
     - 5.35, 6.85, 6.96
   * - 3, tt
     - 2.77, 5.71, 9.35
     - 3.25, 6.48, 6.75
   * - 3, ff_cold
     - 6.27, 6.48, 9.01
     - 4.62, 6.58, 6.21

Attempt 2 failed because its small latch NMOS set the sigma. The back-end stages came to 0.379 and
0.386 V at tt, but stage 1 rose with its 9.9 mV sigma. Attempt 3 restored the latch area, and every
stage gained 6 to 15 mV. Stages 2 and 3 meet the range at both corners (0.364 and 0.372 V at tt, 0.366
and 0.375 V at ff_cold). Stage 1 misses by 8.5 mV at tt and 24 mV at ff_cold, where its mean at the taps
is 6.3 mV. Its OTA term (6.8 mV over a beta of 0.131 at tt, 6.6 mV over 0.120 at ff_cold) is 52 to 55
mV of it.

The cell of attempt 3 is kept. It lowers every stage's budget, and its two tails keep the 8 um of clock
gate of the shared tail, so the clock load of one comparator stays at 18.0 fF at tt (100 MHz AC current
into CK, clock high). Its decision on the nominal deck is 0.313 ns at tt against 0.299 ns.

Present comparator
------------------

The rows that a comparator change must hold, for the shared tail (the converter's results table, kradc,
Results) and for the kept cell:

.. list-table::
   :header-rows: 1

   * - Figure
     - Shared tail
     - Kept cell
     - Command
   * - ``decision_ns`` at tt and ss_cold (ns)
     - 0.260, 0.436
     - 0.281, 0.460
     - ``signoff sim signoff/kradc.toml aperture --corner CORNER --out FOLDER -j 1``
   * - ``sample_skew_ps`` at tt and ss_cold (ps)
     - 0.8, 8.6
     - 12.1, 23.6
     - the same
   * - Static trip of the +50 mV comparator, tt and ss_cold (mV)
     - 60.7, 58.4
     - 54.1, 53.7
     - the same
   * - ``offset_sigma_mv`` at tt (mV)
     - 6.06 over 40 draws
     - 5.63 over 8 draws (-3.7 to 11.3 mV)
     - ``signoff sim signoff/kradc.toml offset --corner tt --samples 8 --out FOLDER -j 1``
   * - ``residue_budget_v`` at tt, ss_cold, ss_hot and ff_cold (V)
     - 0.440, 0.428, 0.424, 0.477
     - 0.410, 0.410, 0.405, 0.426
     - ``signoff sim signoff/kradc.toml budget --corner CORNER --out FOLDER -j 1``
   * - ``ladder_kickback_mv`` at tt (mV)
     - 0.023
     - 0.017
     - ``signoff sim signoff/kradc.toml ladder --corner tt --out FOLDER -j 1``

The later aperture delay moves the sampling skew up by 11 to 15 ps. The budget bench now allows 25 ps of
it (1.05 mV at stage 1), so its stage-1 figures are 1.6 to 1.7 mV higher than those of attempt 3 above.

Stage 1 is the worst stage at every corner and the only one over the range. To close it at tt it needs
2.5 mV less threshold error, about 0.8 mV less comparator sigma, or a stage-1 beta of 0.163 in place of
0.131. At ff_cold it needs 6.5 mV less threshold error, and its mean at the taps (6.3 mV) and its sigma
(9.0 mV) are both larger there. A latch NMOS of more area lowers the sigma, at about 12 ps of decision at
ss_cold on the nominal deck for each added 0.4 um2. Twice the present area would cut the latch term from
about 4.5 to 3.2 mV of sigma and cost about 45 ps, more than the 40 ps left under the decision row.
