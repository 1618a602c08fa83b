Bridge delay
============

The logic changes the force code on the rise of DCLK and the tap select on its fall, and the phase latches
in kradc_daclogic and kradc_calmux take them only in p1 and p2. To show that no bridge delay from 0 to 1 ns
moves a sample, the adc bench at tt was run with every bridge and d_cosim delay at 10 ps and at 1 ns. The
adc and startup benches now use 1 ns, because with 10 ps ngspice rejected a step behind the logic at every
DCLK edge at ff_cold (run_time.rst), and ``make bridge10ps`` reruns the adc bench at tt with 10 ps.

.. list-table::
   :header-rows: 1

   * - Run (adc bench, tt, 28-clock reset hold, 0.2 ns step, reltol 1e-3)
     - cal_clocks
     - peak_error_lsb
     - residual_lsb
     - power_mw
   * - bridge delays 10 ps (``signoff sim signoff/kradc.toml adc --corner tt --samples 3``, nominal run)
     - 56
     - 2.5616
     - 1.2218
     - 1.1775
   * - bridge delays 1 ns (the same run with ``--at tbridge=1n``)
     - 56
     - 2.5616
     - 1.2218
     - 1.1766

The 32 output codes are the same in both runs, so the calibration measured the same steps. Both runs miss
the convert and residual rows; that miss does not come from the bridges.
