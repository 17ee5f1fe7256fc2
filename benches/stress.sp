gwasd2 stress, whole loop on transistors: overload, recovery, a change from mode L to mode H and an overload in mode H
.include spice/gwasd2_modulator.sp

* cycle 1 starts at the first rising clock edge after rst falls, and cycle n of mode L at (4.5 + n) tclk
.param tclk={1/256e3}
.param tfast={1/1.024e6}
.param trst={4.75*tclk}
.param vin1=0.1 vin2=-0.6 vin3=-0.1 vin4=0.6 vin5=0.35

* the input steps in the middle of phase 2, while Cs1 is off the input, so that every cycle samples one level:
* -0.6 V from cycle 33, -0.1 V from cycle 81
.param tover={37.25*tclk}
.param tback={85.25*tclk}

* mode L ends with the whole phase 2 of cycle 160, and the first mode-H cycle starts where cycle 161 of mode L would
.param tchange={165.5*tclk}

* mode H cycle n starts at tchange + (n - 161) tfast, and the input steps in the middle of its phase 2 as in mode L:
* +0.6 V from cycle 289, +0.35 V from cycle 337 to the end of cycle 496
.param tover_h={tchange + 127.75*tfast}
.param tback_h={tchange + 175.75*tfast}
.param tstop={tchange + 336*tfast}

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

* input, 1 kohm per side, 2 ns steps
vinp_src vinp_s 0 pwl(0 {0.9 + vin1/2} {tover} {0.9 + vin1/2} {tover + 2n} {0.9 + vin2/2}
+ {tback} {0.9 + vin2/2} {tback + 2n} {0.9 + vin3/2}
+ {tover_h} {0.9 + vin3/2} {tover_h + 2n} {0.9 + vin4/2}
+ {tback_h} {0.9 + vin4/2} {tback_h + 2n} {0.9 + vin5/2})
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pwl(0 {0.9 - vin1/2} {tover} {0.9 - vin1/2} {tover + 2n} {0.9 - vin2/2}
+ {tback} {0.9 - vin2/2} {tback + 2n} {0.9 - vin3/2}
+ {tover_h} {0.9 - vin3/2} {tover_h + 2n} {0.9 - vin4/2}
+ {tback_h} {0.9 - vin4/2} {tback_h + 2n} {0.9 - vin5/2})
rinn vinn_s vinn 1k

* clock, 165 pulses at 256 kHz (five while rst is high, then cycles 1 to 160) and then 1.024 MHz, through 50 ohm with 2 ns edges
vclkl clk_s clk_h pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2 - 2n} {tclk} 165)
vclkh clk_h 0 pulse(0 {vdd} {tchange} 2n 2n {tfast/2 - 2n} {tfast})
rclk clk_s clk 50

* mode rises with the first mode-H clock edge, so that cycle 160 ends whole at the old bias and every mode-H cycle
* runs at the new one
vmode mode_s 0 pwl(0 0 {tchange} 0 {tchange + 2n} {vdd})
rmode mode_s mode 50
* the choppers rest in their direct state
vchop chop_s 0 0
rchop chop_s chop 50
vrst rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst + 2n} 0)
rrst rst_s rst 50
cbit bit 0 10f

* adverse cmfb charge at power-up, as for a positive input in the modulator deck
.ic v(xdut.cmfb1)={vdd} v(xdut.cmfb2)=0

* gear and tolerances as in the modulator deck, with the step limit of mode H throughout
.options method=gear klu reltol=1e-4 trtol=70
.tran {tfast/400} {tstop} 0 {tfast/100}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(rst) v(mode) v(bit) v(vdd) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
rusage all
inventory
wrdata stress.dat v(clk) v(rst) v(mode) v(bit) v(vdd) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
