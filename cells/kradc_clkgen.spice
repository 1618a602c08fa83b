* kradc clock generator
.subckt kradc_clkgen VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CK1 DCLK

* clock input in both polarities
XIclkb clkb CLK VDD VSS sg13g2_inv_2
XIclk clk clkb VDD VSS sg13g2_inv_2

* non-overlap core, each phase waits for the other late phase plus the gap delay
* Two inverters follow each gap buffer, because the buffer alone left 0.244 ns at ff_cold.
XN1 n1 clkb gap2 VDD VSS sg13g2_nor2_2
XN2 n2 clk gap1 VDD VSS sg13g2_nor2_2
XG1 gap1a P1 VDD VSS sg13g2_buf_1
XG1b gap1b gap1a VDD VSS sg13g2_inv_1
XG1c gap1 gap1b VDD VSS sg13g2_inv_1
XG2 gap2a P2 VDD VSS sg13g2_buf_1
XG2b gap2b gap2a VDD VSS sg13g2_inv_1
XG2c gap2 gap2b VDD VSS sg13g2_inv_1

* late phases hold their fall back by the early delay
XE1a early1a n1 VDD VSS sg13g2_dlygate4sd1_1
XE1 early1 early1a VDD VSS sg13g2_buf_1
XE2a early2a n2 VDD VSS sg13g2_dlygate4sd1_1
XE2 early2 early2a VDD VSS sg13g2_buf_1
XL1 late1b n1 early1 VDD VSS sg13g2_nor2_2
XL2 late2b n2 early2 VDD VSS sg13g2_nor2_2

* early phases use the same gate with its second input held low, so the rising edges match
XF1 first1b n1 VSS VDD VSS sg13g2_nor2_2
XF2 first2b n2 VSS VDD VSS sg13g2_nor2_2

* phase drivers, the complement path has one extra stage
XD1 P1 late1b VDD VSS sg13g2_inv_8
XD1i late1 late1b VDD VSS sg13g2_inv_4
XD1b P1B late1 VDD VSS sg13g2_inv_8
XD1e P1E first1b VDD VSS sg13g2_inv_8
XD1ei first1 first1b VDD VSS sg13g2_inv_4
XD1eb P1EB first1 VDD VSS sg13g2_inv_8
XD2 P2 late2b VDD VSS sg13g2_inv_8
XD2i late2 late2b VDD VSS sg13g2_inv_4
XD2b P2B late2 VDD VSS sg13g2_inv_8
XD2e P2E first2b VDD VSS sg13g2_inv_4
XD2ei first2 first2b VDD VSS sg13g2_inv_4
XD2eb P2EB first2 VDD VSS sg13g2_inv_4

* stage-1 comparator clock, the aperture advance is set by the delay gate XA1
XA0 adv0 n1 VDD VSS sg13g2_inv_1
XA1 adv1 adv0 VDD VSS sg13g2_buf_2
XA2 CK1 adv1 VDD VSS sg13g2_buf_8                     $ six comparator tails and their precharge gates, about 0.1 pF

* logic clock, set as P2 falls and cleared as P1 falls
XC0 dset clk late2b VDD VSS sg13g2_nand2_1
XC1 dclk0 late1b dset VDD VSS sg13g2_nand2_1
XC2 DCLK dclk0 VDD VSS sg13g2_buf_2
.ends
