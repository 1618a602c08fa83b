kradc clock generator phases and power, loaded by the macro

.include $ROOT/cells/kradc_mdac1.spice
.include $ROOT/cells/kradc_mdac.spice
.include $ROOT/cells/kradc_subadc.spice
.include $ROOT/cells/kradc_flash.spice

* supply ramp, because the cross-coupled core has no unique operating point at ss_cold
* The bias takes over 100 ns to start from the ramp, so VCMI is printed with the edges.
* The clock generator's power is read from its own source.
Vdd vdd 0 PWL(0 0 2n {vdd})
Vclkgen vddclk vdd 0
Vbs vbs 0 PWL(0 0 2n {vdd})
.include $ROOT/benches/bias_source.inc

* references
Vrp rp 0 0.8
Rrp rp vrefp 10
Vrn rn 0 0.4
Rrn rn vrefn 10
Vcm cm 0 0.6
Rcm cm vcm 10

* 40 MHz clock through 50 ohm
Vclk clk_src 0 PULSE(0 {vdd} 5n 50p 50p 12.45n 25n)
Rclk clk_src clk 50

* input at mid-scale, calibration idle
Vip ip 0 0.6
Rip ip inp 50
Cip inp 0 0.5p
Vin in 0 0.6
Rin in inn 50
Cin inn 0 0.5p
Vlo lo 0 0
Rlo lo calin 1k

XCLK vddclk 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 dclk kradc_clkgen

* the macro's phase loads: three stages, four comparator banks and the logic clock input
XLAD vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 kradc_ladder
XBIAS vdd 0 ibias vbn vbcn vbcp vbp vcmi kradc_bias
XS1 vdd 0 inp inn r1p r1n vcmi vcm vrefp vrefn t3 t5 t7 t9 t11 t13
+ calin calin calin calin calin calin calin calin calin calin calin calin calin calin
+ a1q1 a1q2 a1q3 a1q4 a1q5 a1q6 a1qb1 a1qb2 a1qb3 a1qb4 a1qb5 a1qb6 p1 p1b p1e p1eb p2 p2b p2e vbn vbcn vbcp vbp kradc_mdac1
XA1 vdd 0 inp inn t3 t5 t7 t9 t11 t13 ck1 a1q1 a1q2 a1q3 a1q4 a1q5 a1q6 a1qb1 a1qb2 a1qb3 a1qb4 a1qb5 a1qb6 kradc_subadc
XS2 vdd 0 r1p r1n r2p r2n vcmi vcm vrefp vrefn
+ a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 p2 p2b p2e p2eb p1 p1b p1e vbn vbcn vbcp vbp kradc_mdac cu=4.42u
XA2 vdd 0 r1p r1n t3 t5 t7 t9 t11 t13 p2eb a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 kradc_subadc size=0.5
XS3 vdd 0 r2p r2n r3p r3n vcmi vcm vrefp vrefn
+ a3q1 a3q2 a3q3 a3q4 a3q5 a3q6 a3qb1 a3qb2 a3qb3 a3qb4 a3qb5 a3qb6 p1 p1b p1e p1eb p2 p2b p2e vbn vbcn vbcp vbp kradc_mdac cu=3.6u
XA3 vdd 0 r2p r2n t3 t5 t7 t9 t11 t13 p1eb a3q1 a3q2 a3q3 a3q4 a3q5 a3q6 a3qb1 a3qb2 a3qb3 a3qb4 a3qb5 a3qb6 kradc_subadc size=0.5
XA4 vdd 0 r3p r3n t2 t4 t6 t8 t10 t12 t14 p2eb a4q1 a4q2 a4q3 a4q4 a4q5 a4q6 a4q7 kradc_flash size=0.5
XLCLK dclkl dclk vdd 0 sg13g2_inv_1

* wire estimates: 200 um phase lines along the three stages, 100 um for CK1 and DCLK
XWP1 p1 0 cparasitic c=30f
XWP1B p1b 0 cparasitic c=30f
XWP1E p1e 0 cparasitic c=30f
XWP1EB p1eb 0 cparasitic c=30f
XWP2 p2 0 cparasitic c=30f
XWP2B p2b 0 cparasitic c=30f
XWP2E p2e 0 cparasitic c=30f
XWP2EB p2eb 0 cparasitic c=30f
XWCK1 ck1 0 cparasitic c=15f
XWDCLK dclk 0 cparasitic c=15f

.control
set num_threads=1
save vdd vcmi p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 dclk vclkgen#branch
echo "running three clock periods"
tran 20p 80n
let vsup = v(vdd)[length(time) - 1]
let half = 0.5 * vsup
let low = 0.2 * vsup
let high = 0.8 * vsup

* edges in the third period, CLK rises at 55 ns and falls at 67.5 ns
meas tran p2fall when v(p2)=$&half fall=1 td=54n
meas tran p1rise when v(p1)=$&half rise=1 td=54n
meas tran p1efall when v(p1e)=$&half fall=1 td=66n
meas tran p1fall when v(p1)=$&half fall=1 td=66n
meas tran p2rise when v(p2)=$&half rise=1 td=66n
meas tran p2efall when v(p2e)=$&half fall=1 td=54n
meas tran p2riseb when v(p2)=$&half rise=1 td=42n
meas tran ck1rise when v(ck1)=$&half rise=1 td=66n
meas tran ck1fall when v(ck1)=$&half fall=1 td=54n
meas tran dclkrise when v(dclk)=$&half rise=1 td=54n
meas tran dclkfall when v(dclk)=$&half fall=1 td=66n
meas tran p1brise when v(p1b)=$&half rise=1 td=66n
meas tran p1ebrise when v(p1eb)=$&half rise=1 td=66n
meas tran p2bfall when v(p2b)=$&half fall=1 td=66n
meas tran p2ebfall when v(p2eb)=$&half fall=1 td=66n
meas tran p1erise when v(p1e)=$&half rise=1 td=54n
meas tran p2erise when v(p2e)=$&half rise=1 td=66n

* edge times of the loaded phases, 20% to 80%
meas tran p1e80 when v(p1e)=$&high fall=1 td=66n
meas tran p1e20 when v(p1e)=$&low fall=1 td=66n
meas tran ck120 when v(ck1)=$&low rise=1 td=66n
meas tran ck180 when v(ck1)=$&high rise=1 td=66n
meas tran vcmi_run find v(vcmi) at=66n

let gap12_ns = 1e9 * (p2rise - p1fall)
let gap21_ns = 1e9 * (p1rise - p2fall)
let p1_high_ns = 1e9 * (p1fall - p1rise)
let p2_high_ns = 1e9 * (p2fall - p2riseb)
let early1_ns = 1e9 * (p1fall - p1efall)
let early2_ns = 1e9 * (p2fall - p2efall)
let ck1_adv_ns = 1e9 * (p1efall - ck1rise)
let ck1_late_ns = 1e9 * (ck1fall - p1rise)
let dclk_skew_rise_ns = 1e9 * (dclkrise - p2fall)
let dclk_skew_fall_ns = 1e9 * (dclkfall - p1fall)
let rise_match_ns = 1e9 * (p1erise - p1rise)
let comp_skew_ns = 1e9 * (p1brise - p1fall)
let p1e_fall_ps = 1e12 * (p1e20 - p1e80)
let ck1_rise_ps = 1e12 * (ck180 - ck120)
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "p1_high_ns = $&p1_high_ns"
echo "p2_high_ns = $&p2_high_ns"
echo "early1_ns = $&early1_ns"
echo "early2_ns = $&early2_ns"
echo "ck1_adv_ns = $&ck1_adv_ns"
echo "ck1_late_ns = $&ck1_late_ns"
echo "dclk_skew_rise_ns = $&dclk_skew_rise_ns"
echo "dclk_skew_fall_ns = $&dclk_skew_fall_ns"
echo "rise_match_ns = $&rise_match_ns"
echo "comp_skew_ns = $&comp_skew_ns"
echo "p1e_fall_ps = $&p1e_fall_ps"
echo "ck1_rise_ps = $&ck1_rise_ps"
echo "vcmi_v = $&vcmi_run"

* mean power of the clock generator over two periods
meas tran iavg avg vclkgen#branch from=30n to=80n
let power_uw = -1e6 * iavg * vsup
echo "power_uw = $&power_uw"
.endc
.end
