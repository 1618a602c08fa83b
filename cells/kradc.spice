* kradc converter

.subckt kradc VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RST_N DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ CAL_DONE

* references, bias and phases
XLAD VREFP VREFN VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 kradc_ladder
XBIAS VDD VSS IBIAS VBN VBCN VBCP VBP VCMI kradc_bias
XCLK VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CK1 DCLK kradc_clkgen

* stage 1 samples in p1, its comparators latch at CK1, just ahead of the fall of p1e
XS1 VDD VSS INP INN R1P R1N VCMI VCM VREFP VREFN T3 T5 T7 T9 T11 T13
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CALEN F1 F2 F3 F4 F5 F6 FEN
+ A1Q1 A1Q2 A1Q3 A1Q4 A1Q5 A1Q6 A1QB1 A1QB2 A1QB3 A1QB4 A1QB5 A1QB6 P1 P1B P1E P1EB P2 P2B P2E VBN VBCN VBCP VBP kradc_mdac1
XA1 VDD VSS INP INN T3 T5 T7 T9 T11 T13 CK1 A1Q1 A1Q2 A1Q3 A1Q4 A1Q5 A1Q6 A1QB1 A1QB2 A1QB3 A1QB4 A1QB5 A1QB6 kradc_subadc

* stage 2 samples the stage-1 residue in p2
* The back-end comparators have half of stage 1's input area, to keep the residue load down.
XS2 VDD VSS R1P R1N R2P R2N VCMI VCM VREFP VREFN
+ A2Q1 A2Q2 A2Q3 A2Q4 A2Q5 A2Q6 A2QB1 A2QB2 A2QB3 A2QB4 A2QB5 A2QB6 P2 P2B P2E P2EB P1 P1B P1E VBN VBCN VBCP VBP kradc_mdac cu=4.42u
XA2 VDD VSS R1P R1N T3 T5 T7 T9 T11 T13 P2EB A2Q1 A2Q2 A2Q3 A2Q4 A2Q5 A2Q6 A2QB1 A2QB2 A2QB3 A2QB4 A2QB5 A2QB6 kradc_subadc size=0.5

* stage 3 samples in p1, the flash at the fall of p2e
XS3 VDD VSS R2P R2N R3P R3N VCMI VCM VREFP VREFN
+ A3Q1 A3Q2 A3Q3 A3Q4 A3Q5 A3Q6 A3QB1 A3QB2 A3QB3 A3QB4 A3QB5 A3QB6 P1 P1B P1E P1EB P2 P2B P2E VBN VBCN VBCP VBP kradc_mdac cu=3.6u
XA3 VDD VSS R2P R2N T3 T5 T7 T9 T11 T13 P1EB A3Q1 A3Q2 A3Q3 A3Q4 A3Q5 A3Q6 A3QB1 A3QB2 A3QB3 A3QB4 A3QB5 A3QB6 kradc_subadc size=0.5
XA4 VDD VSS R3P R3N T2 T4 T6 T8 T10 T12 T14 P2EB A4Q1 A4Q2 A4Q3 A4Q4 A4Q5 A4Q6 A4Q7 kradc_flash size=0.5

* calibration and correction logic through d_cosim
* The bridges read the comparator outputs where the DAC logic loads them, and each bridge output
* drives the analog side through a kit buffer.
XLRST RSTL RST_N VDD VSS sg13g2_inv_1
XLCLK DCLKL DCLK VDD VSS sg13g2_inv_1
ABIN [DCLK RST_N A1Q6 A1Q5 A1Q4 A1Q3 A1Q2 A1Q1 A2Q6 A2Q5 A2Q4 A2Q3 A2Q2 A2Q1 A3Q6 A3Q5 A3Q4 A3Q3 A3Q2 A3Q1 A4Q7 A4Q6 A4Q5 A4Q4 A4Q3 A4Q2 A4Q1]
+ [dclk_d rstn_d t1_d6 t1_d5 t1_d4 t1_d3 t1_d2 t1_d1 t2_d6 t2_d5 t2_d4 t2_d3 t2_d2 t2_d1 t3_d6 t3_d5 t3_d4 t3_d3 t3_d2 t3_d1 t4_d7 t4_d6 t4_d5 t4_d4 t4_d3 t4_d2 t4_d1] kradc_in
ALOGIC [dclk_d rstn_d t1_d6 t1_d5 t1_d4 t1_d3 t1_d2 t1_d1 t2_d6 t2_d5 t2_d4 t2_d3 t2_d2 t2_d1 t3_d6 t3_d5 t3_d4 t3_d3 t3_d2 t3_d1 t4_d7 t4_d6 t4_d5 t4_d4 t4_d3 t4_d2 t4_d1]
+ [calen_d sel_d6 sel_d5 sel_d4 sel_d3 sel_d2 sel_d1 fen_d f_d6 f_d5 f_d4 f_d3 f_d2 f_d1 dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0 done_d] kradc_logic
AOUT [calen_d sel_d6 sel_d5 sel_d4 sel_d3 sel_d2 sel_d1 fen_d f_d6 f_d5 f_d4 f_d3 f_d2 f_d1 dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0 done_d]
+ [calen_a sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 fen_a f_a6 f_a5 f_a4 f_a3 f_a2 f_a1 dout_a7 dout_a6 dout_a5 dout_a4 dout_a3 dout_a2 dout_a1 dout_a0 done_a] kradc_out
.model kradc_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay={tbridge} fall_delay={tbridge})
.model kradc_logic d_cosim simulation="$ROOT/build/cosim/kradc_cal_cosim.so" delay={tbridge}
.model kradc_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
XBCAL CALEN calen_a VDD VSS sg13g2_buf_1
XBSEL1 SEL1 sel_a1 VDD VSS sg13g2_buf_1
XBSEL2 SEL2 sel_a2 VDD VSS sg13g2_buf_1
XBSEL3 SEL3 sel_a3 VDD VSS sg13g2_buf_1
XBSEL4 SEL4 sel_a4 VDD VSS sg13g2_buf_1
XBSEL5 SEL5 sel_a5 VDD VSS sg13g2_buf_1
XBSEL6 SEL6 sel_a6 VDD VSS sg13g2_buf_1
XBFEN FEN fen_a VDD VSS sg13g2_buf_1
XBF1 F1 f_a1 VDD VSS sg13g2_buf_1
XBF2 F2 f_a2 VDD VSS sg13g2_buf_1
XBF3 F3 f_a3 VDD VSS sg13g2_buf_1
XBF4 F4 f_a4 VDD VSS sg13g2_buf_1
XBF5 F5 f_a5 VDD VSS sg13g2_buf_1
XBF6 F6 f_a6 VDD VSS sg13g2_buf_1
XBD0 DOUT0 dout_a0 VDD VSS sg13g2_buf_1
XBD1 DOUT1 dout_a1 VDD VSS sg13g2_buf_1
XBD2 DOUT2 dout_a2 VDD VSS sg13g2_buf_1
XBD3 DOUT3 dout_a3 VDD VSS sg13g2_buf_1
XBD4 DOUT4 dout_a4 VDD VSS sg13g2_buf_1
XBD5 DOUT5 dout_a5 VDD VSS sg13g2_buf_1
XBD6 DOUT6 dout_a6 VDD VSS sg13g2_buf_1
XBD7 DOUT7 dout_a7 VDD VSS sg13g2_buf_1
XBDONE CAL_DONE done_a VDD VSS sg13g2_buf_1

* wire estimates: 200 um reference and tap lines along the stages
XWRP VREFP VSS cparasitic c=30f
XWRN VREFN VSS cparasitic c=30f
XWCMI VCMI VSS cparasitic c=30f

.ends kradc
