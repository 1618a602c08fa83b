Common-mode feedback
====================

Each kradc_ota holds its output common mode with a switched-capacitor CMFB that stays closed in both
phases. Cc sits between each output and the CMFB node all the time. Cs is refreshed to VCMO - VBP while
the stage samples and joins Cc while the stage amplifies. At the end of every amplify phase in steady
state, Cs returns with the charge it brought, so the outputs sit at VCMO plus the gate voltage that the
CMFB devices need, less VBP. Four fifths of each PMOS load sits on the CMFB node, so a gate error of the
VBP replica reaches the output common mode 1.25 times. The fifth on VBP brings the outputs into range from
any start.

Cs must leave before the next stage's comparators latch and pull charge off the outputs, so its switches
take three phases:

.. list-table::
   :header-rows: 1

   * - Port of kradc_ota
     - Switches
     - Stage 1
     - Stages 2 and 3
   * - P1
     - XS1 to XS4, refresh of both plates
     - P1
     - PS, the sampling phase
   * - P2
     - XS5 and XS7, output side
     - P2
     - PAE, the early amplify phase
   * - P2E
     - XS6 and XS8, CMFB side
     - P2E
     - PAE

Each phase has its own local complement in the OTA. Both CMFB-side switches sit at the CMFB node, so their
charge injection is common mode only, and once they are open the far plate of Cs floats, so a later kick
on the outputs leaves the charge that Cs carries back unchanged. In stage 1 the output-side switches stay
on P2, because they see the residue (see "Stage-1 Cs split between P2E and P2").

.. list-table::
   :header-rows: 1

   * - Parameter of kradc_ota
     - Default
     - Use
   * - ``size``
     - 1
     - Scales every core device at its current density. 1 for stages 2 and 3 (200 uA tail), 2 for
       stage 1 (400 uA), so the shared replica in kradc_bias sets the levels of both.
   * - ``cside``
     - 5.13 um
     - Side of Cc and of Cs. 40 fF each in stages 2 and 3, 50 fF each (5.73 um) in stage 1.

The back-end comparators take ``size=0.5`` of kradc_cmp through the same parameter of kradc_subadc and
kradc_flash, half of stage 1's input area. The default stays the stage-1 size.

The output common mode moves the CMFB node by 2 (Cc + Cs) over that plus the CMFB gate capacitance,
which is about 1.3 pF for each unit of size. That ratio is about 0.07 in stage 1 and 0.11 in stages 2 and 3, and it sets how fast
the loop clears the kick at each phase edge. Cc + Cs is kept at the 100 fF a side that the stage-1
settling allows.

The tail was moved toward saturation (set by RTAIL in kradc_bias),
because a tail in triode follows the input common mode, and the input pair then forms a second
common-mode loop through the feedback capacitors that fights the CMFB.

Design failures
---------------

Cs refreshed in the wrong phase
  In the first cut Cs joined Cc while the stage sampled and was refreshed while it amplified. During
  amplification the CMFB node then rested on 10 fF of Cc against about 0.7 pF of load gate, the loop was
  open, and the output common mode drifted to between 0.6 and 1.18 V. Cs now joins while the stage
  amplifies, and Cc is four to five times larger.

Slow common-mode settling with a triode tail
  With the loop closed, Cc and Cs at 25 fF and the tail at 70 mV, a scratch run of the three stages
  (stage 1 with its sub-ADC, stages 2 and 3, the flash, the clock generator and the bias, a 18.75 MHz
  sine, tt) left the common modes 100 to 260 mV off at the next stage's sampling instant after 700 ns.
  The tail current followed the input common mode, which the flip capacitor ties to the output common
  mode, so the input pair formed a second common-mode loop that fought the CMFB. RTAIL was doubled, which
  moves the tail to about 125 mV (loop bench operating point, tt), and Cc and Cs were raised to 40 and
  50 fF.

Common-mode kick at every phase edge (open)
  In the same scratch run after those changes, each output common mode steps by 130 to 150 mV at the
  start of each phase and recovers with a time constant of 2 ns (stage 1 amplifying) to 4 ns (stage 2
  amplifying, and every stage while it samples). The errors at the next stage's sampling instant over the
  last five conversions before 700 ns were -1 to 27 mV in stage 1, 22 to 31 mV in stage 2 and 10 to
  25 mV in stage 3, against 10 mV. The steps come from the comparators that read each residue, not from
  the OTA core (see "Common-mode offset from the next stage's comparators").

Slow stage-1 CMFB loop (open)
  The loop bench puts the stage-1 CMFB crossover at 4.9 to 5.3 MHz at tt, ss_hot and ss_cold, against
  37 to 70 MHz in stages 2 and 3, although the capacitive division of the two differs by less than 2
  times. Its margin is large (66 to 96 deg), but a 5 MHz loop cannot clear a phase-edge kick within a
  phase. On the present cells the stage-1 CMFB crosses at 36.9 MHz with 106.5 deg, against 44.1 and
  65.7 MHz in stages 2 and 3 (``signoff sim signoff/kradc.toml loop --corner tt``).

Loop bench read before the start-up ended
  The first loop runs read the switched operating point after 21 conversions. At ss_cold the output
  common modes were then still at 0.04 to 0.29 V, and no loop crossed 1. The bias and the common modes
  take up to 24 clocks to settle at ss_cold, so the bench now reads them after 41 conversions, where
  all three sat at 0.579 V (loop bench, ss_cold).

Lower feedback factor with the doubled pair (open)
  Doubling the stage-1 input pair adds about 0.3 pF to each summing node, so beta falls to about 0.09 in
  the loop bench (a low-frequency loop gain of 19.8 dB at tt for an OTA gain near 45 dB). The stage-1
  loop crossover is 73 MHz at tt and 44 MHz at ss_hot, against the 110 MHz that 11 ns of settling needs.
  With the replicas at the OTA density the stage-1 crossover is 77.6 MHz at tt and 69.8 MHz at ss_hot
  (loop bench), with 91.8 and 93.0 deg of margin. A doubled tail under an input pair of the first-cut
  size, with its own replica, is the next thing to try.

Replica gate error
  In the loop bench at tt the CMFB nodes settled at 0.748 to 0.749 V against a VBP of 0.762 V, and the
  switched output common modes ended 15 mV below VCM at tt and 21 mV below it at ss_cold. The replica
  sinks were 6 um fingers, which sit about 20 mV higher in threshold than the 12 um fingers of the
  reference, so every replica ran at 84% of the OTA density (see "Bias replicas"). With whole 12 um
  fingers in every sink and the VBP replica at six load fingers (48 um2, about 1 mV of gate error at one
  sigma), the CMFB nodes sit at 0.753 V and the output common modes at 0.6037 to 0.6040 V in the loop
  bench at tt, and at 0.6030 to 0.6034 V at ss_hot.

Stage-1 common-mode offset in the switched circuit (open)
  The same change raised the stage-1 common mode at the fall of P2E in the settle bench at tt from 15 to
  16 mV above VCM to 38.6 mV above it (cm1_error_mv 53.36 with the held phases). In the gain bench at
  ss_hot the stage-1 common mode at the sampling instant lies 20 to 36 mV above VCM. The replica error had
  been offsetting a positive error of the switched stage-1 CMFB, which the loop bench operating point does
  not show. The stage-1 CMFB loop crosses at 6.8 MHz (loop bench, tt), so the kick at each phase edge has
  not died out by the sampling instant, and that is the first thing to check. At ss_hot it crosses at
  7.0 MHz, against 42 to 62 MHz in stages 2 and 3.
  The offset is explained under "Common-mode offset from the next stage's comparators".

Gain at ss_hot
  With the tail at about 125 mV the least gain over the swing fell from 43.6 dB to 39.6 dB at ss_hot
  (segment centred at -0.33 V), against 40 dB, and the residue spanned only +-0.375 V, so the gain
  bench printed no figure. The raised tail took its headroom from the NMOS cascode at the low output.
  With the replicas at the OTA density, RTAIL at 11 um, RDRAIN at 32 um and RLOAD at 15.5 um for 20 uA,
  the gain bench at ss_hot reads 41.69 dB over +-0.382 V (segment centred at -0.33 V). The tail sits
  where it did before in the DC scratch deck (100 mV at ss_hot, 107 mV at tt), so the cascode headroom
  came from the corrected replica levels and the longer RDRAIN, not from the tail. See "OTA gain at
  1.08 V".

Common mode lost at ss_cold: bias start-up
  The clean-clone CI run after the load replica was enlarged and its sinks matched to the OTA's finger
  width met convert_typ at tt for the first time (1.93 LSB peak), but at ss_cold the whole converter lost
  its common modes: every stage sat 0.51 to 0.53 V from VCM at the next stage's sampling instant, the
  fitted stage gains fell to 3.31, 2.61 and 2.95, and the peak error reached 12.9 LSB (adc bench,
  ss_cold). The loop bench found no crossover in stage 3 there, and the startup bench stopped with
  'timestep too small' at 38 ns.

  The cause was the start-up of kradc_bias. Run alone from a 50 ns ramp through the bench mirror at
  ss_cold, the block sat from 100 to 600 ns with IBIAS at VDD, VBP and VCMI both near 0.28 V and VBCP
  near 0.7 V. The start-up device had pulled VBP down to VCMI, but the sink of the VBCP diode is gated by
  VCMI, and VCMI is charged only through the cascode that VBCP drives, so the two waited on each other
  until leakage opened the sink. It settled 709 ns after the start of the ramp, against 144 to 229 ns
  at the other corners. A second start-up device, XMSUC, now lifts VCMI from VDD while IBIAS is high.
  Running, IBIAS sits 0.14 to 0.16 V below VCMI, so it is off, and the settled bias voltages are the
  same to 1 mV. VCMI comes within 5 mV of its final value 199 ns after the start of the ramp at ss_cold
  (153 ns at tt, 182 ns at ss_hot, 130 ns at ff_cold).

  With that change alone, the adc bench at ss_cold holds every common mode (60, 46 and 46 mV from VCM
  in stages 1, 2 and 3, against 534 mV before), and gives 3.69 LSB peak, 1.25 LSB rms, a gain of 0.823
  and 56 calibration clocks. The startup bench at ss_cold now runs through the ramp and settles in 31
  clocks (``signoff sim signoff/kradc.toml adc startup --corner ss_cold``, cells at commit 54df743 with
  XMSUC added).

Common-mode offset from the next stage's comparators
  Left undisturbed, the stage-1 CMFB holds its output common mode within 0.4 mV of VCM. The offset at the
  next stage's sampling instant comes from the comparators that read the residue. They latch on the fall of
  the next stage's early phase (P2E for the stage-1 and stage-3 residues, P1E for the stage-2 residue), and
  as their tails fall, their input devices draw charge from the residue lines. In the settle bench at tt,
  P2E fell at 860.20 ns, and between 860.29 and 860.47 ns the stage-1 outputs fell by 76 and 165 mV. Cs is
  still joined then, because its switches open on P2, which falls from 860.33 ns, and their PMOS devices
  open last, on the complement that kradc_ota makes from P2. Cs must leave each amplify phase with the
  charge that it brought, so the common mode before the kick settles high by the part of the kick that
  appears across Cs. That part is large because the CMFB node carries the load gates and hardly moves. Cs
  held 0.1475 V (VBP - VCMO) when it left at 860.5 ns, as it does when refreshed, but 0.114 V at the
  sampling instant. When P2E rises, the same comparators reset and lift the outputs by about 110 mV. Those
  two steps are the phase-edge kicks above, and the 2 to 4 ns recovery is the CMFB loop.

  The stage-2 residue shows the same kick from stage 3's sub-ADC (-150 to -190 mV on each line at the fall
  of P1E), and the stage-3 residue from the flash (-160 to -270 mV at the fall of P2E). The tail of every
  OTA sits at the edge of saturation (0.09 to 0.12 V), and stage 3's summing nodes sit 17 to 26 mV below
  VCMI while it amplifies. That alone moves its tail current from 202 to 189 uA.

  The runs below are the settle and backend benches with the stage nodes saved, each ended before its first
  held phase (at 880 and 930 ns), at tt unless named. The figure is the largest distance of the common mode
  from VCM at the next stage's sampling instants from 700 ns on, 7 to 9 instants a stage.

  .. list-table::
     :header-rows: 1

     * - Cells
       - Stage 1
       - Stage 2
       - Stage 3
     * - as they are
       - 33.9 mV
       - 30.8 mV
       - 42.1 mV
     * - as they are, stage 2's sub-ADC not clocked
       - 0.4 mV
       -
       -
     * - Cs joined by the stage's early amplify phase (P2E, P1E, P2E)
       - 0.3 mV
       - 3.3 mV
       - 17.6 mV
     * - as they are, ff_cold
       - 51.4 mV
       - 47.3 mV
       - 63.7 mV
     * - Cs joined by the early amplify phase, ff_cold
       - 0.9 mV
       - 1.8 mV
       - 15.6 mV
     * - Cs joined while the stage samples, Cc at 100 and 80 fF
       - 1.4 mV
       - 6.4 mV
       - 34.0 mV
     * - Cs joined while the stage samples, Cc and Cs at 50 and 40 fF
       - 6.0 mV
       - 16.7 mV
       - 64.4 mV
     * - the same with RTAIL at 17 um (tail at 0.16 V)
       - 6.8 mV
       - 16.4 mV
       - 34.5 mV

  The fix is to take Cs off the outputs before the comparators latch, on the early amplify phase. The
  back-end stages now do so: kradc_mdac has a port PAE for its early amplify phase (P1E in stage 2, P2E
  in stage 3), and its OTA joins Cs on it. The backend bench at tt then gives 2.14 mV in stage 2 and
  15.63 mV in stage 3 (30.77 and 42.06 mV before), with backend_error_mv at 0.516 (0.511 before) and
  stage gains of 3.749 and 3.773 (``signoff sim signoff/kradc.toml backend --corner tt``). Stage 3 still
  misses the 10 mV. Its error varies with the residue, and 6 to 8 mV of it is the CMFB node standing
  above VBP to make up the tail current that its low summing nodes cost. A tail in saturation is the next
  step there.

  Stage 1 was tried the same way, with a port P2E on kradc_mdac1_core and kradc_mdac1, and it is not
  kept. On the schematic core the stage-1 common mode at stage 2's sampling instant fell to 1.0 mV
  (settle bench, tt, ``--schematic``), but the settle bench then refused the step, because the residue
  moved by 0.8 mV differentially in the 70 ps before P2E crossed mid-supply, twice the 0.1% band. The
  likely source is the Cs switch on the higher output, which turns off early in the fall of P2E, before
  stage 2's top-plate switch. On the extracted core the common mode at the sampling instant was 22 mV
  below VCM, against 5.5 mV with Cs on P2 (settle bench, tt, extracted), and the held residue drifted by
  0.2 mV in 10 ns. The drawn CMFB node couples 4.3 fF to OUTN, less to OUTP, and 37 fF to VDD, which the
  schematic lacks. The cause was later found in the drawn wiring of Cs's plates (see "Stage-1 Cs split
  between P2E and P2"), where stage 1 now opens only the CMFB side of Cs on P2E. The back-end
  stages may see the same early kick on their next stage's sample. Their fitted gains in the backend
  bench moved by under 0.2%.

  Joining Cs while the stage samples also avoids the kick, because Cs then leaves when P1 falls, with the
  residue lines quiet. The amplify phase then runs on Cc alone, so any change between the phases in the gate
  voltage that the loads need reaches the outputs 9 to 27 times larger, the inverse of the CMFB node's
  division. Stage 3's tail current changes by 8 uA between the phases, and the tail raised to 0.16 V still
  leaves 2.2 mV of gate change in stage 3 and 1.4 mV in stage 2, so that scheme is not used.

Stage-1 Cs split between P2E and P2
  Stage 1 opens only the CMFB-side switches of Cs (XS6 and XS8) on P2E, and keeps the output-side
  switches (XS5 and XS7) on P2. kradc_mdac1_core and kradc_mdac1 take P2E from the clock generator.
  Three faults had to be cleared before it worked on the drawn core.

  The first was the speed of the local complement. The PMOS of a CMFB-side switch passes the CMFB node
  at about 0.75 V and opens once its gate passes about 0.35 V, and the NMOS beside it is nearly off
  there. From an inv_1 on 31 fF of drawn wiring, p2eb reached 0.35 V 88 ps after P2E crossed mid-supply,
  while stage 2's comparators had moved the output common mode by 5 mV after 46 ps (72 ps before the
  split, because P2E now falls 24 ps later under its extra load). XINV3 is therefore an inv_4, placed
  after the CMFB switches in its row. On its own that moved the extracted common mode only from 25.4 to
  21.6 mV below VCM, and the step was no longer refused.

  The back-end stages drive both ports with PAE, so their CMFB-side switches now run on the inv_4 too. The
  backend bench at tt then gives 4.49 mV in stage 2 and 13.88 mV in stage 3 (2.14 and 15.63 mV before),
  with backend_error_mv at 0.517 (0.516 before) and stage gains of 3.7495 and 3.7729
  (``signoff sim signoff/kradc.toml backend --corner tt``).

  The second was the wiring of the floating plates. The drawn OTA ran its local P1 complement on the track
  next to sbp across the CMFB band (3.4 fF). XS2's PMOS opens when p1b passes about 0.35 V, and the rest
  of p1b's rise puts about 2.9 fC on the floating plate, which Cs then hands to the CMFB node in every
  amplify phase. The extracted core's common mode sat 21 to 25 mV below VCM with the split, against 5 to
  6 mV below on the schematic. With Cs on P2 the kick that Cs kept (about 40 mV upward on the schematic)
  had hidden it. The track order now keeps the clock complements away from sbp and sbn (0.16 fF each),
  and the spines and tracks put each CMFB-side plate beside its own output-side plate, because sap beside
  sbn (6.5 fF, against 0.9 fF for san beside sbp) made the returned charge follow the residue. The rule is
  in the layout note (Stage-1 MDAC core layout, Floorplan).

  The third was a Via2 pair 65 nm apart where a stub from below and one from above of the same net met the
  same track. The router now lets the second stub share the first one's via.

  The attempts, all at tt. "Steady" is the common mode at the last stage-2 sampling instant before the
  first held phase (885 ns), and cm1_error_mv also takes the conversions after the held phases.

  .. list-table::
     :header-rows: 1

     * - Cells
       - Core
       - cm1_error_mv
       - Steady
       - settle_ns
     * - Cs on P2
       - schematic
       - 49.62
       - +34.6 mV
       - 10.409
     * - Cs on P2
       - extracted
       - 5.41
       - +2.8 mV
       - 12.023
     * - CMFB side on P2E, inv_1
       - schematic
       - 11.28
       - -6.1 mV
       - 10.581
     * - CMFB side on P2E, inv_1
       - extracted
       - refused
       - -25.4 mV
       - refused
     * - CMFB side on P2E, inv_4
       - schematic
       - 11.03
       - -5.0 mV
       - 10.580
     * - CMFB side on P2E, inv_4
       - extracted
       - 30.16
       - -21.6 mV
       - 12.013
     * - CMFB side on P2E, inv_4
       - extracted, alone
       - 29.33
       - -21.3 mV
       - 17.720
     * - CMFB side on P2E, inv_4, plate tracks reordered
       - extracted
       - 13.40
       - +1.1 mV
       - 12.355
     * - CMFB side on P2E, inv_4, plate tracks reordered
       - extracted, alone
       - 12.98
       - +1.8 mV
       - 12.024

  The schematic and extracted rows are ``signoff sim signoff/kradc.toml settle --corner tt`` with and
  without ``--schematic``, and the rows of the core alone are ``signoff sim signoff/kradc_mdac1_core.toml
  settle --corner tt``. The run with the inv_1 was refused because the step's residue still moved by 0.204
  mV in the last 10 ns of its window (against 0.1 mV). The common mode 21 to 25 mV low is the likely cause
  of that creep and of the 17.7 ns of the core alone. With the plates rewired the held residue is flat to
  0.01 mV over the last 20 ns of the step's window. The core's own configuration
  (``signoff run -j 2 signoff/kradc_mdac1_core.toml``) passes DRC, LVS (97 devices and 45 ports) and its
  layout fault, and the core alone settles in 12.02, 13.30, 14.37 and 10.32 ns at tt, ss_cold, ss_hot and
  ff_cold, against 11.91, 12.85, 14.40 and 9.96 ns with Cs on P2 (README, Results).

  The settle bench's worst conversion is now the one after a held phase. At the end of the 65 ns amplify
  phase of the overdrive case the common mode stands 19 mV above VCM (18 mV on the schematic), and the next
  two conversions leave it at 12.1 and 10.3 mV. A held phase never occurs at 40 MS/s. The settling time grew
  from 12.02 to 12.36 ns in the extracted step case. Before, a slow upward tail of the residue (0.16 mV over
  the settled value at 20 ns) crossed the 0.1% band early, and it is gone with the common mode near VCM. At
  ss_cold the extracted settle bench gives cm1_error_mv 13.42, against 25.4 before (README, Results), with
  4.6 mV at the steady instants, and settle_ns 13.30 against 13.26 (``signoff sim signoff/kradc.toml
  settle --corner ss_cold``).

  In the whole converter with the extracted core (``signoff sim signoff/kradc.toml adc
  --corner tt --samples 0``) the peak error fell from 2.50 to 1.65 LSB, the residual from 1.20 to 0.857 LSB
  rms, and the gain rose from 0.831 to 0.840 (README, Results, on cells that differ from these only by this
  change). cm_error_mv stayed at 47.9 mV, from stage 1, with 19.7 and 21.1 mV in stages 2 and 3. While the
  converter calibrates, with residues of 0.175 V, the stage-1 common mode at stage 2's sampling instants
  lies 0.1 to 6.4 mV from VCM. Once the sine is converted it swings from 23 mV below to 48 mV above VCM with
  the input, largest at codes 2 and 3. In those amplify phases the common mode starts about 90 mV high and
  is still falling at the sampling instant (31 mV at 2335 ns and 48 mV at 2360 ns), and it already differs
  by 20 mV between the two sampling phases before them (28 and 47 mV below VCM). That error follows the
  settling of the stage-1 common-mode loop with a moving input, not from the comparators' kick, and it is
  open.
