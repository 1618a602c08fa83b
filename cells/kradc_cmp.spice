* kradc comparator
.subckt kradc_cmp VDD VSS INP INN REFP REFN CK Q QB size=1

* tail switches, one for each pair
* Each pair's source follows its own common mode, so a residue common mode away from the taps' hardly
* moves the input pair's current. Together they load the clock as one 8 um tail would.
XM0A TAILA CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM0B TAILB CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input and threshold pairs, 8.4 um2 each per size for the 6 mV offset budget
* The back end takes size 0.5, which keeps the residue load down. The 0.84 um length raises the
* overdrive, which cuts the common-mode term and the kick into the input source.
XM1 DA INP TAILA VSS sg13_lv_nmos w={10u*size} l=0.84u ng=1 as={3.4p*size} ad={3.4p*size} ps={20u*size+0.68u} pd={20u*size+0.68u}
XM3 DB INN TAILA VSS sg13_lv_nmos w={10u*size} l=0.84u ng=1 as={3.4p*size} ad={3.4p*size} ps={20u*size+0.68u} pd={20u*size+0.68u}
XM2 DA REFN TAILB VSS sg13_lv_nmos w={10u*size} l=0.84u ng=1 as={3.4p*size} ad={3.4p*size} ps={20u*size+0.68u} pd={20u*size+0.68u}
XM4 DB REFP TAILB VSS sg13_lv_nmos w={10u*size} l=0.84u ng=1 as={3.4p*size} ad={3.4p*size} ps={20u*size+0.68u} pd={20u*size+0.68u}

* cross-coupled latch
* The NMOS pair's threshold mismatch reaches the input almost one to one, so it keeps 1.6 um2 a device.
* At 0.3 um it decides about 25 ps sooner at ss_cold than at 4 um x 0.4 um.
XM5 OA OB DA VSS sg13_lv_nmos w=5.3u l=0.3u ng=1 as=1.8p ad=1.8p ps=11.28u pd=11.28u
XM6 OB OA DB VSS sg13_lv_nmos w=5.3u l=0.3u ng=1 as=1.8p ad=1.8p ps=11.28u pd=11.28u
XM7 OA OB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 OB OA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge while CK is low
XM9 OA CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 OB CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 DA CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 DB CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters, low threshold so the common-mode dip of OA and OB fires neither
XM13 Q OA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 Q OA VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM15 QB OB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM16 QB OB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends
