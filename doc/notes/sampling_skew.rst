Stage-1 sampling skew
=====================

The stage-1 MDAC samples at the fall of P1E, and the six stage-1 comparators latch on CK1. The clock
generator advances CK1 by about the comparators' aperture delay, so that both sample the input at the same
instant. Any difference (the sampling skew) moves every stage-1 threshold by the input slope times the
skew, 42 mV/ns at -1 dBFS and 18.75 MHz. The threshold budget gives 8 mV to ladder error, kickback and
skew together, so the skew is held to 50 ps either way (2.1 mV).

The aperture bench measures the skew in one deck. kradc_clkgen drives the macro's own phase loads (both
MDAC levels, the four comparator banks, the logic clock inverter and wire estimates), and the input ramps
at 42 mV/ns through the +50 mV comparator's static trip point. A bisection on the ramp's timing finds the
instant at which the comparator's decision flips. The bench prints that instant less the fall of P1E as
sample_skew_ps, which is positive when the comparators sample after the MDAC. It also prints the two
parts, CK1's advance before P1E (ck1_adv_ps) and the aperture after CK1 (aperture_ps). The skew is refused
when a decision is left at mid-rail or either search ends at the edge of its window.

CK1 driver
----------

The first clkgen bench loaded every phase with a lumped 0.3 pF and CK1 with 50 fF, and CK1 led P1E by 46 ps
at tt. With the macro's loads, the buf_2 that drove CK1 rose in 288 ps (20 to 80%) and crossed mid-supply
102 ps after P1E fell, because the six comparator tails and precharge gates are about 0.1 pF. CK1 now comes
from a buf_8, driven by a buf_2 in place of the two buf_1 delay gates. It rises in 74 ps and leads P1E by
48 ps at tt (clkgen bench, `signoff sim signoff/kradc.toml clkgen --corner tt`).

Results
-------

Each figure is from `signoff sim signoff/kradc.toml aperture --corner CORNER` on this commit's circuits.

.. list-table::
   :header-rows: 1

   * - Corner
     - ck1_adv_ps
     - aperture_ps
     - sample_skew_ps
     - Static trip of the +50 mV comparator (mV)
   * - tt
     - 43.3
     - 65.6
     - +22.3
     - 60.7

The input node lags its 50 ohm source by 57 ps at tt, so the bench reads that lag 0.48 ns ahead of the
trip point. Read at the trip point itself, the lag came out as 176 ps, because the MDAC's own sampling at
the fall of P1E kicks the input node while the comparator is still integrating.

The static trip point of the +50 mV comparator lies 10.7 mV above its taps when every comparator bank
clocks from the clock generator. That is more than the 8 mV that the threshold budget gives to ladder,
kickback and skew together, and it is not yet explained. Its likely source is the kick that the other
banks clocking on the same edge put on the shared taps during the decision, because it fell from 14.5 mV
to 10.7 mV when the ladder segments were halved.

Bias during the clock benches
-----------------------------

The clkgen and aperture benches ramp the supply and the bias source over 2 ns. The bias takes over 100 ns
to start from such a ramp, so VCMI is still near 0.1 V at the measured edges (printed as vcmi_v). The
top-plate switches on P1E then carry more channel charge than they will with the bias running.

Decisions left at mid-rail
--------------------------

The aperture bench gave no sample_skew_ps at ss_cold and ss_hot in the clean-clone CI run of commit
f95d746, because 11 of its decisions were left at mid-rail. Each search run stopped 1 ns after CK1 rose
and read the decision there. Near the trip point the overdrive is a fraction of a millivolt, and at the
slow corners the latch then takes longer than that 1 ns. The search runs now stop 4.5 ns after CK1 rises,
while CK1 is still high, and a decision still at mid-rail there still refuses the skew.

.. list-table::
   :header-rows: 1

   * - Corner
     - ck1_adv_ps
     - aperture_ps
     - sample_skew_ps
     - decision_ns
   * - ss_hot
     - 73.5
     - 88.4
     - +14.9
     - 0.426
   * - ss_cold
     - 80.6
     - 95.5
     - +14.9
     - 0.436

Both runs are ``signoff sim signoff/kradc.toml aperture --corner CORNER`` on commit a96e758 with the
later read.

Non-overlap at ff_cold
----------------------

In the same CI run the clock bench, loaded with the macro's own phase loads, gave gap12_ns of 0.244 ns at
ff_cold against 0.25 ns. Each gap buffer of the non-overlap core is now followed by two inverters, which
adds about 40 ps at ff_cold. The clock bench then gives gap12_ns 0.285 and gap21_ns 0.292 ns at ff_cold,
and 0.691 and 0.710 ns at ss_cold, where each phase is 0.1 ns shorter than before (``signoff sim
signoff/kradc.toml clkgen --corner CORNER``).

Split-tail comparator
---------------------

With each comparator pair on its own tail switch (residue_budget.rst, "Present comparator"), the aperture
bench gives a decision of 0.281 ns and a skew of +12.1 ps at tt, and 0.460 ns and +23.6 ps at ss_cold, where
the static trip of the +50 mV comparator falls from 60.7 and 58.4 mV to 54.1 and 53.7 mV
(``signoff sim signoff/kradc.toml aperture --corner CORNER``). The other corners are the CI run's.
