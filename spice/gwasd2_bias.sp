* gwasd2_bias: ibias mirrors, 1x or 3x by mode
.subckt gwasd2_bias vdd vss ibias mode ib1 ib2

* reference diode
* 16 um2 unit for matching, 5 uA
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first ota, 2.5 uA always
* half the reference
xn1a ib1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first ota, 5 uA more in mode h
* the reference size again for 5 uA
xn1b ib1 ibias s1b vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* short and wide so the source switch drops a few mV
xs1b s1b mode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second ota, a quarter of the first
* an eighth of the reference
xn2a ib2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* a quarter of the reference
xn2b ib2 ibias s2b vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short switch like the first
xs2b s2b mode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* ibias pin to the diode and both mirror rows
cw_ibias ibias vss 20f
* bias routes to each ota
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
.ends gwasd2_bias
