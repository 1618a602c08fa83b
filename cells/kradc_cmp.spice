* kradc comparator
.subckt kradc_cmp VDD VSS INP INN REFP REFN CK Q QB size=1

* tail switch, sized for 0.5 ns at ss_cold
XM0 TAIL CK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input and threshold pairs, 8.4 um2 each per size for the 6 mV offset budget
* The back end takes size 0.5 (about 8.5 mV), which keeps the residue load down.
XM1 DA INP TAIL VSS sg13_lv_nmos w={14u*size} l=0.6u ng=1 as={4.76p*size} ad={4.76p*size} ps={28u*size+0.68u} pd={28u*size+0.68u}
XM2 DA REFN TAIL VSS sg13_lv_nmos w={14u*size} l=0.6u ng=1 as={4.76p*size} ad={4.76p*size} ps={28u*size+0.68u} pd={28u*size+0.68u}
XM3 DB INN TAIL VSS sg13_lv_nmos w={14u*size} l=0.6u ng=1 as={4.76p*size} ad={4.76p*size} ps={28u*size+0.68u} pd={28u*size+0.68u}
XM4 DB REFP TAIL VSS sg13_lv_nmos w={14u*size} l=0.6u ng=1 as={4.76p*size} ad={4.76p*size} ps={28u*size+0.68u} pd={28u*size+0.68u}

* cross-coupled latch, long NMOS because its mismatch is the second largest term
XM5 OA OB DA VSS sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 OB OA DB VSS sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
