* kradc stage OTA
.subckt kradc_ota VDD VSS INP INN OUTP OUTN VCMO P1 P2 VBN VBCN VBCP VBP

* tail, 10 x the 20 uA reference
* The tail runs at about 70 mV drain-source voltage, below saturation. That costs
* common-mode rejection only, and the reference sits at the same voltage, so the copy holds.
XM0  tail VBN  VSS  VSS sg13_lv_nmos w=120u l=1u ng=10 as=40.8p ad=40.8p ps=246.8u pd=246.8u

* input pair, 21 um2 each to keep the offset low
XM1  x1   INP  tail VSS sg13_lv_nmos w=60u l=0.35u ng=10 as=20.4p ad=20.4p ps=126.8u pd=126.8u
XM2  x2   INN  tail VSS sg13_lv_nmos w=60u l=0.35u ng=10 as=20.4p ad=20.4p ps=126.8u pd=126.8u

* NMOS cascodes
XM3  OUTN VBCN x1   VSS sg13_lv_nmos w=60u l=0.5u ng=10 as=20.4p ad=20.4p ps=126.8u pd=126.8u
XM4  OUTP VBCN x2   VSS sg13_lv_nmos w=60u l=0.5u ng=10 as=20.4p ad=20.4p ps=126.8u pd=126.8u

* PMOS cascodes and loads
* Half of each load sits on VBP and half on the CMFB node, so the outputs come up in range
* from any start and the CMFB node has half the gate load to move.
* Finger widths equal those of the replicas in kradc_bias, because the PMOS threshold
* depends strongly on finger width.
XM5  OUTN VBCP y1   VDD sg13_lv_pmos w=100u l=0.3u ng=10 as=34p ad=34p ps=206.8u pd=206.8u
XM6  OUTP VBCP y2   VDD sg13_lv_pmos w=100u l=0.3u ng=10 as=34p ad=34p ps=206.8u pd=206.8u
XM7  y1   VBP  VDD  VDD sg13_lv_pmos w=100u l=0.4u ng=5 as=34p ad=34p ps=203.4u pd=203.4u
XM8  y2   VBP  VDD  VDD sg13_lv_pmos w=100u l=0.4u ng=5 as=34p ad=34p ps=203.4u pd=203.4u
XM9  y1   cmfb VDD  VDD sg13_lv_pmos w=100u l=0.4u ng=5 as=34p ad=34p ps=203.4u pd=203.4u
XM10 y2   cmfb VDD  VDD sg13_lv_pmos w=100u l=0.4u ng=5 as=34p ad=34p ps=203.4u pd=203.4u

* local clock complements
XINV1 p1b P1 VDD VSS sg13g2_inv_1
XINV2 p2b P2 VDD VSS sg13g2_inv_1

* switched-capacitor CMFB, Cc 10 fF and Cs 80 fF per side
* Cs joins Cc while the stage samples and the outputs are shorted, so its load never slows the
* residue. Large against the CMFB gate load, it moves that node a fifth of the way each cycle.
* The loads' gates settle near VBP, so VBP is the reference that Cs stores against VCMO.
XCCP OUTP cmfb cap_cmim w=2.57u l=2.57u
XCCN OUTN cmfb cap_cmim w=2.57u l=2.57u
XCSP sap  sbp  cap_cmim w=7.25u l=7.25u
XCSN san  sbn  cap_cmim w=7.25u l=7.25u

* refresh Cs while the stage amplifies
* Every switch is a transmission gate, because its nodes sit near mid-rail and a single
* device is nearly off there at 1.08 V and -40 C.
XS1N sap  P2  VCMO VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1P sap  p2b VCMO VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2N sbp  P2  VBP  VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2P sbp  p2b VBP  VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3N san  P2  VCMO VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3P san  p2b VCMO VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4N sbn  P2  VBP  VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4P sbn  p2b VBP  VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* put Cs beside Cc while the stage samples
XS5N sap  P1  OUTP VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5P sap  p1b OUTP VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6N sbp  P1  cmfb VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6P sbp  p1b cmfb VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7N san  P1  OUTN VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7P san  p1b OUTN VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS8N sbn  P1  cmfb VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS8P sbn  p1b cmfb VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
