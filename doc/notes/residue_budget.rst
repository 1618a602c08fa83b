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

The threshold error of a comparator size at 3 sigma is

    |mean at the taps| + |shift of the mean at +10 mV| + 3 x (larger sigma) + 2 mV

The magnitudes cover both thresholds of a symmetric pair and a residue common mode on either side of
the taps. The 2 mV is the ladder and kickback allowance of the design review. The ladder bench holds
the kick left at a sampling edge on its own row. Stage 1 adds 0.63 mV, because its sub-ADC samples the
moving input and about 15 ps of skew between the comparator clock and the sampling edge remains at
42 mV/ns. The back-end sub-ADCs latch on a held residue.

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
