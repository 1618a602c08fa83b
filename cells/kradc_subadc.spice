* kradc stage sub-ADC

.subckt kradc_subadc VDD VSS INP INN T3 T5 T7 T9 T11 T13 CK Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 size=1

* thresholds -250, -150, -50, +50, +150, +250 mV, each on a symmetric tap pair
XC1 VDD VSS INP INN T3 T13 CK Q1 QB1 kradc_cmp size={size}
XC2 VDD VSS INP INN T5 T11 CK Q2 QB2 kradc_cmp size={size}
XC3 VDD VSS INP INN T7 T9 CK Q3 QB3 kradc_cmp size={size}
XC4 VDD VSS INP INN T9 T7 CK Q4 QB4 kradc_cmp size={size}
XC5 VDD VSS INP INN T11 T5 CK Q5 QB5 kradc_cmp size={size}
XC6 VDD VSS INP INN T13 T3 CK Q6 QB6 kradc_cmp size={size}

.ends kradc_subadc
