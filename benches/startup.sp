kradc start-up from a supply ramp with reset held

.include $ROOT/cells/kradc_mdac1.spice
.include $ROOT/cells/kradc_mdac.spice
.include $ROOT/cells/kradc_subadc.spice
.include $ROOT/cells/kradc_flash.spice
.include $ROOT/cells/kradc.spice

.param tbridge=1n
* The bridges and the logic take 1 ns, the longest delay that the logic is built for. With 10 ps,
* ngspice rejected a step after the logic had advanced at every DCLK edge at ff_cold.
.param period=25n
.param tstop={50n + 48*period}

* supply ramp, with the bench bias mirror on the same ramp
* The source drives the macro's supply pins directly. Behind the 0.5 ohm of package and grid that
* stood here, Newton failed on the supply node during the ramp in a third of the runs.
Vsup vdda 0 PWL(0 0 50n {vdd})
Vbs vbs 0 PWL(0 0 50n {vdd})
.include $ROOT/benches/bias_source.inc

* sense the bias current delivered into IBIAS
Vibias ibias ibias_pin 0

* references from the bench
Vrp rp 0 0.8
Rrp rp vrefp 10
Vrn rn 0 0.4
Rrn rn vrefn 10
Vcm cm 0 0.6
Rcm cm vcm 10

* clock, and reset held low for the whole run
Vclk ck 0 PULSE(0 {vdd} 60n 50p 50p 12.45n {period})
Rclk ck clk 50
Vrst rs 0 0
Rrst rs rst_n 50

* a mid-scale input, as a quiet board would give
Vip ip 0 0.6
Rip ip inp 50
Cip inp 0 0.5p
Vin in 0 0.6
Rin in inn 50
Cin inn 0 0.5p

XADC vdda 0 inp inn vrefp vrefn vcm ibias_pin clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 cal_done kradc

* a whole-converter run is held to 0.5 ns steps and reltol 2e-3 to fit its time (the residue error
* this allows is about 0.1 LSB)
* The 1 Tohm shunt on every node keeps the first matrix ordering sparse when the run starts from a
* dead supply at -40 C (run_time.rst).
.option reltol=2e-3 rshunt=1e12
* KLU gives the same waveforms as the default solver here, about 13% faster (run_time.rst)
.option klu
.tran 0.5n {tstop}

.control
set num_threads=1

* keep ngspice's usual truncation-error tolerance, which the d_cosim instance would cut to 1
set xtrtol=7
save v(xadc.p1e) v(xadc.p2e) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n)
+ v(xadc.xs1.xbp.top) v(xadc.xs1.xbp.bot) v(xadc.xs1.xbn.top) v(xadc.xs1.xbn.bot) v(vcm) v(vdda) i(vibias)
run
rusage time tranpoints traniter
wrdata startup.dat v(xadc.p1e) v(xadc.p2e) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n)
+ v(xadc.xs1.xbp.top) v(xadc.xs1.xbp.bot) v(xadc.xs1.xbn.top) v(xadc.xs1.xbn.bot) v(vcm) v(vdda) i(vibias)
.endc
.end
