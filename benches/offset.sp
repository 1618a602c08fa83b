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

* bisect the flip point over +-50 mV around the threshold
let span = 0.05
let lo = -span
let hi = span
let step = 0
let undecided = 0
while step < 10
  let mid = (lo + hi) / 2
  let vd = 0.25 + mid
  alterparam vdiff = $&vd
  reset
  save q qb vdd
  tran 10p 13n
  let last = length(time) - 1
  let qend = v(q)[last]
  let qbend = v(qb)[last]
  if abs(qend - qbend) < v(vdd)[last] / 2
    let undecided = undecided + 1
  end
  if qend > qbend
    let hi = mid
  else
    let lo = mid
  end
  echo "step $&step: offset $&mid V, q $&qend V, qb $&qbend V"
  let step = step + 1
end

* refuse a draw whose flip point lies outside the search or whose decision was left at mid-rail
* A bound that never moved leaves the figure at the window's edge, which would pass as an offset.
let refused = 0
if undecided > 0
  echo "$&undecided decisions were left at mid-rail"
  let refused = 1
end
if lo <= -span * (1 - 1e-9)
  echo "the flip point lies below the search window"
  let refused = 1
end
if hi >= span * (1 - 1e-9)
  echo "the flip point lies above the search window"
  let refused = 1
end
let offset = 1000 * (lo + hi) / 2
if refused > 0
  echo "offset_mv = nan"
else
  echo "offset_mv = $&offset"
end
.endc
.end
