* kradc stage-1 MDAC core
.subckt kradc_mdac1_core VDD VSS INP INN GATEP GATEN SIDEP SIDEN SAMP SAMPB OUTP OUTN VCMI VCMO
+ VREFP VREFN SP1 SP2 SP3 SPB1 SPB2 SPB3 SN1 SN2 SN3 SNB1 SNB2 SNB3 SZ1 SZ2 SZ3 SZB1 SZB2 SZB3
+ P1 P1B P1E P1EB P2 P2B P2E VBN VBCN VBCP VBP

* sample the input, one bootstrapped device per unit cap
XSP1 BP1 GATEP INP VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ under 100 ohm at ss_cold, 8 um fingers
XSP2 BP2 GATEP INP VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XSP3 BP3 GATEP INP VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XSP4 BP4 GATEP INP VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XSN1 BN1 GATEN INN VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XSN2 BN2 GATEN INN VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XSN3 BN3 GATEN INN VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XSN4 BN4 GATEN INN VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* connect the calibration taps
* These are half the kradc_sw size, to keep junction load off the bottom plates.
XNOP1 SIDEP SAMP BP1 VSS sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPOP1 SIDEP SAMPB BP1 VDD sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XNOP2 SIDEP SAMP BP2 VSS sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPOP2 SIDEP SAMPB BP2 VDD sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XNOP3 SIDEP SAMP BP3 VSS sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPOP3 SIDEP SAMPB BP3 VDD sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XNOP4 SIDEP SAMP BP4 VSS sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPOP4 SIDEP SAMPB BP4 VDD sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XNON1 SIDEN SAMP BN1 VSS sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPON1 SIDEN SAMPB BN1 VDD sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XNON2 SIDEN SAMP BN2 VSS sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPON2 SIDEN SAMPB BN2 VDD sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XNON3 SIDEN SAMP BN3 VSS sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPON3 SIDEN SAMPB BN3 VDD sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XNON4 SIDEN SAMP BN4 VSS sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPON4 SIDEN SAMPB BN4 VDD sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* unit caps, 60 fF (kT/C 0.19 mV differential on 240 fF a side); top plate at the summing node
XCP1 SUMP BP1 cap_cmim w=6.27u l=6.27u
XCP2 SUMP BP2 cap_cmim w=6.27u l=6.27u
XCP3 SUMP BP3 cap_cmim w=6.27u l=6.27u
XCP4 SUMP BP4 cap_cmim w=6.27u l=6.27u
XCN1 SUMN BN1 cap_cmim w=6.27u l=6.27u
XCN2 SUMN BN2 cap_cmim w=6.27u l=6.27u
XCN3 SUMN BN3 cap_cmim w=6.27u l=6.27u
XCN4 SUMN BN4 cap_cmim w=6.27u l=6.27u

* top plates to VCMI, opened first by P1E
* Half size: 2.6 kohm settles the summing node in 1 ns, with half the junction load on it.
XTP SUMP VCMI P1E P1EB VDD VSS kradc_sw size=0.5
XTN SUMN VCMI P1E P1EB VDD VSS kradc_sw size=0.5

* cap 4 flips onto the output
XFP BP4 OUTP P2 P2B VDD VSS kradc_sw
XFN BN4 OUTN P2 P2B VDD VSS kradc_sw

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

* amplifier, reset while the stage samples
* Twice the back-end tail, with a 0.2 um pair for less gate capacitance on the summing nodes.
XRS OUTP OUTN P1 P1B VDD VSS kradc_sw size=0.25
XOTA VDD VSS SUMN SUMP OUTP OUTN VCMO P1 P2 P2E VBN VBCN VBCP VBP kradc_ota size=2 cside=5.73u
+ wpair=60u lpair=0.2u lcasn=0.5u
.ends
