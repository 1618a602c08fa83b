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

Why ss_cold cost twice as much
------------------------------

The first 120 ns of the adc deck (supply ramp and two clocks, SPARSE solver, ``rusage all``) were run at
tt and at ss_cold on the same cells. The timepoints and iterations were within 12% of each other, but the
matrix factorisation took 126 s at ss_cold against 8.7 s at tt, and the device load 73 s against 55 s.
A run with the processor set to flush subnormal numbers to zero took exactly as long, so it is not
arithmetic on tiny numbers. SPARSE orders the matrix once, at the first time point, where the supply is
still at zero. At -40 C every device is then off by many decades, most diagonal entries fail the pivot
threshold, and the ordering that is chosen there fills the factors for the rest of the run.

The whole-converter decks therefore set ``rshunt=1e12``, a 1 Tohm resistor from every node to ground. It
draws at most 1.3 pA from a node, far below the junction leakage, and gives every diagonal a floor, so the
first ordering stays sparse. The same 120 ns at ss_cold then took 78 s with 11 s of factorisation. KLU
orders by structure and would avoid the problem too, but at first it stopped with 'timestep too small'
during the supply ramp at ss_cold, with and without the shunt. That stop was the supply node behind
0.5 ohm (see "Timestep too small during the supply ramp"), and KLU is now used (see "Solver and run
order").

Truncation-error tolerance
--------------------------

ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE instance, and the d_cosim
logic is one. That halves the time step everywhere, also in the analog blocks that the logic never
touches. The whole-converter decks set ``xtrtol=7``, which keeps ngspice's usual tolerance. On the first
300 ns of the adc deck at tt it cut the timepoints from 3607 to 1701 and the run time from 377 s to 222 s.
The stage-1 residues at the stage-2 sampling instants of the same run moved by at most 0.7 mV once the
start-up had settled (0.06 LSB at the input).

Timestep too small during the supply ramp
-----------------------------------------

In the clean-clone CI runs, one mismatch draw of the adc bench at tt and the startup bench at ss_cold
stopped with 'timestep too small' while the supply was still ramping (draw 2 at 25.6 ns and ss_cold at
37.7 ns in the run of commit f95d746). Rerun from that run's own decks up to 35 and 45 ns, both stopped
again at the same instant, with the step cut to 6e-22 s. With ``xtrtol`` or the shunt left out, or with
``xtrtol=5``, they ran through, and ``itl4=40`` did not help, so it looked like a knife edge of the step
control.

The logic is not involved. With the three XSPICE instances removed and their outputs tied low, the
ss_cold deck stopped at the same instant, and ngspice named the node: 'trouble with node vdda', the
macro's supply behind the bench's 0.5 ohm of package and grid resistance. Each stop comes where the
supply passes the thresholds and the whole macro starts to draw current (0.6 V at tt, 0.8 to 0.95 V at
ss_cold), so every device current feeds back onto that one solved node.

Single changes were not enough to judge, because each one moved the stop or let one deck through. The
startup deck at ss_cold was therefore run with the end of the supply ramp moved to six times between 47
and 53.5 ns (``ngspice -b`` on copies of the CI run's deck, to 45 ns):

.. list-table::
   :header-rows: 1

   * - Deck
     - Runs that stopped
   * - as in CI
     - 2 of 6
   * - gmin 1e-11
     - 2 of 6
   * - backward Euler (maxord=1)
     - 3 of 6
   * - references ramped with the supply, and rppd self-heating on
     - 2 of 6
   * - supply source on the macro's pins, no 0.5 ohm
     - 0 of 6

With the supply source on the pins, the same deck also ran through at six more ramp ends (46 to 55 ns),
and so did the draw-2 deck and a startup deck at ss_cold with the extracted core, each of which had
stopped before. The adc and startup benches now drive the macro's supply pins directly. The 0.5 ohm
dropped about 0.75 mV at the macro's 1.5 mA, which no row can see, and power is still taken from the
source's current. 100 pF of decoupling behind the resistor, and abstol at 1e-10, had only moved the stop
(to 38.5 and 43.6 ns).

Rejected steps behind the logic at ff_cold
------------------------------------------

In the same CI run the adc bench at ff_cold logged 'XSPICE time is behind vtime' 95 times after reset
release, first at 785 ns, and its post script refused the run, so cal_clocks, convert and residual_lsb
have no figure there. The runs at tt, ss_cold and ss_hot logged none.

Two runs at ff_cold after the bias start-up change show the pattern (``signoff sim signoff/kradc.toml adc
--corner ff_cold``). The rejections come once a clock, from the first clock after reset release, each
0.42 to 0.44 ns after the rising edge of CLK, where DCLK crosses the bridge threshold, and each backs the
analog time up by about 1 ps behind the logic. With ``xtrtol=5`` in place of 7 the same rejections came
at the same instants, nine between reset release and 975 ns with either setting, so the larger
truncation tolerance is not their cause. The step that carries DCLK across the threshold is
the one with every phase edge of the converter in it, and at ff_cold's fast edges it is rejected after
the logic has been run to its end.

The first 900 ns of the CI run's ff_cold deck were rerun (``ngspice -b`` on a copy). As it stood, it
logged the message 7 times, 5 of them after reset release. With DCLK passed to the bridge through four
kit buffers, the rejections came at the same cadence 0.15 ns later (6 times), so the edges of the
converter are not their cause: each follows the DCLK crossing wherever it lies. With every bridge and the
logic at a 1 ns delay in place of 10 ps, the same 900 ns logged none. The likely reason is that the
logic then schedules its outputs a nanosecond after the input event, beyond any step that ngspice
rejects at the crossing. The adc and startup benches now set tbridge to 1 ns, the longest delay
that the logic is built for (bridge_delay.rst), and ``make bridge10ps`` reruns the adc bench at tt with
10 ps.

CI time with the drawn core
---------------------------

.ci/run now starts both configurations at once: signoff/kradc.toml on every core and
signoff/kradc_mdac1_core.toml on two, so that the core's DRC (about 16 minutes beside the converter runs)
and its four settle runs fill the cores that the long adc runs leave idle. The clean-clone run of commit
0f48803 (with its test fix) took 88 minutes in all, 87 of them in sign-off, with the seven adc runs at
about 45 minutes each beside up to ten other simulations. The backend bench's four runs came last and
ended the run. CI is inside the 90-minute bound with little to spare, and the 30-minute aim is unmet.

CI failed on a SIGNOFF OPEN
  The CI run of commit b62d9a0 ended with both configurations at SIGNOFF OPEN and every open item on
  the pending list, but .ci/run exited 1 after 83 minutes. It required the last line of each log to be
  exactly 'SIGNOFF PASS' or 'SIGNOFF OPEN', and signoff writes the configuration's name and its counts
  after the verdict. The check now takes the verdict as the line's second word. signoff's own exit code
  (0 for PASS and OPEN) is still checked as well.

The clean-clone run of commit bca518d, with the extracted core in every converter run and the 1 ns
bridges, took 102 minutes, over the 90-minute bound. The seven adc runs took 42 to 44 minutes of analysis
each (2530 s at tt, against 2920 s for the same run with 10 ps bridges beside fewer simulations), and
started first. The startup, settle, block and budget runs followed as cores came free, and the backend
bench's four runs started last, about 88 minutes in. The drawn core's configuration took about 16 minutes.

Solver and run order
--------------------

The adc and startup benches use KLU. The first 600 ns of the CI run's adc deck at tt (supply ramp and
most of the reset hold) took 390 s with KLU against 448 s with SPARSE 1.3, with the same 3667
timepoints, and at ss_cold 482 s against 531 s, side by side on the same cores. At tt the output bits
were the same and the saved stage nodes (phases, residues, decisions) agreed within 0.9 mV at every
point. At ss_cold the residues at the last point differed by up to 2.5 mV, in the reset hold, where the
two step sequences fall on different instants of an edge. The supply
ramp that used to stop ran through with KLU at six ramp ends from 47 to 53.5 ns, on the CI run's
decks at ss_cold, at ff_cold and for mismatch draw 2 (18 of 18 runs, ``ngspice -b`` on copies to
45 ns). The startup bench at tt with KLU printed the same stage-1 error as the CI run (25.48 mV at
its end).

The other benches keep SPARSE. With KLU the loop bench at tt lost its operating point in the AC runs:
every stage's differential loop gain stayed below -12 dB, no loop crossed, and the bench printed no
margin (``signoff sim signoff/kradc.toml loop --corner tt`` with the option in the deck), where the
same bench on SPARSE crosses at 36.9 to 65.7 MHz. The ngspice set-up of the PDK also warns that KLU
does not yet serve every simulation, so each bench takes it only after a comparison of its own.

The gain bench had a 20 ps step limit over its whole 940 ns, set by its print step. With a 0.1 ns
limit it printed 45.648 dB at tt against 45.647 dB before, in 45356 points against 78508
(``signoff sim signoff/kradc.toml gain --corner tt``).

The backend bench's four runs started about 88 minutes into the CI run of commit bca518d and ended it.
The benches were then listed longest first in signoff/kradc.toml, but the CI run of commit d9ff1fa
started them in the same order as before: adc and settle first, then offset, gain, loop, startup and
the project's own benches, with backend last. signoff starts the runs in the order of the rows that use
them (the locked rows first, then the project's rows), not in the order of the benches, so the list of
benches does not set it, and it is back in its former order.

The clean-clone run of commit d9ff1fa, with KLU in the adc and startup benches and the gain bench's
0.1 ns step limit, took 81 minutes in all (4879 s), with 80 minutes in the sign-off of signoff/kradc.toml.
Its seven adc runs took 2152 to 2251 s of analysis each, against 2513 to 2641 s in the run of bca518d.
The drawn core's configuration ended after about 11 minutes, and the backend bench's runs were again
the last. CI is now under the 90-minute bound, and the 30-minute aim is still unmet.

The clean-clone run of commit 2398a47, on the same cells and benches with no other simulation on the
machine, took 62 minutes in all (3747 s), with 3708 s in the spec check of signoff/kradc.toml. Its seven
adc runs took 1643 to 1708 s of analysis each, and every figure of the README's results table was the
same as in the run of d9ff1fa.

The clean-clone run of commit 00ec10f ran the same decks on the same cells, again with no other
simulation on the machine, and took 87 minutes in all (5239 s), with 5193 s in the spec check of
signoff/kradc.toml. Its seven adc runs took 2220 to 2320 s of analysis each (21093 timepoints at tt), and
every figure of the README's results table was the same again. The time of a run on this machine has
varied by more than a third between clean-clone runs of the same decks, and the slowest seen leaves
13 minutes under the 100-minute bound.
