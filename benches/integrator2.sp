gwasd2 second integrator alone, gains G2 and G3 from its steps with the DAC alternating and x1 reversing

.param mode=1
.param x1in=0.03
.param tclk={mode > 0.5 ? 1/1.024e6 : 1/256e3}
.param trst={4.75*tclk}
.param tstop={48*tclk}

* x1 reverses every second step in the middle of phase 1, while C_I2 is off it
.param tflip={16.75*tclk}

xint vdd 0 x1p x1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst ib2 cmfb x2p x2n gwasd2_integrator2
xbias vdd 0 ibias mode ib1 ib2 gwasd2_bias
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db gwasd2_clock

* dac gates from a comparator that decides a square wave at fs/2, so y alternates with real gating
xdac vdd 0 sqp sqn p1 p2d rst dp dpb dn dnb bit gwasd2_comparator
* the comparator of the loop as the output load
xload vdd 0 x2p x2n p1 p2d rst ldp ldpb ldn ldnb lbit gwasd2_comparator

* supply, bias and mode
vvdd vdd 0 {vdd}
iibias vdd ibias 5u
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 50

* references and common mode, 100 ohm with 100 pF at the pin
vvrefp vrefp_src 0 1.1
rrefp vrefp_src vrefp 100
crefp vrefp 0 100p
vvrefn vrefn_src 0 0.7
rrefn vrefn_src vrefn 100
crefn vrefn 0 100p
vvcm vcm_src 0 0.9
rcm vcm_src vcm 100
ccm vcm 0 100p

* x1 at x1in and -x1in in turn, 1 kohm per side
vx1p x1p_src 0 pulse({0.9 + x1in/2} {0.9 - x1in/2} {tflip} 2n 2n {2*tclk-2n} {4*tclk})
rx1p x1p_src x1p 1k
vx1n x1n_src 0 pulse({0.9 - x1in/2} {0.9 + x1in/2} {tflip} 2n 2n {2*tclk-2n} {4*tclk})
rx1n x1n_src x1n 1k

* square wave for the dac comparator, edges in the middle of phase 2, 1 kohm per side
vsqp sqp_src 0 pulse(0.91 0.89 {1.25*tclk} 2n 2n {tclk-2n} {2*tclk})
rsqp sqp_src sqp 1k
vsqn sqn_src 0 pulse(0.89 0.91 {1.25*tclk} 2n 2n {tclk-2n} {2*tclk})
rsqn sqn_src sqn 1k
* as the second integrator's hold capacitors, without which the comparator's own kick decided it
csqp sqp 0 0.4p
csqn sqn 0 0.4p

* clock and reset through 50 ohm with 2 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+2n} 0)
rrst rst_src rst 50

* loads of the dac and load comparators' other outputs
cdp dp 0 20f
cdn dn 0 20f
cldp ldp 0 20f
cldn ldn 0 20f
cbit bit 0 10f
clbit lbit 0 10f

* gear because the comparators regenerate, with the modulator deck's tolerances
.options method=gear klu reltol=1e-4 trtol=70
.tran {tclk/400} {tstop} 0 {tclk/100}

.control
set num_threads=1
save v(x2p) v(x2n) v(dp) v(dn) v(p1) v(p2) v(vdd) v(mode_src) v(x1p_src) v(x1n_src)
run
rusage all
inventory

* cycle n starts at the rising clock edge of (n + 4.5) periods and phase 1 is the clock's high half
* x2 is read 5 ns before the end of phase 1, where the comparator takes it, from cycle 10, because
* in mode L the first steps after reset came out up to twice their size
let vdd0 = v(vdd)[0]
let tclk = 1/1.024e6
if v(mode_src)[0] < 0.5 * vdd0
  let tclk = 1/256e3
end
let x1in = v(x1p_src)[0] - v(x1n_src)[0]
let xdiff = v(x2p) - v(x2n)
let first = 16
let lag = 1
let steps = 32
let flip = 2
.endc
.include benches/gain_steps_control.sp
.control

* a step is G2 (x1 + vos - G3 y Vr), so the reversing x1 gives G2 and vos, and the alternating dac G2 G3
if valid
  let g2 = sumds / (steps * x1in)
  let g3 = -sumdy / (steps * vr * g2)
  let offset_mv = 1e3 * sumd / (steps * g2)
  echo "g2 = $&g2"
  echo "g3 = $&g3"
  echo "input-referred offset of the steps: $&offset_mv mV"
end
.endc
.end
