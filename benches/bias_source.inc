* bench bias current
* The 20 uA reference is mirrored twice by kit devices, so the current into IBIAS comes from the
* bench's ramped supply vbs and stops there, where an ideal source would drive IBIAS past it.
Iref 0 nref 20u
XMNR nref nref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO bref nref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 20.3 uA at tt, 19.1 uA at ss_cold into the running block
XMBR bref bref vbs vbs sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBO ibias bref vbs vbs sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
