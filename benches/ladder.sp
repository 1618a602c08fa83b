kradc ladder tap voltages and comparator kickback

* supply, references and clock, quiet until 20 ns
Vdd vdd 0 {vdd}
Vrefp refp_src 0 0.8
Vrefn refn_src 0 0.4
Rrefp refp_src vrefp 1
Rrefn refn_src vrefn 1
Vck ck_src 0 PULSE(0 {vdd} 20n 50p 50p 12.45n 25n)
Rck ck_src ck 50

* stage input at +100 mV through 50 ohm
Vip ip_src 0 0.65
Vin in_src 0 0.55
Rip ip_src inp 50
Rin in_src inn 50

XL vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 kradc_ladder

* the six stage-1 comparators
X1 vdd 0 inp inn t9 t7 ck q1 qb1 kradc_cmp
X2 vdd 0 inp inn t7 t9 ck q2 qb2 kradc_cmp
X3 vdd 0 inp inn t11 t5 ck q3 qb3 kradc_cmp
X4 vdd 0 inp inn t5 t11 ck q4 qb4 kradc_cmp
X5 vdd 0 inp inn t13 t3 ck q5 qb5 kradc_cmp
X6 vdd 0 inp inn t3 t13 ck q6 qb6 kradc_cmp

* decision loads
XLq1 q1 0 cparasitic c=11f
XLqb1 qb1 0 cparasitic c=11f
XLq2 q2 0 cparasitic c=11f
XLqb2 qb2 0 cparasitic c=11f
XLq3 q3 0 cparasitic c=11f
XLqb3 qb3 0 cparasitic c=11f
XLq4 q4 0 cparasitic c=11f
XLqb4 qb4 0 cparasitic c=11f
XLq5 q5 0 cparasitic c=11f
XLqb5 qb5 0 cparasitic c=11f
XLq6 q6 0 cparasitic c=11f
XLqb6 qb6 0 cparasitic c=11f

.control
set num_threads=1
save t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
tran 10p 70n

* tap error while the comparators are idle
let tap_error = 0
let k = 1
while k < 16
  let tap = 0.4 + 0.025 * k
  meas tran vq find v(t$&k) at=19.9n
  let err = abs(vq - tap)
  if err > tap_error
    let tap_error = err
  end
  let k = k + 1
end
let tap_error_mv = 1000 * tap_error
echo "tap_error_mv = $&tap_error_mv"

* kick left on the loaded taps one half period after each comparator edge
let kick = 0
let peak = 0
foreach k 3 5 7 9 11 13
  meas tran vq find v(t$k) at=19.9n
  meas tran va find v(t$k) at=57.4n
  meas tran vb find v(t$k) at=69.9n
  meas tran vmax max v(t$k) from=45n to=70n
  meas tran vmin min v(t$k) from=45n to=70n
  let da = abs(va - vq)
  let db = abs(vb - vq)
  let dp = abs(vmax - vq)
  if abs(vmin - vq) > dp
    let dp = abs(vmin - vq)
  end
  if da > kick
    let kick = da
  end
  if db > kick
    let kick = db
  end
  if dp > peak
    let peak = dp
  end
end
let kickback_mv = 1000 * kick
let kick_peak_mv = 1000 * peak
echo "kickback_mv = $&kickback_mv"
echo "kick_peak_mv = $&kick_peak_mv"
.endc
.end
