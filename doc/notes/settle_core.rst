Stage-1 core settle bench
=========================

The settle_ns row of signoff/kradc_mdac1_core.toml is measured on the drawn core alone.
benches/settle_core.sp places kradc_mdac1_core as its only project cell, and every other part of the
macro that the core sees is an ideal source, a kit device or an ideal capacitor. The clock generator,
bias, ladder, bootstrap drivers, calibration mux, DAC logic, sub-ADCs and stage 2 have no layout, and
signoff refuses to measure an extracted row whose deck holds such a cell. The bench keeps the supply
ramp, the input steps, the held amplify phases and the record of the settle bench ("Stage-1 settling",
section Measurement), so benches/settle_post.py judges it unchanged.

You run it with ``signoff sim signoff/kradc_mdac1_core.toml settle --corner CORNER``, and add
``--schematic`` to simulate the core's schematic in the same bench.

Bench
-----

.. list-table::
   :header-rows: 1

   * - Core ports
     - Driven by
   * - P1, P1B, P1E, P1EB, P2, P2B, P2E (and P2EB for the stage-2 load)
     - Ideal ramps with the delays and 10-90% edges that kradc_clkgen gives in the schematic settle
       bench at tt
   * - GATEP, GATEN
     - The input plus VDD while the stage samples and 0 V in hold, with the edges of kradc_boot in the
       same run
   * - SIDEP, SIDEN, SAMP, SAMPB
     - Calibration idle: strobes off, and the sides where the open tap switches of kradc_calmux leave
       them
   * - SP, SPB, SN, SNB, SZ, SZB
     - Ideal drives with the delays and edges of kradc_daclogic in the same run, active while p2 is high
   * - VREFP, VREFN, VCMO
     - 0.8, 0.4 and 0.6 V through 10 ohm, with an ideal resistor for the ladder's current
   * - INP, INN
     - The settle bench's steps through 50 ohm and 0.5 pF
   * - OUTP, OUTN
     - Stage 2 and 8 fF of wire
   * - VBN, VBCN, VBCP, VBP, VCMI
     - The stand-in bias below

The DAC drives follow the stage-1 code that each cycle's input calls for: code 0 up to cycle 33 and in
cycle 35, code 6 in cycle 34 (the step), and from cycle 36 the code 5 that the schematic sub-ADC gives
for the 1 mV overdrive. Each stepped sample therefore follows a code at the other end, as in the
settle bench.

Stage 2 is built from its own devices: the quarter-size sampling switches and the four unit capacitors
of each side, the top-plate switches, the input devices of its six size-0.5 comparators with their
clocked tail, and the gates of its OTA input pair on the top plates. In p1 its plates are driven to the
level that its own code for the previous residue sends them to, because the charge they bring back at
the start of p2 is part of the step that stage 1 settles. A first version of the bench returned the
plates to VCM, and the core's schematic read 9.62 ns at tt, against 10.31 ns with the plates driven.

The gate, side and strobe lines carry 8 fF each for a 40 um route from their drivers to the core's port
edge. The core's own share of these lines is in its extracted netlist. Behind the ideal drives these
capacitors change no figure.

Each phase ramp crosses 10% and 90% where the clock generator's output does. P2EB rises over 0.23 ns,
and a ramp centred on its 50% crossing starts before P2E falls. With such ramps and no OTA pair on the
stage-2 top plates, the residue moved by up to 0.4 mV in the 50 ps before the sampling instant, and the
post script refused the extracted core at tt because the residue ended outside the band. The settle
bench moves by 0.02 to 0.1 mV there, and the present bench by 0.12 mV on the core's schematic.

Stand-in bias
-------------

kradc_bias has no layout, so the bench carries a smaller bias built from kit devices. Every branch is
fed from the bench mirror (benches/settle_core_bias.inc on benches/bias_source.inc), so there is no
self-biased loop and no start-up device. Each level is read off a device at the density and finger
width of the OTA device that it biases:

- VBN is the gate of a 12 um / 1 um diode that carries IBIAS, with its drain held at the tail's drain
  voltage by a cascode at the pair density gated from VCMI.
- VCMI and VBCN come from two 10 uA PMOS copies of the mirror, into a pair replica and an NMOS cascode
  replica over the same rppd drops as in kradc_bias.
- VBCP and VBP come from two cascoded copies of the VBN reference, into a PMOS diode under a 15.5 um rppd
  and into a load replica of two 20 um fingers under one cascode.

The stand-in has 13 MOS, 4 rppd and 5 cap_cmim, against 17 MOS, 4 rppd and 5 cap_cmim in kradc_bias. It
keeps kradc_bias's decoupling, because the OTA kicks its bias lines at every phase edge. The drains of the
two PMOS copies sit 0.2 to 0.35 V above the IBIAS pin, so each carries less than half of the mirror's
output. At half the 8 um mirror device they left VBCN 0.7 mV high at ss_cold and 9.5 mV low at ss_hot, so they are 4.05 um
wide to split that error over the corners.

The table gives the stand-in's levels minus kradc_bias's, in mV, each block fed from the bench mirror,
at the end of a 1250 ns transient from the 50 ns supply ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBN
     - VBCN
     - VBCP
     - VBP
     - VCMI
   * - tt
     - +0.1
     - -1.8
     - -0.1
     - 0.0
     - -0.5
   * - ss_cold
     - -0.2
     - +4.9
     - 0.0
     - 0.0
     - +3.3
   * - ss_hot
     - +0.3
     - -5.0
     - -0.1
     - -0.1
     - -1.7
   * - ff_cold
     - -0.1
     - +2.3
     - +0.1
     - 0.0
     - +1.4

VBCN and VCMI carry the residual error of the PMOS copies. 5 mV on the NMOS cascode gate moves the
cascode's headroom only.

Agreement with the settle bench
-------------------------------

On the core's schematic the two benches agree within 0.05 ns at tt:

.. list-table::
   :header-rows: 1

   * - Run
     - settle_step_ns
     - settle_overdrive_ns
     - settle_ns
     - cm1_error_mv
   * - ``signoff sim signoff/kradc.toml settle --corner tt``
     - 10.211
     - 10.431 (code 5)
     - 10.431
     - 48.87
   * - ``signoff sim signoff/kradc_mdac1_core.toml settle --corner tt --schematic``
     - 10.244
     - 10.383 (code 5)
     - 10.383
     - 36.56

The stage-1 common mode sits 12 mV nearer VCM in the core bench. The difference is not traced, and no
row of this configuration reads it.

Results
-------

The extracted core misses the 11 ns row at tt, ss_cold and ss_hot, and meets it at ff_cold. Each figure
comes from ``signoff sim signoff/kradc_mdac1_core.toml settle --corner CORNER -j 1 --out FOLDER``, and
``signoff run signoff/kradc_mdac1_core.toml`` measures the same four settle_ns values on the layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_step_ns
     - settle_overdrive_ns
     - settle_ns
     - residue_step_v
     - cm1_error_mv
     - Analysis, s
   * - tt
     - 11.209
     - 11.914
     - 11.914
     - 0.4182
     - 15.12
     - 186
   * - ss_cold
     - 12.653
     - 12.847
     - 12.847
     - 0.4239
     - 23.20
     - 201
   * - ss_hot
     - 12.974
     - 14.398
     - 14.398
     - 0.4104
     - 18.61
     - 155
   * - ff_cold
     - 9.956
     - 9.742
     - 9.956
     - 0.4243
     - 9.94
     - 158

The overdrive case takes code 5 at every corner. The settle bench with the extracted core in place of
its schematic gave 12.03 ns at tt, 13.27 ns at ss_cold and 14.42 ns at ss_hot, and was refused at
ff_cold ("kradc", section Results).

Checks
------

The post script refuses a window that ends unsettled. In a copy of the bench with one more clock pulse
at 937 ns, the step's amplify phase ran from 923.41 to 937.23 ns, and on the extracted core at tt the
script printed ``step: the residue still moves at the end of the window (112.319 mV in 10 ns against
0.100 mV)`` and no settle_ns.

The ideal drives would allow a shorter start-up. With the first clock at 560 ns (15 clocks before the
step) the run took 110 s in place of 186 s at tt, and settle_ns moved by 0.001 ns, but the step case
read 0.04 ns less on both netlists. The bench therefore keeps the settle bench's 34 clocks.
