* kradc stage-1 plate devices for the block benches
* The calibration plate switches and the sampling devices of one side, as kradc_mdac1_core places
* them, with the wire estimates that kradc_mdac1 puts on their sides and gates.

* connect the calibration side to the four plates
.subckt plates vdd side samp sampb o1 o2 o3 o4
XNO1 side samp o1 0 sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPO1 side sampb o1 vdd sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XNO2 side samp o2 0 sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPO2 side sampb o2 vdd sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XNO3 side samp o3 0 sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPO3 side sampb o3 vdd sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XNO4 side samp o4 0 sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XPO4 side sampb o4 vdd sg13_lv_pmos w=9u l=0.15u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XWS side 0 cparasitic c=20f
.ends

* sample the input onto the four plates
.subckt samplers gate in o1 o2 o3 o4
XS1 o1 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XS2 o2 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XS3 o3 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XS4 o4 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XWG gate 0 cparasitic c=10f
.ends
