Wide PMOS fingers
=================

A single sg13_lv_pmos finger of 18 um had twice the on-resistance of a 10 um finger in the switch
bench, although it is almost twice as wide. NMOS resistance per width also depends on finger width. Every
switch device now keeps its fingers at 10 um or less and gets its width through ng. The first kradc_sw,
with one 18 um PMOS finger, missed its 1.5 kohm target at ss_cold for that reason.
