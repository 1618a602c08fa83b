Bias replicas
=============

Replica devices drawn with finger widths other than the OTA's were badly off: a 120 um single-finger PMOS
carries about 13 times less than 6 x 20 um at the same gate voltage in this kit. Every replica in
kradc_bias now has the finger width of the OTA device it copies.

The PMOS load replica's sink first ran at another drain voltage than the reference, and VBP was 15 to
20 mV off at ss_hot. The sinks are now cascoded by devices gated from VCMI, matched to the input pair.
That cascode made a second, zero-current state, and the ss_cold operating point fell into it (the OTA drew
1 uA). The start-up device XMSU pulls VBP toward VCMI when IBIAS rises toward VDD, and is off in normal
operation.

The NMOS sinks of the replica branches were 6 um fingers, while the reference XMREF and the OTA tail use
12 um fingers. In this kit the 6 um finger sits about 20 mV higher in threshold at ss_hot, so each sink
carried 42% of the reference current instead of half, and every replica ran at 84% of the OTA density. The
VBP replica then asked for less gate drive than the loads need, and the CMFB nodes settled 13 mV below VBP
(loop bench, tt). Every sink is now a whole number of 12 um fingers at 20 uA each. The VBCP branch runs at
20 uA with RLOAD halved, and the VBP replica runs at 60 uA in six load fingers (48 um2, about 1 mV of gate
error at one sigma against 2.4 mV for the first cut's 8 um2). In the DC scratch deck the CMFB node now
sits 3 to 5 mV above VBP at tt and ss_hot, where it sat 12 to 14 mV below. The bias draws about 70 uA more
from VDD.

The back-end OTA moved to a 30 um input pair in 3 um fingers (backend_gain.rst), and stage 1 to a 0.2 um
pair in 6 um fingers. Both run at twice the first cut's gate voltage over threshold: at 10 uA a finger the
3 um, 0.35 um device needs 45 to 60 mV more gate voltage than the 6 um one, and the 6 um, 0.2 um device
2 to 20 mV less than the 3 um one (DC scratch deck at the four corners). With the replica unchanged, every
tail lost that much of its drain voltage. The four devices gated from VCMI (XMRCAS, XMNA, XMNPC and XMNCC)
are now copies of the back-end pair, 3 um fingers at 10 uA each. VCMI rises by 44 to 57 mV, every other
bias voltage stays within 1 mV, and the block starts in 140 to 223 ns from a 50 ns ramp at the four
corners (bias-alone scratch deck through the bench mirror).

A back-end pair at 0.2 um was tried (Back-end stage gains, section Short pair and long cascode) and not
kept. At 3 um and 10 uA a finger the 0.2 um device needs 32 to 39 mV more gate voltage than the 0.35 um
one, because its threshold is higher, while stage 1's 6 um, 0.2 um fingers at 20 uA need 12 to 13 mV less
than the back end's. One VCMI cannot then suit both tails, and the trial drew the four devices gated from
VCMI at 0.25 um, between the two. In a DC scratch deck of the bias block and single pair fingers, the tails sit
as follows (VBN and VBCN move by less than 4 mV).

.. list-table::
   :header-rows: 1

   * - Replica length
     - VCMI, tt (mV)
     - Back-end tail, tt, ss_cold, ss_hot (mV)
     - Stage-1 tail, tt, ss_cold, ss_hot (mV)
   * - 0.35 um, back-end pair at 0.35 um
     - 506
     - 112, 106, 113
     - 91, 80, 94
   * - 0.35 um
     - 506
     - 79, 67, 81
     - 91, 80, 94
   * - 0.25 um
     - 523
     - 93, 85, 94
     - 105, 98, 107
   * - 0.2 um
     - 543
     - 109, 102, 109
     - 121, 116, 123

At 0.2 um stage 1's pair lost 29 mV of drain-source voltage at ss_hot under a cascode whose bias did
not move, and its gain fell under 40 dB. At 0.35 um the back-end tail left saturation and the back-end
common modes doubled. Both are described in Back-end stage gains.
