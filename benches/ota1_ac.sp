gwasd2 ota1 loop gain in phase 1, phase 2 and reset
.param servo_shift=0
.option gmin=1e-15

* one loaded ota1 per configuration
* the output break serves the differential loop, the kill caps serve the cm loop
.subckt ota1_fixture vdd modes ph1=0 rst=0 vz=0 iz=0 icm=0 kill=0 servo=1

* references through 100 ohm, 100 pF at the pin
vcms vcms 0 0.9
rcm vcms vcm 100
ccm vcm 0 100p
vrps vrps 0 1.1
rrp vrps vrefp 100
crp vrefp 0 100p
vrns vrns 0 0.7
rrn vrns vrefn 100
crn vrefn 0 100p
rmode modes mode 100

* frozen phase levels
vp1 p1 0 {ph1*vdd}
vp1b p1b 0 {(1-ph1)*vdd}
vp2 p2 0 {(1-ph1)*vdd}
vp2b p2b 0 {ph1*vdd}
vrs rs 0 {rst*vdd}
vrsb rsb 0 {(1-rst)*vdd}

* bias
iref vdd ibias 5u
xbias vdd 0 ibias mode ib ib2 gwasd2_bias
rib2 vdd ib2 1k

xota vdd 0 sp sn oxp oxn vcm cmfb p1 p1b p2 p2b ib gwasd2_ota1

* loop break at the outputs
* the negative side sources are reversed, so both sides inject differentially
vzp nnp oxp dc 0 ac {vz/2}
vzn oxn nnn dc 0 ac {vz/2}
izp 0 nnp dc 0 ac {iz/2}
izn nnn 0 dc 0 ac {iz/2}
vmyp nnp op dc 0
vmyn nnn on dc 0

* input sources at vcm
rinp vinp vcm 1k
rinn vinn vcm 1k

* sampling caps, bottom plates on vref as for a bit of 1
xcsp ctp cbp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcsn ctn cbn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xtsp1 ctp sp p2 p2b vdd 0 gwasd2_switch
xtsp2 ctp sp p2 p2b vdd 0 gwasd2_switch
xtsn1 ctn sn p2 p2b vdd 0 gwasd2_switch
xtsn2 ctn sn p2 p2b vdd 0 gwasd2_switch
xtcp1 ctp vcm p1 p1b vdd 0 gwasd2_switch
xtcp2 ctp vcm p1 p1b vdd 0 gwasd2_switch
xtcn1 ctn vcm p1 p1b vdd 0 gwasd2_switch
xtcn2 ctn vcm p1 p1b vdd 0 gwasd2_switch
xbip1 cbp vinp p1 p1b vdd 0 gwasd2_switch
xbip2 cbp vinp p1 p1b vdd 0 gwasd2_switch
xbin1 cbn vinn p1 p1b vdd 0 gwasd2_switch
xbin2 cbn vinn p1 p1b vdd 0 gwasd2_switch
xbrp1 cbp vrefp p2 p2b vdd 0 gwasd2_switch
xbrp2 cbp vrefp p2 p2b vdd 0 gwasd2_switch
xbrn1 cbn vrefn p2 p2b vdd 0 gwasd2_switch
xbrn2 cbn vrefn p2 p2b vdd 0 gwasd2_switch
xbxp1 cbp vrefn 0 vdd vdd 0 gwasd2_switch
xbxp2 cbp vrefn 0 vdd vdd 0 gwasd2_switch
xbxn1 cbn vrefp 0 vdd vdd 0 gwasd2_switch
xbxn2 cbn vrefp 0 vdd vdd 0 gwasd2_switch

* integrating caps and reset switches
xcip sp on sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36
xcin sn op sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36
xrsp sp on rs rsb vdd 0 gwasd2_switch
xrsn sn op rs rsb vdd 0 gwasd2_switch

* second integrator input caps
xc2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xc2n t2n b2n sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xb2p b2p op p2 p2b vdd 0 gwasd2_switch
xb2n b2n on p2 p2b vdd 0 gwasd2_switch
xb2cp b2p vcm p1 p1b vdd 0 gwasd2_switch
xb2cn b2n vcm p1 p1b vdd 0 gwasd2_switch
xt2p t2p vcm p2 p2b vdd 0 gwasd2_switch
xt2n t2n vcm p2 p2b vdd 0 gwasd2_switch
xt2sp t2p vcm p1 p1b vdd 0 gwasd2_switch
xt2sn t2n vcm p1 p1b vdd 0 gwasd2_switch

* cm injection, and output shorts that kill the cm loop
icm 0 cmfb dc 0 ac {icm}
ckp oxp 0 {kill*1k+1e-21}
ckn oxn 0 {kill*1k+1e-21}

* dc-only servos
* each error passes a 1e12 s low pass, so ac and noise see no servo gain
bocm ocme 0 v={(v(oxp)+v(oxn))/2-v(vcm)-servo_shift}
rocm ocme ocmf 1g noisy=0
cocm ocmf 0 1k
bocmc ocmc 0 v={0.6+1e4*v(ocmf)}
rocmh ocmc cmfb 1t noisy=0
bsum sume 0 v={servo*((v(sp)+v(sn))/2-v(vcm))}
rsum sume sumf 1g noisy=0
csum sumf 0 1k
bdif dife 0 v={servo*(v(oxp)-v(oxn))}
rdif dife diff 1g noisy=0
cdif diff 0 1k
bsp spc 0 v={0.9-1e4*v(sumf)-100*v(diff)}
bsn snc 0 v={0.9-1e4*v(sumf)+100*v(diff)}
rsph spc sp 1t noisy=0
rsnh snc sn 1t noisy=0
.ends ota1_fixture

vdd vdd 0 {vdd}
vmodes modes 0 {mode*vdd}

* differential loop, voltage and current injection
xv2 vdd modes ota1_fixture vz=1
xi2 vdd modes ota1_fixture iz=1
xv1 vdd modes ota1_fixture ph1=1 vz=1
xi1 vdd modes ota1_fixture ph1=1 iz=1
xvr vdd modes ota1_fixture ph1=1 rst=1 servo=0 vz=1
xir vdd modes ota1_fixture ph1=1 rst=1 servo=0 iz=1

* cm loop, closed and killed
xc2 vdd modes ota1_fixture icm=1
xk2 vdd modes ota1_fixture icm=1 kill=1
xc1 vdd modes ota1_fixture ph1=1 icm=1
xk1 vdd modes ota1_fixture ph1=1 icm=1 kill=1

.control
set num_threads=1
* a failed operating point falls back to a 1 ns transient only, which the low-pass check catches
optran 1 1 1 1n 1n 0
op
* operating point shown in the log
let op_tail = v(xv2.xota.tail)
let op_foldp = v(xv2.xota.foldp)
let op_foldn = v(xv2.xota.foldn)
let op_srcp = v(xv2.xota.srcp)
let op_ncas = v(xv2.xota.ncas)
let op_pcas = v(xv2.xota.pcas)
let op_vbref = v(xv2.xota.vbref)
let op_cmfb = v(xv2.cmfb)
let op_ib = v(xv2.ib)
let op_outp = v(xv2.oxp)
let op_outn = v(xv2.oxn)
let op_vdd = v(vdd)
echo "operating point in phase 2, volts: supply $&op_vdd, tail $&op_tail, folding nodes $&op_foldp and $&op_foldn, pmos sources $&op_srcp, outputs $&op_outp and $&op_outn"
echo "operating point in phase 2, volts: nmos cascode bias $&op_ncas, pmos cascode bias $&op_pcas, cmfb reference $&op_vbref, cmfb control $&op_cmfb, bias diode $&op_ib"

let cm_error = 0
let sum_error = 0
let lp_error = 0
let e = 1000*((v(xv2.oxp)+v(xv2.oxn))/2-v(xv2.vcm))
if abs(e) > abs(cm_error)
  let cm_error = e
end
let lp = abs(v(xv2.ocme)-v(xv2.ocmf))
if lp > lp_error
  let lp_error = lp
end
let e = 1000*((v(xi2.oxp)+v(xi2.oxn))/2-v(xi2.vcm))
if abs(e) > abs(cm_error)
  let cm_error = e
end
let lp = abs(v(xi2.ocme)-v(xi2.ocmf))
if lp > lp_error
  let lp_error = lp
end
let e = 1000*((v(xv1.oxp)+v(xv1.oxn))/2-v(xv1.vcm))
if abs(e) > abs(cm_error)
  let cm_error = e
end
let lp = abs(v(xv1.ocme)-v(xv1.ocmf))
if lp > lp_error
  let lp_error = lp
end
let e = 1000*((v(xi1.oxp)+v(xi1.oxn))/2-v(xi1.vcm))
if abs(e) > abs(cm_error)
  let cm_error = e
end
let lp = abs(v(xi1.ocme)-v(xi1.ocmf))
if lp > lp_error
  let lp_error = lp
end
let e = 1000*((v(xvr.oxp)+v(xvr.oxn))/2-v(xvr.vcm))
if abs(e) > abs(cm_error)
  let cm_error = e
end
let lp = abs(v(xvr.ocme)-v(xvr.ocmf))
if lp > lp_error
  let lp_error = lp
end
let e = 1000*((v(xir.oxp)+v(xir.oxn))/2-v(xir.vcm))
if abs(e) > abs(cm_error)
  let cm_error = e
end
let lp = abs(v(xir.ocme)-v(xir.ocmf))
if lp > lp_error
  let lp_error = lp
end
let e = 1000*((v(xc2.oxp)+v(xc2.oxn))/2-v(xc2.vcm))
if abs(e) > abs(cm_error)
  let cm_error = e
end
let lp = abs(v(xc2.ocme)-v(xc2.ocmf))
if lp > lp_error
  let lp_error = lp
end
let e = 1000*((v(xk2.oxp)+v(xk2.oxn))/2-v(xk2.vcm))
if abs(e) > abs(cm_error)
  let cm_error = e
end
let lp = abs(v(xk2.ocme)-v(xk2.ocmf))
if lp > lp_error
  let lp_error = lp
end
let e = 1000*((v(xc1.oxp)+v(xc1.oxn))/2-v(xc1.vcm))
if abs(e) > abs(cm_error)
  let cm_error = e
end
let lp = abs(v(xc1.ocme)-v(xc1.ocmf))
if lp > lp_error
  let lp_error = lp
end
let e = 1000*((v(xk1.oxp)+v(xk1.oxn))/2-v(xk1.vcm))
if abs(e) > abs(cm_error)
  let cm_error = e
end
let lp = abs(v(xk1.ocme)-v(xk1.ocmf))
if lp > lp_error
  let lp_error = lp
end
let e = 1000*((v(xv2.sp)+v(xv2.sn))/2-v(xv2.vcm))
if abs(e) > abs(sum_error)
  let sum_error = e
end
let e = 1000*((v(xi2.sp)+v(xi2.sn))/2-v(xi2.vcm))
if abs(e) > abs(sum_error)
  let sum_error = e
end
let e = 1000*((v(xv1.sp)+v(xv1.sn))/2-v(xv1.vcm))
if abs(e) > abs(sum_error)
  let sum_error = e
end
let e = 1000*((v(xi1.sp)+v(xi1.sn))/2-v(xi1.vcm))
if abs(e) > abs(sum_error)
  let sum_error = e
end
let e = 1000*((v(xc2.sp)+v(xc2.sn))/2-v(xc2.vcm))
if abs(e) > abs(sum_error)
  let sum_error = e
end
let e = 1000*((v(xk2.sp)+v(xk2.sn))/2-v(xk2.vcm))
if abs(e) > abs(sum_error)
  let sum_error = e
end
let e = 1000*((v(xc1.sp)+v(xc1.sn))/2-v(xc1.vcm))
if abs(e) > abs(sum_error)
  let sum_error = e
end
let e = 1000*((v(xk1.sp)+v(xk1.sn))/2-v(xk1.vcm))
if abs(e) > abs(sum_error)
  let sum_error = e
end
echo "op_cm_error_mv = $&cm_error"
echo "sum_cm_error_mv = $&sum_error"
let valid = 1
if abs(cm_error) > 20
  let valid = 0
end
if abs(sum_error) > 20
  let valid = 0
end
* a transient fallback leaves the servo low pass charged short of its input
if lp_error > 1e-6
  echo "servo low pass not at dc, operating point is not a dc solution"
  let valid = 0
end
if valid = 1
  ac dec 20 1 1g

  let tv2 = -(v(xv2.oxp)-v(xv2.oxn))/(v(xv2.op)-v(xv2.on))
  let ti2 = (i(v.xi2.vzp)+i(v.xi2.vzn))/(i(v.xi2.vmyp)-i(v.xi2.vmyn))
  let t2 = (tv2*ti2-1)/(tv2+ti2+2)
  let tv1 = -(v(xv1.oxp)-v(xv1.oxn))/(v(xv1.op)-v(xv1.on))
  let ti1 = (i(v.xi1.vzp)+i(v.xi1.vzn))/(i(v.xi1.vmyp)-i(v.xi1.vmyn))
  let t1 = (tv1*ti1-1)/(tv1+ti1+2)
  let tvr = -(v(xvr.oxp)-v(xvr.oxn))/(v(xvr.op)-v(xvr.on))
  let tir = (i(v.xir.vzp)+i(v.xir.vzn))/(i(v.xir.vmyp)-i(v.xir.vmyn))
  let tr = (tvr*tir-1)/(tvr+tir+2)
* the cm loop is one net inside the cell, so it is taken at the node as zkilled/zclosed - 1
  let tc2 = v(xk2.cmfb)/v(xc2.cmfb)-1
  let tc1 = v(xk1.cmfb)/v(xc1.cmfb)-1
  let gain = (v(xv2.oxp)-v(xv2.oxn))/(v(xv2.sp)-v(xv2.sn))

  let mag2 = abs(t2)
  let mag1 = abs(t1)
  let magr = abs(tr)
  let magc2 = abs(tc2)
  let magc1 = abs(tc1)
  let ph2 = 180/pi*cph(t2)
  let ph1 = 180/pi*cph(t1)
  let phr = 180/pi*cph(tr)
  let phc2 = 180/pi*cph(tc2)
  let phc1 = 180/pi*cph(tc1)

* crossings are preset, so a failed measure reads as a missing figure
  let fx2 = -1
  let fx1 = -1
  let fxr = -1
  let fxc2 = -1
  let fxc1 = -1
  meas ac fx2 when mag2=1 fall=1
  meas ac fx1 when mag1=1 fall=1
  meas ac fxr when magr=1 fall=1
  meas ac fxc2 when magc2=1 fall=1
  meas ac fxc1 when magc1=1 fall=1
  let dc_ok = 1
  if mag2[0] < 10
    let dc_ok = 0
  end
  if mag1[0] < 10
    let dc_ok = 0
  end
  if magr[0] < 10
    let dc_ok = 0
  end
  if magc2[0] < 1
    let dc_ok = 0
  end
  if magc1[0] < 1
    let dc_ok = 0
  end
  let dc2 = mag2[0]
  let dc1 = mag1[0]
  let dcr = magr[0]
  let dcc2 = magc2[0]
  let dcc1 = magc1[0]
  echo "loop gains at the first point: $&dc1 $&dc2 $&dcr $&dcc1 $&dcc2"
  if fx2 > 0 & fx1 > 0 & fxr > 0 & fxc2 > 0 & fxc1 > 0 & dc_ok = 1
    meas ac q2 find ph2 at=fx2
    meas ac q1 find ph1 at=fx1
    meas ac qr find phr at=fxr
    meas ac qc2 find phc2 at=fxc2
    meas ac qc1 find phc1 at=fxc1
* margins are taken from the phase at the first point, which must be near a multiple of 360
    let pm2 = 180+q2-360*floor((ph2[0]+180)/360)
    let pm1 = 180+q1-360*floor((ph1[0]+180)/360)
    let pmr = 180+qr-360*floor((phr[0]+180)/360)
    let pmc2 = 180+qc2-360*floor((phc2[0]+180)/360)
    let pmc1 = 180+qc1-360*floor((phc1[0]+180)/360)
    let pm_deg = pm2
    if pm1 < pm_deg
      let pm_deg = pm1
    end
    let cm_pm_deg = pmc2
    if pmc1 < cm_pm_deg
      let cm_pm_deg = pmc1
    end
    let pm_reset_deg = pmr
    let gain_db = db(gain[0])
    let ugf_mhz = fx2/1e6
    echo "gain_db = $&gain_db"
    echo "pm_deg = $&pm_deg"
    echo "cm_pm_deg = $&cm_pm_deg"
    echo "pm_reset_deg = $&pm_reset_deg"
    echo "ugf_mhz = $&ugf_mhz"
    echo "phase 1 and 2 margins, deg: $&pm1 $&pm2"
    echo "cm margins in phase 1 and 2, deg: $&pmc1 $&pmc2"
    echo "phase 1, reset, cm crossings, Hz: $&fx1 $&fxr $&fxc1 $&fxc2"
  else
    echo "a loop gain crossing was not found"
  end
end
.endc
.end
