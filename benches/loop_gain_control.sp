* loop-gain analysis shared by ota1_ac and ota2_ac
* fixtures: xv2 xi2 phase 2, xv1 xi1 phase 1, xvr xir reset, xc2 xk2 xc1 xk1 cm loop closed and killed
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

* worst common-mode errors over the fixtures
let cm_error = 0
let sum_error = 0
let lp_error = 0
foreach f xv2 xi2 xv1 xi1 xvr xir xc2 xk2 xc1 xk1
  let e = 1000*((v({$f}.oxp)+v({$f}.oxn))/2-v({$f}.vcm))
  if abs(e) > abs(cm_error)
    let cm_error = e
  end
  let lp = abs(v({$f}.xservo.ocme)-v({$f}.xservo.ocmf))
  if lp > lp_error
    let lp_error = lp
  end
end
* the reset fixtures hold their summing nodes through the reset switches, not the servo
foreach f xv2 xi2 xv1 xi1 xc2 xk2 xc1 xk1
  let e = 1000*((v({$f}.sp)+v({$f}.sn))/2-v({$f}.vcm))
  if abs(e) > abs(sum_error)
    let sum_error = e
  end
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

* differential loops from voltage and current injection
  let tv2 = -(v(xv2.oxp)-v(xv2.oxn))/(v(xv2.op)-v(xv2.on))
  let ti2 = (i(v.xi2.xbreak.vzp)+i(v.xi2.xbreak.vzn))/(i(v.xi2.xbreak.vmyp)-i(v.xi2.xbreak.vmyn))
  let t2 = (tv2*ti2-1)/(tv2+ti2+2)
  let tv1 = -(v(xv1.oxp)-v(xv1.oxn))/(v(xv1.op)-v(xv1.on))
  let ti1 = (i(v.xi1.xbreak.vzp)+i(v.xi1.xbreak.vzn))/(i(v.xi1.xbreak.vmyp)-i(v.xi1.xbreak.vmyn))
  let t1 = (tv1*ti1-1)/(tv1+ti1+2)
  let tvr = -(v(xvr.oxp)-v(xvr.oxn))/(v(xvr.op)-v(xvr.on))
  let tir = (i(v.xir.xbreak.vzp)+i(v.xir.xbreak.vzn))/(i(v.xir.xbreak.vmyp)-i(v.xir.xbreak.vmyn))
  let tr = (tvr*tir-1)/(tvr+tir+2)
* the cm loop is one net inside the cell, so it is taken at the node as zkilled/zclosed - 1
  let tc2 = v(xk2.cmfb)/v(xc2.cmfb)-1
  let tc1 = v(xk1.cmfb)/v(xc1.cmfb)-1
  let gain = (v(xv2.oxp)-v(xv2.oxn))/(v(xv2.sp)-v(xv2.sn))

* unity crossings and margins
* crossings are preset, so a failed measure reads as a missing figure, and the margin is taken from
* the phase at the first point, which must be near a multiple of 360
  let found = 1
  foreach k 2 1 r c2 c1
    let mag = abs(t{$k})
    let ph = 180/pi*cph(t{$k})
    let dc{$k} = mag[0]
    let fx = -1
    meas ac fx when mag=1 fall=1
    if fx > 0 & mag[0] > 1
      meas ac q find ph at=fx
      let pm{$k} = 180+q-360*floor((ph[0]+180)/360)
      let fx{$k} = fx
    else
      let found = 0
    end
  end
* a differential loop needs a gain of 10 at the first point, the cm loops only a crossing
  if dc2 < 10 | dc1 < 10 | dcr < 10
    let found = 0
  end
  echo "loop gains at the first point: $&dc1 $&dc2 $&dcr $&dcc1 $&dcc2"
  if found = 1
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
