* kradc calibration tap settling

.include $ROOT/benches/plates.inc

Vdd vdd 0 {vdd}

* references as the adc bench drives them, on the macro's ladder
Vrefp refps 0 0.8
Vrefn refns 0 0.4
Rrefp refps vrefp 1
Rrefn refns vrefn 1
XWRP vrefp 0 cparasitic c=30f
XWRN vrefn 0 cparasitic c=30f
XL vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 kradc_ladder

* start the clocks in p2 (50 ohm, 80 ps edges)
Vp1 p1s 0 PULSE(0 {vdd} 0.9n 80p 80p 12.02n 25n)
Vp1b p1bs 0 PULSE({vdd} 0 0.9n 80p 80p 12.02n 25n)
Vp2 p2s 0 PULSE({vdd} 0 0.5n 80p 80p 12.82n 25n)
Vp2b p2bs 0 PULSE(0 {vdd} 0.5n 80p 80p 12.82n 25n)
Rp1 p1s p1 50
Rp1b p1bs p1b 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50

* change the selection early in p1, as the FSM does
* Tap pair 1 is held through the first two p1 phases, pair 6 is taken in the third,
* and calibration ends before the fourth.
Vsel1 sel1s 0 PWL(0 {vdd} 26n {vdd} 26.1n 0)
Vsel6 sel6s 0 PWL(0 0 26n 0 26.1n {vdd})
Vcal cals 0 PWL(0 {vdd} 51n {vdd} 51.1n 0)
Rsel1 sel1s sel1 50
Rsel6 sel6s sel6 50
Rcal cals calen 50
Vzero zero 0 0

* hold the input at mid-scale
Vinp inps 0 0.6
Vinn inns 0 0.6
Rinp inps inp 50
Rinn inns inn 50
Cinp inp 0 0.5p
Cinn inn 0 0.5p


* place the tap mux and both input switches
XCM vdd 0 t3 t5 t7 t9 t11 t13 sidep siden samp sampb
+ sel1 zero zero zero zero sel6 calen p1 p2 run kradc_calmux
XWS samp 0 cparasitic c=10f
XWB sampb 0 cparasitic c=10f
XBP vdd 0 inp gatep p1 p1b run kradc_boot
XBN vdd 0 inn gaten p1 p1b run kradc_boot
XPP vdd sidep samp sampb op1 op2 op3 op4 plates
XPN vdd siden samp sampb on1 on2 on3 on4 plates
XSP gatep inp op1 op2 op3 op4 samplers
XSN gaten inn on1 on2 on3 on4 samplers

* load each output with a unit capacitor
XCP1 op1 0 cap_cmim w=6.3u l=6.3u
XCP2 op2 0 cap_cmim w=6.3u l=6.3u
XCP3 op3 0 cap_cmim w=6.3u l=6.3u
XCP4 op4 0 cap_cmim w=6.3u l=6.3u
XCN1 on1 0 cap_cmim w=6.3u l=6.3u
XCN2 on2 0 cap_cmim w=6.3u l=6.3u
XCN3 on3 0 cap_cmim w=6.3u l=6.3u
XCN4 on4 0 cap_cmim w=6.3u l=6.3u
XWP1 op1 0 cparasitic c=5f
XWP2 op2 0 cparasitic c=5f
XWP3 op3 0 cparasitic c=5f
XWP4 op4 0 cparasitic c=5f
XWN1 on1 0 cparasitic c=5f
XWN2 on2 0 cparasitic c=5f
XWN3 on3 0 cparasitic c=5f
XWN4 on4 0 cparasitic c=5f

* park the plates at the far reference during p2
XDP1 op1 p2b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDP2 op2 p2b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDP3 op3 p2b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDP4 op4 p2b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDN1 on1 p2 vrefn 0 sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XDN2 on2 p2 vrefn 0 sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XDN3 on3 p2 vrefn 0 sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XDN4 on4 p2 vrefn 0 sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set num_threads=1
define larger(x, y) (x+y+abs(x-y))/2

echo "running four p1 phases"
save t3 t13 inp inn run op1 op2 op3 op4 on1 on2 on3 on4
tran 10p 89n

* read the unloaded taps before the first clock edge
meas tran vt3 find v(t3) at=0.4n
meas tran vt13 find v(t13) at=0.4n
meas tran vinp find v(inp) at=0.4n
meas tran vinn find v(inn) at=0.4n

* compare the plates with their taps as each p1 starts to fall
let err1 = 0
let err2 = 0
let err3 = 0
let err4 = 0
foreach k 1 2 3 4
  meas tran plate_p1 find v(op$k) at=13n
  meas tran plate_n1 find v(on$k) at=13n
  meas tran plate_p2 find v(op$k) at=38n
  meas tran plate_n2 find v(on$k) at=38n
  meas tran plate_p3 find v(op$k) at=63n
  meas tran plate_n3 find v(on$k) at=63n
  meas tran plate_p4 find v(op$k) at=88n
  meas tran plate_n4 find v(on$k) at=88n
  let err1 = larger(err1, larger(abs(plate_p1-vt3), abs(plate_n1-vt13)))
  let err2 = larger(err2, larger(abs(plate_p2-vt3), abs(plate_n2-vt13)))
  let err3 = larger(err3, larger(abs(plate_p3-vt13), abs(plate_n3-vt3)))
  let err4 = larger(err4, larger(abs(plate_p4-vinp), abs(plate_n4-vinn)))
end

* time the first p1 until every plate is within 0.1 mV
let miss = abs(v(op1)-vt3)
let miss = larger(miss, abs(v(op4)-vt3))
let miss = larger(miss, abs(v(on1)-vt13))
let miss = larger(miss, abs(v(on4)-vt13))
let tsettle = 1
meas tran tsettle when miss=0.1m fall=last from=0.94n to=13n
let cal_settle_ns = (tsettle-0.94n)*1e9

* read RUN during and after calibration
meas tran run_cal find v(run) at=63n
meas tran run_conv find v(run) at=88n

* report
let cal_settle_err_mv = err1*1000
let cal_hold_err_mv = err2*1000
let cal_swap_err_mv = err3*1000
let cal_release_err_mv = err4*1000
echo "cal_settle_err_mv = $&cal_settle_err_mv"
echo "cal_settle_ns = $&cal_settle_ns"
echo "cal_hold_err_mv = $&cal_hold_err_mv"
echo "cal_swap_err_mv = $&cal_swap_err_mv"
echo "cal_release_err_mv = $&cal_release_err_mv"
echo "cal_run_low_v = $&run_cal"
echo "cal_run_high_v = $&run_conv"
.endc
.end
