* kradc back-end flash

.subckt kradc_flash VDD VSS INP INN T2 T4 T6 T8 T10 T12 T14 CK Q1 Q2 Q3 Q4 Q5 Q6 Q7 size=1

* thresholds -300 to +300 mV in 100 mV steps
XC1 VDD VSS INP INN T2 T14 CK Q1 QB1 kradc_cmp size={size}
XC2 VDD VSS INP INN T4 T12 CK Q2 QB2 kradc_cmp size={size}
XC3 VDD VSS INP INN T6 T10 CK Q3 QB3 kradc_cmp size={size}
XC4 VDD VSS INP INN T8 T8 CK Q4 QB4 kradc_cmp size={size}
XC5 VDD VSS INP INN T10 T6 CK Q5 QB5 kradc_cmp size={size}
XC6 VDD VSS INP INN T12 T4 CK Q6 QB6 kradc_cmp size={size}
XC7 VDD VSS INP INN T14 T2 CK Q7 QB7 kradc_cmp size={size}

* output loads, as the DAC logic loads the stage comparators; Q also feeds the logic bridge
XL1 NC1 QB1 VDD VSS sg13g2_inv_1
XL2 NC2 QB2 VDD VSS sg13g2_inv_1
XL3 NC3 QB3 VDD VSS sg13g2_inv_1
XL4 NC4 QB4 VDD VSS sg13g2_inv_1
XL5 NC5 QB5 VDD VSS sg13g2_inv_1
XL6 NC6 QB6 VDD VSS sg13g2_inv_1
XL7 NC7 QB7 VDD VSS sg13g2_inv_1

XM1 NM1 Q1 VDD VSS sg13g2_inv_1
XM2 NM2 Q2 VDD VSS sg13g2_inv_1
XM3 NM3 Q3 VDD VSS sg13g2_inv_1
XM4 NM4 Q4 VDD VSS sg13g2_inv_1
XM5 NM5 Q5 VDD VSS sg13g2_inv_1
XM6 NM6 Q6 VDD VSS sg13g2_inv_1
XM7 NM7 Q7 VDD VSS sg13g2_inv_1

.ends kradc_flash
