* kradc back-end DAC switch drive

.subckt kradc_dacdrive VDD VSS T1 T2 T3 T4 T5 T6 TB1 TB2 TB3 TB4 TB5 TB6 PA PAB
+ SP1 SP2 SP3 SPB1 SPB2 SPB3 SN1 SN2 SN3 SNB1 SNB2 SNB3 SZ1 SZ2 SZ3 SZB1 SZB2 SZB3

* cap i takes comparators i and i+3: both high to VREFP, both low to VREFN, split to the zero level
* A cleared comparator gives T = TB = 0, so no switch closes before a decision exists.
XSPB1 SPB1 T1 T4 PA VDD VSS sg13g2_nand3_1
XSP1 SP1 SPB1 VDD VSS sg13g2_inv_1
XSNB1 SNB1 TB1 TB4 PA VDD VSS sg13g2_nand3_1
XSN1 SN1 SNB1 VDD VSS sg13g2_inv_1
XZ1 ZB1 T1 TB4 TB1 T4 VDD VSS sg13g2_a22oi_1
XSZ1 SZ1 ZB1 PAB VDD VSS sg13g2_nor2_1
XSZB1 SZB1 SZ1 VDD VSS sg13g2_inv_1
XSPB2 SPB2 T2 T5 PA VDD VSS sg13g2_nand3_1
XSP2 SP2 SPB2 VDD VSS sg13g2_inv_1
XSNB2 SNB2 TB2 TB5 PA VDD VSS sg13g2_nand3_1
XSN2 SN2 SNB2 VDD VSS sg13g2_inv_1
XZ2 ZB2 T2 TB5 TB2 T5 VDD VSS sg13g2_a22oi_1
XSZ2 SZ2 ZB2 PAB VDD VSS sg13g2_nor2_1
XSZB2 SZB2 SZ2 VDD VSS sg13g2_inv_1
XSPB3 SPB3 T3 T6 PA VDD VSS sg13g2_nand3_1
XSP3 SP3 SPB3 VDD VSS sg13g2_inv_1
XSNB3 SNB3 TB3 TB6 PA VDD VSS sg13g2_nand3_1
XSN3 SN3 SNB3 VDD VSS sg13g2_inv_1
XZ3 ZB3 T3 TB6 TB3 T6 VDD VSS sg13g2_a22oi_1
XSZ3 SZ3 ZB3 PAB VDD VSS sg13g2_nor2_1
XSZB3 SZB3 SZ3 VDD VSS sg13g2_inv_1

.ends kradc_dacdrive
