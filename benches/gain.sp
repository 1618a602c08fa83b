kradc OTA gain across the residue swing

* supplies, references and bias current
Vdd   vdd  0 {vdd}
Vddb  vddb 0 {vdd}
Vcm   vcm  0 0.6
Ibias vddb ibias 20u

* clocks, 40 MHz, 12.1 ns phases with 0.4 ns gaps, 100 ps edges through 50 ohm
* Each period starts in P1, so the operating point has every sampling switch closed.
Vp1   p1s   0 PULSE({vdd} 0 12.0n 0.1n 0.1n 12.8n 25n)
Vp1b  p1bs  0 PULSE(0 {vdd} 12.0n 0.1n 0.1n 12.8n 25n)
Vp1e  p1es  0 PULSE({vdd} 0 11.8n 0.1n 0.1n 13.0n 25n)
Vp1eb p1ebs 0 PULSE(0 {vdd} 11.8n 0.1n 0.1n 13.0n 25n)
Vp2   p2s   0 PULSE(0 {vdd} 12.4n 0.1n 0.1n 12.0n 25n)
Vp2b  p2bs  0 PULSE({vdd} 0 12.4n 0.1n 0.1n 12.0n 25n)
Rp1   p1s   p1   50
Rp1b  p1bs  p1b  50
Rp1e  p1es  p1e  50
Rp1eb p1ebs p1eb 50
Rp2   p2s   p2   50
Rp2b  p2bs  p2b  50

* input staircase, 17 levels over 0.209 V differential, one a conversion after six at the first
* level, so the residue spans 0.4 V either side
Vinp inps 0 PWL(
+ 0 0.547750 18.0n 0.547750 18.1n 0.547750 43.0n 0.547750 43.1n 0.547750
+ 68.0n 0.547750 68.1n 0.547750 93.0n 0.547750 93.1n 0.547750 118.0n 0.547750 118.1n 0.547750
+ 143.0n 0.547750 143.1n 0.547750 168.0n 0.547750 168.1n 0.554281 193.0n 0.554281 193.1n 0.560812
+ 218.0n 0.560812 218.1n 0.567344 243.0n 0.567344 243.1n 0.573875 268.0n 0.573875 268.1n 0.580406
+ 293.0n 0.580406 293.1n 0.586938 318.0n 0.586938 318.1n 0.593469 343.0n 0.593469 343.1n 0.600000
+ 368.0n 0.600000 368.1n 0.606531 393.0n 0.606531 393.1n 0.613062 418.0n 0.613062 418.1n 0.619594
+ 443.0n 0.619594 443.1n 0.626125 468.0n 0.626125 468.1n 0.632656 493.0n 0.632656 493.1n 0.639188
+ 518.0n 0.639188 518.1n 0.645719 543.0n 0.645719 543.1n 0.652250
+ )
Vinn inns 0 PWL(
+ 0 0.652250 18.0n 0.652250 18.1n 0.652250 43.0n 0.652250 43.1n 0.652250
+ 68.0n 0.652250 68.1n 0.652250 93.0n 0.652250 93.1n 0.652250 118.0n 0.652250 118.1n 0.652250
+ 143.0n 0.652250 143.1n 0.652250 168.0n 0.652250 168.1n 0.645719 193.0n 0.645719 193.1n 0.639188
+ 218.0n 0.639188 218.1n 0.632656 243.0n 0.632656 243.1n 0.626125 268.0n 0.626125 268.1n 0.619594
+ 293.0n 0.619594 293.1n 0.613062 318.0n 0.613062 318.1n 0.606531 343.0n 0.606531 343.1n 0.600000
+ 368.0n 0.600000 368.1n 0.593469 393.0n 0.593469 393.1n 0.586938 418.0n 0.586938 418.1n 0.580406
+ 443.0n 0.580406 443.1n 0.573875 468.0n 0.573875 468.1n 0.567344 493.0n 0.567344 493.1n 0.560812
+ 518.0n 0.560812 518.1n 0.554281 543.0n 0.554281 543.1n 0.547750
+ )
Rinp  inps vinp 50
Rinn  inns vinn 50

* bias and OTA
Xbias vddb 0 ibias vbn vbcn vbcp vbp vcmi kradc_bias
Xota  vdd 0 sump sumn outp outn vcm p1 p2 vbn vbcn vbcp vbp kradc_ota

* stage-1 capacitor arrays, four 60 fF unit caps a side
* The array on sumn samples vinp and flips onto outp, so outp - outn follows 4 (vinp - vinn).
* The three DAC caps return to VCM in P2, a mid-scale code.
XCfp  bfp  sumn cap_cmim w=6.3u l=6.3u
XCd1p bd1p sumn cap_cmim w=6.3u l=6.3u
XCd2p bd2p sumn cap_cmim w=6.3u l=6.3u
XCd3p bd3p sumn cap_cmim w=6.3u l=6.3u
XCfn  bfn  sump cap_cmim w=6.3u l=6.3u
XCd1n bd1n sump cap_cmim w=6.3u l=6.3u
XCd2n bd2n sump cap_cmim w=6.3u l=6.3u
XCd3n bd3n sump cap_cmim w=6.3u l=6.3u

.subckt tgate a b en enb vdd vss
XN a en  b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP a enb b vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends

* bottom plates sample the input in P1
Xsfp  bfp  vinp p1 p1b vdd 0 tgate
Xs1p  bd1p vinp p1 p1b vdd 0 tgate
Xs2p  bd2p vinp p1 p1b vdd 0 tgate
Xs3p  bd3p vinp p1 p1b vdd 0 tgate
Xsfn  bfn  vinn p1 p1b vdd 0 tgate
Xs1n  bd1n vinn p1 p1b vdd 0 tgate
Xs2n  bd2n vinn p1 p1b vdd 0 tgate
Xs3n  bd3n vinn p1 p1b vdd 0 tgate

* top plates at VCMI until P1E falls, outputs shorted through P1
Xtp   sump vcmi p1e p1eb vdd 0 tgate
Xtn   sumn vcmi p1e p1eb vdd 0 tgate
Xrst  outp outn p1 p1b vdd 0 tgate

* amplify in P2
Xffp  bfp  outp p2 p2b vdd 0 tgate
Xffn  bfn  outn p2 p2b vdd 0 tgate
Xa1p  bd1p vcm  p2 p2b vdd 0 tgate
Xa2p  bd2p vcm  p2 p2b vdd 0 tgate
Xa3p  bd3p vcm  p2 p2b vdd 0 tgate
Xa1n  bd1n vcm  p2 p2b vdd 0 tgate
Xa2n  bd2n vcm  p2 p2b vdd 0 tgate
Xa3n  bd3n vcm  p2 p2b vdd 0 tgate

* stage-2 sampling caps, 4 x 30 fF a side, on the outputs in P2
Xl2p  outp lp  p2 p2b vdd 0 tgate
Xl2n  outn ln  p2 p2b vdd 0 tgate
XClp  lp   vcmi cap_cmim w=8.9u l=8.9u
XCln  ln   vcmi cap_cmim w=8.9u l=8.9u

* six comparator inputs (2 fF each) and 20 fF of wire, estimated
XCwp  outp 0 cparasitic c=32f
XCwn  outn 0 cparasitic c=32f

* start the CMFB node at VBP
* That node floats in DC. A bench switch ties it to VBP for the first nanosecond, and
* the six warm-up conversions let the switched capacitors take over.
Vinit  inits  0 PULSE({vdd} 0 1n 0.1n 0.1n 1u 2u)
Vinitb initbs 0 PULSE(0 {vdd} 1n 0.1n 0.1n 1u 2u)
Rinit  inits  init  50
Rinitb initbs initb 50
Xinit  vbp xota.cmfb init initb vdd 0 tgate

* tighten the tolerances
* Adjacent levels differ by about 0.3 mV at the OTA inputs, well inside the default tolerance.
.option reltol=1e-5 vntol=1e-8 abstol=1e-13 chgtol=1e-17

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) i(vdd) i(vddb) v(vdd)
tran 20p 575n
let outd = v(outp) - v(outn)
let ind = v(sump) - v(sumn)
let levels = 17
let first = 6
let k = 0
let vod = vector(levels)
let vid = vector(levels)
while k < levels
  let tm = (first + k) * 25n + 24.4n
  meas tran od find outd at=$&tm
  meas tran id find ind at=$&tm
  let vod[k] = od
  let vid[k] = id
  let k = k + 1
end
let k = 0
let gmin = 1e9
while k < levels - 1
  let g = (vod[k+1] - vod[k]) / (vid[k+1] - vid[k])
  let gdb = 20 * log10(abs(g))
  let mid = (vod[k+1] + vod[k]) / 2
  echo "segment at $&mid V: gain $&gdb dB"
  if gdb < gmin
    let gmin = gdb
  end
  let k = k + 1
end
let vod_low = vod[0]
let vod_high = vod[levels-1]
echo "vod_low = $&vod_low"
echo "vod_high = $&vod_high"
meas tran iota avg i(vdd) from=150n to=575n
meas tran ibias avg i(vddb) from=150n to=575n
meas tran vsupply avg v(vdd) from=150n to=575n
let ota_mw = -iota * vsupply * 1000
let bias_mw = -ibias * vsupply * 1000
echo "ota_mw = $&ota_mw"
echo "bias_mw = $&bias_mw"
echo "gain_min_db = $&gmin"
.endc
.end
