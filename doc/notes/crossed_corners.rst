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

The whole set takes about four core-hours, two hours on two cores, most of it in the gain, loop, clkgen
and aperture benches (6 to 20 minutes each at a crossing on this machine). The converter benches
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

Every figure is from the schematic. The switch, calmux and offset figures and ladder at ss_cold_high come
from runs in earlier states of the cells (see "Cell state" below), but the cells that those benches place
are the same at commit 68436d7. Every other figure is from a run on the cells of commit 68436d7,
with no change in cells/ (sha1 of ``cells/*.spice`` add9ac232584), made with ``python3 benches/crossed.py
--bench BENCH --corner CORNER``. Its log is build/work/crossed/BENCH/CORNER.log.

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
     - 0.0254
     - 0.0257
     - 0.0208
   * - gap12_ns, gap21_ns
     - 0.25 ns
     - 0.353, 0.364
     - 0.366, 0.374
     - 0.372, 0.382
     - 0.369, 0.379
   * - offset_sigma_mv, 5 draws
     - 12 mV
     - 6.08
     - 8.03
     - 6.81
     - 6.78
   * - ota_gain_db
     - 40 dB
     - 49.1
     - no figure (unmet)
     - 45.3
     - 45.5
   * - dm_phase_margin_deg, cm_phase_margin_deg
     - 60 deg, 45 deg
     - 88.2, 85.0
     - 89.9, 101.2
     - 88.6, 88.9
     - 89.1, 98.2
   * - sample_skew_ps, decision_ns
     - +-50 ps, 0.5 ns
     - 29.8, 0.258
     - 8.5, 0.270
     - 17.3, 0.260
     - 5.8 (after the bench fix below), 0.260
   * - bias_start_clocks (bias_ua)
     - 32 clocks (the script's)
     - 2.6 (20.5 uA)
     - 1.0 (20.2 uA)
     - 2.1 (20.3 uA)
     - 1.9 (20.3 uA)

The bias bench was also run at two sign-off corners in state D for comparison: 3.2 clocks (19.1 uA) at
ss_cold and 1.7 clocks (20.3 uA) at tt (``signoff sim build/work/crossed/crossed.toml bias --corner
ss_cold -j 1 --out build/work/crossed/bias_locked/ss_cold``). With the replicas of commit 68436d7 the
block starts within 3 clocks at every crossing, and VCMI settles at 0.420 V (ff_hot_low) to 0.601 V
(ss_cold_high).

The two switch rows with the least margin are boot_stress_v at ss_cold_high (1.411 V against
1.42 V, because the boosted gate follows the 1.32 V supply) and vrefp_r_ohm at ss_cold_high (946 ohm
against 1000 ohm). The offset sigma from five draws is itself uncertain by about a third, so it only shows
that no crossing breaks the comparator. The five draws use the same seeds at every crossing, and their mean
is 8.8, 10.5, 11.4 and 8.6 mV (in the order of the table), about three standard errors above zero. So the
comparator at the +250 mV threshold may carry a systematic offset, which no row holds and which the
40-draw run at tt can confirm.

The sampling skew stays within 30 ps at every crossing that gives a figure. Its largest value is at
ss_cold_high (29.8 ps, a 73.1 ps aperture after CK1 less a 43.3 ps CK1 lead), and it is smallest at
ff_hot_low (8.5 ps). The static trip point of the +50 mV comparator lies at 59.3 to 61.2 mV.

The loop bench printed no margin at ss_cold_high on the cells of state A, because its held operating point
fell back to ngspice's transient operating point with the supply at 0 V. The bench now holds the bias
lines at their transient values for the operating point. On the cells of commit 68436d7 the held common
modes at ss_cold_high are 0.601 V in all three stages with the CMFB nodes at 0.790 V, as in the switched
run, and both margins are met.

The ladder and clkgen figures were also made to fail, in copies of the tt_wcs run decks. With every
ladder segment 100 times longer, the ladder bench printed ``kickback_mv = 43.1`` against the 0.1 mV row.
With the clkgen transient cut to 67 ns, before the third fall of p1, it printed no value for gap12_ns.
The first aperture run at tt_bcs, the gain run at ff_hot_low (see "Failures" below) and the loop run of state A
at ss_cold_high are the refused cases of the other three benches.

Failures
--------

Sampling skew at tt_bcs
  The aperture bench printed ``sample_skew_ps = nan``, because one decision of its searches was still at
  mid-rail when its run ended at 18.5 ns, 0.69 ns after CK1 rose. A copy of the run deck that repeats the
  four search steps nearest the trip and flip points shows that it was the first step of the static trip
  search. Its input of 60.0 mV lies 0.23 mV under the 60.23 mV trip point, and at the end of the run v(a1q4)
  less v(a1qb4) was still -0.362 V against the 0.6 V that counts as decided. It reached -1.200 V by 19 ns.
  The two ramp steps nearest the flip point, 37.5 ps and 31.25 ps before the fall of P1E, had decided to
  1.196 V or more by then. So the comparator is slow only for an overdrive a fortieth of the 10 mV at which
  decision_ns is held (0.260 ns here), and the bisection's fixed first point happens to lie that close to
  the trip point at this crossing (it lies 1.2 mV away at tt_wcs). This is a fault of the bench, not of the
  comparator. The run is deterministic, so it gives the same result when it is repeated.

  The aperture bench now stops its search runs 4.5 ns after CK1 rises and reads the decision there, which
  also gave figures at ss_cold and ss_hot (sampling_skew.rst). Rerun at tt_bcs with ``python3
  benches/crossed.py --bench aperture --corner tt_bcs``, it gives a skew of 5.8 ps (a 58.1 ps aperture
  less a 52.3 ps CK1 lead) and decision_ns 0.259. That run used the cells of commit 503b069, with the
  later gap buffers of kradc_clkgen, and with a trial of the stage-1 CMFB timing that was not kept.

OTA gain at ff_hot_low
  The gain bench still prints no figure on the cells of commit 68436d7, because the stage-1 residue spans
  only -0.377 to +0.378 V against the +-0.38 V that the row asks for. Its least segment gain is 39.85 dB,
  centred at -0.33 V, and 40.44 dB at +0.33 V, against 43.0 dB at mid-scale, so the segment at -0.33 V would
  miss the 40 dB row even with the span met. The output common mode sits 44 to 60 mV above VCM at the
  sampling instants. A DC copy of the stage-1 OTA, with its stage-1 parameters and the bias block at
  ff_hot_low, shows the PMOS cascode of the rising output leaving saturation, as it did on the earlier
  cells. At a common mode of 0.66 V and -0.377 V out, XM5 has 92 mV across it against a saturation voltage
  of 167 mV (111 mV against 165 mV at -0.33 V), while at mid-scale with the common mode at VCM it has 327 mV
  against 161 mV. The PMOS loads XM7 and XM9 sit at the edge even at mid-scale (153 mV against 150 mV), and
  the tail XM0 is at 123 mV against 174 mV. At 1.08 V the PMOS stack has too little room above the 0.85 V
  that the high output reaches, and the common mode 60 mV above VCM takes part of it.

The diagnostic decks were scratch copies of the run folders, run with the run folder's .spiceinit and
cells.spice beside them, and are not kept in the project:

- ``ngspice -b aperture_tt_bcs.sp`` is the aperture run deck of tt_bcs with its searches replaced by the
  four steps at 60.0 mV and 60.47 mV (static) and 37.5 ps and 31.25 ps before the fall of P1E (ramp at
  the 60.23 mV trip point). Each runs to 20 ns and prints v(a1q4) less v(a1qb4) at 18.5, 19 and 20 ns.
- ``ngspice -b ota_dc_ff.sp`` holds kradc_bias, the bench mirror and one kradc_ota with the stage-1
  parameters (``size=2``, ``wpair=60u lpair=0.2u lcasn=0.5u``, amplify phase) at ff_hot_low. Both inputs
  sit at VCMI, the outputs are forced to a common mode and residue, a DC sweep of the CMFB node finds zero
  common-mode current, and the operating point prints vds, vdss and ids of the tail, the cascodes and the
  loads. It runs at a common mode of 0.6 V with no residue, and at 0.66 V with -0.33 V and -0.377 V.

Not run
-------

Every pair of the set has been run. The adc, startup and settle benches, which run the whole converter
for 20 to 60 minutes each, are not part of the set and are not run at the crossings.

Cell state
----------

Other cells changed while these runs were made. kradc_boot and kradc_calmux were split so that their plate
devices moved into kradc_mdac1_core, a second start-up device (XMSUC) was added to kradc_bias, and
kradc_ota took parameters for its input pair and NMOS cascodes, which kradc_mdac sets for the back end.
Then the back end moved to a half-width input pair and 1 um NMOS cascodes, stage 1 to a 0.2 um pair, and
the VCMI replicas of kradc_bias to the new pair density. Every run's log records ``git diff --stat --
cells/`` at its start, and five states were used.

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
   * - E
     - no change, HEAD at commit 68436d7 (sha1 of ``cells/*.spice`` add9ac232584)
     - aperture, gain, loop, clkgen and bias at every crossing, ladder at ff_hot_low, tt_wcs and tt_bcs

The gain, loop, clkgen and bias runs of states A to D were repeated in state E, because kradc_ota and
kradc_bias changed after them. Their earlier figures are replaced in the table above. The switch, calmux,
offset and ladder runs were not repeated. Each run folder holds the netlist of the cells that its bench
placed (cells.spice), and kradc_boot, kradc_calmux, kradc_sw, kradc_ladder, kradc_cmp and kradc_clkgen in
those runs are the same as in state E. The plate devices that the switch, calmux and ladder benches
carried then are the devices that they now take from benches/plates.inc.
