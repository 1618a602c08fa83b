kradc back-end closed-loop gain, stage 2 loaded by stage 3 and the flash

.include $ROOT/cells/kradc_mdac.spice
.include $ROOT/cells/kradc_subadc.spice
.include $ROOT/cells/kradc_flash.spice

* supply ramp, with the bench bias mirror on the same ramp
Vsup vdd 0 PWL(0 0 50n {vdd})
Vbs vbs 0 PWL(0 0 50n {vdd})
.include $ROOT/benches/bias_source.inc

* references
Vrp rp 0 0.8
Rrp rp vrefp 10
Vrn rn 0 0.4
Rrn rn vrefn 10
Vcm cm 0 0.6
Rcm cm vcm 10

* clock, 50 ps edges through 50 ohm
* Cycles 0 to 34 run at 25 ns. From 935 ns each cycle has both phases held 40 ns longer, so
* that the stage-2 residue (long p1) and the stage-3 residue (long p2) come to rest before the
* next stage samples them.
Vclka ck cka PULSE(0 {vdd} 60n 50p 50p 12.45n 25n 35)
Vclkb cka 0 PULSE(0 {vdd} 935n 50p 50p 52.45n 105n 9)
Rclk ck clk 50

* drive stage 2 with eight levels, each taken twice
* Stage 2 samples in p2, so each level changes in the middle of p1. Cycles 26 to 33 take the
* levels at the 25 ns clock, after the 24 clocks that the bias and the common modes need at
* ss_cold, and cycles 34 to 41 take them again for the held cycles.
* Differential levels -147.5, -87.5, -47.5, -10, 20, 47.5, 52.5 and 147.5 mV put the stage-2
* residue near +-0.19 V in codes 2, 3 and 4, with 47.5 and 52.5 mV on either side of a threshold.
Vip ip 0 PWL(0 0.52625
+ 741.0n 0.52625 741.1n 0.55625 766.0n 0.55625 766.1n 0.57625 791.0n 0.57625 791.1n 0.59500
+ 816.0n 0.59500 816.1n 0.61000 841.0n 0.61000 841.1n 0.62375 866.0n 0.62375 866.1n 0.62625
+ 891.0n 0.62625 891.1n 0.67375 916.0n 0.67375 916.1n 0.52625 961.0n 0.52625 961.1n 0.55625
+ 1066.0n 0.55625 1066.1n 0.57625 1171.0n 0.57625 1171.1n 0.59500 1276.0n 0.59500 1276.1n 0.61000
+ 1381.0n 0.61000 1381.1n 0.62375 1486.0n 0.62375 1486.1n 0.62625 1591.0n 0.62625 1591.1n 0.67375)
Vin in 0 PWL(0 0.67375
+ 741.0n 0.67375 741.1n 0.64375 766.0n 0.64375 766.1n 0.62375 791.0n 0.62375 791.1n 0.60500
+ 816.0n 0.60500 816.1n 0.59000 841.0n 0.59000 841.1n 0.57625 866.0n 0.57625 866.1n 0.57375
+ 891.0n 0.57375 891.1n 0.52625 916.0n 0.52625 916.1n 0.67375 961.0n 0.67375 961.1n 0.64375
+ 1066.0n 0.64375 1066.1n 0.62375 1171.0n 0.62375 1171.1n 0.60500 1276.0n 0.60500 1276.1n 0.59000
+ 1381.0n 0.59000 1381.1n 0.57625 1486.0n 0.57625 1486.1n 0.57375 1591.0n 0.57375 1591.1n 0.52625)
Rip ip r1p 50
Cip r1p 0 0.3p
Rin in r1n 50
Cin r1n 0 0.3p

* ladder, bias and phases
XLAD vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 kradc_ladder
XBIAS vdd 0 ibias vbn vbcn vbcp vbp vcmi kradc_bias
XCLK vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 dclk kradc_clkgen

* stage 2 samples in p2 and its comparators latch at the fall of p2e
XS2 vdd 0 r1p r1n r2p r2n vcmi vcm vrefp vrefn
+ a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 p2 p2b p2e p2eb p1 p1b p1e vbn vbcn vbcp vbp kradc_mdac cu=4.42u
XA2 vdd 0 r1p r1n t3 t5 t7 t9 t11 t13 p2eb a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 kradc_subadc size=0.5

* stage 3 samples in p1, the flash at the fall of p2e
XS3 vdd 0 r2p r2n r3p r3n vcmi vcm vrefp vrefn
+ a3q1 a3q2 a3q3 a3q4 a3q5 a3q6 a3qb1 a3qb2 a3qb3 a3qb4 a3qb5 a3qb6 p1 p1b p1e p1eb p2 p2b p2e vbn vbcn vbcp vbp kradc_mdac cu=3.6u
XA3 vdd 0 r2p r2n t3 t5 t7 t9 t11 t13 p1eb a3q1 a3q2 a3q3 a3q4 a3q5 a3q6 a3qb1 a3qb2 a3qb3 a3qb4 a3qb5 a3qb6 kradc_subadc size=0.5
XA4 vdd 0 r3p r3n t2 t4 t6 t8 t10 t12 t14 p2eb a4q1 a4q2 a4q3 a4q4 a4q5 a4q6 a4q7 kradc_flash size=0.5

* add the wire estimates of the converter's shared lines
XWRP vrefp 0 cparasitic c=30f
XWRN vrefn 0 cparasitic c=30f
XWCMI vcmi 0 cparasitic c=30f

* run the start-up at the whole-converter tolerance
* The 1 Tohm shunt on every node keeps the first matrix ordering sparse when the run starts from a
* dead supply at -40 C (run_time.rst).
.option reltol=2e-3 rshunt=1e12
.tran 0.5n 1790n

* tighten the tolerance from the first measured sample to the end
.control
set num_threads=1
save v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(xs2.sump) v(xs2.sumn) v(xs3.sump) v(xs3.sumn)
+ v(p1) v(p1e) v(p2) v(p2e) v(vcm) v(vdd) v(vrefp) v(vrefn)
+ v(a2q1) v(a2q2) v(a2q3) v(a2q4) v(a2q5) v(a2q6) v(a3q1) v(a3q2) v(a3q3) v(a3q4) v(a3q5) v(a3q6)
stop when time > 700n
run
delete all
option reltol=1e-4
resume
rusage time tranpoints traniter
wrdata backend.dat v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(xs2.sump) v(xs2.sumn) v(xs3.sump) v(xs3.sumn)
+ v(p1) v(p1e) v(p2) v(p2e) v(vcm) v(vdd) v(vrefp) v(vrefn)
+ v(a2q1) v(a2q2) v(a2q3) v(a2q4) v(a2q5) v(a2q6) v(a3q1) v(a3q2) v(a3q3) v(a3q4) v(a3q5) v(a3q6)
.endc
.end
