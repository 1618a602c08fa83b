OTA gain at 1.08 V
==================

The first kradc_ota ran 125 uA a side with short devices and gave only 38 dB across the +-0.4 V swing,
because the NMOS intrinsic gain is about 10 to 20 at the 0.15 to 0.2 V drain-source voltages that the
telescopic stack leaves at 1.08 V. The OTA now runs 100 uA a side with longer input and cascode devices at
weak-inversion densities, and the tail sits below saturation at about 70 mV, which costs only common-mode
rejection. The least gain over +-0.4 V is 43.4 dB at ss_hot and 47.4 dB at tt (gain bench).

The wide cascodes that give this gain load each output with about 150 fF. The stage-1 loop crossover at
ss_hot is then 90 MHz against the 110 MHz target (loop bench), and a 12x tail only raised it to 95 MHz for
20% more current. The settle row shows what that costs.

Gain with the saturated tail
----------------------------

Doubling RTAIL put the OTA tail at about 125 mV (loop bench, tt) and took that headroom from the NMOS
cascode at the low output. The least gain over the swing fell to 39.6 dB at ss_hot (gain bench, segment at
-0.33 V) and the residue spanned only +-0.375 V, so no figure was printed. At ss_hot the stack under a
0.4 V output then needs more than it has: the operating point at -0.4 V differential gave the tail, the
input pair and the NMOS cascode 98, 122 and 180 mV against saturation voltages of 168, 144 and 148 mV.

Part of that loss came from the bias replicas. Their sinks were 6 um fingers beside the 12 um fingers of
the reference and the OTA tail, and sat 20 mV higher in threshold, so every replica ran at 6.8 uA where
8.1 uA was due (DC operating point, ss_hot). The VCMI, VBCN and VBP replicas then sat at 84% of the OTA
density. RTAIL, RDRAIN and RLOAD had been set against those wrong currents. See "Bias replicas" for the
fix.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least gain over +-0.4 V, ss_hot
   * - 0
     - RTAIL 15 um, replicas at 84% density
     - 41.2 dB (DC scratch deck), 39.6 dB (gain bench)
   * - 1
     - Sinks in 12 um fingers, RTAIL 11 um, RDRAIN 32 um, RLOAD 15.5 um at 20 uA
     - 42.7 dB (DC scratch deck), 41.69 dB over +-0.382 V (gain bench)

The DC scratch deck holds the OTA in its amplify phase with its inputs and CMFB node servoed, so it reads
1.6 dB above the gain bench at ss_hot and 0.7 dB above it at tt. Attempt 1 puts the tail at 100 mV at
ss_hot and 107 mV at tt in that deck, the input pair at 166 mV and the PMOS loads at 150 mV.
The gain bench at ss_cold reads 48.80 dB over +-0.394 V on attempt 1.

The whole-converter run at tt on the cells before this change (adc bench, tt) fitted stage gains of 3.762,
3.588 and 3.585 against 4, a converter gain of 0.836 and a residual of 1.13 LSB rms, of which stage 2's
uncalibrated gain error alone makes 1.31 LSB rms. The common modes at the sampling instants were 69, 48
and 54 mV from VCM. A back-end loop gain near 45 dB at a feedback factor near 0.2 leaves under 3% of
gain error, so most of the 10% loss in stages 2 and 3 has another cause, such as incomplete settling in
the 12.5 ns amplify phase.
