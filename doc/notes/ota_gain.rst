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
