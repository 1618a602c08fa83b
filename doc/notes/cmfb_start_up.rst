CMFB start-up
=============

With the supply ramped from 0 V in 5 ns, the stage-1 residue of the first settle run stayed near 0 V
common mode for seven clocks, and the measured residue was 0.10 V where 0.40 V was due. The load gates
follow VDD up during the ramp, so the CMFB node starts near VDD with every load off. The switched
capacitors (10 fF) then had to move about 800 fF of load gate, a few percent a cycle: from a 50 ns ramp
the output common mode took about 35 clocks to come within 5 mV (OTA and bias alone, clocks running, tt).

Part of each PMOS load was then put on VBP, so the outputs come into range at once, and Cs was raised
to 80 fF. That settled the same run in about 8 clocks at tt, but with Cs joining while the stage sampled
it left the loop open while the stage amplified (see cmfb.rst). Now a fifth of each load sits on VBP,
and Cc and Cs of 40 to 50 fF each stay on the outputs while the stage amplifies.
