* kradc back-end MDAC

.subckt kradc_mdac VDD VSS INP INN OUTP OUTN VCMI VCMO VREFP VREFN
+ Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 PS PSB PSE PSEB PA PAB PAE VBN VBCN VBCP VBP cu=4.42u

* input switches onto the bottom plates, opened last
* Quarter size: 5 kohm on 30 fF lags the residue by 0.15 ns, and each switch loads it
* with a quarter of the junction and overlap charge.
XSP1 INP BP1 PS PSB VDD VSS kradc_sw size=0.25
XSP2 INP BP2 PS PSB VDD VSS kradc_sw size=0.25
XSP3 INP BP3 PS PSB VDD VSS kradc_sw size=0.25
XSP4 INP BP4 PS PSB VDD VSS kradc_sw size=0.25
XSN1 INN BN1 PS PSB VDD VSS kradc_sw size=0.25
XSN2 INN BN2 PS PSB VDD VSS kradc_sw size=0.25
XSN3 INN BN3 PS PSB VDD VSS kradc_sw size=0.25
XSN4 INN BN4 PS PSB VDD VSS kradc_sw size=0.25

* unit caps: 30 fF in stage 2, 20 fF in stage 3 (their kT/C is divided by the gain ahead)
XCP1 SUMP BP1 cap_cmim w={cu} l={cu}
XCP2 SUMP BP2 cap_cmim w={cu} l={cu}
XCP3 SUMP BP3 cap_cmim w={cu} l={cu}
XCP4 SUMP BP4 cap_cmim w={cu} l={cu}
XCN1 SUMN BN1 cap_cmim w={cu} l={cu}
XCN2 SUMN BN2 cap_cmim w={cu} l={cu}
XCN3 SUMN BN3 cap_cmim w={cu} l={cu}
XCN4 SUMN BN4 cap_cmim w={cu} l={cu}

* top plates to VCMI, opened first by PSE
* Half size: 2.6 kohm settles the summing node in 1 ns, with half the junction load on it.
XTP SUMP VCMI PSE PSEB VDD VSS kradc_sw size=0.5
XTN SUMN VCMI PSE PSEB VDD VSS kradc_sw size=0.5

* cap 4 flips onto the output
XFP BP4 OUTP PA PAB VDD VSS kradc_sw
XFN BN4 OUTN PA PAB VDD VSS kradc_sw

* DAC, caps 1 to 3: VREFP, VREFN or the P and N plates shorted
* The reference devices are about 0.8 kohm at ss_cold (switch bench), 50 ps on a unit cap.
XRP1 BP1 SPB1 VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRP2 BP2 SPB2 VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRP3 BP3 SPB3 VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRN1 BP1 SN1 VREFN VSS sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRN2 BP2 SN2 VREFN VSS sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRN3 BP3 SN3 VREFN VSS sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XQP1 BN1 SNB1 VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XQP2 BN2 SNB2 VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XQP3 BN3 SNB3 VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XQN1 BN1 SP1 VREFN VSS sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XQN2 BN2 SP2 VREFN VSS sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XQN3 BN3 SP3 VREFN VSS sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XZ1 BP1 BN1 SZ1 SZB1 VDD VSS kradc_sw
XZ2 BP2 BN2 SZ2 SZB2 VDD VSS kradc_sw
XZ3 BP3 BN3 SZ3 SZB3 VDD VSS kradc_sw

XDRV VDD VSS Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 PA PAB
+ SP1 SP2 SP3 SPB1 SPB2 SPB3 SN1 SN2 SN3 SNB1 SNB2 SNB3 SZ1 SZ2 SZ3 SZB1 SZB2 SZB3 kradc_dacdrive

* amplifier, reset while the stage samples
* The OTA's defaults are the back end's: a 30 um input pair and 1 um NMOS cascodes. A 60 um pair
* set beta near 0.1, and its gate-drain overlap onto a cascode source that follows the output by 5%
* added about 1 fF of feedback capacitance, 3.6% of gain at 30 fF (backend_gain.rst).
* The CMFB's Cs leaves on the early amplify phase PAE, before the next stage's comparators latch
* and pull charge off the outputs.
XRS OUTP OUTN PS PSB VDD VSS kradc_sw size=0.25
XOTA VDD VSS SUMN SUMP OUTP OUTN VCMO PS PAE PAE VBN VBCN VBCP VBP kradc_ota

* wire estimates: residue lines to the next stage and its comparators, 40 um each
XWP OUTP VSS cparasitic c=8f
XWN OUTN VSS cparasitic c=8f

.ends kradc_mdac
