* bench bias current
* The 20 uA reference is mirrored twice by kit devices, so the current into IBIAS comes from the
* bench's ramped supply vbs and stops there, where an ideal source would drive IBIAS past it.
Iref 0 nref 20u
XMNR nref nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNO bref nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR bref bref vbs vbs sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBO ibias bref vbs vbs sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
