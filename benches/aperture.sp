kradc comparator aperture and decision delay

.param vdiff=0
.param slope=0
.param tcross=10n
.param tstart=8n
.param tstop=13n

* supply and clock, CK crosses VDD/2 at 10.025 ns
Vdd vdd 0 {vdd}
Vck ck_src 0 PULSE(0 {vdd} 10n 50p 50p 12.45n 25n)
Rck ck_src ck 50

* input held at vdiff, then ramped through it at tcross
Vip ip_src 0 PWL(0 {0.6+(vdiff+slope*(tstart-tcross))/2} {tstart} {0.6+(vdiff+slope*(tstart-tcross))/2} {tstop} {0.6+(vdiff+slope*(tstop-tcross))/2})
Vin in_src 0 PWL(0 {0.6-(vdiff+slope*(tstart-tcross))/2} {tstart} {0.6-(vdiff+slope*(tstart-tcross))/2} {tstop} {0.6-(vdiff+slope*(tstop-tcross))/2})
Rip ip_src inp 50
Rin in_src inn 50

* zero threshold from the mid tap, decoupled as in kradc_ladder
Vr r_src 0 0.6
Rrp r_src refp 1k
Rrn r_src refn 1k
XCrp refp 0 cap_cmim w=36.5u l=36.5u
XCrn refn 0 cap_cmim w=36.5u l=36.5u

X1 vdd 0 inp inn refp refn ck q qb kradc_cmp
XLq q 0 cparasitic c=11f
XLqb qb 0 cparasitic c=11f

.control
set num_threads=1
save q qb ck vdd#branch

* keep results in the constant plot so they outlive each run
let vsup = 0
let half = 0
let trip = 0
let trip_mv = 0
let vpos = 0
let vneg = 0
let delay_pos = 0
let delay_neg = 0
let decision = 0
let tsample = 0
let tclock = 0
let aperture = 0
let power = 0

* find the static trip point
let lo = -0.03
let hi = 0.03
let step = 0
while step < 10
  let mid = (lo + hi) / 2
  alterparam vdiff = $&mid
  reset
  tran 10p 13n
  let last = length(time) - 1
  if v(q)[last] > v(qb)[last]
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let trip = (lo + hi) / 2
let trip_mv = 1000 * trip
echo "static trip point $&trip_mv mV"

* decision delay at 10 mV overdrive each way
let vpos = trip + 0.01
alterparam vdiff = $&vpos
reset
tran 5p 13n
let vsup = v(vdd)[0]
let half = 0.5 * vsup
meas tran tpos trig v(ck) val=$&half rise=1 targ v(q) val=$&half rise=1
let delay_pos = tpos
let vneg = trip - 0.01
alterparam vdiff = $&vneg
reset
tran 5p 13n
meas tran tneg trig v(ck) val=$&half rise=1 targ v(qb) val=$&half rise=1
let delay_neg = tneg
let decision = 1e9 * max(delay_pos, delay_neg)
echo "decision_ns = $&decision"

* find the ramp crossing time that flips the decision at 42 mV/ns
alterparam slope = 42e6
let lo = 9n
let hi = 11n
let step = 0
while step < 10
  let mid = (lo + hi) / 2
  alterparam vdiff = $&trip
  alterparam tcross = $&mid
  reset
  tran 10p 13n
  let last = length(time) - 1
  if v(q)[last] > v(qb)[last]
    let lo = mid
  else
    let hi = mid
  end
  let step = step + 1
end
let tsample = (lo + hi) / 2
meas tran tck when v(ck)=$&half rise=1
let tclock = tck
let aperture = 1e9 * (tsample - tclock)
echo "aperture_ns = $&aperture"

* supply power over two clock periods with alternating decisions
alterparam slope = 0
alterparam tcross = 10n
alterparam vdiff = 0.05
reset
tran 10p 60n
meas tran iavg avg vdd#branch from=10n to=60n
let power = -1e6 * iavg * vsup
echo "power_uw = $&power"
.endc
.end
