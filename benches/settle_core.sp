kradc drawn stage-1 core settling, loaded by stage 2

.param period=25n

* Phase edges are the clock generator's own, read from the schematic settle bench at tt, cycles 34
* to 36 at reltol 1e-4. Each delay runs from the bench clock's 50% crossing to the middle of the
* edge's 10-90% span, and each edge is given by that span, so the ramps cross 10% and 90% where the
* gates do. P2EB rises slowly but late, and a ramp centred on its 50% crossing would start before
* P2E falls. The gaps come to 0.34 ns at both ends of p1, and p1e and p2e lead their late phases by
* 0.27 and 0.29 ns (50% crossings).
.param p1rise=0.859n p1riseedge=0.129n p1fall=0.535n p1falledge=0.146n
.param p1brise=0.542n p1briseedge=0.070n p1bfall=0.859n p1bfalledge=0.051n
.param p1erise=0.798n p1eriseedge=0.054n p1efall=0.268n p1efalledge=0.065n
.param p1ebrise=0.327n p1ebriseedge=0.046n p1ebfall=0.844n p1ebfalledge=0.031n
.param p2rise=0.885n p2riseedge=0.132n p2fall=0.489n p2falledge=0.153n
.param p2brise=0.515n p2briseedge=0.091n p2bfall=0.897n p2bfalledge=0.073n
.param p2erise=0.815n p2eriseedge=0.060n p2efall=0.202n p2efalledge=0.067n
.param p2ebrise=0.330n p2ebriseedge=0.230n p2ebfall=0.901n p2ebfalledge=0.132n

* boosted gates and DAC drives from the same run, after the clock edge that starts or ends them
.param gaterise=1.17n gateriseedge=0.36n gatefall=0.695n gatefalledge=0.09n
.param platerise=1.094n plateriseedge=0.303n platefall=0.581n platefalledge=0.071n
.param plateblow=1.133n plateblowedge=0.118n plateback=0.646n platebackedge=0.072n
.param zerorise=1.175n zeroriseedge=0.186n zerofall=0.772n zerofalledge=0.111n
.param zeroblow=1.050n zeroblowedge=0.238n zeroback=0.663n zerobackedge=0.216n

* first bench clock pulse and the count up to the step's sampling phase at 910 ns
.param first=60.025n
.param count={floor((910.025n - first) / period + 0.5) + 1}

* One level while the bench clock is low and another while it is high, with the edges shifted and
* shaped as given. The clock holds the amplify phases of cycles 34 and 36 for 40 ns more, so its high
* pulses come in three trains.
.subckt clocked out whenlow whenhigh lead=0 trail=0 leadedge=0.1n trailedge=0.1n
.param leadramp={1.25 * leadedge}
.param trailramp={1.25 * trailedge}
.param width={12.5n + trail - lead - (leadramp + trailramp) / 2}
Vtrain window held PULSE(0 1 {first + lead - leadramp / 2} {leadramp} {trailramp} {width} {period} {count})
Vheld held run PULSE(0 1 {975.025n + lead - leadramp / 2} {leadramp} {trailramp} {width} {period} 2)
Vrun run 0 PULSE(0 1 {1065.025n + lead - leadramp / 2} {leadramp} {trailramp} {width} {period})
Bout out 0 V = v(whenlow) + (v(whenhigh) - v(whenlow)) * v(window)
.ends

* supply ramp, with the bench bias mirror on the same ramp
Vsup vdd 0 PWL(0 0 50n {vdd})
Vbs vbs 0 PWL(0 0 50n {vdd})
.include $ROOT/benches/bias_source.inc
.include $ROOT/benches/settle_core_bias.inc

* references and common mode through 10 ohm
* The ideal resistor draws the ladder's 1 mA, so the references sit where the ladder leaves them.
Vrp rp 0 0.8
Vrn rn 0 0.4
Vcm cm 0 0.6
Rrp rp vrefp 10
Rrn rn vrefn 10
Rcm cm vcm 10
Rladder vrefp vrefn 400

* stepped input, as in the settle bench
Vip ip 0 PWL(0 0.4 900n 0.4 901n 0.8 977n 0.8 978n 0.4 990n 0.4 991n 0.7255)
Vin in 0 PWL(0 0.8 900n 0.8 901n 0.4 977n 0.4 978n 0.8 990n 0.8 991n 0.4745)
Rip ip inp 50
Rin in inn 50
Cip inp 0 0.5p
Cin inn 0 0.5p

* phases
XP1 p1 0 vdd clocked lead={p1rise} leadedge={p1riseedge} trail={p1fall} trailedge={p1falledge}
XP1B p1b vdd 0 clocked lead={p1bfall} leadedge={p1bfalledge} trail={p1brise} trailedge={p1briseedge}
XP1E p1e 0 vdd clocked lead={p1erise} leadedge={p1eriseedge} trail={p1efall} trailedge={p1efalledge}
XP1EB p1eb vdd 0 clocked lead={p1ebfall} leadedge={p1ebfalledge} trail={p1ebrise} trailedge={p1ebriseedge}
XP2 p2 vdd 0 clocked lead={p2fall} leadedge={p2falledge} trail={p2rise} trailedge={p2riseedge}
XP2B p2b 0 vdd clocked lead={p2brise} leadedge={p2briseedge} trail={p2bfall} trailedge={p2bfalledge}
XP2E p2e vdd 0 clocked lead={p2efall} leadedge={p2efalledge} trail={p2erise} trailedge={p2eriseedge}
XP2EB p2eb 0 vdd clocked lead={p2ebrise} leadedge={p2ebriseedge} trail={p2ebfall} trailedge={p2ebfalledge}

* bootstrapped gates, input plus supply while sampling
* The schematic driver reaches about 1.03 V over the input at tt, so this drive samples through a
* slightly lower resistance. The amplify phase does not see the difference.
Bboostp boostp 0 V = v(inp) + v(vdd)
Bboostn boostn 0 V = v(inn) + v(vdd)
XGATEP gatep 0 boostp clocked lead={gaterise} leadedge={gateriseedge} trail={gatefall} trailedge={gatefalledge}
XGATEN gaten 0 boostn clocked lead={gaterise} leadedge={gateriseedge} trail={gatefall} trailedge={gatefalledge}

* calibration idle: strobes off, and the sides where the open tap switches leave them (80 mV
* under the supply at tt)
Vsamp samp 0 0
Bsampb sampb 0 V = v(vdd)
Bsidep sidep 0 V = max(v(vdd) - 0.08, 0)
Bsiden siden 0 V = max(v(vdd) - 0.08, 0)

* stage-1 codes: 0 up to cycle 33 and in cycle 35, 6 in cycle 34, and from cycle 36 the 5 that the
* schematic sub-ADC gives for the 1 mV overdrive
* Each code changes while p1 is high, after the DAC drives have fallen.
Vupper upper 0 PWL(0 0 912n 0 912.1n {vdd} 977n {vdd} 977.1n 0 1002n 0 1002.1n {vdd})
Blower lower 0 V = v(vdd) - v(upper)
Vfull full 0 PWL(0 0 912n 0 912.1n {vdd} 977n {vdd} 977.1n 0)
Bnotfull notfull 0 V = v(vdd) - v(full)
Vsplit split 0 PWL(0 0 1002n 0 1002.1n {vdd})
Bnotsplit notsplit 0 V = v(vdd) - v(split)

* DAC drives, active while p2 is high
XSP12 sp12 upper 0 clocked lead={platefall} leadedge={platefalledge} trail={platerise} trailedge={plateriseedge}
XSPB12 spb12 lower vdd clocked lead={plateback} leadedge={platebackedge} trail={plateblow} trailedge={plateblowedge}
XSP3 sp3 full 0 clocked lead={platefall} leadedge={platefalledge} trail={platerise} trailedge={plateriseedge}
XSPB3 spb3 notfull vdd clocked lead={plateback} leadedge={platebackedge} trail={plateblow} trailedge={plateblowedge}
XSN sn lower 0 clocked lead={platefall} leadedge={platefalledge} trail={platerise} trailedge={plateriseedge}
XSNB snb upper vdd clocked lead={plateback} leadedge={platebackedge} trail={plateblow} trailedge={plateblowedge}
XSZ3 sz3 split 0 clocked lead={zerofall} leadedge={zerofalledge} trail={zerorise} trailedge={zeroriseedge}
XSZB3 szb3 notsplit vdd clocked lead={zeroback} leadedge={zerobackedge} trail={zeroblow} trailedge={zeroblowedge}

XCORE vdd 0 inp inn gatep gaten sidep siden samp sampb outp outn vcmi vcm vrefp vrefn
+ sp12 sp12 sp3 spb12 spb12 spb3 sn sn sn snb snb snb 0 0 sz3 vdd vdd szb3
+ p1 p1b p1e p1eb p2 p2b p2e vbn vbcn vbcp vbp kradc_mdac1_core

* wires outside the core: residue lines 40 um to stage 2, and 40 um from each driver to the core's
* port edge for the gates, sides and strobes, at the 0.2 fF/um of the residue estimate
Cwireoutp outp 0 8f
Cwireoutn outn 0 8f
Cwiregatep gatep 0 8f
Cwiregaten gaten 0 8f
Cwiresidep sidep 0 8f
Cwiresiden siden 0 8f
Cwiresamp samp 0 8f
Cwiresampb sampb 0 8f

* stage 2 sampling in p2, its four plates a side in parallel (m=4)
* In p2 at tt this load takes 399.5 fF a side at 10 MHz, the schematic stage 2 with its sub-ADC 399.4 fF.
XLOADNP outp p2 loadbp 0 sg13_lv_nmos w=2.5u l=0.3u ng=1 m=4 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLOADPP outp p2b loadbp vdd sg13_lv_pmos w=5u l=0.15u ng=2 m=4 as=1.7p ad=0.85p ps=11.36u pd=5.68u
XLOADNN outn p2 loadbn 0 sg13_lv_nmos w=2.5u l=0.3u ng=1 m=4 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XLOADPN outn p2b loadbn vdd sg13_lv_pmos w=5u l=0.15u ng=2 m=4 as=1.7p ad=0.85p ps=11.36u pd=5.68u
XLOADCP loadtp loadbp cap_cmim w=4.42u l=4.42u m=4
XLOADCN loadtn loadbn cap_cmim w=4.42u l=4.42u m=4

* stage 2 plates in p1, where its code for the previous residue sends them
* Codes 0 and 6 put all four plates of a side on one reference (plate 4 follows the stage-2 output,
* which sits there too). The code 5 of the conversions after cycle 36 is taken at the zero level.
* The flip and zero switches are one full-size switch a plate, and the reference devices stay off.
Vtop topcode 0 PWL(0 0 950n 0 951n 1 990n 1 991n 0)
Vzero zerocode 0 PWL(0 0 1040n 0 1041n 1)
Bplatep platep 0 V = v(vrefn) + (v(vrefp) - v(vrefn)) * v(topcode) + (v(vcm) - v(vrefn)) * v(zerocode)
Bplaten platen 0 V = v(vrefp) + (v(vrefn) - v(vrefp)) * v(topcode) + (v(vcm) - v(vrefp)) * v(zerocode)
XPLATENP loadbp p1 platep 0 sg13_lv_nmos w=10u l=0.3u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPLATEPP loadbp p1b platep vdd sg13_lv_pmos w=20u l=0.15u ng=2 m=4 as=6.8p ad=3.4p ps=41.36u pd=20.68u
XPLATENN loadbn p1 platen 0 sg13_lv_nmos w=10u l=0.3u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPLATEPN loadbn p1b platen vdd sg13_lv_pmos w=20u l=0.15u ng=2 m=4 as=6.8p ad=3.4p ps=41.36u pd=20.68u
XREFPP loadbp vdd vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XREFNP loadbp 0 vrefn 0 sg13_lv_nmos w=5u l=0.2u ng=1 m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XREFPN loadbn vdd vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XREFNN loadbn 0 vrefn 0 sg13_lv_nmos w=5u l=0.2u ng=1 m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* stage 2 top plates to VCMI in p2e, and in p1 in place of its OTA's virtual ground
XTOPNP loadtp p2e vcmi 0 sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTOPPP loadtp p2eb vcmi vdd sg13_lv_pmos w=10u l=0.15u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XHOLDNP loadtp p1 vcmi 0 sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XHOLDPP loadtp p1b vcmi vdd sg13_lv_pmos w=10u l=0.15u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XTOPNN loadtn p2e vcmi 0 sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTOPPN loadtn p2eb vcmi vdd sg13_lv_pmos w=10u l=0.15u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XHOLDNN loadtn p1 vcmi 0 sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XHOLDPN loadtn p1b vcmi vdd sg13_lv_pmos w=10u l=0.15u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* stage 2 OTA input pair, as gate load on the top plates
* The channels are tied to ground, so the pair loads no bias line. A copy biased from the stand-in's
* VBN and VBCN read 11.42 ns and 105 mV of common-mode error on the core's schematic at tt, against
* 10.43 ns and 49 mV in the settle bench.
XPAIRP 0 loadtn 0 0 sg13_lv_nmos w=30u l=0.35u ng=10 as=10.2p ad=10.2p ps=66.8u pd=66.8u
XPAIRN 0 loadtp 0 0 sg13_lv_nmos w=30u l=0.35u ng=10 as=10.2p ad=10.2p ps=66.8u pd=66.8u

* stage 2 sub-ADC inputs: the six size-0.5 comparators in parallel (m=6), tails clocked by p2eb
* and drains at their precharge level, with the threshold devices on the mean tap
XCMPP vdd outp cmptaila 0 sg13_lv_nmos w=5u l=0.84u ng=1 m=6 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCMPN vdd outn cmptaila 0 sg13_lv_nmos w=5u l=0.84u ng=1 m=6 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCMPRP vdd vcm cmptailb 0 sg13_lv_nmos w=5u l=0.84u ng=1 m=6 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCMPRN vdd vcm cmptailb 0 sg13_lv_nmos w=5u l=0.84u ng=1 m=6 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCMPTAILA cmptaila p2eb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCMPTAILB cmptailb p2eb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start at the whole-converter tolerance and tighten it from the step's sampling phase
* The 1 Tohm shunt on every node keeps the first matrix ordering sparse from a dead supply at -40 C.
.option reltol=2e-3 rshunt=1e12
.tran 0.5n 1130n

.control
set num_threads=1
save v(outp) v(outn) v(p2) v(p2e) v(vcm)
stop when time > 909n
run
delete all
option reltol=1e-4
stop when time > 1066n
resume
delete all
option reltol=2e-3
resume
rusage time tranpoints traniter
wrdata settle.dat v(outp) v(outn) v(p2) v(p2e) v(vcm)
.endc
.end
