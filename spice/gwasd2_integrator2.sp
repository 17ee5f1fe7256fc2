.subckt gwasd2_integrator2 vdd vss x1p x1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst ib cmfb outp outn
xota vdd vss sump sumn outp outn vcm cmfb p1 p1b p2 p2b ib gwasd2_ota2

* x1 sampling on c_i2
* unit switches, since 0.4 pF settles through them in a few ns
xsinp x1p botp p2d p2db vdd vss gwasd2_switch
xsinn x1n botn p2d p2db vdd vss gwasd2_switch
xsbcmp botp vcm p1d p1db vdd vss gwasd2_switch
xsbcmn botn vcm p1d p1db vdd vss gwasd2_switch

* reference on c_i3
* unit switches like the sampling ones
* cross-coupled: a bit of 1 puts vrefn on the positive side, so this path subtracts as the first does
xsrefnp bot3p vrefn dp dpb vdd vss gwasd2_switch
xsrefpp bot3p vrefp dn dnb vdd vss gwasd2_switch
xsrefpn bot3n vrefp dp dpb vdd vss gwasd2_switch
xsrefnn bot3n vrefn dn dnb vdd vss gwasd2_switch
xsb3cmp bot3p vcm p1d p1db vdd vss gwasd2_switch
xsb3cmn bot3n vcm p1d p1db vdd vss gwasd2_switch

* shared top plates of c_i2 and c_i3
* unit switches, ron x 0.56 pF is about 1 ns
xstcmp topp vcm p2 p2b vdd vss gwasd2_switch
xstcmn topn vcm p2 p2b vdd vss gwasd2_switch
xssump topp sumn p1 p1b vdd vss gwasd2_switch
xssumn topn sump p1 p1b vdd vss gwasd2_switch

* c_i2, 40 fF units (4.32 um drawn, 4.47 um with the edge term), 10 per side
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

* c_i3, 4 units per side for G3 = C_I3 / C_I2 = 0.4
xci3p0 topp bot3p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3p1 topp bot3p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3p2 topp bot3p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3p3 topp bot3p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3n0 topn bot3n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3n1 topn bot3n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3n2 topn bot3n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci3n3 topn bot3n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* c_f2, 25 units per side for G2 = C_I2 / C_F2 = 0.4
xcfp0 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp8 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp9 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp10 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp11 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp12 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp13 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp14 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp15 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp16 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp17 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp18 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp19 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp20 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp21 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp22 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp23 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfp24 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn0 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn1 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn2 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn3 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn4 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn5 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn6 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn7 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn8 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn9 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn10 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn11 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn12 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn13 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn14 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn15 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn16 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn17 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn18 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn19 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn20 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn21 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn22 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn23 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcfn24 sump outn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* reset across c_f2
* unit switches as in the first integrator
xsrstp sumn outp rst rstb vdd vss gwasd2_switch
xsrstn sump outn rst rstb vdd vss gwasd2_switch

* reset complement
* minimum inverter, it drives only the reset switch gates
xrstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet twice the nfet for balanced edges
xrstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* output hold caps, 10 units per side
* the comparator's kickback and the charge dump at the start of phase 1 kicked the outputs by up to
* 0.19 V, because their only other load is c_f2 to a floating summing node
xchp0 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp5 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp6 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp7 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp8 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchp9 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn0 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn3 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn4 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn5 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn6 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn7 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn8 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xchn9 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* wire loads
cw_sump sump vss 15f
cw_sumn sumn vss 15f
* outputs run to the comparator
cw_outp outp vss 20f
cw_outn outn vss 20f
.ends gwasd2_integrator2
