gwasd2 model parameters, ota1 input-referred noise spectrum and cs1
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/integrator_networks.sp
.param mode=@MODE@
.param servo_shift=0
.option gmin=1e-15

vdd vdd 0 {vdd}
vmodes modes 0 {mode*vdd}
xn vdd modes noise_fixture

* cs1 of one side
vcs cst 0 dc 0 ac 1
xcs cst 0 cs1_units

.control
set num_threads=1
optran 1 1 1 1n 1n 0
op
let cm_error = 1000*((v(xn.oxp)+v(xn.oxn))/2-v(xn.vcm))
let sum_error = 1000*((v(xn.sp)+v(xn.sn))/2-v(xn.vcm))
let lp_error = 1e6*abs(v(xn.xservo.ocme)-v(xn.xservo.ocmf))
echo "op_cm_error_mv = $&cm_error"
echo "sum_cm_error_mv = $&sum_error"
echo "servo_lowpass_uv = $&lp_error"

ac lin 1 1k 1k
let cs1 = abs(i(vcs))/(2*pi*1k)
echo "cs1_f = $&cs1"

set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(xn.op,xn.on) v.xn.vnin dec 10 0.1 1meg
setplot noise1
wrdata @OUT@ inoise_spectrum

* wideband noise of the summing nodes, which Cs1 samples when p2 opens and which reaches the input 1:1
noise v(xn.sp,xn.sn) v.xn.vnin dec 20 1k 10g
let sampled = onoise_total
echo "sampled_v = $&sampled"
.endc
.end
