* gwasd2_ota1: folded-cascode first ota with switched-capacitor cmfb
.subckt gwasd2_ota1 vdd vss inp inn outp outn vcm cmfb p1 p1b p2 p2b ib

* bias from ib
* unit pmos of every mirror, wide for a low saturation voltage at 1.71 V and -20 C
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* four units of tail, eight fingers of 16 um as drawn
xpt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
* unit source into the cmfb reference diode
xpr vbref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* replica of a folding source at a third of its current, under a copy of the cascode
* the cascode carries one unit like the real ones, so the replica's drain sits at the folding-node voltage
* and vbref is the gate voltage that the folding sources need
xnr vbx vbref vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=6 ad=0.774 as=0.774 pd=5.92 ps=5.92
xncr vbref ncas vbx vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit source into the nmos cascode bias
xpn ncas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* long and narrow so ncas leaves the folding sources a saturation voltage
xnb ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.189 as=0.189 pd=1.88 ps=1.88
* sink for the pmos cascode bias, same as the replica
xnp pcas vbref vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=6 ad=0.774 as=0.774 pd=5.92 ps=5.92
* a quarter of the cascode w/l so pcas leaves the pmos sources a saturation voltage
xpb pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 240 um2 each, wide for weak inversion, well tied to the tail
* 24 fingers of 10 um as drawn, since the lvt bins select on the finger width and split at 7 um
xp1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xp2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* folding sources
* 48 um2 each for flicker, long for a low gm against the pair
* three separate units of the replica's width, since a narrower device needs some 20 mV more gate drive
xn1 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=8.01 l=6 nf=3 ad=2.323 as=2.323 pd=17.76 ps=17.76
xn2 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=8.01 l=6 nf=3 ad=2.323 as=2.323 pd=17.76 ps=17.76

* nmos cascodes
* short for a high folding-node pole
xnc1 outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc2 outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascodes and sources
* l of 2 for output resistance on the pmos side
xpc1 outn pcas srcn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpc2 outp pcas srcp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* one unit each
xps1 srcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xps2 srcp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* cmfb sense
xcsp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcsn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* cmfb refresh, reference in phase 1 and across the sense caps in phase 2
* minimum gates on the vbref and cmfb side, because a unit switch's charge at the phase edges
* held the output common mode up to 45 mV low through phase 1 at ff_hot
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=5.00 l=5.00
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=5.00 l=5.00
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

.ends gwasd2_ota1
