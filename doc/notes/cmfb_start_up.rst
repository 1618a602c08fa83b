CMFB start-up
=============

With the supply ramped from 0 V in 5 ns, the stage-1 residue of the first settle run stayed near 0 V
common mode for seven clocks, and the measured residue was 0.10 V where 0.40 V was due. The load gates
follow VDD up during the ramp, so the CMFB node starts near VDD with every load off. The switched
capacitors (10 fF) then had to move about 800 fF of load gate, a few percent a cycle: from a 50 ns ramp
the output common mode took about 35 clocks to come within 5 mV (OTA and bias alone, clocks running, tt).

Half of each PMOS load now sits on VBP and half on the CMFB node, so the outputs come into range at once
and the CMFB node carries half the gate. Cs is 80 fF a side and joins Cc while the stage samples, when
the outputs are shorted and its load costs no settling time, and it is refreshed while the stage
amplifies. The same run now settles in about 8 clocks at tt. The output common mode sits 15 mV below VCMO
from charge injection and the Cc share, which the back end tolerates.
