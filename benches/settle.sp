kradc stage-1 residue settling, loaded by stage 2

.include $ROOT/cells/kradc_mdac1.spice
.include $ROOT/cells/kradc_mdac.spice
.include $ROOT/cells/kradc_subadc.spice

.param period=25n
.param vfin=0.4
.param tstop=190n

* supply ramp, so that the non-overlap core starts from a defined state
Vsup vdd 0 PWL(0 0 5n {vdd})
Vrp rp 0 0.8
Rrp rp vrefp 10
Vrn rn 0 0.4
Rrn rn vrefn 10
Vcm cm 0 0.6
Rcm cm vcm 10
Vbs vbs 0 PWL(0 0 5n {vdd})
Ibias vbs ibias 20u

Vclk ck 0 PULSE(0 {vdd} 10n 50p 50p 12.45n {period})
Rclk ck clk 50

* -0.4 V differential up to the sample of cycle 6, then vfin: the previous code sits at the other end
Vip ip 0 PWL(0 0.4 150n 0.4 151n {0.6 + vfin/2})
Rip ip inp 50
Cip inp 0 0.5p
Vin in 0 PWL(0 0.8 150n 0.8 151n {0.6 - vfin/2})
Rin in inn 50
Cin inn 0 0.5p

* calibration idle
Vlo lo 0 0
Rlo lo calin 1k

XLAD vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 kradc_ladder
XBIAS vdd 0 ibias vbn vbcn vbcp vbp vcmi kradc_bias
XCLK vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 dclk kradc_clkgen

XS1 vdd 0 inp inn r1p r1n vcmi vcm vrefp vrefn t3 t5 t7 t9 t11 t13
+ calin calin calin calin calin calin calin calin calin calin calin calin calin calin
+ a1q1 a1q2 a1q3 a1q4 a1q5 a1q6 a1qb1 a1qb2 a1qb3 a1qb4 a1qb5 a1qb6 p1 p1b p1e p1eb p2 p2b vbn vbcn vbcp vbp kradc_mdac1
XA1 vdd 0 inp inn t3 t5 t7 t9 t11 t13 ck1 a1q1 a1q2 a1q3 a1q4 a1q5 a1q6 a1qb1 a1qb2 a1qb3 a1qb4 a1qb5 a1qb6 kradc_subadc

* stage 2 as the load, sampling in p2
XS2 vdd 0 r1p r1n r2p r2n vcmi vcm vrefp vrefn
+ a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 p2 p2b p2e p2eb p1 p1b vbn vbcn vbcp vbp kradc_mdac cu=4.42u
XA2 vdd 0 r1p r1n t3 t5 t7 t9 t11 t13 p2eb a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 kradc_subadc

.tran 50p {tstop}

.control
set num_threads=1
save v(r1p) v(r1n) v(p2) v(p2e)
run
wrdata settle_fs.dat v(r1p) v(r1n) v(p2) v(p2e)
alterparam vfin=0.251
reset
run
wrdata settle_od.dat v(r1p) v(r1n) v(p2) v(p2e)
.endc
.end
