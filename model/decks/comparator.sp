gwasd2 model parameters, comparator trip points
.include @HEADER@
.include @NETLIST@

* a 100 ns cycle, p1 high in its first half; the decision is on the fall of p1
.param period=@PERIOD@
.param ramp_cycles=50
.param span=1m

vdd vdd 0 {vdd}
vp1 p1 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
vp2d p2d 0 pulse(0 {vdd} {period/2+5n} 1n 1n {period/2-12n} {period})
vrst rst 0 0

* input ramps up over ramp_cycles cycles, then down, about vcm through 1 kohm per side
vdiff diff 0 pwl(0 {-span} {period} {-span} {(ramp_cycles+1)*period} {span} {(2*ramp_cycles+1)*period} {-span})
binp inp_source 0 v = 0.9 + 0.5*v(diff)
binn inn_source 0 v = 0.9 - 0.5*v(diff)
rinp inp_source inp 1k
rinn inn_source inn 1k

xcomparator vdd 0 inp inn p1 p2d rst dp dpb dn dnb bit gwasd2_comparator
.nodeset v(bit)=0 v(xcomparator.bitb)={vdd}

* dac gate and output loads, from the gating stage's sizing
cdp dp 0 50f
cdn dn 0 50f
cdpb dpb 0 140f
cdnb dnb 0 140f
cbit bit 0 20f

* tight tolerances, so that decisions near the trip point are the circuit's and not the solver's
.options reltol=1e-6 vntol=1e-8 abstol=1e-14
.tran 0.2n {(2*ramp_cycles+2)*period} 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(p1) v(diff) v(bit) v(vdd)
run
rusage all
inventory
linearize v(p1) v(diff) v(bit) v(vdd)
wrdata @OUT@ v(p1) v(diff) v(bit) v(vdd)
.endc
.end
