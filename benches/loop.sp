kradc OTA loop gain in the amplify phase

.include $ROOT/cells/kradc_subadc.spice
.include $ROOT/cells/kradc_flash.spice

* supply ramp, with the bench bias mirror on the same ramp
Vdd vdd 0 PWL(0 0 50n {vdd})
Vbs vbs 0 PWL(0 0 50n {vdd})
.include $ROOT/benches/bias_source.inc

* references
Vrp rp 0 0.8
Rrp rp vrefp 10
Vrn rn 0 0.4
Rrn rn vrefn 10
Vcm cm 0 0.6
Rcm cm vcm 10

* one bias block and one ladder feed the three stages, as in the converter
XBIAS vdd 0 ibias vbn vbcn vbcp vbp vcmi kradc_bias
XLAD vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 kradc_ladder

* stage phases, 100 ps edges through 50 ohm
* Group a (stages 1 and 3) samples in the first half period and group b (stage 2) in the second.
* The transient runs them clocked from a supply ramp. Their DC values are then set so that
* every stage is in its amplify phase, which the operating point and the ac runs use.
Vsa sas 0 PULSE(0 {vdd} 60n 0.1n 0.1n 12.0n 25n)
Vsba sbas 0 PULSE({vdd} 0 60n 0.1n 0.1n 12.0n 25n)
Vsea seas 0 PULSE(0 {vdd} 60n 0.1n 0.1n 11.8n 25n)
Vseba sebas 0 PULSE({vdd} 0 60n 0.1n 0.1n 11.8n 25n)
Vaa aas 0 PULSE(0 {vdd} 72.5n 0.1n 0.1n 12.0n 25n)
Vaba abas 0 PULSE({vdd} 0 72.5n 0.1n 0.1n 12.0n 25n)
Vsb sbs 0 PULSE(0 {vdd} 72.5n 0.1n 0.1n 12.0n 25n)
Vsbb sbbs 0 PULSE({vdd} 0 72.5n 0.1n 0.1n 12.0n 25n)
Vseb sebs 0 PULSE(0 {vdd} 72.5n 0.1n 0.1n 11.8n 25n)
Vsebb sebbs 0 PULSE({vdd} 0 72.5n 0.1n 0.1n 11.8n 25n)
Vab abs 0 PULSE(0 {vdd} 85n 0.1n 0.1n 12.0n 25n)
Vabb abbs 0 PULSE({vdd} 0 85n 0.1n 0.1n 12.0n 25n)
Rsa   sas   sa   50
Rsba  sbas  sba  50
Rsea  seas  sea  50
Rseba sebas seba 50
Raa   aas   aa   50
Raba  abas  aba  50
Rsb   sbs   sb   50
Rsbb  sbbs  sbb  50
Rseb  sebs  seb  50
Rsebb sebbs sebb 50
Rab   abs   ab   50
Rabb  abbs  abb  50

* comparator clocks held low, their state while the stage ahead amplifies
Vck ck 0 0
Rck ck cklo 50

* stage inputs, 0.3 V differential, which the top code 6 takes to a residue near zero
Vip ips 0 0.75
Vin ins 0 0.45
Rip ips vip 50
Rin ins vin 50

* one MDAC feedback network
* The array on sump samples inp and flips onto outp. The DAC caps go to VREFP on the P side
* and VREFN on the N side, the top code, so no plate pair is left floating.
.subckt mdacnet sump sumn outp outn inp inn vcmi vrefp vrefn s sb se seb a ab vdd vss cu=6.27u
XCfp  sump bfp  cap_cmim w={cu} l={cu}
XCd1p sump bd1p cap_cmim w={cu} l={cu}
XCd2p sump bd2p cap_cmim w={cu} l={cu}
XCd3p sump bd3p cap_cmim w={cu} l={cu}
XCfn  sumn bfn  cap_cmim w={cu} l={cu}
XCd1n sumn bd1n cap_cmim w={cu} l={cu}
XCd2n sumn bd2n cap_cmim w={cu} l={cu}
XCd3n sumn bd3n cap_cmim w={cu} l={cu}

* sample on the bottom plates
XSfp bfp  inp s sb vdd vss kradc_sw size=0.25
XS1p bd1p inp s sb vdd vss kradc_sw size=0.25
XS2p bd2p inp s sb vdd vss kradc_sw size=0.25
XS3p bd3p inp s sb vdd vss kradc_sw size=0.25
XSfn bfn  inn s sb vdd vss kradc_sw size=0.25
XS1n bd1n inn s sb vdd vss kradc_sw size=0.25
XS2n bd2n inn s sb vdd vss kradc_sw size=0.25
XS3n bd3n inn s sb vdd vss kradc_sw size=0.25

* top plates to VCMI, outputs shorted
XTp  sump vcmi se seb vdd vss kradc_sw size=0.5
XTn  sumn vcmi se seb vdd vss kradc_sw size=0.5
XRs  outp outn s sb vdd vss kradc_sw size=0.25

* amplify: flip caps on the outputs, DAC caps on the references
XFp  bfp  outp a ab vdd vss kradc_sw
XFn  bfn  outn a ab vdd vss kradc_sw
XD1p bd1p vrefp a ab vdd vss kradc_sw
XD2p bd2p vrefp a ab vdd vss kradc_sw
XD3p bd3p vrefp a ab vdd vss kradc_sw
XD1n bd1n vrefn a ab vdd vss kradc_sw
XD2n bd2n vrefn a ab vdd vss kradc_sw
XD3n bd3n vrefn a ab vdd vss kradc_sw

* residue wire, 40 um a side
XWp outp vss cparasitic c=8f
XWn outn vss cparasitic c=8f
.ends

* next stage's sampling caps on a residue
* They sample while the stage ahead amplifies, and return to VCM while it samples.
.subckt nextcaps inp inn vcmi vcm s sb a ab vdd vss cu=4.42u
XCp1 tp bp1 cap_cmim w={cu} l={cu}
XCp2 tp bp2 cap_cmim w={cu} l={cu}
XCp3 tp bp3 cap_cmim w={cu} l={cu}
XCp4 tp bp4 cap_cmim w={cu} l={cu}
XCn1 tn bn1 cap_cmim w={cu} l={cu}
XCn2 tn bn2 cap_cmim w={cu} l={cu}
XCn3 tn bn3 cap_cmim w={cu} l={cu}
XCn4 tn bn4 cap_cmim w={cu} l={cu}
XIp1 inp bp1 a ab vdd vss kradc_sw size=0.25
XIp2 inp bp2 a ab vdd vss kradc_sw size=0.25
XIp3 inp bp3 a ab vdd vss kradc_sw size=0.25
XIp4 inp bp4 a ab vdd vss kradc_sw size=0.25
XIn1 inn bn1 a ab vdd vss kradc_sw size=0.25
XIn2 inn bn2 a ab vdd vss kradc_sw size=0.25
XIn3 inn bn3 a ab vdd vss kradc_sw size=0.25
XIn4 inn bn4 a ab vdd vss kradc_sw size=0.25
XTp  tp vcmi a ab vdd vss kradc_sw size=0.5
XTn  tn vcmi a ab vdd vss kradc_sw size=0.5
XRp1 bp1 vcm s sb vdd vss kradc_sw size=0.25
XRp2 bp2 vcm s sb vdd vss kradc_sw size=0.25
XRp3 bp3 vcm s sb vdd vss kradc_sw size=0.25
XRp4 bp4 vcm s sb vdd vss kradc_sw size=0.25
XRn1 bn1 vcm s sb vdd vss kradc_sw size=0.25
XRn2 bn2 vcm s sb vdd vss kradc_sw size=0.25
XRn3 bn3 vcm s sb vdd vss kradc_sw size=0.25
XRn4 bn4 vcm s sb vdd vss kradc_sw size=0.25
.ends

* stage 1: 60 fF units, loaded by stage 2's caps and sub-ADC
Xota1 vdd 0 sumn1 sump1 outp1 outn1 vcm sa aa aa vbn vbcn vbcp vbp kradc_ota size=2 cside=5.73u wpair=60u
+ lpair=0.2u lcasn=0.5u
Vbrp1 resp1 outp1 dc 0 ac 0
Vbrn1 resn1 outn1 dc 0 ac 0
Iinp1 0 resp1 dc 0 ac 0
Iinn1 0 resn1 dc 0 ac 0
Xnet1 sump1 sumn1 resp1 resn1 vip vin vcmi vrefp vrefn sa sba sea seba aa aba vdd 0 mdacnet cu=6.27u
Xnxt1 resp1 resn1 vcmi vcm sa sba aa aba vdd 0 nextcaps cu=4.42u
XA2 vdd 0 resp1 resn1 t3 t5 t7 t9 t11 t13 cklo a2q1 a2q2 a2q3 a2q4 a2q5 a2q6 a2qb1 a2qb2 a2qb3 a2qb4 a2qb5 a2qb6 kradc_subadc size=0.5

* stage 2: 30 fF units, loaded by stage 3's caps and sub-ADC
Xota2 vdd 0 sumn2 sump2 outp2 outn2 vcm sb ab ab vbn vbcn vbcp vbp kradc_ota
Vbrp2 resp2 outp2 dc 0 ac 0
Vbrn2 resn2 outn2 dc 0 ac 0
Iinp2 0 resp2 dc 0 ac 0
Iinn2 0 resn2 dc 0 ac 0
Xnet2 sump2 sumn2 resp2 resn2 vip vin vcmi vrefp vrefn sb sbb seb sebb ab abb vdd 0 mdacnet cu=4.42u
Xnxt2 resp2 resn2 vcmi vcm sb sbb ab abb vdd 0 nextcaps cu=3.6u
XA3 vdd 0 resp2 resn2 t3 t5 t7 t9 t11 t13 cklo a3q1 a3q2 a3q3 a3q4 a3q5 a3q6 a3qb1 a3qb2 a3qb3 a3qb4 a3qb5 a3qb6 kradc_subadc size=0.5

* stage 3: 20 fF units, loaded by the flash
Xota3 vdd 0 sumn3 sump3 outp3 outn3 vcm sa aa aa vbn vbcn vbcp vbp kradc_ota
Vbrp3 resp3 outp3 dc 0 ac 0
Vbrn3 resn3 outn3 dc 0 ac 0
Iinp3 0 resp3 dc 0 ac 0
Iinn3 0 resn3 dc 0 ac 0
Xnet3 sump3 sumn3 resp3 resn3 vip vin vcmi vrefp vrefn sa sba sea seba aa aba vdd 0 mdacnet cu=3.6u
XA4 vdd 0 resp3 resn3 t2 t4 t6 t8 t10 t12 t14 cklo a4q1 a4q2 a4q3 a4q4 a4q5 a4q6 a4q7 kradc_flash size=0.5

* hold the charge-only nodes at their switched values
* The summing nodes and the CMFB node hold charge only in the amplify phase. The transient
* leaves them at the values that the switched circuit reaches. For the operating point the
* summing nodes are held there through 100 Mohm, and the CMFB node is tied through 100 Mohm
* from each output across a source equal to the voltage that Cc and Cs hold, so the output
* common mode keeps its DC feedback. A second pass takes out the drop of the leakage currents.
* During the transient the holds are 1 Tohm and do nothing.
Vhp1 hp1 0 0.4
Vhn1 hn1 0 0.4
Rhp1 hp1 sump1 1T
Rhn1 hn1 sumn1 1T
Vcp1 hcp1 outp1 0
Vcn1 hcn1 outn1 0
Rcp1 hcp1 xota1.cmfb 1T
Rcn1 hcn1 xota1.cmfb 1T
Vhp2 hp2 0 0.4
Vhn2 hn2 0 0.4
Rhp2 hp2 sump2 1T
Rhn2 hn2 sumn2 1T
Vcp2 hcp2 outp2 0
Vcn2 hcn2 outn2 0
Rcp2 hcp2 xota2.cmfb 1T
Rcn2 hcn2 xota2.cmfb 1T
Vhp3 hp3 0 0.4
Vhn3 hn3 0 0.4
Rhp3 hp3 sump3 1T
Rhn3 hn3 sumn3 1T
Vcp3 hcp3 outp3 0
Vcn3 hcn3 outn3 0
Rcp3 hcp3 xota3.cmfb 1T
Rcn3 hcn3 xota3.cmfb 1T

* hold the bias at its switched values
* The bias block has a second, zero-current solution, and at ss_cold the operating point fell
* into a state with the output common modes near 0.36 V. For the operating point and the ac
* runs its five outputs are held at the transient's last values through 1 kohm, which moves
* none of them while the block runs.
Vhbn hbn 0 0
Rhbn hbn vbn 1T
Vhbcn hbcn 0 0
Rhbcn hbcn vbcn 1T
Vhbcp hbcp 0 0
Rhbcp hbcp vbcp 1T
Vhbp hbp 0 0
Rhbp hbp vbp 1T
Vhcmi hcmi 0 0
Rhcmi hcmi vcmi 1T

* common-mode loop kill
* Each capacitor is near zero while the loop runs and 1 F when the loop is killed. With the
* load gates held, the output common-mode impedance is the dead-loop one of Blackman's
* formula, and the CMFB loop gain is Zdead / Zclosed - 1.
Ckill1 xota1.cmfb 0 1e-24
Ckill2 xota2.cmfb 0 1e-24
Ckill3 xota3.cmfb 0 1e-24

.control
set num_threads=1
save all

* run the switched circuit into its steady state
* The bias and the common modes take up to 24 clocks to settle from the ramp at ss_cold. The
* last amplify phase read here ends at 1034.6 ns in group a and 1022.1 ns in group b. Shell
* variables carry the values into the operating point.
tran 0.1n 1036n
let ocm1 = (v(outp1) + v(outn1)) / 2
let ocm2 = (v(outp2) + v(outn2)) / 2
let ocm3 = (v(outp3) + v(outn3)) / 2
meas tran sp1 find v(sump1) at=1034.4n
meas tran sn1 find v(sumn1) at=1034.4n
meas tran sc1 find v(xota1.cmfb) at=1034.4n
meas tran oc1 find ocm1 at=1034.4n
meas tran sp2 find v(sump2) at=1021.9n
meas tran sn2 find v(sumn2) at=1021.9n
meas tran sc2 find v(xota2.cmfb) at=1021.9n
meas tran oc2 find ocm2 at=1021.9n
meas tran sp3 find v(sump3) at=1034.4n
meas tran sn3 find v(sumn3) at=1034.4n
meas tran sc3 find v(xota3.cmfb) at=1034.4n
meas tran oc3 find ocm3 at=1034.4n
foreach b vbn vbcn vbcp vbp vcmi
  meas tran held_$b find v($b) at=1034.4n
end
set sp1 = "$&sp1"
set sn1 = "$&sn1"
set sp2 = "$&sp2"
set sn2 = "$&sn2"
set sp3 = "$&sp3"
set sn3 = "$&sn3"
echo "stage 1 switched output common mode $&oc1 V"
echo "stage 2 switched output common mode $&oc2 V"
echo "stage 3 switched output common mode $&oc3 V"

* put every stage in its amplify phase at the full supply
let vfull = v(vdd)[length(v(vdd)) - 1]
set vfull = "$&vfull"
alter vdd dc = $vfull
alter vbs dc = $vfull
foreach src vsa vsea vaba vsb vseb vabb
  alter $src dc = 0
end
foreach src vsba vseba vaa vsbb vsebb vab
  alter $src dc = $vfull
end

* hold those values through 100 Mohm, and the bias through 1 kohm
alter vhbn dc = $&held_vbn
alter vhbcn dc = $&held_vbcn
alter vhbcp dc = $&held_vbcp
alter vhbp dc = $&held_vbp
alter vhcmi dc = $&held_vcmi
foreach b bn bcn bcp bp cmi
  alter rh$b resistance = 1k
end
foreach n 1 2 3
  alter rhp$n resistance = 100Meg
  alter rhn$n resistance = 100Meg
  alter rcp$n resistance = 100Meg
  alter rcn$n resistance = 100Meg
end
let cc1 = sc1 - oc1
let cc2 = sc2 - oc2
let cc3 = sc3 - oc3
set cc1 = "$&cc1"
set cc2 = "$&cc2"
set cc3 = "$&cc3"
set oc1 = "$&oc1"
set oc2 = "$&oc2"
set oc3 = "$&oc3"
alter vhp1 dc = $sp1
alter vhn1 dc = $sn1
alter vcp1 dc = $cc1
alter vcn1 dc = $cc1
alter vhp2 dc = $sp2
alter vhn2 dc = $sn2
alter vcp2 dc = $cc2
alter vcn2 dc = $cc2
alter vhp3 dc = $sp3
alter vhn3 dc = $sn3
alter vcp3 dc = $cc3
alter vcn3 dc = $cc3
op

* take out the drop of the leakage currents in a second pass
let hp1 = 2 * $sp1 - v(sump1)
let hn1 = 2 * $sn1 - v(sumn1)
let hc1 = $cc1 + (v(outp1) + v(outn1)) / 2 - $oc1
let hp2 = 2 * $sp2 - v(sump2)
let hn2 = 2 * $sn2 - v(sumn2)
let hc2 = $cc2 + (v(outp2) + v(outn2)) / 2 - $oc2
let hp3 = 2 * $sp3 - v(sump3)
let hn3 = 2 * $sn3 - v(sumn3)
let hc3 = $cc3 + (v(outp3) + v(outn3)) / 2 - $oc3
alter vhp1 dc = $&hp1
alter vhn1 dc = $&hn1
alter vcp1 dc = $&hc1
alter vcn1 dc = $&hc1
alter vhp2 dc = $&hp2
alter vhn2 dc = $&hn2
alter vcp2 dc = $&hc2
alter vcn2 dc = $&hc2
alter vhp3 dc = $&hp3
alter vhn3 dc = $&hn3
alter vcp3 dc = $&hc3
alter vcn3 dc = $&hc3
op
let cm1 = (v(outp1) + v(outn1)) / 2
let cm2 = (v(outp2) + v(outn2)) / 2
let cm3 = (v(outp3) + v(outn3)) / 2
let dm1 = v(outp1) - v(outn1)
let dm2 = v(outp2) - v(outn2)
let dm3 = v(outp3) - v(outn3)
let cmfb1 = v(xota1.cmfb)
let cmfb2 = v(xota2.cmfb)
let cmfb3 = v(xota3.cmfb)
echo "stage 1 held operating point: output common mode $&cm1 V, residue $&dm1 V, CMFB node $&cmfb1 V"
echo "stage 2 held operating point: output common mode $&cm2 V, residue $&dm2 V, CMFB node $&cmfb2 V"
echo "stage 3 held operating point: output common mode $&cm3 V, residue $&dm3 V, CMFB node $&cmfb3 V"

* differential voltage injection at the outputs
foreach n 1 2 3
  alter vbrp$n acmag=0.5
  alter vbrn$n acmag=0.5
  alter vbrn$n acphase=180
end
ac dec 20 100k 10g
set pdv = $curplot

* differential current injection
foreach n 1 2 3
  alter vbrp$n acmag=0
  alter vbrn$n acmag=0
  alter iinp$n acmag=0.5
  alter iinn$n acmag=0.5
  alter iinn$n acphase=180
end
ac dec 20 100k 10g
set pdi = $curplot

* common-mode current injection
foreach n 1 2 3
  alter iinn$n acphase=0
end
ac dec 20 100k 10g
set pci = $curplot

* common-mode voltage injection
foreach n 1 2 3
  alter iinp$n acmag=0
  alter iinn$n acmag=0
  alter vbrp$n acmag=0.5
  alter vbrn$n acmag=0.5
  alter vbrn$n acphase=0
end
ac dec 20 100k 10g
set pcv = $curplot

* common-mode current injection with the CMFB loop killed
foreach n 1 2 3
  alter vbrp$n acmag=0
  alter vbrn$n acmag=0
  alter iinp$n acmag=0.5
  alter iinn$n acmag=0.5
  alter ckill$n capacitance=1
end
ac dec 20 100k 10g
set pck = $curplot

* loop gains and phase margins
* The common-mode signal has two loops, one through the CMFB capacitors and one through
* the feedback capacitors and the input pair. The CMFB loop comes from Blackman's formula,
* the whole common-mode loop at the outputs from the double injection, and the figure is
* the least margin of both. A differential or CMFB loop gain that never reaches 1 has no
* margin, and then neither figure is printed, so both rows fail.
let dm_pm_deg = 360
let cm_pm_deg = 360
let crossings = 1
foreach n 1 2 3
  let tv = -({$pdv}.v(outp$n) - {$pdv}.v(outn$n)) / ({$pdv}.v(resp$n) - {$pdv}.v(resn$n))
  let ir = {$pdi}.i(vbrp$n) - {$pdi}.i(vbrn$n)
  let ti = ir / (1 - ir)
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tv = -({$pcv}.v(outp$n) + {$pcv}.v(outn$n)) / ({$pcv}.v(resp$n) + {$pcv}.v(resn$n))
  let ir = {$pci}.i(vbrp$n) + {$pci}.i(vbrn$n)
  let ti = ir / (1 - ir)
  let tc = (tv * ti - 1) / (tv + ti + 2)
  let tf = ({$pck}.v(outp$n) + {$pck}.v(outn$n)) / ({$pci}.v(outp$n) + {$pci}.v(outn$n)) - 1
  let magt = mag(t)
  let magtc = mag(tc)
  let magtf = mag(tf)
  let pht = cph(t) * 180 / pi
  let phtc = cph(tc) * 180 / pi
  let phtf = cph(tf) * 180 / pi
  let dc_db = 20 * log10(magt[0])
  echo "stage$n dm loop gain at 100 kHz $&dc_db dB"

  * differential loop
  if magt[0] > 1
    meas ac fx when magt=1 fall=1
    meas ac px find pht at=fx
    let fmhz = fx / 1e6
    let pm = 180 + px
    echo "stage$n dm crossover $&fmhz MHz, margin $&pm deg"
    if pm < dm_pm_deg
      let dm_pm_deg = pm
    end
  else
    echo "stage$n dm loop gain never reaches 1"
    let crossings = 0
  end

  * whole common-mode loop at the outputs
  * With the tail in saturation this loop can stay under 1 at every frequency, and then it
  * cannot ring, so only a crossing adds to the figure.
  if vecmax(magtc) > 1
    meas ac fx when magtc=1 fall=1
    meas ac px find phtc at=fx
    let fmhz = fx / 1e6
    let pm = 180 + px
    echo "stage$n cm crossover $&fmhz MHz, margin $&pm deg"
    if pm < cm_pm_deg
      let cm_pm_deg = pm
    end
  else
    let peak = 20 * log10(vecmax(magtc))
    echo "stage$n cm loop through the feedback network peaks at $&peak dB"
  end

  * CMFB loop
  if vecmax(magtf) > 1
    meas ac fx when magtf=1 fall=1
    meas ac px find phtf at=fx
    let fmhz = fx / 1e6
    let pm = 180 + px
    echo "stage$n cmfb crossover $&fmhz MHz, margin $&pm deg"
    if pm < cm_pm_deg
      let cm_pm_deg = pm
    end
  else
    echo "stage$n cmfb loop gain never reaches 1"
    let crossings = 0
  end
end

if crossings > 0
  echo "dm_pm_deg = $&dm_pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
else
  echo "a loop without crossover has no margin, so no figure is printed"
end
.endc
.end
