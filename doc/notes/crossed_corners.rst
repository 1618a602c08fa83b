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
benches/crossed.py, which writes build/work/crossed/crossed.toml and crossed_core.toml and then runs, for
each bench and corner::

   signoff sim build/work/crossed/crossed.toml BENCH --corner CORNER -j 1 --out build/work/crossed/BENCH/CORNER

The first configuration includes signoff/kradc.toml and adds the four corners and the bias bench. The
second includes signoff/kradc_mdac1_core.toml with the same corners, so the drawn core's settle bench runs
on the netlist extracted from build/gds/kradc_mdac1_core.gds (``make crossed`` draws it first). The project's
decks, cells and rows are used exactly as CI uses them, and every row is judged at the new corner. The
locked limits and the project's configurations are not touched. You can run a subset, or more at a time
(at most six), with ``python3 benches/crossed.py --bench gain,loop --corner ff_hot_low -j 4``. Each run
leaves a log beside its folder (build/work/crossed/BENCH/CORNER.log) with the command, the state of cells/
when it started and everything that signoff printed, and build/work/crossed/summary.md collects the
latest run of each pair. The script exits non-zero when any run misses a row or prints no figure.

The whole set takes about 4.2 core-hours, 43 minutes at six simulations at a time on this machine. The
aperture bench is the longest (14 to 26 minutes at a crossing), then gain, loop and the back-end bench
(8 to 13 minutes). The converter benches (adc, startup and settle, 20 to 60 minutes each) are not part of
the set.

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
   * - kradc_mdac (stages 2 and 3)
     - backend
     -
   * - kradc_mdac1_core, extracted
     - core (the settle bench of kradc_mdac1_core)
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

Every figure below is from one call of ``python3 benches/crossed.py -j 6`` with the benches listed
longest first, which ran all 44 pairs on the cells of commit b0a29c0 with no change in cells/ (sha1 of
``cells/*.spice`` 37c49288d59d, the same in every log). The core's figures are from the layout of the
same commit, extracted, and all others from the schematic.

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
     - 0.0142
     - 0.0192
     - 0.0190
     - 0.0155
   * - gap12_ns, gap21_ns
     - 0.25 ns
     - 0.408, 0.422
     - 0.422, 0.434
     - 0.429, 0.441
     - 0.426, 0.439
   * - offset_sigma_mv, 5 draws
     - 12 mV
     - 4.72
     - 6.50
     - 5.40
     - 5.38
   * - ota_gain_db
     - 40 dB
     - 49.0
     - no figure (unmet)
     - 45.2
     - 45.5
   * - dm_phase_margin_deg, cm_phase_margin_deg
     - 60 deg, 45 deg
     - 88.1, 84.7
     - 89.8, 100.8
     - 88.5, 88.5
     - 89.0, 98.0
   * - sample_skew_ps, decision_ns
     - +-50 ps, 0.5 ns
     - 28.1, 0.281
     - 4.7, 0.287
     - 13.5, 0.280
     - 11.2, 0.280
   * - bias_start_clocks (bias_ua)
     - 32 clocks (the script's)
     - 2.6 (20.5 uA)
     - 1.0 (20.2 uA)
     - 2.1 (20.3 uA)
     - 1.9 (20.3 uA)
   * - backend_error_mv
     - 0.38 mV
     - 0.299
     - 0.721 (unmet)
     - 0.438 (unmet)
     - 0.511 (unmet)
   * - settle_ns of the extracted core
     - 11 ns
     - 9.81
     - 14.02 (unmet)
     - 11.37 (unmet)
     - 12.39 (unmet)

Every block gives its figures at every crossing but the OTA at ff_hot_low, and every row but three is
met. The two switch rows with the least margin are boot_stress_v at ss_cold_high (1.411 V against
1.42 V, because the boosted gate follows the 1.32 V supply) and vrefp_r_ohm at ss_cold_high (946 ohm
against 1000 ohm). The bias block starts within 3 clocks at every crossing, with VCMI at 0.420 V
(ff_hot_low) to 0.601 V (ss_cold_high), and the loop bench's held common modes lie within 6 mV of VCM
in all three stages.

The offset sigma from five draws is itself uncertain by about a third, so it only shows that no crossing
breaks the comparator. The five draws use the same seeds at every crossing, and their mean is 3.5, 7.6,
5.9 and 4.1 mV (in the order of the table), against 8.8 to 11.4 mV with the shared-tail comparator of
commit 68436d7. The sampling skew is largest at ss_cold_high (28.1 ps, an 85.3 ps aperture after CK1 less
a 57.1 ps CK1 lead) and smallest at ff_hot_low (4.7 ps).

Failures
--------

OTA gain at ff_hot_low
  The gain bench prints no figure, because the stage-1 residue spans only -0.377 to +0.378 V against the
  +-0.38 V that it asks for. Within that span the least segment gain is 40.33 dB, centred at -0.33 V, and
  40.76 dB at +0.33 V, against 43.06 dB at mid-scale, and the output common mode lies up to 50 mV above
  VCM at the sampling instants. On the cells of commit 68436d7 the same run gave the same span and a least
  segment of 39.85 dB. A DC copy of the stage-1 OTA at ff_hot_low on those cells showed the PMOS cascode
  of the rising output leaving saturation (92 mV across XM5 against a saturation voltage of 167 mV at a
  0.66 V common mode and -0.377 V out), with the PMOS loads at the edge even at mid-scale. At 1.08 V the
  PMOS stack has too little room above the 0.85 V that the high output reaches, and the common mode above
  VCM takes part of it. That copy was not rerun on the present cells.

Stage-1 settling at ff_hot_low, tt_wcs and tt_bcs
  The extracted core settles in 14.02, 11.37 and 12.39 ns against 11 ns, and meets the row only at
  ss_cold_high (9.81 ns). The row is already unmet at the sign-off corners (11.87 ns at tt and 14.23 ns at
  ss_hot), and these crossings add no worse case than ss_hot. The two tt crossings differ only in the
  passives (rppd, MIM and HBT), and the kit's corner library makes the MIM capacitance 10% larger at wcs
  and 10% smaller at bcs. The smaller caps settle 1.0 ns slower and leave the held stage-1 common mode
  25 mV from VCM against 13 mV, which fits a feedback factor and a CMFB division that fall as the caps
  shrink against the fixed device and wiring capacitance. No run separated the two.

Back-end gain error at ff_hot_low, tt_wcs and tt_bcs
  backend_error_mv is 0.721, 0.438 and 0.511 mV against 0.38 mV, with stage-2 gains of 3.62, 3.78 and
  3.73. The row is already unmet at the sign-off corners (0.465 mV at tt and 0.723 mV at ss_hot), and
  ff_hot_low gives about the figure of ss_hot. Here too the bcs caps give the larger error.

Each of the three rows is on the pending list at the sign-off corners, and the crossings are listed
there under crossed_corners. The runs that missed a row are also the cases in which benches/crossed.py
reported FAIL, so its verdict was seen to fail for the gain, back-end and core benches. The ladder, clkgen
and bias figures were made to fail in copies of run decks on earlier cells (see "Earlier runs").

Not run
-------

The adc, startup and settle benches, which run the whole converter for 20 to 60 minutes each, are not
part of the set and were not run at the crossings. Neither were the residue budget (a command bench that
combines the comparator and OTA draws) or the correction logic's stream bench, which has no corners.

Earlier runs
------------

The set was first run on the cells of commit 68436d7 and on four earlier states of the cells, without the
back-end and core benches. Those runs found two faults. The aperture bench printed no skew at tt_bcs,
because the first point of its static trip search lay 0.23 mV from the trip point, where the comparator
had not decided when the run ended. The bench now stops its search runs 4.5 ns after CK1 rises and reads
the decision there (see the note "Stage-1 sampling skew"). The loop bench printed no margin at
ss_cold_high, because its held operating point fell back to ngspice's transient operating point with the
supply at 0 V, and it now holds the bias lines at their transient values. In those runs the ladder bench
printed ``kickback_mv = 43.1`` with every ladder segment 100 times longer, and the clkgen bench printed no
gap with its transient cut before the third fall of p1, in copies of the tt_wcs run decks. Since then
kradc_cmp has moved to a tail switch for each pair, kradc_clkgen to its later gap buffers and kradc_ota to
its P2E port, and every figure of the table above replaces those runs.
