gwasd2 ota1 input-referred noise estimate
.include benches/integrator_networks.sp
.param servo_shift=0
.option gmin=1e-15

vdd vdd 0 {vdd}
vmodes modes 0 {mode*vdd}
xn vdd modes noise_fixture

* capacitor probes for the corner's mim value, cs1 and ci1 in their own units
vcs cst 0 dc 0 ac 1
xcs cst 0 cs1_units
vci cit 0 dc 0 ac 1
xci0 cit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1 cit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2 cit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci3 cit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci4 cit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci5 cit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci6 cit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci7 cit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci8 cit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci9 cit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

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
let lp_error = abs(v(xn.xservo.ocme)-v(xn.xservo.ocmf))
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

* density at the odd multiples of fs/2, where chopping at fs/2 moves it to baseband, k = 1 to 79
  if $mode_level > 0.5
    noise v(xn.op,xn.on) v.xn.vnin lin 40 512k 40.448meg
  else
    noise v(xn.op,xn.on) v.xn.vnin lin 40 128k 10.112meg
  end
  setplot previous
  let odd = 2*vector(40)+1
  let weight = 8/(pi^2*odd^2)
  let chopped = 40*mean(weight*inoise_spectrum^2)
* the weight of k above 79, taken at the last density, keeps a white density unchanged
  let rest = 1-40*mean(weight)
  let chopped = chopped+rest*inoise_spectrum[39]^2
  set chopped = $&chopped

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
* with chopping at fs/2 the band holds the square wave's baseband density, (8/pi^2) sum of S(k fs/2)/k^2 over odd k
  if $mode_level > 0.5
    let band_chop_uv = 1e6*sqrt($chopped*(4000-0.5))
  else
    let band_chop_uv = 1e6*sqrt($chopped*(500-0.5))
  end
  let noise_chop_uv = sqrt(band_chop_uv^2+ktc_uv^2+sampled_uv^2)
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
    echo "band_chop_uv = $&band_chop_uv"
    echo "noise_chop_uv = $&noise_chop_uv"
  else
    echo "device noise missing or out of range"
  end
end
.endc
.end
