kradc comparator offset at the +250 mV threshold

.param vdiff=0.25

* supply and clock
Vdd vdd 0 {vdd}
Vck ck_src 0 PULSE(0 {vdd} 10n 50p 50p 12.45n 25n)
Rck ck_src ck 50

* differential input through 50 ohm
Vip ip_src 0 {0.6+vdiff/2}
Vin in_src 0 {0.6-vdiff/2}
Rip ip_src inp 50
Rin in_src inn 50

* thresholds from a source like a ladder tap, decoupled as in kradc_ladder
Vrp rp_src 0 0.725
Vrn rn_src 0 0.475
Rrp rp_src refp 1k
Rrn rn_src refn 1k
XCrp refp 0 cap_cmim w=36.5u l=36.5u
XCrn refn 0 cap_cmim w=36.5u l=36.5u

X1 vdd 0 inp inn refp refn ck q qb kradc_cmp

* three gate loads plus wire on each output
XLq q 0 cparasitic c=11f
XLqb qb 0 cparasitic c=11f

.control
set num_threads=1
save q qb

* bisect the flip point over +-50 mV around the threshold
let lo = -0.05
let hi = 0.05
let step = 0
while step < 10
  let mid = (lo + hi) / 2
  let vd = 0.25 + mid
  alterparam vdiff = $&vd
  reset
  tran 10p 13n
  let last = length(time) - 1
  let qend = v(q)[last]
  let qbend = v(qb)[last]
  if qend > qbend
    let hi = mid
  else
    let lo = mid
  end
  echo "step $&step: offset $&mid V, q $&qend V, qb $&qbend V"
  let step = step + 1
end
let offset = 1000 * (lo + hi) / 2
echo "offset_mv = $&offset"
.endc
.end
