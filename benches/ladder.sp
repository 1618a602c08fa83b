kradc ladder tap voltages and comparator kickback

.include $ROOT/cells/kradc_subadc.spice
.include $ROOT/cells/kradc_flash.spice
.include $ROOT/benches/plates.inc

* supply ramp, because the clock generator has no unique operating point at ss_cold
Vdd vdd 0 PWL(0 0 2n {vdd})

* references as the adc bench drives them
Vrefp refp_src 0 0.8
Vrefn refn_src 0 0.4
Rrefp refp_src vrefp 1
Rrefn refn_src vrefn 1
XWRP vrefp 0 cparasitic c=30f
XWRN vrefn 0 cparasitic c=30f

* clock through 50 ohm, quiet until 40 ns so that the taps come to rest
Vclk clk_src 0 PULSE(0 {vdd} 40n 50p 50p 12.45n 25n)
Rclk clk_src clk 50
XCLK vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 dclk kradc_clkgen

* lump the three stages' switch loads on each phase
XLP1 p1 0 cparasitic c=0.3p
XLP1B p1b 0 cparasitic c=0.3p
XLP1E p1e 0 cparasitic c=0.2p
XLP2 p2 0 cparasitic c=0.3p
XLP2B p2b 0 cparasitic c=0.3p
XLP2E p2e 0 cparasitic c=0.2p
XLDCLK dclk 0 cparasitic c=0.02p

* stage input at +100 mV, residues at +20, -130 and +170 mV, each through 50 ohm
Vip ip_src 0 0.65
Vin in_src 0 0.55
Rip ip_src inp 50
Rin in_src inn 50
Vr1p r1p_src 0 0.61
Vr1n r1n_src 0 0.59
Rr1p r1p_src r1p 50
Rr1n r1n_src r1n 50
Vr2p r2p_src 0 0.535
Vr2n r2n_src 0 0.665
Rr2p r2p_src r2p 50
Rr2n r2n_src r2n 50
Vr3p r3p_src 0 0.685
Vr3n r3n_src 0 0.515
Rr3p r3p_src r3p 50
Rr3n r3n_src r3n 50

XL vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 kradc_ladder

* every comparator on the taps, sized and clocked as in the macro
XA1 vdd 0 inp inn t3 t5 t7 t9 t11 t13 ck1 a1q1 a1q2 a1q3 a1q4 a1q5 a1q6 a1qb1 a1qb2 a1qb3 a1qb4 a1qb5 a1qb6 kradc_subadc
XA2 vdd 0 r1p r1n t3 t5 t7 t9 t11 t13 p2eb a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 kradc_subadc size=0.5
XA3 vdd 0 r2p r2n t3 t5 t7 t9 t11 t13 p1eb a3q1 a3q2 a3q3 a3q4 a3q5 a3q6 a3qb1 a3qb2 a3qb3 a3qb4 a3qb5 a3qb6 kradc_subadc size=0.5
XA4 vdd 0 r3p r3n t2 t4 t6 t8 t10 t12 t14 p2eb a4q1 a4q2 a4q3 a4q4 a4q5 a4q6 a4q7 kradc_flash size=0.5

* load the sub-ADC decisions as the DAC logic does
XLA1Q1 a1q1 0 cparasitic c=11f
XLA1Q2 a1q2 0 cparasitic c=11f
XLA1Q3 a1q3 0 cparasitic c=11f
XLA1Q4 a1q4 0 cparasitic c=11f
XLA1Q5 a1q5 0 cparasitic c=11f
XLA1Q6 a1q6 0 cparasitic c=11f
XLA1B1 a1qb1 0 cparasitic c=11f
XLA1B2 a1qb2 0 cparasitic c=11f
XLA1B3 a1qb3 0 cparasitic c=11f
XLA1B4 a1qb4 0 cparasitic c=11f
XLA1B5 a1qb5 0 cparasitic c=11f
XLA1B6 a1qb6 0 cparasitic c=11f
XLA2Q1 a2q1 0 cparasitic c=11f
XLA2Q2 a2q2 0 cparasitic c=11f
XLA2Q3 a2q3 0 cparasitic c=11f
XLA2Q4 a2q4 0 cparasitic c=11f
XLA2Q5 a2q5 0 cparasitic c=11f
XLA2Q6 a2q6 0 cparasitic c=11f
XLA2B1 a2qb1 0 cparasitic c=11f
XLA2B2 a2qb2 0 cparasitic c=11f
XLA2B3 a2qb3 0 cparasitic c=11f
XLA2B4 a2qb4 0 cparasitic c=11f
XLA2B5 a2qb5 0 cparasitic c=11f
XLA2B6 a2qb6 0 cparasitic c=11f
XLA3Q1 a3q1 0 cparasitic c=11f
XLA3Q2 a3q2 0 cparasitic c=11f
XLA3Q3 a3q3 0 cparasitic c=11f
XLA3Q4 a3q4 0 cparasitic c=11f
XLA3Q5 a3q5 0 cparasitic c=11f
XLA3Q6 a3q6 0 cparasitic c=11f
XLA3B1 a3qb1 0 cparasitic c=11f
XLA3B2 a3qb2 0 cparasitic c=11f
XLA3B3 a3qb3 0 cparasitic c=11f
XLA3B4 a3qb4 0 cparasitic c=11f
XLA3B5 a3qb5 0 cparasitic c=11f
XLA3B6 a3qb6 0 cparasitic c=11f

* idle calibration mux on the stage-1 taps, its outputs on the sampling capacitors
Vlo lo_src 0 0
Rlo lo_src lo 1k
XCM vdd 0 t3 t5 t7 t9 t11 t13 sidep siden samp sampb
+ lo lo lo lo lo lo lo p1 p2 run kradc_calmux
XPP vdd sidep samp sampb bp1 bp2 bp3 bp4 plates
XPN vdd siden samp sampb bn1 bn2 bn3 bn4 plates
XWS samp 0 cparasitic c=10f
XWB sampb 0 cparasitic c=10f


* load each plate with its unit capacitor
XCP1 bp1 0 cap_cmim w=6.27u l=6.27u
XCP2 bp2 0 cap_cmim w=6.27u l=6.27u
XCP3 bp3 0 cap_cmim w=6.27u l=6.27u
XCP4 bp4 0 cap_cmim w=6.27u l=6.27u
XCN1 bn1 0 cap_cmim w=6.27u l=6.27u
XCN2 bn2 0 cap_cmim w=6.27u l=6.27u
XCN3 bn3 0 cap_cmim w=6.27u l=6.27u
XCN4 bn4 0 cap_cmim w=6.27u l=6.27u

.control
set num_threads=1
define larger(x, y) (x+y+abs(x-y))/2
save t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ck1 p1eb p2eb vdd
echo "running five clock periods after 40 ns of rest"
tran 50p 168n
let vsup = v(vdd)[length(time) - 1]
let start = 0.1 * vsup

* tap error at rest
let tap_error = 0
let k = 2
while k < 15
  let tap = 0.4 + 0.025 * k
  meas tran vq find v(t$&k) at=39.9n
  let err = abs(vq - tap)
  if err > tap_error
    let tap_error = err
  end
  let k = k + 1
end
let tap_error_mv = 1000 * tap_error
echo "tap_error_mv = $&tap_error_mv"

* take the last two periods' sampling edges 0.1 ns before the first comparator clock reaches 10%
* CK1 and P1EB both clock at the end of p1, and either one may lead. The lead keeps the feedthrough
* of the edge itself out of what the earlier edges left.
meas tran ck1a when v(ck1)=$&start rise=1 td=120n
meas tran p1eba when v(p1eb)=$&start rise=1 td=120n
meas tran edge2 when v(p2eb)=$&start rise=1 td=130n
meas tran ck1b when v(ck1)=$&start rise=1 td=145n
meas tran p1ebb when v(p1eb)=$&start rise=1 td=145n
meas tran edge4 when v(p2eb)=$&start rise=1 td=155n
let edge1 = ck1a - 0.1n
if p1eba < ck1a
  let edge1 = p1eba - 0.1n
end
let edge2 = edge2 - 0.1n
let edge3 = ck1b - 0.1n
if p1ebb < ck1b
  let edge3 = p1ebb - 0.1n
end
let edge4 = edge4 - 0.1n
echo "sampling edges at $&edge1 $&edge2 $&edge3 $&edge4 s"

* compare every used tap with its rest value at each edge
let kick = 0
let peak = 0
let worst = 0
let k = 2
while k < 15
  meas tran vq find v(t$&k) at=39.9n
  meas tran va find v(t$&k) at=$&edge1
  meas tran vb find v(t$&k) at=$&edge2
  meas tran vc find v(t$&k) at=$&edge3
  meas tran vd find v(t$&k) at=$&edge4
  meas tran vmax max v(t$&k) from=115n to=165n
  meas tran vmin min v(t$&k) from=115n to=165n
  let left = larger(larger(abs(va - vq), abs(vb - vq)), larger(abs(vc - vq), abs(vd - vq)))
  if left > kick
    let kick = left
    let worst = k
  end
  let excursion = larger(abs(vmax - vq), abs(vmin - vq))
  if excursion > peak
    let peak = excursion
  end
  let k = k + 1
end
let kickback_mv = 1000 * kick
let kick_peak_mv = 1000 * peak
echo "largest disturbance on tap $&worst"
echo "kickback_mv = $&kickback_mv"
echo "kick_peak_mv = $&kick_peak_mv"
.endc
.end
