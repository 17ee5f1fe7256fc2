* shared fixtures of the small-signal decks: ota1_ac, ota2_ac, noise and the model's block decks
* each fixture freezes one phase of an integrator around its ota, with the integrator's own unit
* capacitors and unit switches, so the ota sees the load it has in the loop

.include benches/core_wiring.sp

* references, frozen phases and bias of one fixture
* every fixture has its own, because a shared vcm carried one fixture's cm injection into the others
.subckt fixture_support vdd modes vcm vrefp vrefn p1 p1b p2 p2b rs rsb ib1 ib2 ph1=0 rst=0
vcms vcms 0 0.9
rcm vcms vcm 100
ccm vcm 0 100p
vrps vrps 0 1.1
rrp vrps vrefp 100
crp vrefp 0 100p
vrns vrns 0 0.7
rrn vrns vrefn 100
crn vrefn 0 100p
rmode modes mode 100
vp1 p1 0 {ph1*vdd}
vp1b p1b 0 {(1-ph1)*vdd}
vp2 p2 0 {(1-ph1)*vdd}
vp2b p2b 0 {ph1*vdd}
vrs rs 0 {rst*vdd}
vrsb rsb 0 {(1-rst)*vdd}
iref vdd ibias 5u
xbias vdd 0 ibias mode ib1 ib2 gwasd2_bias
.ends fixture_support

* dc-only servos
* each error passes a 1e12 s low pass, so ac and noise see no servo gain
.subckt dc_servo oxp oxn sp sn vcm cmfb servo=1
bocm ocme 0 v={(v(oxp)+v(oxn))/2-v(vcm)-servo_shift}
rocm ocme ocmf 1g noisy=0
cocm ocmf 0 1k
bocmc ocmc 0 v={0.6+1e4*v(ocmf)}
rocmh ocmc cmfb 1t noisy=0
bsum sume 0 v={servo*((v(sp)+v(sn))/2-v(vcm))}
rsum sume sumf 1g noisy=0
csum sumf 0 1k
bdif dife 0 v={servo*(v(oxp)-v(oxn))}
rdif dife diff 1g noisy=0
cdif diff 0 1k
bsp spc 0 v={0.9-1e4*v(sumf)-100*v(diff)}
bsn snc 0 v={0.9-1e4*v(sumf)+100*v(diff)}
rsph spc sp 1t noisy=0
rsnh snc sn 1t noisy=0
.ends dc_servo

* loop break at the outputs
* the negative side sources are reversed, so both sides inject differentially
.subckt loop_break oxp oxn op on vz=0 iz=0
vzp nnp oxp dc 0 ac {vz/2}
vzn oxn nnn dc 0 ac {vz/2}
izp 0 nnp dc 0 ac {iz/2}
izn nnn 0 dc 0 ac {iz/2}
vmyp nnp op dc 0
vmyn nnn on dc 0
.ends loop_break

* the choppers around ota1, both held direct, with the drawn core's wiring from its extraction
* sp sn summing nodes, gp gn ota1's gates, op on ota1's outputs, xp xn the integrator's outputs
.subckt int1_choppers sp sn gp gn op on xp xn vdd
xchin sp sn gp gn vdd 0 0 vdd vdd 0 gwasd2_chopper
xchout op on xp xn vdd 0 0 vdd vdd 0 gwasd2_chopper
xwiring sp sn gp gn op on xp xn core_wiring
.ends int1_choppers

* first integrator around ota1 (inputs sp sn, outputs op on), with the second integrator's sampling load
* the dac holds a bit of 1 in phase 2 and is open in phase 1
.subckt int1_network sp sn op on vcm vrefp vrefn p1 p1b p2 p2b rs rsb vdd

* input sources at vcm, 1 kohm per side
rinp vinp vcm 1k
rinn vinn vcm 1k

* sampling and reference switches
xsinp vinp botp p1 p1b vdd 0 gwasd2_switch
xscmp topp vcm p1 p1b vdd 0 gwasd2_switch
xssump topp sn p2 p2b vdd 0 gwasd2_switch
xsinn vinn botn p1 p1b vdd 0 gwasd2_switch
xscmn topn vcm p1 p1b vdd 0 gwasd2_switch
xssumn topn sp p2 p2b vdd 0 gwasd2_switch
xsrefpp botp vrefp p2 p2b vdd 0 gwasd2_switch
xsrefnp botp vrefn 0 vdd vdd 0 gwasd2_switch
xsrefpn botn vrefn p2 p2b vdd 0 gwasd2_switch
xsrefnn botn vrefp 0 vdd vdd 0 gwasd2_switch

* cs1 and ci1, 0.25 pF units
xcsp0 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn0 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip0 sn op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip1 sn op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 sn op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip3 sn op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip4 sn op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip5 sn op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip6 sn op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip7 sn op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip8 sn op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip9 sn op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin0 sp on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 sp on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 sp on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 sp on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 sp on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin5 sp on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin6 sp on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin7 sp on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin8 sp on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin9 sp on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* reset across ci1
xsrstp sn op rs rsb vdd 0 gwasd2_switch
xsrstn sp on rs rsb vdd 0 gwasd2_switch

* c_i2 of the second integrator, on x1 in phase 2 and on vcm in phase 1
xlsinp op lbp p2 p2b vdd 0 gwasd2_switch
xlsinn on lbn p2 p2b vdd 0 gwasd2_switch
xlbcmp lbp vcm p1 p1b vdd 0 gwasd2_switch
xlbcmn lbn vcm p1 p1b vdd 0 gwasd2_switch
xltcmp ltp vcm p2 p2b vdd 0 gwasd2_switch
xltcmn ltn vcm p2 p2b vdd 0 gwasd2_switch
xlsump ltp vcm p1 p1b vdd 0 gwasd2_switch
xlsumn ltn vcm p1 p1b vdd 0 gwasd2_switch
xlp0 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xlp1 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xlp2 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xlp3 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xlp4 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xlp5 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xlp6 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xlp7 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xlp8 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xlp9 ltp lbp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xln0 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xln1 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xln2 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xln3 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xln4 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xln5 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xln6 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xln7 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xln8 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xln9 ltn lbn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
.ends int1_network

* second integrator around ota2 (inputs sp sn, outputs op on), with the comparator's input pair
* x1 is taken at vcm, and the dac holds a bit of 1 in phase 2
.subckt int2_network sp sn op on vcm vrefp vrefn p1 p1b p2 p2b rs rsb vdd

* sampling and reference switches
xsinp vcm botp p2 p2b vdd 0 gwasd2_switch
xsinn vcm botn p2 p2b vdd 0 gwasd2_switch
xsbcmp botp vcm p1 p1b vdd 0 gwasd2_switch
xsbcmn botn vcm p1 p1b vdd 0 gwasd2_switch
xsrefnp bot3p vrefn p2 p2b vdd 0 gwasd2_switch
xsrefpp bot3p vrefp 0 vdd vdd 0 gwasd2_switch
xsrefpn bot3n vrefp p2 p2b vdd 0 gwasd2_switch
xsrefnn bot3n vrefn 0 vdd vdd 0 gwasd2_switch
xsb3cmp bot3p vcm p1 p1b vdd 0 gwasd2_switch
xsb3cmn bot3n vcm p1 p1b vdd 0 gwasd2_switch
xstcmp topp vcm p2 p2b vdd 0 gwasd2_switch
xstcmn topn vcm p2 p2b vdd 0 gwasd2_switch
xssump topp sn p1 p1b vdd 0 gwasd2_switch
xssumn topn sp p1 p1b vdd 0 gwasd2_switch

* c_i2, c_i3 and c_f2, 40 fF units
xci2p0 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2p1 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2p2 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2p3 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2p4 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2p5 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2p6 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2p7 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2p8 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2p9 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2n0 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2n1 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2n2 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2n3 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2n4 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2n5 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2n6 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2n7 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2n8 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci2n9 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3p0 topp bot3p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3p1 topp bot3p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3p2 topp bot3p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3p3 topp bot3p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3n0 topn bot3n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3n1 topn bot3n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3n2 topn bot3n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3n3 topn bot3n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp0 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp1 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp2 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp3 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp4 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp5 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp6 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp7 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp8 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp9 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp10 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp11 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp12 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp13 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp14 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp15 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp16 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp17 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp18 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp19 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp20 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp21 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp22 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp23 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp24 sn op sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn0 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn1 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn2 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn3 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn4 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn5 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn6 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn7 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn8 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn9 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn10 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn11 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn12 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn13 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn14 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn15 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn16 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn17 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn18 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn19 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn20 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn21 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn22 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn23 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn24 sp on sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* reset across c_f2
xsrstp sn op rs rsb vdd 0 gwasd2_switch
xsrstn sp on rs rsb vdd 0 gwasd2_switch

* output hold caps
xchp0 op 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp1 op 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp2 op 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp3 op 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp4 op 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp5 op 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp6 op 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp7 op 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp8 op 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp9 op 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn0 on 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn1 on 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn2 on 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn3 on 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn4 on 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn5 on 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn6 on 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn7 on 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn8 on 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn9 on 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* comparator input devices, drains and tail at vdd as in its reset
xgp vdd op vdd 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xgn vdd on vdd 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* wire loads of the undrawn second integrator, its own estimate and the top level's
cw_sp sp 0 15f
cw_sn sn 0 15f
cw_op op 0 35f
cw_on on 0 35f
.ends int2_network

* one loaded ota per loop-gain configuration
* the output break serves the differential loop, the kill caps serve the cm loop
.subckt ota1_fixture vdd modes ph1=0 rst=0 vz=0 iz=0 icm=0 kill=0 servo=1
xsupport vdd modes vcm vrefp vrefn p1 p1b p2 p2b rs rsb ib ib2 fixture_support ph1={ph1} rst={rst}
rib2 vdd ib2 1k
xota vdd 0 gp gn oxp oxn vcm cmfb p1 p1b p2 p2b ib gwasd2_ota1
xbreak oxp oxn op on loop_break vz={vz} iz={iz}
xchop sp sn gp gn op on xp xn vdd int1_choppers
xnet sp sn xp xn vcm vrefp vrefn p1 p1b p2 p2b rs rsb vdd int1_network
xservo oxp oxn sp sn vcm cmfb dc_servo servo={servo}

* cm injection, and output shorts that kill the cm loop
icm 0 cmfb dc 0 ac {icm}
ckp oxp 0 {kill*1k+1e-21}
ckn oxn 0 {kill*1k+1e-21}
.ends ota1_fixture

.subckt ota2_fixture vdd modes ph1=0 rst=0 vz=0 iz=0 icm=0 kill=0 servo=1
xsupport vdd modes vcm vrefp vrefn p1 p1b p2 p2b rs rsb ib1 ib fixture_support ph1={ph1} rst={rst}
rib1 vdd ib1 1k
xota vdd 0 sp sn oxp oxn vcm cmfb p1 p1b p2 p2b ib gwasd2_ota2
xbreak oxp oxn op on loop_break vz={vz} iz={iz}
xnet sp sn op on vcm vrefp vrefn p1 p1b p2 p2b rs rsb vdd int2_network
xservo oxp oxn sp sn vcm cmfb dc_servo servo={servo}

* cm injection, and output shorts that kill the cm loop
icm 0 cmfb dc 0 ac {icm}
ckp oxp 0 {kill*1k+1e-21}
ckn oxn 0 {kill*1k+1e-21}
.ends ota2_fixture

* ota1 with its phase 2 load, servos as in the loop-gain fixtures
.subckt noise_fixture vdd modes
xsupport vdd modes vcm vrefp vrefn p1 p1b p2 p2b rs rsb ib ib2 fixture_support
rib2 vdd ib2 1k

* noise is referred to a source in series with the positive gate
vnin gp cp dc 0 ac 1
xota vdd 0 gp gn oxp oxn vcm cmfb p1 p1b p2 p2b ib gwasd2_ota1
vop oxp op dc 0
von oxn on dc 0
xchop sp sn cp gn op on xp xn vdd int1_choppers
xnet sp sn xp xn vcm vrefp vrefn p1 p1b p2 p2b rs rsb vdd int1_network
xservo oxp oxn sp sn vcm cmfb dc_servo
.ends noise_fixture

* cs1 of one side in its own units, for the corner's mim value
.subckt cs1_units top bot
xcs0 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs3 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends cs1_units
