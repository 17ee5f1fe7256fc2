gwasd2 first integrator alone, gain G1 from its steps with the DAC alternating and the input reversing

.param mode=1
.param vin=0.03
.param tclk={mode > 0.5 ? 1/1.024e6 : 1/256e3}
.param trst={4.75*tclk}
.param tstop={48*tclk}

* the input reverses every second step in the middle of phase 2, while Cs1 is off it
.param tflip={17.25*tclk}

xint vdd 0 vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst ib1 cmfb x1p x1n cid cidb cix cixb cod codb cox coxb gwasd2_integrator1
xbias vdd 0 ibias mode ib1 ib2 gwasd2_bias
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db gwasd2_clock
xchop vdd 0 p1d p2d rst chop cid cidb cix cixb cod codb cox coxb gwasd2_chop_clock

* dac gates from a comparator that decides a square wave at fs/2, so y alternates with real gating
xdac vdd 0 sqp sqn p1 p2d rst dp dpb dn dnb bit gwasd2_comparator
* the second integrator as the output load, on the same dac gates
xload vdd 0 x1p x1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst ib2 cmfb2 x2p x2n gwasd2_integrator2
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f

* supply, bias and mode
vvdd vdd 0 {vdd}
iibias vdd ibias 5u
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 50
* the choppers rest in their direct state
vchop chop_src 0 0
rchop chop_src chop 50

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

* input at vin and -vin in turn, 1 kohm per side
vinp_src vinp_s 0 pulse({0.9 + vin/2} {0.9 - vin/2} {tflip} 2n 2n {2*tclk-2n} {4*tclk})
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pulse({0.9 - vin/2} {0.9 + vin/2} {tflip} 2n 2n {2*tclk-2n} {4*tclk})
rinn vinn_s vinn 1k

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
cbit bit 0 10f

* gear because the comparator regenerates, with the modulator deck's tolerances
.options method=gear klu reltol=1e-4 trtol=70
.tran {tclk/400} {tstop} 0 {tclk/100}

.control
set num_threads=1
save v(x1p) v(x1n) v(dp) v(dn) v(p1) v(p2) v(vdd) v(mode_src) v(vinp_s) v(vinn_s)
run
rusage all
inventory

* cycle n starts at the rising clock edge of (n + 4.5) periods and phase 2 is the clock's low half
* x1 is read 5 ns before the end of phase 2, where the second integrator takes it, from the end of
* cycle 10, because in mode L the first steps after reset came out up to twice their size
let vdd0 = v(vdd)[0]
let tclk = 1/1.024e6
if v(mode_src)[0] < 0.5 * vdd0
  let tclk = 1/256e3
end
let vin = v(vinp_s)[0] - v(vinn_s)[0]
let xdiff = v(x1p) - v(x1n)
let first = 16.5
let lag = 0.5
let steps = 32
let flip = 2
.endc
.include benches/gain_steps_control.sp
.control

* a step is G1 (vin + vos - y Vr), so the alternating dac gives G1 and the reversing input vos
if valid
  let g1 = -sumdy / (steps * vr)
  let offset_mv = 1e3 * sumd / (steps * g1)
  echo "g1 = $&g1"
  echo "input-referred offset of the steps: $&offset_mv mV"
end
.endc
.end
