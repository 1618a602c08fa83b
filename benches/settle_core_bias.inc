* stand-in bias for the drawn stage-1 core

* tail gate, with the diode held at the tail's drain voltage by a pair-density cascode
XMTAILCAS ibias vcmi taildrain 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u
XMTAILREF taildrain ibias 0 0 sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XRTAILGATE ibias vbn 0 rppd w=0.5u l=10u b=0

* 10 uA copies for the input pair and NMOS cascode levels
* Every branch takes its current from the bench mirror, so no loop has to start. These drains sit 0.2
* to 0.35 V above the IBIAS pin, and 4.05 um splits their current error over the corners.
XMFEEDPAIR vcmi bref vbs vbs sg13_lv_pmos w=4.05u l=2u ng=1 as=1.38p ad=1.38p ps=8.78u pd=8.78u
XMFEEDCASN vbcn bref vbs vbs sg13_lv_pmos w=4.05u l=2u ng=1 as=1.38p ad=1.38p ps=8.78u pd=8.78u

* input pair level over the tail's drain voltage, which carries both 10 uA branches
XMPAIR vcmi vcmi pairtail 0 sg13_lv_nmos w=3u l=0.35u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPAIR pairtail 0 0 rppd w=0.5u l=11u b=0

* NMOS cascode level over the pair's drain voltage
XMCASN vbcn vbcn pairdrain 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRCASN pairdrain pairtail 0 rppd w=0.5u l=32u b=0

* IBIAS copies for the PMOS levels, cascoded as the tail reference is
XMSINKCASP vbcp vcmi sinkcasp 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u
XMSINKLOAD vbp vcmi sinkload 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u
XMCOPYCASP sinkcasp ibias 0 0 sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMCOPYLOAD sinkload ibias 0 0 sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* PMOS cascode level under the load's drain voltage
XRCASP vdd casptop 0 rppd w=0.5u l=15.5u b=0
XMCASP vbcp vbcp casptop vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* load gate, two 20 um load fingers under a cascode at the OTA density
XMLOAD loaddrain vbp vdd vdd sg13_lv_pmos w=40u l=0.4u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u
XMLOADCAS vbp vbcp loaddrain vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* decoupling, as in kradc_bias, because the OTA kicks its bias lines at every phase edge
XCVBN vbn 0 cap_cmim w=20u l=20u
XCVCMI vcmi 0 cap_cmim w=30u l=30u
XCVBCN vbcn 0 cap_cmim w=20u l=20u
XCVBCP vdd vbcp cap_cmim w=20u l=20u
XCVBP vdd vbp cap_cmim w=20u l=20u
