gwasd2 modulator, whole loop on transistors, DC input
.include spice/gwasd2_modulator.sp

.param vin=0 mode=0 chop=0
.param tclk={mode > 0.5 ? 1/1.024e6 : 1/256e3}
.param trst={4.75*tclk}
.param tstop={261.5*tclk}
.param rail1={vin >= 0 ? vdd : 0}
.param rail2={vin >= 0 ? 0 : vdd}

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk mode chop rst bit gwasd2_modulator

* supply and bias
vvdd vdd 0 {vdd}
iibias vdd ibias 5u

* references, 100 ohm with 100 pF at the pin
vvrefp vrefp_src 0 1.1
rrefp vrefp_src vrefp 100
crefp vrefp 0 100p
vvrefn vrefn_src 0 0.7
rrefn vrefn_src vrefn 100
crefn vrefn 0 100p
vvcm vcm_src 0 0.9
rcm vcm_src vcm 100
ccm vcm 0 100p

* input, 1 kohm per side
vinp_src vinp_s 0 {0.9 + vin/2}
rinp vinp_s vinp 1k
vinn_src vinn_s 0 {0.9 - vin/2}
rinn vinn_s vinn 1k

* clock, mode, chop and reset through 50 ohm with 2 ns edges
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clk_s clk 50
vmode mode_s 0 {mode*vdd}
rmode mode_s mode 50
vchop chop_s 0 {chop*vdd}
rchop chop_s chop 50
vrst rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst+2n} 0)
rrst rst_s rst 50
cbit bit 0 10f

* decimator on the bitstream, in Icarus behind bridges with a nanosecond of delay
adec_in [clk rst mode bit] [clk_d rst_d mode_d bit_d] dec_in
.model dec_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
adec [clk_d rst_d mode_d bit_d] [dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13
+ dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] dec
.model dec d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gwasd2_sinc3.vvp"]

* adverse cmfb charge at power-up
.ic v(xdut.cmfb1)={rail1} v(xdut.cmfb2)={rail2}

* gear, because trapezoidal ringing through the comparator's regeneration flipped decisions of up to 0.19 V
* reltol 1e-4, because newton's tolerance of reltol times 0.9 V at vcm left the states off a tight reference
* by a fitted input offset of up to 86 uV at the second integrator; trtol 70 keeps the timestep control of reltol 1e-3
.options method=gear klu reltol=1e-4
.tran {tclk/400} {tstop} 0 {tclk/100}

.control
set num_threads=1
* trtol is set here, since ngspice drops it to 1 once the deck holds an XSPICE device
set xtrtol=70
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(rst) v(bit) v(vdd) v(vcm) v(vrefp_src) v(vrefn_src) v(vcm_src) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.cmfb1) v(xdut.cmfb2) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(xdut.p2) v(xdut.p2d) v(xdut.cid) v(xdut.cidb) v(xdut.cix) v(xdut.cixb) v(xdut.cod) v(xdut.codb) v(xdut.cox) v(xdut.coxb)
run
rusage all
inventory
wrdata modulator.dat v(clk) v(rst) v(bit) v(vdd) v(vcm) v(vrefp_src) v(vrefn_src) v(vcm_src) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.cmfb1) v(xdut.cmfb2) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(xdut.p2) v(xdut.p2d) v(xdut.cid) v(xdut.cidb) v(xdut.cix) v(xdut.cixb) v(xdut.cod) v(xdut.codb) v(xdut.cox) v(xdut.coxb)
eprvcd clk_d rst_d bit_d dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid > decimator.vcd
.endc
.end
