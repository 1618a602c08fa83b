* kradc stage-1 MDAC

.subckt kradc_mdac1 VDD VSS INP INN OUTP OUTN VCMI VCMO VREFP VREFN T3 T5 T7 T9 T11 T13
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CALEN F1 F2 F3 F4 F5 F6 FEN
+ Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 P1 P1B P1E P1EB P2 P2B VBN VBCN VBCP VBP

* input switches, one bootstrapped device per unit cap
XBP VDD VSS INP BP1 BP2 BP3 BP4 P1 P1B RUN kradc_boot
XBN VDD VSS INN BN1 BN2 BN3 BN4 P1 P1B RUN kradc_boot

* calibration taps onto the same bottom plates
XCAL VDD VSS T3 T5 T7 T9 T11 T13 BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CALEN
+ P1 P2 RUN kradc_calmux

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

XDRV VDD VSS Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 F1 F2 F3 F4 F5 F6 FEN P1 P2 P2B
+ SP1 SP2 SP3 SPB1 SPB2 SPB3 SN1 SN2 SN3 SNB1 SNB2 SNB3 SZ1 SZ2 SZ3 SZB1 SZB2 SZB3 kradc_daclogic

* amplifier, reset while the stage samples
* Twice the back-end OTA at the same densities, so the shared replica still sets its levels.
XRS OUTP OUTN P1 P1B VDD VSS kradc_sw size=0.25
XOTA VDD VSS SUMN SUMP OUTP OUTN VCMO P1 P2 VBN VBCN VBCP VBP kradc_ota size=2 cside=5.73u

* wire estimates: residue lines to stage 2 and the sub-ADC, 40 um each
XWP OUTP VSS cparasitic c=8f
XWN OUTN VSS cparasitic c=8f

.ends kradc_mdac1
