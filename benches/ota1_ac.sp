gwasd2 ota1 loop gain in phase 1, phase 2 and reset
.include benches/integrator_networks.sp
.param servo_shift=0
.option gmin=1e-15

* one loaded ota1 per configuration
* the output break serves the differential loop, the kill caps serve the cm loop
.subckt ota1_fixture vdd modes ph1=0 rst=0 vz=0 iz=0 icm=0 kill=0 servo=1
xsupport vdd modes vcm vrefp vrefn p1 p1b p2 p2b rs rsb ib ib2 fixture_support ph1={ph1} rst={rst}
rib2 vdd ib2 1k
xota vdd 0 sp sn oxp oxn vcm cmfb p1 p1b p2 p2b ib gwasd2_ota1
xbreak oxp oxn op on loop_break vz={vz} iz={iz}
xnet sp sn op on vcm vrefp vrefn p1 p1b p2 p2b rs rsb vdd int1_network
xservo oxp oxn sp sn vcm cmfb dc_servo servo={servo}

* cm injection, and output shorts that kill the cm loop
icm 0 cmfb dc 0 ac {icm}
ckp oxp 0 {kill*1k+1e-21}
ckn oxn 0 {kill*1k+1e-21}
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

.include benches/loop_gain_control.sp
.end
