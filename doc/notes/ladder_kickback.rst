Ladder kickback
===============

Every comparator of the macro hangs on the ladder taps: the six stage-1 comparators on CK1, stage 3's on
P1EB, and stage 2's and the flash on P2EB. At each sampling edge one group latches and, about 0.5 ns later,
the other group is reset. The ladder bench loads the taps with all four banks at the sizes and on the
clocks of the macro, driven by kradc_clkgen, and with the idle calibration mux. It prints the largest
disturbance of any used tap (T2 to T14) against its value at rest, 0.1 ns before the first comparator clock
of each sampling edge starts to rise, over the last two clock periods (kickback_mv).

How a kick decays
-----------------

With about 100 ohm segments and 5 pF on each tap, the ladder was 2.7 mV off twelve nanoseconds after a
comparator clock edge. Decoupling every tap turns the string into a distributed RC line whose slowest time
constant is about R_total C_total / pi^2, and the kick had not decayed by the next sampling edge.

The largest kick is the reset, not the latch. When a comparator's clock falls, its tail floats and is
charged through the input devices, which couples about +22 mV into the mid taps (1 pF taps, tt). The
tail then keeps creeping up in subthreshold for several nanoseconds, so the taps recover more slowly than
the RC line alone would. The reset of the stage-1 and stage-3 banks at the start of p1 leaves only
11.6 ns before the next sampling edge at the end of p1, and sets the figure.

Attempts
--------

Each attempt ran the ladder bench's deck with every comparator bank and the clock generator of this
commit, and changed only kradc_ladder. The first row is the ladder of the first cut, whose bench loaded the
taps with the six stage-1 comparators alone. The 2 pF and 0.5 pF rows with every bank ran as copies of the
bench's deck with the ladder edited, and the others as `signoff sim signoff/kradc.toml ladder --corner
CORNER`.

.. list-table::
   :header-rows: 1

   * - Ladder
     - Loads
     - Corner
     - kickback_mv
     - Peak kick (mV)
   * - 16 x 51 ohm, 2 pF a tap
     - stage-1 bank only, first-cut bench
     - tt
     - 0.30
     - 18.9
   * - 16 x 51 ohm, 2 pF a tap
     - every bank and the calibration mux
     - tt
     - 0.36
     - 25.6
   * - 16 x 51 ohm, 1 pF a tap
     - every bank and the calibration mux
     - tt
     - 0.075
     - 42.6
   * - 16 x 51 ohm, 1 pF a tap
     - every bank and the calibration mux
     - ss_cold
     - 0.129
     - 32.6
   * - 16 x 51 ohm, 0.5 pF a tap
     - every bank and the calibration mux
     - tt
     - 0.046
     - 65.7
   * - 16 x 25 ohm, 1 pF a tap
     - every bank and the calibration mux
     - ss_cold
     - 0.023
     - 29.5

Less tap capacitance shortens the slow mode faster than it raises the kick, because the residue at the
next edge falls exponentially with the time constant and only linearly with the kick. The kick during the
edge itself grows, though, and it reaches the comparators of the other bank on the same edge (stage 3
latches within about 50 ps of stage 1). A lower string resistance shortens the slow mode without raising
that kick. The ladder therefore keeps 1 pF a tap and halves the segments to about 25 ohm, which doubles the
current from the references to about 1 mA. The figures of this ladder are below, each from `signoff sim
signoff/kradc.toml ladder --corner CORNER`. It has not been run at ss_hot yet, where the first cut was worst.

.. list-table::
   :header-rows: 1

   * - Corner
     - kickback_mv
     - Peak kick (mV)
   * - tt
     - 0.023
     - 39.1
   * - ss_cold
     - 0.023
     - 29.5
   * - ff_cold
     - 0.016
     - 45.4

The calmux bench, which now draws its taps from kradc_ladder, settles the sampling capacitors to
within 0.1 mV in 2.5 ns at tt and 4.0 ns at ss_cold.
