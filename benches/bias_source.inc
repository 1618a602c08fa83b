* bench bias current
* The 20 uA reaches IBIAS through a kit PMOS mirror from the bench's ramped supply vbs, so
* IBIAS can never rise past the supply, as it could from an ideal current source.
Iref bref 0 20u
XMBR bref bref vbs vbs sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBO ibias bref vbs vbs sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
