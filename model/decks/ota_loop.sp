gwasd2 model parameters, ota@OTA@ loop gain
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/integrator_networks.sp
.param mode=@MODE@
.param servo_shift=0
.option gmin=1e-15

vdd vdd 0 {vdd}
vmodes modes 0 {mode*vdd}
xv2 vdd modes ota@OTA@_fixture vz=1
xi2 vdd modes ota@OTA@_fixture iz=1
xv1 vdd modes ota@OTA@_fixture ph1=1 vz=1
xi1 vdd modes ota@OTA@_fixture ph1=1 iz=1
xvr vdd modes ota@OTA@_fixture ph1=1 rst=1 servo=0 vz=1
xir vdd modes ota@OTA@_fixture ph1=1 rst=1 servo=0 iz=1
xc2 vdd modes ota@OTA@_fixture icm=1
xk2 vdd modes ota@OTA@_fixture icm=1 kill=1
xc1 vdd modes ota@OTA@_fixture ph1=1 icm=1
xk1 vdd modes ota@OTA@_fixture ph1=1 icm=1 kill=1

.include @ROOT@/benches/loop_gain_control.sp

* phase 1 and 2 loop gains for the datasheet's plot
.control
let t2_db = db(t2)
let t2_deg = 180/pi*cph(t2)
let t1_db = db(t1)
let t1_deg = 180/pi*cph(t1)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat t2_db t2_deg t1_db t1_deg
.endc
.end
