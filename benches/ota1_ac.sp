gwasd2 ota1 loop gain in phase 1, phase 2 and reset
.include benches/integrator_networks.sp
.param servo_shift=0
.option gmin=1e-15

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

.include benches/loop_gain_control.sp
.end
