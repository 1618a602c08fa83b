Start-up bench
==============

The startup bench ramps the supply of the whole macro in 50 ns, with RST_N held low, a quiet mid-scale
input and the clock running from 60 ns. IBIAS comes from the bench mirror in benches/bias_source.inc on
the same ramp, through a 0 V source that senses the current delivered into the IBIAS pin. startup_clocks
is the clock count after the end of the ramp from which every level below stays inside its band to the
end of the run.

.. list-table::
   :header-rows: 1

   * - Level
     - Sampled at
     - Band
   * - stage-1 and stage-3 output common mode
     - the fall of P2E, where stage 2 samples and the flash latches
     - 5 mV from VCM
   * - stage-2 output common mode
     - the fall of P1E, where stage 3 samples
     - 5 mV from VCM
   * - each stage-1 bootstrap capacitor (top less bottom plate)
     - the fall of P2E, at the end of its recharge
     - 1% of its settled charge
   * - bias current into IBIAS
     - the mean over each clock period
     - 1% of its settled value

Measurement
-----------

The first bench ran exactly the 32 clocks of the limit and judged each common mode against its own last
sample, with no look at VCM or at the bias. A common mode stuck at a wrong level, or a bias at zero
current, read as settled within a clock or two, and a drift with a 30-clock time constant read as settled
at 16 clocks while 11.7 mV away.

The run now lasts 48 clocks. Each common mode is judged against VCM at the macro's pin. The settled value
of a charge or a current is the mean of the last 8 clocks, and the run fails when it differs from the mean
of the 8 clocks before by more than a tenth of the band, or lies outside its running range (18 to 22 uA
for the bias current, 0.8 to 1.1 times the supply for a bootstrap capacitor). A level must stay inside its
band for the last 8 clocks at least, and the record must reach 44 clocks after the ramp. The tests in
tests/test_benches.py show that a flat common mode 100 mV off VCM, a 30-clock drift, a bias at zero
current and a short record all fail, and that a clean settle reads its clock.

Run time
--------

The 48-clock run of the whole macro did not finish within a 45-minute limit at tt
(``signoff sim signoff/kradc.toml startup --corner tt``, beside five other simulations on eight cores),
before the whole-converter decks took the node shunt and the usual truncation tolerance (run_time.rst).
The bench's limit is now 90 minutes, and the time each corner takes in CI is in the CI log.

Start-up with the stage-1 Cs split
----------------------------------

With stage 1's CMFB-side Cs switches on P2E and the split-tail comparators, the stage-1 common mode comes
within its band, and the bench reads a start-up at every corner. Each figure is from ``signoff sim
signoff/kradc.toml startup --corner CORNER`` on commit 7b6f63c.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1, 2, 3 common modes (clocks)
     - Bias (clocks)
     - startup_clocks
   * - tt
     - 23, 27, 27
     - 8
     - 27
   * - ss_cold
     - 29, 33, 32
     - 17
     - 33
   * - ss_hot
     - 26, 29, 37
     - 13
     - 37
   * - ff_cold
     - 25, 26, 25
     - 7
     - 26

The slow corners miss the 32-clock row, and the back-end common modes come last there. The adc bench
still holds reset for 28 clocks, so at ss_cold and ss_hot the calibration starts while stages 2 and 3 are
still settling. The rule of a reset hold of the worst start-up plus 4 clocks cannot be met within 32
clocks until the back-end common modes settle sooner.
