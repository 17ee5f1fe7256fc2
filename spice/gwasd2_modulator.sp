* gwasd2_modulator: second-order single-bit loop, first integrator non-delaying, second delaying
.subckt gwasd2_modulator vdd vss vinp vinn vrefp vrefn vcm ibias clk mode chop rst bit

* bias and phases
xbias vdd vss ibias mode ib1 ib2 gwasd2_bias
xclock vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db gwasd2_clock
xchop vdd vss p1d p2d rst chop cid cidb cix cixb cod codb cox coxb gwasd2_chop_clock

* loop
xint1 vdd vss vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst ib1 cmfb1 x1p x1n cid cidb cix cixb cod codb cox coxb gwasd2_integrator1
xint2 vdd vss x1p x1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst ib2 cmfb2 x2p x2n gwasd2_integrator2
xcomp vdd vss x2p x2n p1 p2d rst dp dpb dn dnb bit gwasd2_comparator

* routing between blocks, estimated
cw_x1p x1p vss 20f
cw_x1n x1n vss 20f
cw_x2p x2p vss 15f
cw_x2n x2n vss 15f
cw_dp dp vss 20f
cw_dn dn vss 20f
cw_dpb dpb vss 20f
cw_dnb dnb vss 20f
cw_cid cid vss 20f
cw_cidb cidb vss 20f
cw_cix cix vss 20f
cw_cixb cixb vss 20f
cw_cod cod vss 20f
cw_codb codb vss 20f
cw_cox cox vss 20f
cw_coxb coxb vss 20f
.ends gwasd2_modulator
