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
