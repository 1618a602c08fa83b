kradc OTA gain across the residue swing

.include $ROOT/cells/kradc_subadc.spice

* supply ramp, with the bench bias mirror on the same ramp
* The stage-1 OTA has a supply of its own, so that its current can be read apart.
Vdd  vdd  0 PWL(0 0 50n {vdd})
Vdda vdda 0 PWL(0 0 50n {vdd})
Vbs  vbs  0 PWL(0 0 50n {vdd})
.include $ROOT/benches/bias_source.inc

* references
Vrp rp 0 0.8
Rrp rp vrefp 10
Vrn rn 0 0.4
Rrn rn vrefn 10
Vcm cm 0 0.6
Rcm cm vcm 10

* clock, 50 ps edges through 50 ohm, p1 from 60 ns
Vclk ck 0 PULSE(0 {vdd} 60n 50p 50p 12.45n 25n)
Rclk ck clk 50

* input staircase, 9 levels over 0.209 V differential, one a conversion after 26 at the first
* level, so the residue spans 0.4 V either side. Each level changes in the middle of p2. The
* bias and the output common mode take up to 24 clocks to settle from the ramp at ss_cold.
Vinp inps 0 PWL(0 0.547750
+ 728.0n 0.547750 728.1n 0.560812 753.0n 0.560812 753.1n 0.573875
+ 778.0n 0.573875 778.1n 0.586938 803.0n 0.586938 803.1n 0.600000
+ 828.0n 0.600000 828.1n 0.613062 853.0n 0.613062 853.1n 0.626125
+ 878.0n 0.626125 878.1n 0.639187 903.0n 0.639187 903.1n 0.652250)
Vinn inns 0 PWL(0 0.652250
+ 728.0n 0.652250 728.1n 0.639188 753.0n 0.639188 753.1n 0.626125
+ 778.0n 0.626125 778.1n 0.613062 803.0n 0.613062 803.1n 0.600000
+ 828.0n 0.600000 828.1n 0.586938 853.0n 0.586938 853.1n 0.573875
+ 878.0n 0.573875 878.1n 0.560813 903.0n 0.560813 903.1n 0.547750)
Rinp inps vinp 50
Rinn inns vinn 50

* ladder, bias and phases
XLAD vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 kradc_ladder
XBIAS vdd 0 ibias vbn vbcn vbcp vbp vcmi kradc_bias
XCLK vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 dclk kradc_clkgen

* stage-1 OTA
Xota vdda 0 sumn sump outp outn vcm p1 p2 p2 vbn vbcn vbcp vbp kradc_ota size=2 cside=5.73u wpair=60u lpair=0.2u lcasn=0.5u

* stage-1 capacitor arrays, four 60 fF unit caps a side
* The array on sump samples vinp and flips onto outp, so outp - outn follows 4 (vinp - vinn).
XCfp  sump bfp  cap_cmim w=6.27u l=6.27u
XCd1p sump bd1p cap_cmim w=6.27u l=6.27u
XCd2p sump bd2p cap_cmim w=6.27u l=6.27u
XCd3p sump bd3p cap_cmim w=6.27u l=6.27u
XCfn  sumn bfn  cap_cmim w=6.27u l=6.27u
XCd1n sumn bd1n cap_cmim w=6.27u l=6.27u
XCd2n sumn bd2n cap_cmim w=6.27u l=6.27u
XCd3n sumn bd3n cap_cmim w=6.27u l=6.27u

* sample the input on the bottom plates in p1
Xsfp bfp  vinp p1 p1b vdd 0 kradc_sw
Xs1p bd1p vinp p1 p1b vdd 0 kradc_sw
Xs2p bd2p vinp p1 p1b vdd 0 kradc_sw
Xs3p bd3p vinp p1 p1b vdd 0 kradc_sw
Xsfn bfn  vinn p1 p1b vdd 0 kradc_sw
Xs1n bd1n vinn p1 p1b vdd 0 kradc_sw
Xs2n bd2n vinn p1 p1b vdd 0 kradc_sw
Xs3n bd3n vinn p1 p1b vdd 0 kradc_sw

* hold the top plates at VCMI until p1e falls, short the outputs in p1
Xtp  sump vcmi p1e p1eb vdd 0 kradc_sw size=0.5
Xtn  sumn vcmi p1e p1eb vdd 0 kradc_sw size=0.5
Xrst outp outn p1 p1b vdd 0 kradc_sw size=0.25

* amplify in p2 at the middle code: flip cap on the output, DAC plates shorted across
Xffp bfp  outp p2 p2b vdd 0 kradc_sw
Xffn bfn  outn p2 p2b vdd 0 kradc_sw
Xz1  bd1p bd1n p2 p2b vdd 0 kradc_sw
Xz2  bd2p bd2n p2 p2b vdd 0 kradc_sw
Xz3  bd3p bd3n p2 p2b vdd 0 kradc_sw

* residue wire, 40 um a side
XWp outp 0 cparasitic c=8f
XWn outn 0 cparasitic c=8f

* stage 2's sampling caps and sub-ADC as the load, sampling in p2
* While stage 2 amplifies in p1, its plates return to VCM in place of its flip and DAC switches.
XCLp1 lt2p lb2p1 cap_cmim w=4.42u l=4.42u
XCLp2 lt2p lb2p2 cap_cmim w=4.42u l=4.42u
XCLp3 lt2p lb2p3 cap_cmim w=4.42u l=4.42u
XCLp4 lt2p lb2p4 cap_cmim w=4.42u l=4.42u
XCLn1 lt2n lb2n1 cap_cmim w=4.42u l=4.42u
XCLn2 lt2n lb2n2 cap_cmim w=4.42u l=4.42u
XCLn3 lt2n lb2n3 cap_cmim w=4.42u l=4.42u
XCLn4 lt2n lb2n4 cap_cmim w=4.42u l=4.42u
XIp1 outp lb2p1 p2 p2b vdd 0 kradc_sw size=0.25
XIp2 outp lb2p2 p2 p2b vdd 0 kradc_sw size=0.25
XIp3 outp lb2p3 p2 p2b vdd 0 kradc_sw size=0.25
XIp4 outp lb2p4 p2 p2b vdd 0 kradc_sw size=0.25
XIn1 outn lb2n1 p2 p2b vdd 0 kradc_sw size=0.25
XIn2 outn lb2n2 p2 p2b vdd 0 kradc_sw size=0.25
XIn3 outn lb2n3 p2 p2b vdd 0 kradc_sw size=0.25
XIn4 outn lb2n4 p2 p2b vdd 0 kradc_sw size=0.25
XTLp lt2p vcmi p2e p2eb vdd 0 kradc_sw size=0.5
XTLn lt2n vcmi p2e p2eb vdd 0 kradc_sw size=0.5
XRLp1 lb2p1 vcm p1 p1b vdd 0 kradc_sw size=0.25
XRLp2 lb2p2 vcm p1 p1b vdd 0 kradc_sw size=0.25
XRLp3 lb2p3 vcm p1 p1b vdd 0 kradc_sw size=0.25
XRLp4 lb2p4 vcm p1 p1b vdd 0 kradc_sw size=0.25
XRLn1 lb2n1 vcm p1 p1b vdd 0 kradc_sw size=0.25
XRLn2 lb2n2 vcm p1 p1b vdd 0 kradc_sw size=0.25
XRLn3 lb2n3 vcm p1 p1b vdd 0 kradc_sw size=0.25
XRLn4 lb2n4 vcm p1 p1b vdd 0 kradc_sw size=0.25
XA2 vdd 0 outp outn t3 t5 t7 t9 t11 t13 p2eb a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 kradc_subadc size=0.5

.tran 0.1n 940n

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) v(p2e) v(vcm) i(vdda) v(vdda)

* tighten the tolerances for the staircase
* Adjacent levels differ by about 0.5 mV at the OTA inputs, well inside the default tolerance.
stop when time > 705n
run
delete all
option reltol=1e-5 vntol=1e-8 abstol=1e-13 chgtol=1e-17
resume
let outd = v(outp) - v(outn)
let ind = v(sumn) - v(sump)
let outcm = (v(outp) + v(outn)) / 2 - v(vcm)
let levels = 9
let first = 26
let k = 0
let vod = vector(levels)
let vid = vector(levels)
let cmmax = 0

* read each level 50 ps before p2e falls
* Level k is sampled in cycle 26 + k, and p2e falls near the end of that cycle.
while k < levels
  let td = 75n + (first + k) * 25n
  meas tran tfall when v(p2e)=0.5 fall=1 td=$&td
  let tm = tfall - 50p
  meas tran od find outd at=$&tm
  meas tran id find ind at=$&tm
  meas tran cm find outcm at=$&tm
  let vod[k] = od
  let vid[k] = id
  if abs(cm) > cmmax
    let cmmax = abs(cm)
  end
  let k = k + 1
end

* refuse a sweep that does not span the residue range
let vod_low = vod[0]
let vod_high = vod[levels-1]
echo "vod_low = $&vod_low"
echo "vod_high = $&vod_high"
let span_ok = 1
if vod_low > -0.38
  let span_ok = 0
end
if vod_high < 0.38
  let span_ok = 0
end

* least small-signal gain between adjacent levels
let k = 0
let gmin = 1e9
while k < levels - 1
  let g = (vod[k+1] - vod[k]) / (vid[k+1] - vid[k])
  let gdb = 20 * log10(abs(g))
  if g < 0
    let gdb = -gdb
  end
  let mid = (vod[k+1] + vod[k]) / 2
  echo "segment at $&mid V: gain $&gdb dB"
  if gdb < gmin
    let gmin = gdb
  end
  let k = k + 1
end
let cm_mv = cmmax * 1000
echo "output common mode, largest error at the sampling instant: $&cm_mv mV"

meas tran iota avg i(vdda) from=705n to=940n
meas tran vsupply avg v(vdda) from=705n to=940n
let ota_mw = -iota * vsupply * 1000
echo "ota_mw = $&ota_mw"
if span_ok > 0
  echo "gain_min_db = $&gmin"
else
  echo "the residue did not span +-0.38 V, so no gain is printed"
end
.endc
.end
