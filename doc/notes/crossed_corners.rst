Crossed corners
===============

The four sign-off corners pair slow transistors with the lowest supply and fast transistors with the
highest, and move the passives with the transistors. The specification allows 1.08 to 1.32 V and -40 to
85 C in any combination, and the kit's resistors, MIM capacitors and HBTs have their own wcs and bcs
corners. Before the sign-off corners count as closed, the shortest bench of each block is run once, outside
CI, at the crossings below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd, cap_cmim, HBT
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - tt_wcs
     - tt
     - 1.2 V
     - 27 C
     - wcs
   * - tt_bcs
     - tt
     - 1.2 V
     - 27 C
     - bcs

The passives of the two transistor crossings follow the sign-off corners of the same process (wcs with ss,
bcs with ff).

Running the crossings
---------------------

``make crossed`` runs every bench below at every crossing, two simulations at a time. It calls
benches/crossed.py, which writes build/work/crossed/crossed.toml and then runs, for each bench and corner::

   signoff sim build/work/crossed/crossed.toml BENCH --corner CORNER -j 1 --out build/work/crossed/BENCH/CORNER

The configuration includes signoff/kradc.toml and adds the four corners and the bias bench, so the
project's decks, cells and rows are used exactly as CI uses them, and every row is judged at the new
corner. The locked limits and the project's configuration are not touched. You can run a subset with
``python3 benches/crossed.py --bench gain,loop --corner ff_hot_low``. Each run leaves a log beside its
folder (build/work/crossed/BENCH/CORNER.log) with the command, the state of cells/ when it started and
everything that signoff printed, and build/work/crossed/summary.md collects the latest run of each pair.
The script exits non-zero when any run misses a row or prints no figure.

The whole set takes five to six core-hours, about three hours on two cores, most of it in the gain, loop,
clkgen and aperture benches (9 to 20 minutes each at a crossing on this machine). The converter benches
(adc, startup and settle, 20 to 60 minutes each) are not part of the set.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Options
   * - kradc_sw, kradc_boot
     - switch
     -
   * - kradc_calmux
     - calmux
     -
   * - kradc_ladder
     - ladder
     -
   * - kradc_clkgen
     - clkgen
     -
   * - kradc_cmp
     - offset
     - ``--samples 5``
   * - kradc_ota
     - gain, loop
     -
   * - stage-1 comparators and clock generator
     - aperture
     -
   * - kradc_bias
     - bias (benches/bias.sp)
     -

Bias start-up bench
-------------------

No other bench runs kradc_bias alone, so benches/bias.sp ramps the supply in 50 ns and feeds IBIAS from
the kit PMOS mirror of benches/bias_source.inc on the same ramp, through a 0 V source that senses the
current delivered into the pin. Each bias line carries a 30 fF wire estimate. The run lasts 48 periods of
25 ns after the ramp, as the startup bench does. The settled current is the mean of the last 8 periods, and
bias_start_clocks is the time from the end of the ramp to the last exit from a 1% band around it. The
figure is refused when the settled current lies outside 18 to 22 uA, when it differs from the mean of the
8 periods before by more than 0.1%, when it left the band within the last 8 periods, or when the record
ends early. No row names the bias block alone, so benches/crossed.py holds bias_start_clocks to the 32
clocks of the start-up row and fails a missing figure.

Three copies of a run deck were made to fail, and each printed ``bias_start_clocks = nan``: the bench's
reference at 0 A (the block at zero current, 0.0008 uA delivered), the transient cut to 900 ns, and the
mirror supply dropped by 10% at 1.1 us (1.5% drift).

Results
-------

Every figure is from the schematic, with the cells as they stood at the time of the run (see "Cell state"
below). A dash means that the bench was not run at that corner.

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - tt_wcs
     - tt_bcs
   * - boot_r_ohm
     - 100 ohm
     - 47.8
     - 76.6
     - 58.5
     - 62.2
   * - boot_r_var_ohm
     - 30 ohm
     - 5.35
     - 8.55
     - 6.39
     - 7.25
   * - boot_stress_v
     - 1.42 V
     - 1.411
     - 1.137
     - 1.274
     - 1.274
   * - sw_r_ohm
     - 1500 ohm
     - 337
     - 287
     - 307
     - 307
   * - vrefp_r_ohm
     - 1000 ohm
     - 946
     - 431
     - 617
     - 617
   * - vrefn_r_ohm
     - 1000 ohm
     - 250
     - 465
     - 343
     - 343
   * - cal_settle_mv
     - 0.1 mV
     - 0
     - 0.0004
     - 0
     - 0.0001
   * - ladder_kickback_mv
     - 0.1 mV
     - 0.0194
     - \-
     - \-
     - \-
   * - gap12_ns, gap21_ns
     - 0.25 ns
     - 0.353, 0.364
     - 0.366, 0.374
     - \-
     - \-
   * - offset_sigma_mv, 5 draws
     - 12 mV
     - 6.08
     - 8.03
     - 6.81
     - 6.78
   * - ota_gain_db
     - 40 dB
     - 50.5
     - no figure (unmet)
     - \-
     - \-
   * - dm_phase_margin_deg, cm_phase_margin_deg
     - 60 deg, 45 deg
     - no figure (unmet)
     - 93.1, 102.0
     - \-
     - \-
   * - sample_skew_ps, decision_ns
     - +-50 ps, 0.5 ns
     - \-
     - \-
     - \-
     - \-
   * - bias_start_clocks (bias_ua)
     - 32 clocks (the script's)
     - 2.3 (20.5 uA)
     - 0.7 (20.2 uA)
     - 1.9 (20.3 uA)
     - 1.6 (20.3 uA)

The bias bench was also run at two sign-off corners for comparison: 3.2 clocks (19.1 uA) at ss_cold and
1.7 clocks (20.3 uA) at tt (``signoff sim build/work/crossed/crossed.toml bias --corner ss_cold -j 1 --out
build/work/crossed/bias_locked/ss_cold``). So the bias block alone starts within 4 clocks at -40 C and
both supplies with the present start-up devices.

The two switch rows with the least margin are boot_stress_v at ss_cold_high (1.411 V against
1.42 V, because the boosted gate follows the 1.32 V supply) and vrefp_r_ohm at ss_cold_high (946 ohm
against 1000 ohm). The offset sigma from five draws is itself uncertain by about a third, so it only shows
that no crossing breaks the comparator. The five draws use the same seeds at every crossing, and their mean
is 8.8, 10.5, 11.4 and 8.6 mV (in the order of the table), about three standard errors above zero. So the
comparator at the +250 mV threshold may carry a systematic offset, which no row holds and which the
40-draw run at tt can confirm.

Failures
--------

OTA gain at ff_hot_low
  The gain bench printed no figure, because the stage-1 residue spanned only -0.375 to +0.376 V against
  the +-0.38 V that the row asks for. Its least segment gain was 39.94 dB, centred at -0.33 V, and 40.95 dB
  at +0.33 V, against 44.8 dB at mid-scale. The output common mode sat 58 to 78 mV above VCM at the
  sampling instants. A DC copy of the stage-1 OTA with the bias block at ff_hot_low (outputs forced, the
  CMFB node set for zero common-mode current, device operating points read from PSP) shows the PMOS
  cascode of the rising output leaving saturation: XM5 has 81 mV across it against a saturation voltage
  of 167 mV with the common mode at 0.67 V and -0.38 V out, and 141 mV against 162 mV with the common mode
  at VCM. The PMOS loads XM7 and XM9 sit at the edge (155 mV against 150 mV) even at mid-scale, and the
  tail XM0 is at 110 mV against 174 mV. At 1.08 V the PMOS stack has too little room above a
  0.79 V output, and the high common mode takes another 70 mV of it. The first things to look at are the
  output common-mode error in this bench and the drain voltage that RLOAD gives the loads at 1.08 V.

Loop margins at ss_cold_high
  The loop bench printed no margin, because every loop gain read -219 dB at 100 kHz. The switched
  transient was healthy (output common modes 0.601 V in all three stages), and the gain bench at the same
  corner reads 50.5 dB, so the OTA works there. The held operating point is what fails: in the run log
  both operating points after the transient fall through dynamic gmin, true gmin and source stepping to
  ngspice's transient operating point, whose result holds the supply at 0 V (a copy of the run deck that
  skips the transient and prints the operating point reads v(vdd) = 0, VBN 11 mV and the outputs at
  0.36 V). The first held operating point of that copy converges through dynamic gmin stepping with the
  bias running (VBN 0.384 V, outputs 0.62 V, CMFB node 0.790 V), and the second pass fails again. The
  sign-off ss_cold runs show the same "no crossover", which is likely the same failure. This is a fault
  of the bench at -40 C, not of the OTA, and the bench has to refuse an operating point that did not
  converge rather than measure it.

Both diagnostic decks are scratch copies under build/work/crossed/diag, run from that folder with the
run folder's .spiceinit and cells.spice beside them:

- ``ROOT=/work/main ngspice -b loop_op_ss_cold_high.sp`` is the loop run deck of ss_cold_high with the
  transient and its measures replaced by the values that the run printed (sp1 to oc3), stopped after the
  second held operating point with the bias and stage-1 nodes printed.
- ``ROOT=/work/main ngspice -b ota_dc_ff.sp`` holds kradc_bias, the bench mirror and one kradc_ota
  (``size=2``, amplify phase) at ff_hot_low. Both inputs sit at VCMI, the outputs are forced to the
  common mode and residue set by ``.param cm vod``, a DC sweep of the CMFB node finds zero common-mode
  current, and the operating point prints vds, vdss and ids of XM0 to XM10. It was run at cm 0.6 and
  0.67 V and vod 0, -0.33 and -0.38 V.

Not run
-------

The runs above took about 110 core-minutes, gain, loop and clkgen alone 9 to 20 minutes each. The
following were left out to hold the cost there, and are open:

- aperture at every crossing (about 13 minutes a run at tt),
- gain and loop at tt_wcs and tt_bcs,
- ladder and clkgen at tt_wcs and tt_bcs, and ladder at ff_hot_low,
- the adc, startup and settle benches, which run the whole converter for 20 to 60 minutes each.

Cell state
----------

Other cells changed while these runs were made. kradc_boot and kradc_calmux were split so that their plate
devices moved into kradc_mdac1_core, a second start-up device (XMSUC) was added to kradc_bias, and
kradc_ota took parameters for its input pair and NMOS cascodes, which kradc_mdac sets for the back end.
Every run's log records ``git diff --stat -- cells/`` at its start, and four states were used.

.. list-table::
   :header-rows: 1

   * - State
     - Cells against HEAD
     - Runs
   * - A
     - kradc_boot, kradc_calmux and kradc_mdac1 changed, kradc_mdac1_core added (3 files changed, 14
       insertions, 82 deletions)
     - calmux, gain and loop at ss_cold_high
   * - B
     - as A, with XMSUC in kradc_bias (4 files changed, 29 insertions, 84 deletions)
     - switch at every crossing, calmux and offset at the other three, gain at ff_hot_low, ladder at
       ss_cold_high
   * - C
     - as B, with kradc_ota and kradc_mdac changed (6 files changed, 39 insertions, 89 deletions)
     - clkgen at ss_cold_high and ff_hot_low, loop at ff_hot_low
   * - D
     - as C, with XMSUC now in HEAD (5 files changed, 34 insertions, 87 deletions)
     - offset at ss_cold_high, bias at every crossing

kradc_ota's new parameters default to the earlier sizes, and the gain and loop benches place the OTA
without them, so those benches ran the same OTA in every state. The switch bench first stopped at
ss_cold_high with 'Too many parameters for subcircuit type "kradc_calmux"', because the cell's ports had
changed before its bench did, and it was run again a quarter of an hour later.
