kradc start-up from a supply ramp with reset held

.include $ROOT/cells/kradc_mdac1.spice
.include $ROOT/cells/kradc_mdac.spice
.include $ROOT/cells/kradc_subadc.spice
.include $ROOT/cells/kradc_flash.spice
.include $ROOT/cells/kradc.spice

.param tbridge=10p
.param period=25n
.param tstop={50n + 32*period}

Vsup vsrc 0 PWL(0 0 50n {vdd})
Rsup vsrc vdda 0.5

Vrp rp 0 0.8
Rrp rp vrefp 10
Vrn rn 0 0.4
Rrn rn vrefn 10
Vcm cm 0 0.6
Rcm cm vcm 10
Vbs vbs 0 {vdd}
Ibias vbs ibias 20u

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

XADC vdda 0 inp inn vrefp vrefn vcm ibias clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 cal_done kradc

* a whole-converter run is held to 0.5 ns steps and reltol 2e-3 to fit its time (the residue error
* this allows is about 0.1 LSB)
.option reltol=2e-3
.tran 0.5n {tstop}

.control
set num_threads=1
save v(xadc.p1) v(xadc.p2) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n)
+ v(xadc.xs1.xbp.top) v(xadc.xs1.xbp.bot) v(xadc.xs1.xbn.top) v(xadc.xs1.xbn.bot)
run
wrdata startup.dat v(xadc.p1) v(xadc.p2) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n)
+ v(xadc.xs1.xbp.top) v(xadc.xs1.xbp.bot) v(xadc.xs1.xbn.top) v(xadc.xs1.xbn.bot)
.endc
.end
