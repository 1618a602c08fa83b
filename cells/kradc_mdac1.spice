* kradc stage-1 MDAC

.subckt kradc_mdac1 VDD VSS INP INN OUTP OUTN VCMI VCMO VREFP VREFN T3 T5 T7 T9 T11 T13
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CALEN F1 F2 F3 F4 F5 F6 FEN
+ Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 P1 P1B P1E P1EB P2 P2B P2E VBN VBCN VBCP VBP

* bootstrap the input switch gates, one driver per side
XBP VDD VSS INP GATEP P1 P1B RUN kradc_boot
XBN VDD VSS INN GATEN P1 P1B RUN kradc_boot

* select the calibration tap pair
XCAL VDD VSS T3 T5 T7 T9 T11 T13 SIDEP SIDEN SAMP SAMPB SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CALEN
+ P1 P2 RUN kradc_calmux

* place the drawn core: caps, plate switches and OTA
XCORE VDD VSS INP INN GATEP GATEN SIDEP SIDEN SAMP SAMPB OUTP OUTN VCMI VCMO VREFP VREFN
+ SP1 SP2 SP3 SPB1 SPB2 SPB3 SN1 SN2 SN3 SNB1 SNB2 SNB3 SZ1 SZ2 SZ3 SZB1 SZB2 SZB3
+ P1 P1B P1E P1EB P2 P2B P2E VBN VBCN VBCP VBP kradc_mdac1_core

* drive the DAC switches
XDRV VDD VSS Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 F1 F2 F3 F4 F5 F6 FEN P1 P2 P2B
+ SP1 SP2 SP3 SPB1 SPB2 SPB3 SN1 SN2 SN3 SNB1 SNB2 SNB3 SZ1 SZ2 SZ3 SZB1 SZB2 SZB3 kradc_daclogic

* wire estimates: residue lines to stage 2 and the sub-ADC, 40 um each
XWP OUTP VSS cparasitic c=8f
XWN OUTN VSS cparasitic c=8f

* wire estimates: boosted gates, calibration sides and strobes, from their drivers to the core's edge
* The route across the core is drawn and extracted with it, and each driver sits about 40 um away.
XWGP GATEP VSS cparasitic c=8f
XWGN GATEN VSS cparasitic c=8f
XWSP SIDEP VSS cparasitic c=8f
XWSN SIDEN VSS cparasitic c=8f
XWS SAMP VSS cparasitic c=8f
XWB SAMPB VSS cparasitic c=8f

.ends kradc_mdac1
