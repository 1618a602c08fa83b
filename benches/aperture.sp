kradc stage-1 comparator aperture and sampling skew, clocked by the clock generator

.include $ROOT/cells/kradc_mdac1.spice
.include $ROOT/cells/kradc_mdac.spice
.include $ROOT/cells/kradc_subadc.spice
.include $ROOT/cells/kradc_flash.spice

.param vdiff=0.05
.param slope=0
.param tcross=17n
.param tstart=15n
.param tstop=19n

* supply ramp, because the clock generator has no unique operating point at ss_cold
* The bias takes over 100 ns to start from the ramp, so VCMI is printed with the edges.
Vdd vdd 0 PWL(0 0 2n {vdd})
Vbs vbs 0 PWL(0 0 2n {vdd})
.include $ROOT/benches/bias_source.inc

* references
Vrp rp 0 0.8
Rrp rp vrefp 10
Vrn rn 0 0.4
Rrn rn vrefn 10
Vcm cm 0 0.6
Rcm cm vcm 10

* 40 MHz clock through 50 ohm, the first p1 ends near 17.5 ns
* The delay gates have come to rest in the 12 ns of p1 before that edge. The search runs stop 4.5 ns
* after it and read the decision there, because near the trip point a decision at ss_cold or ss_hot
* takes longer than the 1 ns that an earlier read allowed, and was left at mid-rail.
Vclk clk_src 0 PULSE(0 {vdd} 5n 50p 50p 12.45n 25n)
Rclk clk_src clk 50

* input held at vdiff, then ramped through it at tcross, through 50 ohm
Vip ip 0 PWL(0 {0.6+(vdiff+slope*(tstart-tcross))/2} {tstart} {0.6+(vdiff+slope*(tstart-tcross))/2} {tstop} {0.6+(vdiff+slope*(tstop-tcross))/2})
Vin in 0 PWL(0 {0.6-(vdiff+slope*(tstart-tcross))/2} {tstart} {0.6-(vdiff+slope*(tstart-tcross))/2} {tstop} {0.6-(vdiff+slope*(tstop-tcross))/2})
Rip ip inp 50
Cip inp 0 0.5p
Rin in inn 50
Cin inn 0 0.5p

* calibration idle
Vcal calsrc 0 0
Rcal calsrc calin 1k

XCLK vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 dclk kradc_clkgen

* the macro's phase loads: three stages, four comparator banks and the logic clock input
* The comparator under test is the +50 mV one of the stage-1 bank (Q4).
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

* time the edges at 1e-3, about 1 ps on these slopes, so that the 15 runs fit
.option reltol=1e-3

.control
set num_threads=1

* keep results in the constant plot so they outlive each run
* Each reset reads the deck again and forgets the save list, so it is given before every run.
let vsup = 0
let half = 0
let trip = 0
let edge = 0
let undecided = 0
let delay_pos = 0
let delay_neg = 0
let tsample = 0
let tck = 0
let tp1e = 0
let lag = 0
let lag_ps = 0
let trip_mv = 0
let tfrom = 0
let tflip = 0
let vpos = 0
let vneg = 0
let decision = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0
let last = 0
let refused = 0
let ck1_adv_ps = 0
let aperture_ps = 0
let sample_skew_ps = 0
let vcmi_level = 0
let early = 0

* find the static trip point near +50 mV
let lo = 0.03
let hi = 0.09
let step = 0
while step < 7
  let mid = (lo + hi) / 2
  alterparam vdiff = $&mid
  reset
  save inp inn ck1 p1e a1q4 a1qb4 vdd vcmi
  tran 50p 22n
  let last = length(time) - 1
  let vsup = v(vdd)[last]
  if abs(v(a1q4)[last] - v(a1qb4)[last]) < 0.5 * vsup
    let undecided = undecided + 1
  end
  if v(a1q4)[last] > v(a1qb4)[last]
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let trip = (lo + hi) / 2
let trip_mv = 1000 * trip
echo "static trip point $&trip_mv mV"
let half = 0.5 * vsup
meas tran p1efall when v(p1e)=$&half fall=1 td=15n
let edge = p1efall

* decision delay at 10 mV overdrive each way
let vpos = trip + 0.01
alterparam vdiff = $&vpos
reset
save inp inn ck1 p1e a1q4 a1qb4 vdd vcmi
tran 50p 18.5n
meas tran tpos trig v(ck1) val=$&half rise=1 td=15n targ v(a1q4) val=$&half rise=1 td=15n
let delay_pos = tpos
let vneg = trip - 0.01
alterparam vdiff = $&vneg
reset
save inp inn ck1 p1e a1q4 a1qb4 vdd vcmi
tran 50p 18.5n
meas tran tneg trig v(ck1) val=$&half rise=1 td=15n targ v(a1qb4) val=$&half rise=1 td=15n
let delay_neg = tneg
let decision = 1e9 * delay_pos
if delay_neg > delay_pos
  let decision = 1e9 * delay_neg
end
echo "decision_ns = $&decision"

* find the ramp crossing that flips the decision at 42 mV/ns, within 0.2 ns of the fall of P1E
* The input node lags its source by the source resistance times its load, so the lag is read in the
* last run, 20 mV (0.48 ns) ahead of the trip point. Nearer the edge the MDAC's own sampling kicks
* the node, which the comparator sees and the MDAC does not.
alterparam slope = 42e6
alterparam vdiff = $&trip
let tfrom = edge - 1.5n
alterparam tstart = $&tfrom
let lo = edge - 0.2n
let hi = edge + 0.2n
let step = 0
while step < 6
  let mid = (lo + hi) / 2
  alterparam tcross = $&mid
  reset
  save inp inn ck1 p1e a1q4 a1qb4 vdd vcmi
  tran 50p 22n
  let last = length(time) - 1
  if abs(v(a1q4)[last] - v(a1qb4)[last]) < 0.5 * vsup
    let undecided = undecided + 1
  end
  if v(a1q4)[last] > v(a1qb4)[last]
    let lo = mid
  else
    let hi = mid
  end
  let step = step + 1
end
let vd = v(inp) - v(inn)
let early = trip - 0.02
meas tran tnode when vd=$&early rise=1 td=$&tfrom
meas tran ck1rise when v(ck1)=$&half rise=1 td=15n
meas tran p1e_fall when v(p1e)=$&half fall=1 td=15n
meas tran vcmi_run find v(vcmi) at=$&p1e_fall
let vcmi_level = vcmi_run
let lag = tnode - (mid - 0.02 / 42e6)
let tflip = (lo + hi) / 2
let tsample = tflip + lag
let tck = ck1rise
let tp1e = p1e_fall
let lag_ps = 1e12 * lag
echo "the decision flips for a source crossing at $&tflip s"
echo "input lag behind its source $&lag_ps ps"

* refuse a search that met an undecided comparator or ran against either end of its window
let refused = 0
if undecided > 0
  echo "$&undecided decisions were left at mid-rail"
  let refused = 1
end
if abs(trip - 0.06) > 0.0295
  echo "the trip point lies at an end of its search window"
  let refused = 1
end
if abs(tflip - edge) > 0.196n
  echo "the flip point lies at an end of its search window"
  let refused = 1
end

* report the skew as the comparators' sampling instant less the fall of P1E
let ck1_adv_ps = 1e12 * (tp1e - tck)
let aperture_ps = 1e12 * (tsample - tck)
let sample_skew_ps = 1e12 * (tsample - tp1e)
echo "ck1_adv_ps = $&ck1_adv_ps"
echo "aperture_ps = $&aperture_ps"
echo "trip_mv = $&trip_mv"
echo "vcmi_v = $&vcmi_level"
if refused > 0
  echo "sample_skew_ps = nan"
else
  echo "sample_skew_ps = $&sample_skew_ps"
end
.endc
.end
