* kradc bias generator
.subckt kradc_bias VDD VSS IBIAS VBN VBCN VBCP VBP VCMI

* tail reference
* The diode is cascoded by an input-pair replica gated from VCMI, so it sits at the
* same drain voltage as every OTA tail and the 10:1 copy holds without a long device.
XMREF  tref  IBIAS VSS  VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMRCAS IBIAS VCMI  tref VSS sg13_lv_nmos w=12u l=0.35u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XRBN   IBIAS VBN   VSS rppd w=0.5u l=10u b=0

* input common mode and NMOS cascode bias
* Both branches are 1/10 replicas of an OTA half circuit, at 10 uA. RTAIL sets the tail
* drain voltage and RDRAIN the input-pair drain-source voltage, about 120 mV each.
XMPA1  pa    VBP   VDD  VDD sg13_lv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPA2  VCMI  VBCP  pa   VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNA   VCMI  VCMI  ttail VSS sg13_lv_nmos w=6u l=0.35u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPB1  pb    VBP   VDD  VDD sg13_lv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPB2  VBCN  VBCP  pb   VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNB   VBCN  VBCN  tdrain VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRDRAIN tdrain ttail VSS rppd w=0.5u l=30.5u b=0
XRTAIL  ttail  VSS   VSS rppd w=0.5u l=15u b=0   $ about 125 mV at the OTA tail, which keeps the tail saturated

* PMOS load replica
* Low-voltage cascode diode at the OTA load density, so VBP is the gate voltage that the
* CMFB should settle to. Its sink copies the tail through the same VCMI cascode, because
* an uncascoded sink ran 15 to 20 mV of gate voltage off at ss_hot.
XMPP1  pp    VBP   VDD  VDD sg13_lv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPP2  VBP   VBCP  pp   VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNPC  VBP   VCMI  tp   VSS sg13_lv_nmos w=6u l=0.35u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNP   tp    IBIAS VSS  VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* PMOS cascode bias
* RLOAD sets the drain-source voltage of every PMOS load to about 130 mV.
XRLOAD VDD   pc    VSS rppd w=0.5u l=31u b=0
XMPC   VBCP  VBCP  pc   VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNCC  VBCP  VCMI  tc   VSS sg13_lv_nmos w=6u l=0.35u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNC   tc    IBIAS VSS  VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* start-up
* VCMI and the replica sinks depend on each other, and both can rest at zero current. Then
* IBIAS rises toward VDD and this device pulls VBP toward VCMI, which starts the PMOS
* sources. Running, IBIAS sits below VCMI and the device is off.
XMSU   VBP   IBIAS VCMI VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling
XCBN   VBN   VSS  cap_cmim w=20u l=20u
XCCMI  VCMI  VSS  cap_cmim w=30u l=30u
XCBCN  VBCN  VSS  cap_cmim w=20u l=20u
XCBCP  VDD   VBCP cap_cmim w=20u l=20u
XCBP   VDD   VBP  cap_cmim w=20u l=20u
.ends
