* kradc switch resistance sweep

.include $ROOT/benches/plates.inc

Vdd vdd 0 {vdd}

* hold the static gates
Von on 0 {vdd}
Voff off 0 0

* set the sweep level, A side 2 mV above
Vlev lev 0 0.6
Vstep levh lev 2m

* place the mid-rail switch
Rswa levh swa 50
Rswb swbs swb 50
Vswb swbs lev 0
XSW swa swb on off vdd 0 kradc_sw

* place the DAC reference switches
Vrefp refp 0 0.802
Rrpa refp rpa 50
Rrpb rpbs rpb 50
Vrpb rpbs 0 0.8
XMRP rpb off rpa vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vrefn refn 0 0.402
Rrna refn rna 50
Rrnb rnbs rnb 50
Vrnb rnbs 0 0.4
XMRN rnb on rna 0 sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* place the tap path, T3 to OUTP1 with pair 1 selected
Rcta levh cta 50
Rctb ctbs ctb 50
Vctb ctbs lev 0
Vtap tap 0 0.6
XCM vdd 0 cta tap tap tap tap tap sidep siden samp sampb
+ on off off off off off on on on mrun kradc_calmux
XPP vdd sidep samp sampb ctb ctp2 ctp3 ctp4 plates
XPN vdd siden samp sampb ctn1 ctn2 ctn3 ctn4 plates
XWS samp 0 cparasitic c=10f
XWB sampb 0 cparasitic c=10f


* start the clocks in p2 (50 ohm, 80 ps edges)
Vp1 p1s 0 PULSE(0 {vdd} 0.9n 80p 80p 12.02n 25n)
Vp1b p1bs 0 PULSE({vdd} 0 0.9n 80p 80p 12.02n 25n)
Vp2 p2s 0 PULSE({vdd} 0 0.5n 80p 80p 12.82n 25n)
Vp2b p2bs 0 PULSE(0 {vdd} 0.5n 80p 80p 12.82n 25n)
Rp1 p1s p1 50
Rp1b p1bs p1b 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50

* run the input switch at five levels
* The four sampling devices and their gate wire estimate are those of kradc_mdac1_core.
* Each bottom plate is driven to the far reference during p2, as the DAC does, and takes
* +50 uA in the second p1 and -50 uA in the third, so the path resistance is the
* difference of the two drops over 100 uA.
.subckt bootcell vdd in p1 p1b p2 p2b far
XB vdd 0 in gate p1 p1b vdd kradc_boot
XSM gate in o1 o2 o3 o4 samplers
XC1 o1 0 cap_cmim w=6.3u l=6.3u
XC2 o2 0 cap_cmim w=6.3u l=6.3u
XC3 o3 0 cap_cmim w=6.3u l=6.3u
XC4 o4 0 cap_cmim w=6.3u l=6.3u
XW1 o1 0 cparasitic c=5f
XW2 o2 0 cparasitic c=5f
XW3 o3 0 cparasitic c=5f
XW4 o4 0 cparasitic c=5f
XD1 o1 far p2 p2b vdd 0 kradc_sw
XD2 o2 far p2 p2b vdd 0 kradc_sw
XD3 o3 far p2 p2b vdd 0 kradc_sw
XD4 o4 far p2 p2b vdd 0 kradc_sw
I1 o1 0 PWL(0 0 27.5n 0 27.6n 50u 37.5n 50u 37.6n 0 52.5n 0 52.6n -50u 62.5n -50u 62.6n 0)
I2 o2 0 PWL(0 0 27.5n 0 27.6n 50u 37.5n 50u 37.6n 0 52.5n 0 52.6n -50u 62.5n -50u 62.6n 0)
I3 o3 0 PWL(0 0 27.5n 0 27.6n 50u 37.5n 50u 37.6n 0 52.5n 0 52.6n -50u 62.5n -50u 62.6n 0)
I4 o4 0 PWL(0 0 27.5n 0 27.6n 50u 37.5n 50u 37.6n 0 52.5n 0 52.6n -50u 62.5n -50u 62.6n 0)
.ends

Vfar0 far0 0 0.8
Vfar1 far1 0 0.4
Vin0 ins0 0 0.4
Vin1 ins1 0 0.5
Vin2 ins2 0 0.6
Vin3 ins3 0 0.7
Vin4 ins4 0 0.8
Rin0 ins0 in0 50
Rin1 ins1 in1 50
Rin2 ins2 in2 50
Rin3 ins3 in3 50
Rin4 ins4 in4 50
Cin0 in0 0 0.5p
Cin1 in1 0 0.5p
Cin2 in2 0 0.5p
Cin3 in3 0 0.5p
Cin4 in4 0 0.5p
X0 vdd in0 p1 p1b p2 p2b far0 bootcell
X1 vdd in1 p1 p1b p2 p2b far0 bootcell
X2 vdd in2 p1 p1b p2 p2b far1 bootcell
X3 vdd in3 p1 p1b p2 p2b far1 bootcell
X4 vdd in4 p1 p1b p2 p2b far1 bootcell

.control
set num_threads=1

* sweep the static switches, taps over 0.45 to 0.75 V
echo "sweeping the mid-rail, reference and tap switches"
save lev swa swb rpa rpb rna rnb cta ctb i(vswb) i(vrpb) i(vrnb) i(vctb)
dc Vlev 0.4 0.8 0.01
let rsw = (v(swa)-v(swb))/abs(i(vswb))
let rrp = (v(rpa)-v(rpb))/abs(i(vrpb))
let rrn = (v(rna)-v(rnb))/abs(i(vrnb))
let rcal = (v(cta)-v(ctb))/abs(i(vctb))
let sw_r_max = vecmax(rsw)
let sw_r_min = vecmin(rsw)
let calmux_r_max = vecmax(rcal[5,35])
let vrefp_r = rrp[0]
let vrefn_r = rrn[0]
echo "sw_r_max_ohm = $&sw_r_max"
echo "sw_r_min_ohm = $&sw_r_min"
echo "vrefp_r_ohm = $&vrefp_r"
echo "vrefn_r_ohm = $&vrefn_r"
echo "calmux_r_max_ohm = $&calmux_r_max"

* run the input switch
echo "running the input switch at five input levels"
save vdd p1 in0 in1 in2 in3 in4
+ x0.o1 x0.o2 x0.o3 x0.o4 x1.o1 x1.o2 x1.o3 x1.o4 x2.o1 x2.o2 x2.o3 x2.o4
+ x3.o1 x3.o2 x3.o3 x3.o4 x4.o1 x4.o2 x4.o3 x4.o4
+ x0.gate x0.xb.top x0.xb.bot x0.xb.ctrl x0.xb.mid x0.xb.on x0.xb.onb x0.xb.onbd
+ x1.gate x1.xb.top x1.xb.bot x1.xb.ctrl x1.xb.mid x1.xb.on x1.xb.onb x1.xb.onbd
+ x2.gate x2.xb.top x2.xb.bot x2.xb.ctrl x2.xb.mid x2.xb.on x2.xb.onb x2.xb.onbd
+ x3.gate x3.xb.top x3.xb.bot x3.xb.ctrl x3.xb.mid x3.xb.on x3.xb.onb x3.xb.onbd
+ x4.gate x4.xb.top x4.xb.bot x4.xb.ctrl x4.xb.mid x4.xb.on x4.xb.onb x4.xb.onbd
tran 10p 77n

* define min and max functions
define larger(x, y) (x+y+abs(x-y))/2
define smaller(x, y) (x+y-abs(x-y))/2
define peak(x, y) vecmax(abs(x-y))

* take the path resistance from the two forced currents
* Each result is preset to an absurd value first, because a failed meas keeps the last one.
let rmax = 0
foreach i 0 1 2 3 4
  foreach k 1 2 3 4
    let drop = v(in$i)-v(x{$i}.o$k)
    let dplus = 1
    let dminus = -1
    meas tran dplus find drop at=37n
    meas tran dminus find drop at=62n
    let r$i$k = (dplus-dminus)/100u
    let rmax = larger(rmax, r$i$k)
  end
end

* find the spread of each path over the levels
let rvar = 0
foreach k 1 2 3 4
  let hi = r0$k
  let lo = r0$k
  foreach i 1 2 3 4
    let hi = larger(hi, r$i$k)
    let lo = smaller(lo, r$i$k)
  end
  let rvar = larger(rvar, hi-lo)
end
echo "boot_r_400mv_ohm = $&r01"
echo "boot_r_800mv_ohm = $&r41"
echo "boot_r_max_ohm = $&rmax"
echo "boot_r_var_ohm = $&rvar"

* check gate-source and gate-drain stress of every device
let vox = 0
foreach i 0 1 2 3 4
  let gate = x{$i}.gate
  let top = x{$i}.xb.top
  let bot = x{$i}.xb.bot
  let ctrl = x{$i}.xb.ctrl
  let mid = x{$i}.xb.mid
  let on = x{$i}.xb.on
  let onb = x{$i}.xb.onb
  let onbd = x{$i}.xb.onbd
  let vox = larger(vox, peak(gate, top))
  let vox = larger(vox, peak(gate, vdd))
  let vox = larger(vox, peak(gate, bot))
  let vox = larger(vox, peak(gate, in$i))
  let vox = larger(vox, peak(gate, ctrl))
  let vox = larger(vox, peak(ctrl, top))
  let vox = larger(vox, peak(vdd, mid))
  let vox = larger(vox, peak(on, ctrl))
  let vox = larger(vox, peak(on, vdd))
  let vox = larger(vox, peak(on, bot))
  let vox = larger(vox, peak(onbd, bot))
  let vox = larger(vox, peak(onbd, 0))
  let vox = larger(vox, peak(onb, mid))
  let vox = larger(vox, peak(onb, 0))
  foreach k 1 2 3 4
    let vox = larger(vox, peak(gate, x{$i}.o$k))
  end
end
echo "boot_vgs_max_v = $&vox"

* time the bootstrap recharge after the second p1
let trec = 0
foreach i 0 1 2 3 4
  let boost = (x{$i}.xb.top-x{$i}.xb.bot)/vdd
  let tfull = 1
  meas tran tfull when boost=0.999 rise=1 from=38.1n
  let trec = larger(trec, tfull-38.04n)
end
let trec_ns = trec*1e9
echo "boot_recharge_ns = $&trec_ns"

* time the gate fall to the input level
let toff = 0
foreach i 0 1 2 3 4
  let lift = x{$i}.gate-v(in$i)
  let tdown = 1
  meas tran tdown when lift=0 fall=1 from=37.9n
  let toff = larger(toff, tdown-38.04n)
end
let toff_ns = toff*1e9
echo "boot_off_ns = $&toff_ns"
.endc
.end
