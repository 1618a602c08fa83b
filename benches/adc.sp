kradc whole converter, calibration then a 32-sample sine

.include $ROOT/cells/kradc_mdac1.spice
.include $ROOT/cells/kradc_mdac.spice
.include $ROOT/cells/kradc_subadc.spice
.include $ROOT/cells/kradc_flash.spice
.include $ROOT/cells/kradc.spice

.param tbridge=1n
* The bridges and the logic take 1 ns, the longest delay that the logic is built for. With 10 ps,
* ngspice rejected a step after the logic had advanced at every DCLK edge at ff_cold.
.param period=25n
.param hold=28
.param release={50n + hold*period + 18n}
.param tstop={release + 93*period}

* supply ramp
* The source drives the macro's supply pins directly. Behind the 0.5 ohm of package and grid that
* stood here, Newton failed on the supply node during the ramp in a third of the runs.
Vsup vdda 0 PWL(0 0 50n {vdd})

* references and bias from the bench, outside the measured supply
Vrp rp 0 0.8
Rrp rp vrefp 10
Vrn rn 0 0.4
Rrn rn vrefn 10
Vcm cm 0 0.6
Rcm cm vcm 10

* bias current from a mirror on the ramped supply
Vbs vbs 0 PWL(0 0 50n {vdd})
.include $ROOT/benches/bias_source.inc

* clock and reset, 50 ps edges through 50 ohm
Vclk ck 0 PULSE(0 {vdd} 60n 50p 50p 12.45n {period})
Rclk ck clk 50
Vrst rs 0 PWL(0 0 {release} 0 {release+100p} {vdd})
Rrst rs rst_n 50

* -1 dBFS at 18.75 MHz, 15 cycles in 32 samples, 50 ohm and pad capacitance a side
Vip ip 0 SIN(0.6 0.17825 18.75meg 0 0 0)
Rip ip inp 50
Cip inp 0 0.5p
Vin in 0 SIN(0.6 -0.17825 18.75meg 0 0 0)
Rin in inn 50
Cin inn 0 0.5p

XADC vdda 0 inp inn vrefp vrefn vcm ibias clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 cal_done kradc

* logic output loads
Cd0 dout0 0 10f
Cd1 dout1 0 10f
Cd2 dout2 0 10f
Cd3 dout3 0 10f
Cd4 dout4 0 10f
Cd5 dout5 0 10f
Cd6 dout6 0 10f
Cd7 dout7 0 10f
Cdn cal_done 0 10f

* a whole-converter run is held to 0.5 ns steps and reltol 2e-3 to fit its time (the residue error
* this allows is about 0.1 LSB)
* The 1 Tohm shunt on every node keeps the first matrix ordering sparse when the run starts from a
* dead supply at -40 C, which otherwise made each factorisation 14 times dearer (run_time.rst).
.option reltol=2e-3 rshunt=1e12
* KLU gives the same waveforms as the default solver here, about 13% faster (run_time.rst)
.option klu
.tran 0.5n {tstop}

.control
set num_threads=1

* keep ngspice's usual truncation-error tolerance, which the d_cosim instance would cut to 1
set xtrtol=7
save v(vdda) i(vsup) v(rst_n) v(cal_done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xadc.p1) v(xadc.p1e) v(xadc.p2) v(xadc.p2e) v(xadc.calen) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n)
+ v(xadc.r3p) v(xadc.r3n) v(xadc.a1q1) v(xadc.a1q2) v(xadc.a1q3) v(xadc.a1q4) v(xadc.a1q5) v(xadc.a1q6)
+ v(xadc.a2q1) v(xadc.a2q2) v(xadc.a2q3) v(xadc.a2q4) v(xadc.a2q5) v(xadc.a2q6) v(xadc.a3q1) v(xadc.a3q2)
+ v(xadc.a3q3) v(xadc.a3q4) v(xadc.a3q5) v(xadc.a3q6) v(xadc.a4q1) v(xadc.a4q2) v(xadc.a4q3) v(xadc.a4q4)
+ v(xadc.a4q5) v(xadc.a4q6) v(xadc.a4q7)
run
rusage time tranpoints traniter
let idd = -i(vsup)
wrdata adc.dat v(vdda) idd v(rst_n) v(cal_done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

* phases, residues and stage codes for the common-mode figures and the stage decoder
wrdata adc_stage.dat v(xadc.p1) v(xadc.p1e) v(xadc.p2) v(xadc.p2e) v(xadc.calen) v(xadc.r1p) v(xadc.r1n)
+ v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.a1q1) v(xadc.a1q2) v(xadc.a1q3) v(xadc.a1q4)
+ v(xadc.a1q5) v(xadc.a1q6) v(xadc.a2q1) v(xadc.a2q2) v(xadc.a2q3) v(xadc.a2q4) v(xadc.a2q5) v(xadc.a2q6)
+ v(xadc.a3q1) v(xadc.a3q2) v(xadc.a3q3) v(xadc.a3q4) v(xadc.a3q5) v(xadc.a3q6) v(xadc.a4q1) v(xadc.a4q2)
+ v(xadc.a4q3) v(xadc.a4q4) v(xadc.a4q5) v(xadc.a4q6) v(xadc.a4q7)
.endc
.end
