* kradc bias generator
.subckt kradc_bias VDD VSS IBIAS VBN VBCN VBCP VBP VCMI

* tail reference
* The diode is cascoded by an input-pair replica gated from VCMI, so it sits at the
* same drain voltage as every OTA tail and the 10:1 copy holds without a long device.
XMREF  tref  IBIAS VSS  VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRCAS IBIAS VCMI  tref VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u
XRBN   IBIAS VBN   VSS rppd w=0.5u l=10u b=0

* input common mode and NMOS cascode bias
* Both branches are 1/10 replicas of an OTA half circuit, at 10 uA. RTAIL sets the tail
* drain voltage and RDRAIN the input-pair drain-source voltage, about 120 mV each.
XMPA1  pa    VBP   VDD  VDD sg13_lv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPA2  VCMI  VBCP  pa   VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNA   VCMI  VCMI  ttail VSS sg13_lv_nmos w=3u l=0.35u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPB1  pb    VBP   VDD  VDD sg13_lv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPB2  VBCN  VBCP  pb   VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNB   VBCN  VBCN  tdrain VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRDRAIN tdrain ttail VSS rppd w=0.5u l=32u b=0
XRTAIL  ttail  VSS   VSS rppd w=0.5u l=11u b=0   $ 100 to 110 mV at the OTA tail with the replicas at 10 uA

* PMOS load replica
* Low-voltage cascode diode at the OTA load density, so VBP is the gate voltage that the
* CMFB should settle to. Six load fingers at 60 uA keep its gate error near 1 mV at one
* sigma. Every sink uses the 12 um fingers of XMREF, because a 6 um finger sits 20 mV
* higher in threshold and left each replica 15% short of the OTA density.
XMPP1  pp    VBP   VDD  VDD sg13_lv_pmos w=120u l=0.4u ng=6 as=40.8p ad=40.8p ps=244.08u pd=244.08u
XMPP2  VBP   VBCP  pp   VDD sg13_lv_pmos w=60u l=0.3u ng=6 as=20.4p ad=20.4p ps=124.08u pd=124.08u
XMNPC  VBP   VCMI  tp   VSS sg13_lv_nmos w=18u l=0.35u ng=6 as=6.12p ad=6.12p ps=40.08u pd=40.08u
XMNP   tp    IBIAS VSS  VSS sg13_lv_nmos w=36u l=1u ng=3 as=12.24p ad=12.24p ps=74.04u pd=74.04u

* PMOS cascode bias
* RLOAD sets the drain-source voltage of every PMOS load to about 150 mV at 20 uA.
XRLOAD VDD   pc    VSS rppd w=0.5u l=15.5u b=0
XMPC   VBCP  VBCP  pc   VDD sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMNCC  VBCP  VCMI  tc   VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u
XMNC   tc    IBIAS VSS  VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* start-up
* VCMI and the replica sinks depend on each other, and both can rest at zero current. Then
* IBIAS rises toward VDD, XMSU pulls VBP toward VCMI, which starts the PMOS sources, and
* XMSUC lifts VCMI, which opens the VBCP sink. Without XMSUC, VBCP stayed near VDD until
* leakage opened its sink, 700 ns after the ramp at ss_cold. Running, IBIAS sits 0.14 to
* 0.16 V below VCMI and both devices are off.
XMSU   VBP   IBIAS VCMI VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSUC  VDD   IBIAS VCMI VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decoupling
XCBN   VBN   VSS  cap_cmim w=20u l=20u
XCCMI  VCMI  VSS  cap_cmim w=30u l=30u
XCBCN  VBCN  VSS  cap_cmim w=20u l=20u
XCBCP  VDD   VBCP cap_cmim w=20u l=20u
XCBP   VDD   VBP  cap_cmim w=20u l=20u
.ends
