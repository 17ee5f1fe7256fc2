gwasd2 model parameters, ota slew and output swing
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/integrator_networks.sp
.param mode=@MODE@
.param servo_shift=0
.option gmin=1e-15

* each ota in its integrating phase gets a fast charge step at its summing nodes, which slews it,
* then a slow charge ramp that drives it into its clip and holds it there until its output is flat
.subckt step_fixture1 vdd modes sign=1
xsupport vdd modes vcm vrefp vrefn p1 p1b p2 p2b rs rsb ib ib2 fixture_support
rspare vdd ib2 1k
xota vdd 0 gp gn op on vcm cmfb p1 p1b p2 p2b ib gwasd2_ota1
xchop sp sn gp gn op on xp xn vdd int1_choppers
xnet sp sn xp xn vcm vrefp vrefn p1 p1b p2 p2b rs rsb vdd int1_network
xservo op on sp sn vcm cmfb dc_servo
istep sp sn pulse(0 {sign*0.625p/3n} 50n 1n 1n 2n 1)
iswing sp sn pulse(0 {sign*2.5p/8u} 3u 10n 10n 16u 1)
.ends step_fixture1

.subckt step_fixture2 vdd modes sign=1
xsupport vdd modes vcm vrefp vrefn p1 p1b p2 p2b rs rsb ib1 ib fixture_support ph1=1
rspare vdd ib1 1k
xota vdd 0 sp sn op on vcm cmfb p1 p1b p2 p2b ib gwasd2_ota2
xnet sp sn op on vcm vrefp vrefn p1 p1b p2 p2b rs rsb vdd int2_network
xservo op on sp sn vcm cmfb dc_servo
istep sp sn pulse(0 {sign*0.25p/3n} 50n 1n 1n 2n 1)
iswing sp sn pulse(0 {sign*1p/8u} 3u 10n 10n 16u 1)
.ends step_fixture2

vdd vdd 0 {vdd}
vmodes modes 0 {mode*vdd}
xrise1 vdd modes step_fixture1 sign=1
xfall1 vdd modes step_fixture1 sign=-1
xrise2 vdd modes step_fixture2 sign=1
xfall2 vdd modes step_fixture2 sign=-1

* the step needs fine time points only near its edges
.tran 1n 20u 0 10n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xrise1.op) v(xrise1.on) v(xrise1.sp) v(xrise1.sn) v(xfall1.op) v(xfall1.on) v(xfall1.sp) v(xfall1.sn) v(xrise2.op) v(xrise2.on) v(xrise2.sp) v(xrise2.sn) v(xfall2.op) v(xfall2.on) v(xfall2.sp) v(xfall2.sn)
run
rusage all
inventory
wrdata @OUT@ v(xrise1.op) v(xrise1.on) v(xrise1.sp) v(xrise1.sn) v(xfall1.op) v(xfall1.on) v(xfall1.sp) v(xfall1.sn) v(xrise2.op) v(xrise2.on) v(xrise2.sp) v(xrise2.sn) v(xfall2.op) v(xfall2.on) v(xfall2.sp) v(xfall2.sn)
.endc
.end
