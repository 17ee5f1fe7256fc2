* gwasd2_ota2: second ota, the first ota's topology at a quarter of its current
.subckt gwasd2_ota2 vdd vss inp inn outp outn vcm cmfb p1 p1b p2 p2b ib

* bias from ib
* unit pmos of every mirror, a quarter of the first ota's unit
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
* four units of tail
xpt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.7
* unit source into the cmfb reference diode
xpr vbref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
* replica of a folding source at a third of its current, under a copy of the cascode
* the cascode carries one unit like the real ones, so the replica's drain sits at the folding-node voltage
* and vbref is the gate voltage that the folding sources need
xnr vbx vbref vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=6 ad=0.194 as=0.194 pd=1.92 ps=1.92
xncr vbref ncas vbx vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit source into the nmos cascode bias
xpn ncas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
* long and narrow so ncas leaves the folding sources a saturation voltage
xnb ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sink for the pmos cascode bias, same as the replica
xnp pcas vbref vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=6 ad=0.194 as=0.194 pd=1.92 ps=1.92
* a quarter of the cascode w/l so pcas leaves the pmos sources a saturation voltage
xpb pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 20 um2, small for a low input capacitance, since noise and offset here are shaped
xp1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.7
xp2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.7

* folding sources
* 12 um2 each, at the first ota's current density
* three fingers of the replica's width, since a narrower device needs more gate drive
xn1 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=3 ad=0.387 as=0.387 pd=1.83 ps=1.83
xn2 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=3 ad=0.387 as=0.387 pd=1.83 ps=1.83

* nmos cascodes
* short for a high folding-node pole
xnc1 outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc2 outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos cascodes and sources
* l of 2 for output resistance on the pmos side
xpc1 outn pcas srcn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 outp pcas srcp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one unit each
xps1 srcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xps2 srcp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* cmfb sense
xcsp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=5.00 l=5.00
xcsn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=5.00 l=5.00

* cmfb refresh, reference in phase 1 and across the sense caps in phase 2
* minimum gates on the vbref and cmfb side, because the unit switch's charge at the fall of p2
* held the output common mode 28 mV low through phase 1, on top of the comparator's kick
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
xs1 rtp vcm p1 p1b vdd vss gwasd2_switch
xs2n rbp p1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, its channel charge lands on cmfb or the refresh cap
xs2p rbp p1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, carries mid-rail with the nfet
xs3 rtn vcm p1 p1b vdd vss gwasd2_switch
xs4n rbn p1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, its channel charge lands on cmfb or the refresh cap
xs4p rbn p1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, carries mid-rail with the nfet
xs5 rtp outp p2 p2b vdd vss gwasd2_switch
xs6n rbp p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, its channel charge lands on cmfb or the refresh cap
xs6p rbp p2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, carries mid-rail with the nfet
xs7 rtn outn p2 p2b vdd vss gwasd2_switch
xs8n rbn p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, its channel charge lands on cmfb or the refresh cap
xs8p rbn p2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, carries mid-rail with the nfet

* wire loads
* output route to the comparator and cmfb
cw_outp outp vss 10f
cw_outn outn vss 10f
* folding nodes, short
cw_foldp foldp vss 3f
cw_foldn foldn vss 3f
* cmfb node across both folding gates
cw_cmfb cmfb vss 3f
.ends gwasd2_ota2
