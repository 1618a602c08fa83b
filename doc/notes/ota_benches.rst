OTA benches
===========

The gain and loop benches load each residue with its next stage as it is in the converter: that stage's
sampling caps behind kradc_sw input and top-plate switches, its sub-ADC (or the flash) at the back-end
comparator size, and 8 fF of wire. The feedback networks are built from kradc_sw and cap_cmim, IBIAS
comes through the bench bias mirror, and both benches start from a supply ramp.

The first gain bench reached its operating point only through gmin stepping, because the top plates of
its stage-2 load capacitors (lp and ln) hung on a switch that was open at time zero and had no DC path.
In the first settle bench the supply starts at 0 V, every switch is open, and the stage-1 CMFB node, the
plates of Cs and the unit-cap bottom plates float in the same way. The benches now start from 0 V with
every clock low, so those nodes start at ground, and the transient sets them.

The gain bench runs 26 conversions at the default tolerance, because the bias and the output common mode
take up to 24 clocks to settle from the ramp at ss_cold, and then tightens the tolerance for nine input
levels. With the bias replicas at the OTA density, the first level at 18 conversions still caught the
start-up at ss_cold (output common mode 113 mV below VCM, residue -0.238 V where -0.295 V was due, gain
bench at ss_cold), so no figure was printed. The other eight levels gave at least 41.09 dB. With the first level at 26 conversions the gain bench at ss_cold reads 48.80 dB
over +-0.394 V. It
refuses to print ``gain_min_db`` unless the residue spans at least 0.38 V either side.

The loop bench first runs the three stages clocked for 41 conversions. Then it puts every stage in its
amplify phase and holds the charge-only nodes at the values that the switched circuit reached. The
summing nodes are held through 100 Mohm. The CMFB node is tied through 100 Mohm from each output across a
source equal to the voltage that Cc and Cs hold, so the output common mode keeps a DC path. Holding the
CMFB node at a fixed voltage instead let the output common mode fall to 0.13 V in the operating point,
because nothing else sets it in DC. A second pass takes out the drop of the load-gate leakage.

A differential or CMFB loop whose gain never reaches 1 prints no margin, so its row fails. With Cc and Cs
taken out of kradc_ota in a copy of the tt deck, every CMFB loop stayed under 1 and neither figure was
printed. The common-mode loop through the feedback capacitors and the input pair stays 9 to 24 dB under
1 now that the tail is saturated, so it adds to ``cm_pm_deg`` only where it crosses.

The bias block has a second solution at zero current. At ss_cold the loop bench's held operating point
fell back to ngspice's transient operating point and landed in a state with the output common modes at
0.36 to 0.37 V and every CMFB node below 50 mV, so no loop reached 1 and both margin rows had no figure
(the "no crossover" of the clean-clone CI run). The bench now also holds VBN, VBCN, VBCP, VBP and VCMI at
their transient values through 1 kohm for the operating point and the ac runs. At ss_cold the held
common modes are then 0.600 to 0.601 V, as in the switched run, and the margins are 92.4 deg
(differential) and 78.5 deg (common mode), ``signoff sim signoff/kradc.toml loop --corner ss_cold`` on
the cells with the bias start-up change.
