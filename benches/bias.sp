kradc bias block start-up from a supply ramp

* supply ramp, with the bench bias mirror on the same ramp
Vdd vdd 0 PWL(0 0 50n {vdd})
Vbs vbs 0 PWL(0 0 50n {vdd})
.include $ROOT/benches/bias_source.inc

* sense the current delivered into IBIAS
Vibias ibias ibias_pin 0

XBIAS vdd 0 ibias_pin vbn vbcn vbcp vbp vcmi kradc_bias

* wire estimates, 200 um bias lines along the three stages
XWBN vbn 0 cparasitic c=30f
XWBCN vbcn 0 cparasitic c=30f
XWBCP vbcp 0 cparasitic c=30f
XWBP vbp 0 cparasitic c=30f
XWCMI vcmi 0 cparasitic c=30f

.control
set num_threads=1
save vdd ibias_pin vbn vbcn vbcp vbp vcmi i(vibias) i(vdd)
echo "ramping the supply, then 48 clock periods of 25 ns"
tran 0.5n 1250n
let last = length(time) - 1
let tend = time[last]
let idd = -i(vdd)

* take the settled value from the last 8 periods, and the drift from the 8 before
* Each result is preset, because a failed meas keeps the last value.
let ib_late = 0
let ib_early = 1
let idd_late = 0
meas tran ib_late avg i(vibias) from=1050n to=1250n
meas tran ib_early avg i(vibias) from=850n to=1050n
meas tran idd_late avg idd from=1050n to=1250n
let bias_ua = 1e6 * ib_late
let bias_vdd_ua = 1e6 * idd_late
let settled = abs(ib_late) + 1e-12
let drift_pct = 100 * abs(ib_late - ib_early) / settled
echo "bias_ua = $&bias_ua"
echo "bias_vdd_ua = $&bias_vdd_ua"
echo "bias_drift_pct = $&drift_pct"

* read the bias levels at the end
let vcmi_v = v(vcmi)[last]
let vbn_v = v(vbn)[last]
let vbcn_v = v(vbcn)[last]
let vbcp_v = v(vbcp)[last]
let vbp_v = v(vbp)[last]
let ibias_pin_v = v(ibias_pin)[last]
echo "vcmi_v = $&vcmi_v"
echo "vbn_v = $&vbn_v"
echo "vbcn_v = $&vbcn_v"
echo "vbcp_v = $&vbcp_v"
echo "vbp_v = $&vbp_v"
echo "ibias_pin_v = $&ibias_pin_v"

* time the start from the end of the ramp to the last exit from the 1% band
let band = abs(i(vibias) - ib_late) / settled
let tout = 50n
meas tran tout when band=0.01 cross=last from=50n
let bias_start_ns = 1e9 * (tout - 50n)
let bias_start_clocks = bias_start_ns / 25

* refuse a bias outside its running range, one still drifting, or one that left the band late
* A block resting at zero current lets IBIAS float up to the supply, so the mirror delivers
* almost nothing and the record looks flat.
let refused = 0
if tend < 1249n
  echo "the record ends before 1250 ns"
  let refused = 1
end
if ib_late < 18u
  echo "the bias current is below its running range"
  let refused = 1
end
if ib_late > 22u
  echo "the bias current is above its running range"
  let refused = 1
end
if drift_pct > 0.1
  echo "the bias current is still drifting"
  let refused = 1
end
if tout > 1050n
  echo "the bias current left its band within the last 8 periods"
  let refused = 1
end
if refused > 0
  echo "bias_start_clocks = nan"
else
  echo "bias_start_ns = $&bias_start_ns"
  echo "bias_start_clocks = $&bias_start_clocks"
end
.endc
.end
