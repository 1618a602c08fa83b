kradc OTA loop gain in the amplify phase

* supplies, references and bias current
Vdd   vdd  0 {vdd}
Vcm   vcm  0 0.6
Ibias vdd  ibias 20u

* one bias block feeds the three OTAs, as in the converter
Xbias vdd 0 ibias vbn vbcn vbcp vbp vcmi kradc_bias

* switch held closed
.subckt tgate a b vdd vss
XN a vdd b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP a vss b vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends

* one side of an MDAC in its amplify phase
* The flip cap returns from the output through its switch, the three DAC caps return to VCM,
* and the next stage's sampling caps hang on the output through their switch.
.subckt side sum out vcm vcmi vdd vss cu=60f
XCf  bf  sum cap_cmim w={sqrt(cu/1.52e-3)} l={sqrt(cu/1.52e-3)}
XC1  b1  sum cap_cmim w={sqrt(cu/1.52e-3)} l={sqrt(cu/1.52e-3)}
XC2  b2  sum cap_cmim w={sqrt(cu/1.52e-3)} l={sqrt(cu/1.52e-3)}
XC3  b3  sum cap_cmim w={sqrt(cu/1.52e-3)} l={sqrt(cu/1.52e-3)}
XSf  bf  out vdd vss tgate
XS1  b1  vcm vdd vss tgate
XS2  b2  vcm vdd vss tgate
XS3  b3  vcm vdd vss tgate
.ends

* stage 1: Cu 60f, next-stage caps 120f a side, comparators and wire 32f estimated
Xota1  vdd 0 sump1 sumn1 op1 on1 vcm 0 vdd vbn vbcn vbcp vbp kradc_ota
Vbrp1  fp1 op1 dc 0 ac 0
Vbrn1  fn1 on1 dc 0 ac 0
Iinp1  0 fp1 dc 0 ac 0
Iinn1  0 fn1 dc 0 ac 0
Xsp1   sumn1 fp1 vcm vcmi vdd 0 side cu=60f
Xsn1   sump1 fn1 vcm vcmi vdd 0 side cu=60f
Xlsp1  fp1 lp1 vdd 0 tgate
Xlsn1  fn1 ln1 vdd 0 tgate
XClp1  lp1 vcmi cap_cmim w=8.89u l=8.89u
XCln1  ln1 vcmi cap_cmim w=8.89u l=8.89u
XCwp1  fp1 0 cparasitic c=32f
XCwn1  fn1 0 cparasitic c=32f

* stage 2: Cu 30f, next-stage caps 80f a side, comparators and wire 32f estimated
Xota2  vdd 0 sump2 sumn2 op2 on2 vcm 0 vdd vbn vbcn vbcp vbp kradc_ota
Vbrp2  fp2 op2 dc 0 ac 0
Vbrn2  fn2 on2 dc 0 ac 0
Iinp2  0 fp2 dc 0 ac 0
Iinn2  0 fn2 dc 0 ac 0
Xsp2   sumn2 fp2 vcm vcmi vdd 0 side cu=30f
Xsn2   sump2 fn2 vcm vcmi vdd 0 side cu=30f
Xlsp2  fp2 lp2 vdd 0 tgate
Xlsn2  fn2 ln2 vdd 0 tgate
XClp2  lp2 vcmi cap_cmim w=7.25u l=7.25u
XCln2  ln2 vcmi cap_cmim w=7.25u l=7.25u
XCwp2  fp2 0 cparasitic c=32f
XCwn2  fn2 0 cparasitic c=32f

* stage 3: Cu 20f, flash comparators only, comparators and wire 34f estimated
Xota3  vdd 0 sump3 sumn3 op3 on3 vcm 0 vdd vbn vbcn vbcp vbp kradc_ota
Vbrp3  fp3 op3 dc 0 ac 0
Vbrn3  fn3 on3 dc 0 ac 0
Iinp3  0 fp3 dc 0 ac 0
Iinn3  0 fn3 dc 0 ac 0
Xsp3   sumn3 fp3 vcm vcmi vdd 0 side cu=20f
Xsn3   sump3 fn3 vcm vcmi vdd 0 side cu=20f
XCwp3  fp3 0 cparasitic c=34f
XCwn3  fn3 0 cparasitic c=34f

* amplify-phase operating point
* The summing nodes and the CMFB node hold charge only, so this bench gives them DC paths
* that are negligible near crossover. The summing nodes return to VCMI through 100 Mohm,
* where the sampling phase leaves them. The CMFB node is driven through 10 Mohm to the state
* that the switched-capacitor refresh settles to, in which Cs stores VCMO - VBP and the
* output common mode exceeds VCMO by as much as the load gates exceed VBP. Gate leakage
* of the loads offsets that node by about 1 mV through 10 Mohm.
Rdp1   sump1 vcmi 100Meg
Rdn1   sumn1 vcmi 100Meg
Ecm1   cmdc1 0 vol='v(vbp) + 0.5*(v(op1) + v(on1)) - v(vcm)'
Rcm1   cmdc1 xota1.cmfb 10Meg
Rdp2   sump2 vcmi 100Meg
Rdn2   sumn2 vcmi 100Meg
Ecm2   cmdc2 0 vol='v(vbp) + 0.5*(v(op2) + v(on2)) - v(vcm)'
Rcm2   cmdc2 xota2.cmfb 10Meg
Rdp3   sump3 vcmi 100Meg
Rdn3   sumn3 vcmi 100Meg
Ecm3   cmdc3 0 vol='v(vbp) + 0.5*(v(op3) + v(on3)) - v(vcm)'
Rcm3   cmdc3 xota3.cmfb 10Meg

.nodeset v(xota1.cmfb)=0.7 v(xota2.cmfb)=0.7 v(xota3.cmfb)=0.7
.nodeset v(op1)=0.6 v(on1)=0.6 v(op2)=0.6 v(on2)=0.6 v(op3)=0.6 v(on3)=0.6

* common-mode loop kill
* Each capacitor is near zero while the loop runs and 1 F when the loop is killed. With the
* load gates held, the output common-mode impedance is the dead-loop one of Blackman's
* formula, and the common-mode loop gain is Zdead / Zclosed - 1.
Ckill1 xota1.cmfb 0 1e-24
Ckill2 xota2.cmfb 0 1e-24
Ckill3 xota3.cmfb 0 1e-24

.control
set num_threads=1
op
foreach n 1 2 3
  let cm = (v(op$n) + v(on$n)) / 2
  echo "stage $n output common mode $&cm V"
end

* differential voltage injection at the outputs
foreach n 1 2 3
  alter vbrp$n acmag=0.5
  alter vbrn$n acmag=0.5
  alter vbrn$n acphase=180
end
ac dec 20 100k 10g

* differential current injection
foreach n 1 2 3
  alter vbrp$n acmag=0
  alter vbrn$n acmag=0
  alter iinp$n acmag=0.5
  alter iinn$n acmag=0.5
  alter iinn$n acphase=180
end
ac dec 20 100k 10g

* common-mode current injection
foreach n 1 2 3
  alter iinn$n acphase=0
end
ac dec 20 100k 10g

* common-mode voltage injection
foreach n 1 2 3
  alter iinp$n acmag=0
  alter iinn$n acmag=0
  alter vbrp$n acmag=0.5
  alter vbrn$n acmag=0.5
  alter vbrn$n acphase=0
end
ac dec 20 100k 10g

* common-mode current injection with the CMFB loop killed
foreach n 1 2 3
  alter vbrp$n acmag=0
  alter vbrn$n acmag=0
  alter iinp$n acmag=0.5
  alter iinn$n acmag=0.5
  alter ckill$n capacitance=1
end
ac dec 20 100k 10g

* loop gains and phase margins
* The common-mode signal has two loops, one through the CMFB capacitors and one through
* the feedback capacitors and the input pair. The CMFB loop comes from Blackman's formula,
* the whole common-mode loop at the outputs from the double injection, and the figure is
* the least margin of both. A loop gain that never reaches 1 counts as 180 deg.
let dm_pm_deg = 360
let cm_pm_deg = 360

* stage 1
let tv = -(ac1.v(op1) - ac1.v(on1)) / (ac1.v(fp1) - ac1.v(fn1))
let ir = ac2.i(vbrp1) - ac2.i(vbrn1)
let ti = ir / (1 - ir)
let t = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac4.v(op1) + ac4.v(on1)) / (ac4.v(fp1) + ac4.v(fn1))
let ir = ac3.i(vbrp1) + ac3.i(vbrn1)
let ti = ir / (1 - ir)
let tc = (tv * ti - 1) / (tv + ti + 2)
let tf = (ac5.v(op1) + ac5.v(on1)) / (ac3.v(op1) + ac3.v(on1)) - 1
let magt = mag(t)
let magtc = mag(tc)
let magtf = mag(tf)
let pht = cph(t) * 180 / pi
let phtc = cph(tc) * 180 / pi
let phtf = cph(tf) * 180 / pi
let stage1_dm_loop_gain_db = 20 * log10(magt[0])
meas ac fdm1 when magt=1 fall=1
meas ac pdm1 find pht at=fdm1
let stage1_dm_crossover_mhz = fdm1 / 1e6
let stage1_dm_pm_deg = 180 + pdm1
let stage1_cm_crossover_mhz = 0
let stage1_cm_pm_deg = 180
if vecmax(magtc) > 1
  meas ac fcm1 when magtc=1 fall=1
  meas ac pcm1 find phtc at=fcm1
  let stage1_cm_crossover_mhz = fcm1 / 1e6
  let stage1_cm_pm_deg = 180 + pcm1
end
let stage1_cmfb_crossover_mhz = 0
let stage1_cmfb_pm_deg = 180
if vecmax(magtf) > 1
  meas ac fcf1 when magtf=1 fall=1
  meas ac pcf1 find phtf at=fcf1
  let stage1_cmfb_crossover_mhz = fcf1 / 1e6
  let stage1_cmfb_pm_deg = 180 + pcf1
end
echo "stage1_dm_loop_gain_db = $&stage1_dm_loop_gain_db"
echo "stage1_dm_crossover_mhz = $&stage1_dm_crossover_mhz"
echo "stage1_dm_pm_deg = $&stage1_dm_pm_deg"
echo "stage1_cm_crossover_mhz = $&stage1_cm_crossover_mhz"
echo "stage1_cm_pm_deg = $&stage1_cm_pm_deg"
echo "stage1_cmfb_crossover_mhz = $&stage1_cmfb_crossover_mhz"
echo "stage1_cmfb_pm_deg = $&stage1_cmfb_pm_deg"
if stage1_dm_pm_deg < dm_pm_deg
  let dm_pm_deg = stage1_dm_pm_deg
end
if stage1_cm_pm_deg < cm_pm_deg
  let cm_pm_deg = stage1_cm_pm_deg
end
if stage1_cmfb_pm_deg < cm_pm_deg
  let cm_pm_deg = stage1_cmfb_pm_deg
end

* stage 2
let tv = -(ac1.v(op2) - ac1.v(on2)) / (ac1.v(fp2) - ac1.v(fn2))
let ir = ac2.i(vbrp2) - ac2.i(vbrn2)
let ti = ir / (1 - ir)
let t = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac4.v(op2) + ac4.v(on2)) / (ac4.v(fp2) + ac4.v(fn2))
let ir = ac3.i(vbrp2) + ac3.i(vbrn2)
let ti = ir / (1 - ir)
let tc = (tv * ti - 1) / (tv + ti + 2)
let tf = (ac5.v(op2) + ac5.v(on2)) / (ac3.v(op2) + ac3.v(on2)) - 1
let magt = mag(t)
let magtc = mag(tc)
let magtf = mag(tf)
let pht = cph(t) * 180 / pi
let phtc = cph(tc) * 180 / pi
let phtf = cph(tf) * 180 / pi
let stage2_dm_loop_gain_db = 20 * log10(magt[0])
meas ac fdm2 when magt=1 fall=1
meas ac pdm2 find pht at=fdm2
let stage2_dm_crossover_mhz = fdm2 / 1e6
let stage2_dm_pm_deg = 180 + pdm2
let stage2_cm_crossover_mhz = 0
let stage2_cm_pm_deg = 180
if vecmax(magtc) > 1
  meas ac fcm2 when magtc=1 fall=1
  meas ac pcm2 find phtc at=fcm2
  let stage2_cm_crossover_mhz = fcm2 / 1e6
  let stage2_cm_pm_deg = 180 + pcm2
end
let stage2_cmfb_crossover_mhz = 0
let stage2_cmfb_pm_deg = 180
if vecmax(magtf) > 1
  meas ac fcf2 when magtf=1 fall=1
  meas ac pcf2 find phtf at=fcf2
  let stage2_cmfb_crossover_mhz = fcf2 / 1e6
  let stage2_cmfb_pm_deg = 180 + pcf2
end
echo "stage2_dm_loop_gain_db = $&stage2_dm_loop_gain_db"
echo "stage2_dm_crossover_mhz = $&stage2_dm_crossover_mhz"
echo "stage2_dm_pm_deg = $&stage2_dm_pm_deg"
echo "stage2_cm_crossover_mhz = $&stage2_cm_crossover_mhz"
echo "stage2_cm_pm_deg = $&stage2_cm_pm_deg"
echo "stage2_cmfb_crossover_mhz = $&stage2_cmfb_crossover_mhz"
echo "stage2_cmfb_pm_deg = $&stage2_cmfb_pm_deg"
if stage2_dm_pm_deg < dm_pm_deg
  let dm_pm_deg = stage2_dm_pm_deg
end
if stage2_cm_pm_deg < cm_pm_deg
  let cm_pm_deg = stage2_cm_pm_deg
end
if stage2_cmfb_pm_deg < cm_pm_deg
  let cm_pm_deg = stage2_cmfb_pm_deg
end

* stage 3
let tv = -(ac1.v(op3) - ac1.v(on3)) / (ac1.v(fp3) - ac1.v(fn3))
let ir = ac2.i(vbrp3) - ac2.i(vbrn3)
let ti = ir / (1 - ir)
let t = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac4.v(op3) + ac4.v(on3)) / (ac4.v(fp3) + ac4.v(fn3))
let ir = ac3.i(vbrp3) + ac3.i(vbrn3)
let ti = ir / (1 - ir)
let tc = (tv * ti - 1) / (tv + ti + 2)
let tf = (ac5.v(op3) + ac5.v(on3)) / (ac3.v(op3) + ac3.v(on3)) - 1
let magt = mag(t)
let magtc = mag(tc)
let magtf = mag(tf)
let pht = cph(t) * 180 / pi
let phtc = cph(tc) * 180 / pi
let phtf = cph(tf) * 180 / pi
let stage3_dm_loop_gain_db = 20 * log10(magt[0])
meas ac fdm3 when magt=1 fall=1
meas ac pdm3 find pht at=fdm3
let stage3_dm_crossover_mhz = fdm3 / 1e6
let stage3_dm_pm_deg = 180 + pdm3
let stage3_cm_crossover_mhz = 0
let stage3_cm_pm_deg = 180
if vecmax(magtc) > 1
  meas ac fcm3 when magtc=1 fall=1
  meas ac pcm3 find phtc at=fcm3
  let stage3_cm_crossover_mhz = fcm3 / 1e6
  let stage3_cm_pm_deg = 180 + pcm3
end
let stage3_cmfb_crossover_mhz = 0
let stage3_cmfb_pm_deg = 180
if vecmax(magtf) > 1
  meas ac fcf3 when magtf=1 fall=1
  meas ac pcf3 find phtf at=fcf3
  let stage3_cmfb_crossover_mhz = fcf3 / 1e6
  let stage3_cmfb_pm_deg = 180 + pcf3
end
echo "stage3_dm_loop_gain_db = $&stage3_dm_loop_gain_db"
echo "stage3_dm_crossover_mhz = $&stage3_dm_crossover_mhz"
echo "stage3_dm_pm_deg = $&stage3_dm_pm_deg"
echo "stage3_cm_crossover_mhz = $&stage3_cm_crossover_mhz"
echo "stage3_cm_pm_deg = $&stage3_cm_pm_deg"
echo "stage3_cmfb_crossover_mhz = $&stage3_cmfb_crossover_mhz"
echo "stage3_cmfb_pm_deg = $&stage3_cmfb_pm_deg"
if stage3_dm_pm_deg < dm_pm_deg
  let dm_pm_deg = stage3_dm_pm_deg
end
if stage3_cm_pm_deg < cm_pm_deg
  let cm_pm_deg = stage3_cm_pm_deg
end
if stage3_cmfb_pm_deg < cm_pm_deg
  let cm_pm_deg = stage3_cmfb_pm_deg
end

echo "dm_pm_deg = $&dm_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
