* kradc DAC switch drive

.subckt kradc_daclogic VDD VSS T1 T2 T3 T4 T5 T6 TB1 TB2 TB3 TB4 TB5 TB6 F1 F2 F3 F4 F5 F6 FEN PS PA PAB
+ SP1 SP2 SP3 SPB1 SPB2 SPB3 SN1 SN2 SN3 SNB1 SNB2 SNB3 SZ1 SZ2 SZ3 SZB1 SZB2 SZB3

* force code latches, open while the stage samples
* The code that the logic sets at the start of the sampling phase is then held through amplification,
* whatever the bridge delay.
XLEN FENL FEN PS VDD VSS sg13g2_dlhq_1
XIEN FENLB FENL VDD VSS sg13g2_inv_1
XLF1 FL1 F1 PS VDD VSS sg13g2_dlhq_1
XLF2 FL2 F2 PS VDD VSS sg13g2_dlhq_1
XLF3 FL3 F3 PS VDD VSS sg13g2_dlhq_1
XLF4 FL4 F4 PS VDD VSS sg13g2_dlhq_1
XLF5 FL5 F5 PS VDD VSS sg13g2_dlhq_1
XLF6 FL6 F6 PS VDD VSS sg13g2_dlhq_1
XIF1 FLB1 FL1 VDD VSS sg13g2_inv_1
XIF2 FLB2 FL2 VDD VSS sg13g2_inv_1
XIF3 FLB3 FL3 VDD VSS sg13g2_inv_1
XIF4 FLB4 FL4 VDD VSS sg13g2_inv_1
XIF5 FLB5 FL5 VDD VSS sg13g2_inv_1
XIF6 FLB6 FL6 VDD VSS sg13g2_inv_1

* effective decision, inverted: comparator or forced code
XMT1 EB1 T1 FENLB FL1 FENL VDD VSS sg13g2_a22oi_1
XMT2 EB2 T2 FENLB FL2 FENL VDD VSS sg13g2_a22oi_1
XMT3 EB3 T3 FENLB FL3 FENL VDD VSS sg13g2_a22oi_1
XMT4 EB4 T4 FENLB FL4 FENL VDD VSS sg13g2_a22oi_1
XMT5 EB5 T5 FENLB FL5 FENL VDD VSS sg13g2_a22oi_1
XMT6 EB6 T6 FENLB FL6 FENL VDD VSS sg13g2_a22oi_1
XMB1 EBB1 TB1 FENLB FLB1 FENL VDD VSS sg13g2_a22oi_1
XMB2 EBB2 TB2 FENLB FLB2 FENL VDD VSS sg13g2_a22oi_1
XMB3 EBB3 TB3 FENLB FLB3 FENL VDD VSS sg13g2_a22oi_1
XMB4 EBB4 TB4 FENLB FLB4 FENL VDD VSS sg13g2_a22oi_1
XMB5 EBB5 TB5 FENLB FLB5 FENL VDD VSS sg13g2_a22oi_1
XMB6 EBB6 TB6 FENLB FLB6 FENL VDD VSS sg13g2_a22oi_1

* cap i takes comparators i and i+3: both high to VREFP, both low to VREFN, split to the zero level
* A cleared comparator gives T = TB = 0, so no switch closes before a decision exists.
XSP1 SP1 EB1 EB4 PAB VDD VSS sg13g2_nor3_1
XSPB1 SPB1 SP1 VDD VSS sg13g2_inv_1
XSN1 SN1 EBB1 EBB4 PAB VDD VSS sg13g2_nor3_1
XSNB1 SNB1 SN1 VDD VSS sg13g2_inv_1
XZA1 ZA1 EB1 EBB4 VDD VSS sg13g2_nor2_1
XZB1 ZB1 EBB1 EB4 VDD VSS sg13g2_nor2_1
XSZB1 SZB1 ZA1 ZB1 PA VDD VSS sg13g2_o21ai_1
XSZ1 SZ1 SZB1 VDD VSS sg13g2_inv_1
XSP2 SP2 EB2 EB5 PAB VDD VSS sg13g2_nor3_1
XSPB2 SPB2 SP2 VDD VSS sg13g2_inv_1
XSN2 SN2 EBB2 EBB5 PAB VDD VSS sg13g2_nor3_1
XSNB2 SNB2 SN2 VDD VSS sg13g2_inv_1
XZA2 ZA2 EB2 EBB5 VDD VSS sg13g2_nor2_1
XZB2 ZB2 EBB2 EB5 VDD VSS sg13g2_nor2_1
XSZB2 SZB2 ZA2 ZB2 PA VDD VSS sg13g2_o21ai_1
XSZ2 SZ2 SZB2 VDD VSS sg13g2_inv_1
XSP3 SP3 EB3 EB6 PAB VDD VSS sg13g2_nor3_1
XSPB3 SPB3 SP3 VDD VSS sg13g2_inv_1
XSN3 SN3 EBB3 EBB6 PAB VDD VSS sg13g2_nor3_1
XSNB3 SNB3 SN3 VDD VSS sg13g2_inv_1
XZA3 ZA3 EB3 EBB6 VDD VSS sg13g2_nor2_1
XZB3 ZB3 EBB3 EB6 VDD VSS sg13g2_nor2_1
XSZB3 SZB3 ZA3 ZB3 PA VDD VSS sg13g2_o21ai_1
XSZ3 SZ3 SZB3 VDD VSS sg13g2_inv_1

.ends kradc_daclogic
