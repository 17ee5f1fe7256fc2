gwasd2 modulator with the loop opened at the dac gates, for judging solver settings
.include spice/gwasd2_switch.sp
.include spice/gwasd2_bias.sp
.include spice/gwasd2_clock.sp
.include spice/gwasd2_chop_clock.sp
.include spice/gwasd2_chopper.sp
.include spice/gwasd2_ota1.sp
.include spice/gwasd2_ota2.sp
.include spice/gwasd2_integrator1.sp
.include spice/gwasd2_integrator2.sp
.include spice/gwasd2_comparator.sp

* the recorded decisions as sources vdrivep and vdriven, written beside the deck by study/cost.py
.include drive.sp

.param vin=0 mode=0
.param tclk={mode > 0.5 ? 1/1.024e6 : 1/256e3}
.param trst={4.75*tclk}
.param tstop={261.5*tclk}
.param rail1={vin >= 0 ? vdd : 0}
.param rail2={vin >= 0 ? 0 : vdd}

* the blocks of gwasd2_modulator, with the dac gates taken from a second comparator
xbias vdd 0 ibias mode ib1 ib2 gwasd2_bias
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db gwasd2_clock
xchop vdd 0 p1d p2d rst chop cid cidb cix cixb cod codb cox coxb gwasd2_chop_clock
xint1 vdd 0 vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst ib1 cmfb1 x1p x1n cid cidb cix cixb cod codb cox coxb gwasd2_integrator1
xint2 vdd 0 x1p x1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst ib2 cmfb2 x2p x2n gwasd2_integrator2

* the loop's comparator still decides on x2 into its own latch, its gating outputs on wire loads alone
xcomp vdd 0 x2p x2n p1 p2d rst fdp fdpb fdn fdnb bit gwasd2_comparator
cw_fdp fdp 0 20f
cw_fdn fdn 0 20f
cw_fdpb fdpb 0 20f
cw_fdnb fdnb 0 20f

* the drive comparator decides the recorded bit of each cycle, 0.2 V apart, and gates the dac
xdrive vdd 0 drivep driven p1 p2d rst dp dpb dn dnb dbit gwasd2_comparator
rdrivep drivep_s drivep 1k
rdriven driven_s driven 1k
cdrivep drivep 0 0.4p
cdriven driven 0 0.4p

* wire loads of gwasd2_modulator
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f
cw_x2p x2p 0 15f
cw_x2n x2n 0 15f
cw_dp dp 0 20f
cw_dn dn 0 20f
cw_dpb dpb 0 20f
cw_dnb dnb 0 20f
cw_cid cid 0 20f
cw_cidb cidb 0 20f
cw_cix cix 0 20f
cw_cixb cixb 0 20f
cw_cod cod 0 20f
cw_codb codb 0 20f
cw_cox cox 0 20f
cw_coxb coxb 0 20f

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

* clock, mode and reset through 50 ohm with 2 ns edges
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clk_s clk 50
vmode mode_s 0 {mode*vdd}
rmode mode_s mode 50
* the choppers rest in their direct state
vchop chop_s 0 0
rchop chop_s chop 50
vrst rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst+2n} 0)
rrst rst_s rst 50
cbit bit 0 10f
cdbit dbit 0 10f

* decimator on the dac's bit, as in the loop, so that the deck holds the same XSPICE devices
adec_in [clk rst mode dbit] [clk_d rst_d mode_d bit_d] dec_in
.model dec_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
adec [clk_d rst_d mode_d bit_d] [dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13
+ dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] dec
.model dec d_cosim simulation="ivlng" sim_args=["sinc3.vvp"]

* adverse cmfb charge at power-up
.ic v(cmfb1)={rail1} v(cmfb2)={rail2}

* the settings of the signed-off modulator deck of 8b2e18c, which study/cost.py replaces for each setting
.options method=gear
.tran {tclk/400} {tstop} 0 {tclk/100}

.control
set num_threads=1
* ngspice drops trtol to 1 once the deck holds an XSPICE device
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(rst) v(bit) v(dbit) v(vdd) v(x1p) v(x1n) v(x2p) v(x2n)
run
rusage all
inventory
wrdata open.dat v(clk) v(rst) v(bit) v(dbit) v(vdd) v(x1p) v(x1n) v(x2p) v(x2n)
.endc
.end
