Stage-1 MDAC core layout
========================

The drawn part of stage 1 is the leaf cell kradc_mdac1_core. It holds the 4 + 4 unit capacitors and every
device with a terminal on their plates or summing nodes: the bootstrapped sampling devices, the
calibration plate switches, the top-plate, flip, DAC reference, zero-level and output reset switches, and
the stage-1 OTA with its CMFB (kradc_ota size=2 cside=5.73u lpair=0.2u). The bootstrap gate drivers (kradc_boot), the
calibration tap mux (kradc_calmux) and kradc_daclogic stay schematic in the level kradc_mdac1 around it.
kradc_boot now drives a GATE port, and kradc_calmux drives SIDEP, SIDEN, SAMP and SAMPB.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - supply and substrate
   * - INP, INN
     - input
     - analog input, sampled in p1
   * - GATEP, GATEN
     - input
     - boosted gates of the sampling devices, from kradc_boot
   * - SIDEP, SIDEN
     - input
     - calibration tap of each side, from kradc_calmux
   * - SAMP, SAMPB
     - input
     - calibration strobe and its complement
   * - OUTP, OUTN
     - output
     - residue
   * - VCMI, VCMO
     - input
     - OTA input and output common mode
   * - VREFP, VREFN
     - input
     - DAC references
   * - SP1-3, SPB1-3, SN1-3, SNB1-3, SZ1-3, SZB1-3
     - input
     - DAC switch drives from kradc_daclogic
   * - P1, P1B, P1E, P1EB, P2, P2B
     - input
     - phases
   * - P2E
     - input
     - early amplify phase, which opens the CMFB-side Cs switches of the OTA
   * - VBN, VBCN, VBCP, VBP
     - input
     - OTA bias

Schematic split
---------------

The wire estimates of the boosted gates, the calibration sides and the strobes sit in kradc_mdac1 on the
core's ports, because signoff's LVS refuses an ideal capacitor in the schematic of a drawn cell.
signoff/kradc.toml gives the core its layout key, so every converter run simulates the extracted core,
and these estimates cover only the 40 um route from each driver to the core's edge (8 fF each, where
10 to 20 fF covered the whole wire before). The switch, calmux and ladder benches carry their own copies
of the plate devices, so that each still loads its block as before.

The split changes no figure. Flattened, the stage-1 level has the same 667 elements with the same
connections before and after.

.. list-table::
   :header-rows: 1

   * - Run
     - Before the split
     - After the split
   * - ``signoff sim signoff/kradc.toml switch calmux --corner tt``
     - boot_r_max_ohm 60.106, boot_r_var_ohm 6.7627, boot_vgs_max_v 1.2739, sw_r_max_ohm 307.01,
       calmux_r_max_ohm 915.14, cal_settle_err_mv 0.0001, cal_settle_ns 2.4903
     - the same, to every printed digit
   * - ``signoff sim signoff/kradc.toml ladder --corner tt``
     - kickback_mv 0.023 (README)
     - kickback_mv 0.0231
   * - ``signoff sim signoff/kradc.toml settle --corner tt``
     - settle_ns 13.50, cm1_error_mv 51 (README)
     - settle_ns 13.504, cm1_error_mv 51.13

Floorplan
---------

``make layout`` runs layout/kradc_mdac1_core.py, which writes build/gds/kradc_mdac1_core.gds from the
kit's SG13_dev PCells. The device sizes are in one table at the top of the script, and
tests/test_layout.py checks that table against the flattened schematic, so a change of kradc_ota or
kradc_sw sizes fails the test until the table follows. The bands are, from the bottom:

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - plate NMOS row
     - sampling devices, calibration NMOS, VREFN devices and zero-level NMOS, with the devices on BP4 and
       BN4 at the right end
   * - plate PMOS row
     - calibration PMOS, VREFP devices and zero-level PMOS, flip-plate devices at the right end
   * - unit array
     - P1 N1 N2 P2 P3 N3 N4 P4 in one row, so both sets share the array's centre, in a ring of 22 dummies
       whose plates are shorted and tied to VSS
   * - OTA NMOS row
     - tail, top-plate switches, input pair (120 um / 0.2 um a side) ABBAABBA in four parts a side, then
       the output cluster (XM3, flip NMOS of OUTN, reset NMOS, flip NMOS of OUTP, XM4)
   * - OTA PMOS row
     - loads XM7 XM9 XM10 XM8, then the output cluster (XM5, flip PMOS of OUTN, reset PMOS, flip PMOS of
       OUTP, XM6)
   * - CMFB rows
     - the three clock inverters and the CMFB switches
   * - CMFB capacitors
     - Cc and Cs of both sides

The script draws the core twice. The first pass measures every band, and the second places every band
but the array flush right, so that the output cluster, the CMFB switches and capacitors and the
flip-plate devices sit next to each other beside the spines.

Every MOS has a poly bar with one contact on one side of its fingers, and each source and drain strip is
taken by its own Metal2 stub to a Metal3 track in the channel between two bands. Each channel is shared
by the band below and the band above, with an empty track between any two nets and two between OUTP and
OUTN or between SUMP and SUMN. A net that spans more than one channel, and every port, gets a spine at
the right, where the port is labelled. The spines of OUTP, OUTN, BP4, BN4 and the CMFB node are 0.3 um
Metal5, and the others Metal4. The VSS spine runs between the two sides' spines.

The wiring follows these rules, each set in a table at the top of the script:

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason
   * - The outputs take the tracks nearest their devices, then VDD and VSS, then the cascode sources x1
       and x2.
     - The output stubs stay short beside the cascode source stubs.
   * - The sources of XM5 and XM6 and the drains of the loads are reached from the gate side, into the
       channel below the OTA PMOS row.
     - The y1 and y2 stubs no longer run beside the output stubs. This alone took about 25 fF off each
       output.
   * - SUMP and SUMN take the two tracks nearest the input pair, and VCMI the track farthest from it.
     - Only the two drops from the array cross the gate and clock tracks.
   * - The P top plates are joined on TopMetal1 and the N top plates on TopMetal2, and each summing node
       drops between two array columns right above the pair.
     - The summing-node tracks are about 36 um long, against about 80 um when they dropped beyond the
       array's ends.
   * - The CMFB-side Cs plates (sbp, sbn) have their tracks and spines beside their own output-side
       plates, each other or DC nets, never beside the OTA's clock complements or the other side's
       output-side plate.
     - A plate floats between its refresh and amplify switches, so any edge coupled onto it changes
       the charge that Cs brings to the CMFB node (Common-mode feedback, "Stage-1 Cs split between P2E
       and P2").

The top-plate switches are drawn upside down beside the input pair, so the summing nodes stay in the one
channel between the array and the pair and need no spine.

Checks
------

``signoff run signoff/kradc_mdac1_core.toml --only lock,drc,lvs,pex,lef,faults -j 1`` gives zero DRC
errors, a unique LVS match (97 devices, 45 ports), and catches the fault below. The extracted netlist
holds 276 MOS (one for each finger), 34 cap_cmim (22 of them shorted dummies) and 721 wiring capacitors
(1469 fF in all), against 85 MOS and 12 capacitors in the schematic. The layout is 241 x 306 um.

The wiring per net is the sum of the extracted capacitors on it. x and y are the NMOS and PMOS cascode
sources of the same side.

.. list-table::
   :header-rows: 1

   * - Net
     - First cut, fF
     - Now, fF
     - Largest parts now
   * - OUTP, OUTN
     - 170, 168
     - 85, 84
     - 19 and 16 to x, 14 to y, 13 to VSS, 11 between them, 10 and 9 to the flip plate
   * - SUMP, SUMN
     - 46, 41
     - 34, 29
     - 20 and 16 to VSS, 5 between them, 3 to VCMI
   * - BP4, BN4 (flip plates)
     - 55, 49
     - 49, 48
     - 15 to VSS, 10 and 9 to the output
   * - OTA CMFB node
     - 101
     - 83
     - 37 to VDD

The aim of 40 fF on each output and 20 fF on each summing node is not reached. The cascodes are drawn
in the 20 fingers of the schematic, and Magic counts the coupling between their drain and source strips
as wiring, so most of the 30 fF or so from each output to x and y stays with any routing. Most of the
summing-node wiring sits on the TopMetal1 and TopMetal2 joins and the drops beside the VSS dummies, and
on the pair's gate bars and the top-plate switches. The CMFB node's 37 fF to VDD is the gate poly of XM9
and XM10 between their VDD source strips.

The settle bench gives the results below. settle_ns is the worse of the full-scale step and the 1 mV
overdrive case, and the other case is given in parentheses. The analysis time is ngspice's own, with each
run beside one other simulation on a busy machine.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - settle_ns
     - residue_step_v
     - cm1_error_mv
     - Analysis, s
   * - schematic, 0.35 um pair
     - tt
     - 13.504
     - 0.4244
     - 51.13
     - 526
   * - schematic, 0.2 um pair
     - tt
     - 11.515 (step 10.961)
     - 0.4260
     - 72.62
     - 620
   * - schematic, 0.2 um pair
     - ss_hot
     - refused, the overdrive residue ends outside the band (step 13.083)
     - 0.4162
     -
     - 632
   * - first cut, 0.35 um pair
     - tt
     - 18.44 (overdrive 17.84)
     - 0.4204
     - 29.84
     - 1032
   * - output cluster, 0.2 um pair (1642 fF, outputs 108 and 103 fF)
     - tt
     - 14.325 (overdrive 14.12)
     - 0.4208
     - 20.53
     - 1167
   * - output cluster, 0.2 um pair
     - ss_hot
     - 17.899 (overdrive 16.61)
     - 0.4106
     - 19.37
     - 1161
   * - now, 0.2 um pair
     - tt
     - 13.734 (step 13.345)
     - 0.4211
     - 25.70
     - 777
   * - now, 0.2 um pair
     - ss_hot
     - 16.253 (step 16.091)
     - 0.4110
     - 23.07
     - 769

The extracted rows come from ``signoff sim signoff/kradc_mdac1_core.toml settle --corner CORNER --out
build/work/core2_settle_CORNER``, and the schematic rows with the 0.2 um pair from ``signoff sim
signoff/kradc.toml settle --corner CORNER --out build/work/core2_schematic_CORNER``. The 0.35 um
schematic row is the one under Schematic split.

The row asks 11 ns. The drawn core now settles 2.2 ns behind its own schematic at tt, against 4.9 ns
for the first cut, and the run takes about a quarter longer than the schematic's instead of twice as
long. With the shorter pair and the other cells as they now are, the schematic gives 11.52 ns at tt
against 13.50 ns before. Note that the schematic's
output common mode is farther from VCM than the extracted core's (72.6 against 25.7 mV at tt), so the
estimated wire loads of kradc_mdac1 do not stand in for the extracted CMFB node.

Picture
-------

doc/mdac1_core_layout.png is a generated file. ``make layout-png`` draws it from
build/gds/kradc_mdac1_core.gds with doc/mdac1_core_layout.py in KLayout's Python ($PYTHON_EXE), using the
kit's layer colours. Redraw it with that target whenever the layout changes, rather than editing it.

Design failures
---------------

The first layout failed DRC on the least metal area of single via pads (Metal1 at the gate contacts,
Metal3 and Metal4 in the stacks) and on a TopMetal1 notch at the 5.73 um CMFB capacitors, whose top plate
the PCell draws 0.35 um inside the MIM. The stacks now get 0.4 um pads, and the top-plate tabs start from
the plate that the PCell drew.

In the first cut every net went to a spine at the right, and the nets of a channel lay side by side in
name order. OUTP and OUTN were coupled by 81 fF, SUMP and SUMN by 43 fF, and the summing nodes carried
124 and 104 fF. On that netlist the settle bench refused the record, because the held residue still moved
by 0.72 mV in its last 10 ns while the output common mode drifted from 642 to 628 mV. The channels are now
shared between bands, an empty track separates any two nets, the top-plate switches face the summing
nodes' channel, and the two sides of each OTA node lie on neighbouring tracks, so that both sides carry
the same load.

The first flush-right build failed LVS (``signoff run signoff/kradc_mdac1_core.toml --only lvs,pex -j
1``) with 33 PMOS bodies off VDD. The row's new start position had taken the name of the loop variable
that holds each device's left edge, so every PMOS row well was drawn around its last device only. The
start position now has its own name.

Lowering the N top-plate join to 1.2 um nearer the array brought the SUMN drop's TopMetal1 pad within
1.03 um of the P3 unit's plate, and DRC failed on TM1.b (1.64 um). The drop moved to the middle of the
gap between the two columns.

A deliberate fault, tests/faults/plate_via_short.patch, stops the via stacks on the bottom-plate tabs at
Metal4. signoff's fault check plants it, rebuilds with ``make -B layout``, and LVS catches it.
