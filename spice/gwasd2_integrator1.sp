.subckt gwasd2_integrator1 vdd vss vinp vinn vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst ib cmfb outp outn cid cidb cix cixb cod codb cox coxb
xota vdd vss ginp ginn ootp ootn vcm cmfb p1 p1b p2 p2b ib gwasd2_ota1

* choppers around OTA1, direct on cid and cod, crossed on cix and cox, each with its own complement
* both swap together inside phase 1, so the feedback around ci1 stays negative; the cmfb senses ootp and ootn,
* OTA1's own outputs, so the common-mode loop does not see the chopping
* the input quad opens before the output quad breaks and closes after it makes, so the summing nodes
* always see ci1 to a driven output
xchin sump sumn ginp ginn cid cidb cix cixb vdd vss gwasd2_chopper
xchout ootp ootn outp outn cod codb cox coxb vdd vss gwasd2_chopper

* input sampling
* unit switches, since (2 ron + 1 kohm) x 1 pF is under 10 ns against 440 ns in mode H
* the positive input charges the inverting summing node, so x1 follows vinp - vinn
xsinp vinp botp p1d p1db vdd vss gwasd2_switch
xscmp topp vcm p1 p1b vdd vss gwasd2_switch
xssump topp sumn p2 p2b vdd vss gwasd2_switch
xsinn vinn botn p1d p1db vdd vss gwasd2_switch
xscmn topn vcm p1 p1b vdd vss gwasd2_switch
xssumn topn sump p2 p2b vdd vss gwasd2_switch

* reference feedback
* unit switches, ron x 1 pF is a few ns
* a bit of 1 puts vrefp on the positive bottom plate, so x1 drops by G1 Vr
xsrefpp botp vrefp dp dpb vdd vss gwasd2_switch
xsrefnp botp vrefn dn dnb vdd vss gwasd2_switch
xsrefpn botn vrefn dp dpb vdd vss gwasd2_switch
xsrefnn botn vrefp dn dnb vdd vss gwasd2_switch

* cs1, top plates toward the summing nodes
* 0.25 pF units, 11.03 um drawn and 11.18 um with the kit's edge term, 4 per side for 1 pF
xcsp0 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn0 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ci1, top plates on the summing nodes
* 10 of the same units per side for G1 = Cs1 / CI1 = 0.4
xcip0 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip8 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip9 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin0 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin5 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin6 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin7 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin8 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin9 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* reset across ci1
* unit switches, ron is far below the OTA output impedance at unity feedback
xsrstp sumn outp rst rstb vdd vss gwasd2_switch
xsrstn sump outn rst rstb vdd vss gwasd2_switch

* reset complement
* minimum inverter, it drives only the reset switch gates
xrstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet twice the nfet for balanced edges
xrstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends gwasd2_integrator1
