kradc clock generator phases and power

* supply ramp, because the cross-coupled core has no unique operating point at ss_cold
Vdd vdd 0 PWL(0 0 2n {vdd})

* 40 MHz clock through 50 ohm
Vclk clk_src 0 PULSE(0 {vdd} 5n 50p 50p 12.45n 25n)
Rclk clk_src clk 50

X1 vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 dclk kradc_clkgen

* switch and comparator loads
XL1 p1 0 cparasitic c=0.3p
XL2 p1b 0 cparasitic c=0.3p
XL3 p1e 0 cparasitic c=0.3p
XL4 p1eb 0 cparasitic c=0.3p
XL5 p2 0 cparasitic c=0.3p
XL6 p2b 0 cparasitic c=0.3p
XL7 p2e 0 cparasitic c=0.2p
XL8 p2eb 0 cparasitic c=0.2p
XL9 ck1 0 cparasitic c=0.05p
XL10 dclk 0 cparasitic c=0.02p

.control
set num_threads=1
save vdd p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 dclk vdd#branch
tran 5p 80n
let vsup = v(vdd)[length(time) - 1]
let half = 0.5 * vsup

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

* mean supply power over two periods
meas tran iavg avg vdd#branch from=30n to=80n
let power_uw = -1e6 * iavg * vsup
echo "power_uw = $&power_uw"
.endc
.end
