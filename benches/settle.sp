kradc stage-1 residue settling, loaded by stage 2

.include $ROOT/cells/kradc_mdac1.spice
.include $ROOT/cells/kradc_mdac.spice
.include $ROOT/cells/kradc_subadc.spice

.param period=25n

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
* Cycle 34 (p1 from 910 ns) samples the full-scale step and cycle 36 (p1 from 1000 ns) the
* overdrive case. Each one's amplify phase is held 40 ns longer, so the residue comes to rest
* before p2e falls, and the clock then runs on.
Vclka ck cka PULSE(0 {vdd} 60n 50p 50p 12.45n {period} 35)
Vclkb cka ckb PULSE(0 {vdd} 975n 50p 50p 12.45n {period} 2)
Vclkc ckb 0 PULSE(0 {vdd} 1065n 50p 50p 12.45n {period})
Rclk ck clk 50

* -0.4 V, +0.4 V, -0.4 V, then 0.251 V differential, each step after a sampling edge
* Every case follows the code at the other end, and no step falls in a measured amplify phase.
Vip ip 0 PWL(0 0.4 900n 0.4 901n 0.8 977n 0.8 978n 0.4 990n 0.4 991n 0.7255)
Rip ip inp 50
Cip inp 0 0.5p
Vin in 0 PWL(0 0.8 900n 0.8 901n 0.4 977n 0.4 978n 0.8 990n 0.8 991n 0.4745)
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
+ a1q1 a1q2 a1q3 a1q4 a1q5 a1q6 a1qb1 a1qb2 a1qb3 a1qb4 a1qb5 a1qb6 p1 p1b p1e p1eb p2 p2b p2e vbn vbcn vbcp vbp kradc_mdac1
XA1 vdd 0 inp inn t3 t5 t7 t9 t11 t13 ck1 a1q1 a1q2 a1q3 a1q4 a1q5 a1q6 a1qb1 a1qb2 a1qb3 a1qb4 a1qb5 a1qb6 kradc_subadc

* stage 2 as the load, sampling in p2, with the back-end comparator size of the macro
XS2 vdd 0 r1p r1n r2p r2n vcmi vcm vrefp vrefn
+ a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 p2 p2b p2e p2eb p1 p1b p1e vbn vbcn vbcp vbp kradc_mdac cu=4.42u
XA2 vdd 0 r1p r1n t3 t5 t7 t9 t11 t13 p2eb a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 kradc_subadc size=0.5

* run the start-up at the whole-converter tolerance
* The 1 Tohm shunt on every node keeps the first matrix ordering sparse when the run starts from a
* dead supply at -40 C (run_time.rst).
.option reltol=2e-3 rshunt=1e12
.tran 0.5n 1130n

* tighten the tolerance from the first stepped sample's p1 to the end of the second one's amplify phase
* ngspice can report the first pause as 'Too many iterations without convergence'. The run resumes
* from its last accepted point, and the record stays continuous across it.
.control
set num_threads=1
save v(r1p) v(r1n) v(p2) v(p2e) v(vcm)
stop when time > 909n
run
delete all
option reltol=1e-4
stop when time > 1066n
resume
delete all
option reltol=2e-3
resume
rusage time tranpoints traniter
wrdata settle.dat v(r1p) v(r1n) v(p2) v(p2e) v(vcm)
.endc
.end
