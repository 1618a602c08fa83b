Run time of the whole converter
===============================

The cost of a transistor run was measured first on stage 1 with its sub-ADC, the clock generator, the
ladder, the bias and stage 2 as load (the settle bench's circuit, 1136 MOS devices), for 10 clocks at tt
with the adc bench's settings (0.2 ns largest step, reltol 1e-3, gear):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - timepoints
     - 2881, about 277 a clock
   * - Newton iterations
     - 11061, 3.8 a timepoint
   * - CPU time
     - 124.7 s on one thread
   * - time per device and timepoint
     - 38 us (about 10 us per device and iteration)

That is five times the 7 us that the plan assumed, and the PSP103 device evaluation is almost all of it
(the matrix load took 85 to 90% of the time in every run). At reltol 1e-4 and a 20 ps largest step the
same circuit needed 57 ms a timepoint and four times the timepoints.

Two changes follow. The back-end stages use kradc_dacdrive, without the force latches and mux, which
removed about 480 devices from the macro. The adc and startup benches run at reltol 1e-3 and a 0.2 ns
largest step; reltol 1e-3 allows about 0.6 mV at a stage-1 output, 0.05 LSB at the input. The settle,
gain and loop benches keep reltol 1e-4, because they resolve 0.1% of a step.

The whole macro has 1646 MOS devices. Its adc run at ss_hot, with a 12-clock reset hold and eight other
runs on the same eight cores, took 3035 s of analysis for 108 clocks: 52632 timepoints (about 490 a
clock, more than stage 1 alone because every stage and the logic bridges add edges), 188019 iterations, and
35 us per device and timepoint. With the 28-clock hold that the measured start-up asks for, an adc run
is about 125 clocks. The run at ss_cold took over 80 minutes even with the 12-clock hold, so the adc and
startup benches were moved to a 0.5 ns largest step and reltol 2e-3. On a 150 ns run of the macro at tt,
reltol 2e-3 alone took the time from 112 s to 88 s and the 0.5 ns step alone to 105 s; the two together
were not timed apart from CI. reltol 2e-3 allows about 1.2 mV at a node, 0.1 LSB at the input. The adc bench's time-out is 110 minutes, and a whole CI run, with seven adc runs beside
the start-up and settling benches on eight cores, takes over an hour against the 30-minute aim.
