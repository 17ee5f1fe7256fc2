gwasd2 ota1 input-referred noise estimate
.param servo_shift=0
.option gmin=1e-15

* ota1 with its phase 2 load, servos as in ota1_ac
.subckt noise_fixture vdd modes ph1=0 rst=0 servo=1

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

* noise is referred to a source in series with the positive gate
vnin gp sp dc 0 ac 1
xota vdd 0 gp sn oxp oxn vcm cmfb p1 p1b p2 p2b ib gwasd2_ota1

vop oxp op dc 0
von oxn on dc 0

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
.ends noise_fixture

vdd vdd 0 {vdd}
vmodes modes 0 {mode*vdd}
xn vdd modes noise_fixture

* capacitor probes for the corner's mim value
vcs cst 0 dc 0 ac 1
xcs cst 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
vci cit 0 dc 0 ac 1
xci cit 0 sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36

* temperature in kelvin
btemp tk 0 v=temper+273.15

.control
set num_threads=1
* a failed operating point falls back to a 1 ns transient only, which the low-pass check catches
optran 1 1 1 1n 1n 0
op
* operating point shown in the log
let op_tail = v(xn.xota.tail)
let op_foldp = v(xn.xota.foldp)
let op_foldn = v(xn.xota.foldn)
let op_srcp = v(xn.xota.srcp)
let op_ncas = v(xn.xota.ncas)
let op_pcas = v(xn.xota.pcas)
let op_vbref = v(xn.xota.vbref)
let op_cmfb = v(xn.cmfb)
let op_ib = v(xn.ib)
let op_outp = v(xn.oxp)
let op_outn = v(xn.oxn)
let op_vdd = v(vdd)
echo "operating point in phase 2, volts: supply $&op_vdd, tail $&op_tail, folding nodes $&op_foldp and $&op_foldn, pmos sources $&op_srcp, outputs $&op_outp and $&op_outn"
echo "operating point in phase 2, volts: nmos cascode bias $&op_ncas, pmos cascode bias $&op_pcas, cmfb reference $&op_vbref, cmfb control $&op_cmfb, bias diode $&op_ib"

let cm_error = 1000*((v(xn.oxp)+v(xn.oxn))/2-v(xn.vcm))
let sum_error = 1000*((v(xn.sp)+v(xn.sn))/2-v(xn.vcm))
let lp_error = abs(v(xn.ocme)-v(xn.ocmf))
let mode_level = v(modes)/v(vdd)
let kelvin = v(tk)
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
* vectors live in their own plots, so results are carried in variables
  set kelvin = $&kelvin
  set mode_level = $&mode_level
  ac lin 1 1k 1k
  let cs1 = abs(i(vcs))/(2*pi*1k)
  let ci1 = abs(i(vci))/(2*pi*1k)
  set cs1 = $&cs1
  set ci1 = $&ci1

* band from 0.5 Hz to the band edge, input-referred
  if $mode_level > 0.5
    set osr = 128
    noise v(xn.op,xn.on) v.xn.vnin dec 50 0.5 4k
  else
    set osr = 256
    noise v(xn.op,xn.on) v.xn.vnin dec 50 0.5 500
  end
  let band = inoise_total
  set band = $&band
  setplot previous
  let density = inoise_spectrum[0]
  set density = $&density

* wideband noise of the summing nodes in phase 2
* the charge that Cs1 leaves on the integrator is set by the summing-node voltage when p2 opens,
* so that voltage, not the output, is the sampled error referred 1:1 to the input
  noise v(xn.sp,xn.sn) v.xn.vnin dec 20 1k 10g
  let wide = onoise_total
  set wide = $&wide

* every part is an estimate, because ngspice has no periodic noise analysis
  let band_uv = 1e6*$band
  let ktc_uv = 1e6*sqrt(4*1.380649e-23*$kelvin/($cs1*$osr))
  let sampled_uv = 1e6*$wide/sqrt($osr)
  let noise_uv = sqrt(band_uv^2+ktc_uv^2+sampled_uv^2)
  let density_nv = 1e9*$density
  echo "input-referred density at 0.5 Hz, nV/rtHz: $&density_nv"
  echo "cs1 and ci1, F: $cs1 $ci1 at $kelvin K"
  let ok = 0
  if $density > 1e-9
    if $density < 1e-3
      if $wide > 0
        let ok = 1
      end
    end
  end
  if ok = 1
    echo "band_uv = $&band_uv"
    echo "ktc_uv = $&ktc_uv"
    echo "sampled_uv = $&sampled_uv"
    echo "noise_uv = $&noise_uv"
  else
    echo "device noise missing or out of range"
  end
end
.endc
.end
