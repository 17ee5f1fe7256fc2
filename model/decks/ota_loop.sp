gwasd2 model parameters, ota@OTA@ loop gain
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/integrator_networks.sp
.param mode=@MODE@
.param servo_shift=0
.option gmin=1e-15

* loaded ota, fixtures as in the ota@OTA@_ac deck
.subckt ota_fixture vdd modes ph1=0 rst=0 vz=0 iz=0 icm=0 kill=0 servo=1
xsupport vdd modes vcm vrefp vrefn p1 p1b p2 p2b rs rsb @BIAS1@ @BIAS2@ fixture_support ph1={ph1} rst={rst}
rspare vdd @SPARE@ 1k
xota vdd 0 sp sn oxp oxn vcm cmfb p1 p1b p2 p2b ib gwasd2_ota@OTA@
xbreak oxp oxn op on loop_break vz={vz} iz={iz}
xnet sp sn op on vcm vrefp vrefn p1 p1b p2 p2b rs rsb vdd int@OTA@_network
xservo oxp oxn sp sn vcm cmfb dc_servo servo={servo}
icm 0 cmfb dc 0 ac {icm}
ckp oxp 0 {kill*1k+1e-21}
ckn oxn 0 {kill*1k+1e-21}
.ends ota_fixture

vdd vdd 0 {vdd}
vmodes modes 0 {mode*vdd}
xv2 vdd modes ota_fixture vz=1
xi2 vdd modes ota_fixture iz=1
xv1 vdd modes ota_fixture ph1=1 vz=1
xi1 vdd modes ota_fixture ph1=1 iz=1
xvr vdd modes ota_fixture ph1=1 rst=1 servo=0 vz=1
xir vdd modes ota_fixture ph1=1 rst=1 servo=0 iz=1
xc2 vdd modes ota_fixture icm=1
xk2 vdd modes ota_fixture icm=1 kill=1
xc1 vdd modes ota_fixture ph1=1 icm=1
xk1 vdd modes ota_fixture ph1=1 icm=1 kill=1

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
