* kradc calibration tap mux
.subckt kradc_calmux VDD VSS T3 T5 T7 T9 T11 T13 SIDEP SIDEN SAMP SAMPB
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CALEN P1 P2 RUN

* hold the selection through p1
XL1 SELL1 SEL1 P2 VDD VSS sg13g2_dlhq_1
XL2 SELL2 SEL2 P2 VDD VSS sg13g2_dlhq_1
XL3 SELL3 SEL3 P2 VDD VSS sg13g2_dlhq_1
XL4 SELL4 SEL4 P2 VDD VSS sg13g2_dlhq_1
XL5 SELL5 SEL5 P2 VDD VSS sg13g2_dlhq_1
XL6 SELL6 SEL6 P2 VDD VSS sg13g2_dlhq_1
XLC CALL CALEN P2 VDD VSS sg13g2_dlhq_1

* complement the held selection
XI1 SELB1 SELL1 VDD VSS sg13g2_inv_2
XI2 SELB2 SELL2 VDD VSS sg13g2_inv_2
XI3 SELB3 SELL3 VDD VSS sg13g2_inv_2
XI4 SELB4 SELL4 VDD VSS sg13g2_inv_2
XI5 SELB5 SELL5 VDD VSS sg13g2_inv_2
XI6 SELB6 SELL6 VDD VSS sg13g2_inv_2

* enable the input switches
XRUN RUN CALL VDD VSS sg13g2_inv_2

* strobe the plates in p1 while calibrating
XSN SAMPN P1 CALL VDD VSS sg13g2_nand2_2
XSP SAMP SAMPN VDD VSS sg13g2_inv_4
XSB SAMPB SAMP VDD VSS sg13g2_inv_4                     $ PMOS side opens one inverter later

* select the tap pair
* These are twice the kradc_sw size because each carries four plates. They change over only
* while p2 is high, so their slow inverter drive is harmless.
XNP1 T3 SELL1 SIDEP VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPP1 T3 SELB1 SIDEP VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNP2 T5 SELL2 SIDEP VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPP2 T5 SELB2 SIDEP VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNP3 T7 SELL3 SIDEP VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPP3 T7 SELB3 SIDEP VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNP4 T9 SELL4 SIDEP VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPP4 T9 SELB4 SIDEP VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNP5 T11 SELL5 SIDEP VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPP5 T11 SELB5 SIDEP VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNP6 T13 SELL6 SIDEP VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPP6 T13 SELB6 SIDEP VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNN1 T13 SELL1 SIDEN VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPN1 T13 SELB1 SIDEN VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNN2 T11 SELL2 SIDEN VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPN2 T11 SELB2 SIDEN VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNN3 T9 SELL3 SIDEN VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPN3 T9 SELB3 SIDEN VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNN4 T7 SELL4 SIDEN VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPN4 T7 SELB4 SIDEN VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNN5 T5 SELL5 SIDEN VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPN5 T5 SELB5 SIDEN VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XNN6 T3 SELL6 SIDEN VSS sg13_lv_nmos w=18u l=0.3u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XPN6 T3 SELB6 SIDEN VDD sg13_lv_pmos w=36u l=0.15u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
.ends
