OTA benches
===========

The first gain bench started its clocks with every switch open, and the operating point failed. Each
period now starts in p1, and a bench switch ties the CMFB node to VBP for the first nanosecond. The loop
bench's 1 Tohm DC paths lost to gmin and to about 160 pA of load-gate leakage, so the summing nodes return
to VCMI through 100 Mohm and the CMFB node is held at its switched-capacitor steady state through 10 Mohm.
The unit caps of the loop bench were first sized in picometres by a wrong expression.
