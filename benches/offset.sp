gwasd2 first integrator, input-referred offset with the DAC alternating
.include spice/gwasd2_switch.sp
.include spice/gwasd2_bias.sp
.include spice/gwasd2_clock.sp
.include spice/gwasd2_chop_clock.sp
.param chop=0
.param tclk={1/256e3}
.param trst={4.75*tclk}
.param tstop={47*tclk}

xint vdd 0 vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst ib1 cmfb x1p x1n cid cidb cix cixb cod codb cox coxb gwasd2_integrator1
xbias vdd 0 ibias mode ib1 ib2 gwasd2_bias
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db gwasd2_clock
xchop vdd 0 p1d p2d rst chop cid cidb cix cixb cod codb cox coxb gwasd2_chop_clock

* supply, bias and mode L
vvdd vdd 0 {vdd}
iibias vdd ibias 5u
vmode mode_src 0 0
rmode mode_src mode 50
* chop through 50 ohm; with chop = 1 the divider toggles the choppers each cycle from the first p1d after reset
vchop chop_src 0 {chop*vdd}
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

* input at vcm, 1 kohm per side
vin in_src 0 0.9
rinp in_src vinp 1k
rinn in_src vinn 1k

* clock and reset through 50 ohm with 2 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+2n} 0)
rrst rst_src rst 50

* dac gates alternating +1 and -1
* a gate opens with p2d and closes between the fall of p2d and the rise of p1 at the typical
* corner, as the comparator gating does, so that its charge injection stays off the summing node
vdp dp_src 0 pulse(0 {vdd} 12n 2n 2n {tclk/2-6n} {2*tclk})
rdp dp_src dp 50
vdpb dpb_src 0 pulse({vdd} 0 12n 2n 2n {tclk/2-6n} {2*tclk})
rdpb dpb_src dpb 50
vdn dn_src 0 pulse(0 {vdd} {tclk+12n} 2n 2n {tclk/2-6n} {2*tclk})
rdn dn_src dn 50
vdnb dnb_src 0 pulse({vdd} 0 {tclk+12n} 2n 2n {tclk/2-6n} {2*tclk})
rdnb dnb_src dnb 50

* second integrator sampling load, c_i2 of 0.4 pF per side
xlsp x1p lbp p2d p2db vdd 0 gwasd2_switch
xlcp lbp vcm p1d p1db vdd 0 gwasd2_switch
xlcap vcm lbp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xlsn x1n lbn p2d p2db vdd 0 gwasd2_switch
xlcn lbn vcm p1d p1db vdd 0 gwasd2_switch
xlcan vcm lbn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.options method=gear
.tran 2n {tstop} 0 10n

.control
set num_threads=1
save v(x1p) v(x1n) v(p1) v(p2) v(vdd)
run
rusage all
inventory

* x1 late in phase 1 after cycles 1 and 41
* cycle 1 starts at the clock edge of 5.5 periods, phase 1 holds x1
let tclk = 1/256e3
let tfirst = 6.9 * tclk
let tlast = 46.9 * tclk
let x1diff = v(x1p) - v(x1n)
let x1cm = (v(x1p) + v(x1n)) / 2
let x1first = 1e9
let x1last = 1e9
meas tran x1first find x1diff at=$&tfirst
meas tran x1last find x1diff at=$&tlast

* output common mode, mean over the last tenth of each phase in cycles 37 to 41
* each window ends at the clock edge that ends its phase, a dead time before the phase itself
* the figure of a phase is the window of largest magnitude off vcm
let cmp1 = 0
let cmp2 = 0
let cycle = 37
while cycle < 41.5
  let tend1 = (cycle + 5) * tclk
  let tbegin1 = tend1 - 0.05 * tclk
  let tend2 = tend1 + 0.5 * tclk
  let tbegin2 = tend2 - 0.05 * tclk
  let window1 = 1e9
  let window2 = 1e9
  meas tran window1 avg x1cm from=$&tbegin1 to=$&tend1
  meas tran window2 avg x1cm from=$&tbegin2 to=$&tend2
  if abs(window1 - 0.9) > abs(cmp1)
    let cmp1 = window1 - 0.9
  end
  if abs(window2 - 0.9) > abs(cmp2)
    let cmp2 = window2 - 0.9
  end
  let cycle = cycle + 1
end

* no figure unless the clock starts decided, x1 is in range and the common mode has settled
* a transient fallback of the operating point would leave the clock undecided at time zero
let good = 1
if v(p1)[0] > 0.1 * v(vdd)[0]
  let good = 0
end
if v(p2)[0] < 0.9 * v(vdd)[0]
  let good = 0
end
if abs(x1first) > 0.4
  let good = 0
end
if abs(x1last) > 0.4
  let good = 0
end
if abs(cmp1) > 0.1
  let good = 0
end
if abs(cmp2) > 0.1
  let good = 0
end

echo "x1 after cycle 1: $&x1first V, after cycle 41: $&x1last V"
if good > 0.5
  let offset_signed = (x1last - x1first) / (40 * 0.4) * 1000
  let offset = abs(offset_signed)
  let cm_p1 = cmp1 * 1000
  let cm_p2 = cmp2 * 1000
  echo "offset_mv = $&offset"
  echo "offset_signed_mv = $&offset_signed"
  echo "cm_p1_mv = $&cm_p1"
  echo "cm_p2_mv = $&cm_p2"
else
  echo "no figure: operating point or measure not valid"
end
.endc
.end
