* kradc bootstrapped input switch
.subckt kradc_boot VDD VSS IN GATE P1 P1B EN

* gate the phase with the enable
XENB ENB EN VDD VSS sg13g2_inv_1
XON ON P1B ENB VDD VSS sg13g2_nor2_2
XONB ONB P1 EN VDD VSS sg13g2_nand2_2

* hold the bottom plate low a little longer
* XMBOT must stay on until the gate has risen, or TOP and BOT collapse together into the
* gate load and BOT dips below VSS by up to 0.45 V, forward-biasing its junctions.
XDEL0 ONBD0 ONB VDD VSS sg13g2_buf_1
XDEL1 ONBD ONBD0 VDD VSS sg13g2_buf_1

* store the boost
XCB TOP BOT cap_cmim w=28u l=28u                                           $ 1.2 pF, about 5x the gate load of the four core switches

* recharge to VDD while off
XMCHG VDD GATE TOP TOP sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBOT BOT ONBD VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ holds BOT while the gate charges

* lift the capacitor onto the input
XMIN BOT GATE IN VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u     $ carries the gate charge from IN
XMTOP GATE CTRL TOP TOP sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ gate up within 1 ns at ss_cold

* drive the top switch gate
* CTRL follows BOT through XMCTN2 once the gate is up, so XMTOP never sees more than VDD.
XMCTP CTRL ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCTN1 CTRL ON BOT VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCTN2 CTRL GATE BOT VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* discharge the gate
* XMOFF1 is always on and keeps the boosted gate voltage off XMOFF2.
XMOFF1 GATE VDD MID VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ gate down within 0.3 ns
XMOFF2 MID ONB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* add estimated wire loads
XWT TOP VSS cparasitic c=5f
XWB BOT VSS cparasitic c=5f
.ends
