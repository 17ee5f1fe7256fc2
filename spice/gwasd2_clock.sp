* gwasd2_clock: non-overlapping two-phase clock generator
.subckt gwasd2_clock vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db

* input buffer
xclk_bar_n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock input, small load on the 50 ohm source
xclk_bar_p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nfet for equal edges
xclk_buf_n clk_buf clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one nor input
xclk_buf_p clk_buf clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nfet for equal edges

* phase 1 request: nor3(clk_bar, p2d, p2d_on)
xreq1_na req1 clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
xreq1_nb req1 p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
xreq1_nc req1 p2d_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
xreq1_pa req1_pa clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ three in series, 3x
xreq1_pb req1_pb p2d req1_pa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ three in series, 3x
xreq1_pc req1 p2d_on req1_pb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ three in series, 3x

* phase 2 request: nor3(clk_buf, p1d, p1d_on)
xreq2_na req2 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
xreq2_nb req2 p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
xreq2_nc req2 p1d_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
xreq2_pa req2_pa clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ three in series, 3x
xreq2_pb req2_pb p1d req2_pa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ three in series, 3x
xreq2_pc req2 p1d_on req2_pb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ three in series, 3x

* the requests wait for the delayed complements too, so the pfet halves of the switches are off as well
xp1d_on_n p1d_on p1db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only
xp1d_on_p p1d_on p1db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback only
xp2d_on_n p2d_on p2db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only
xp2d_on_p p2d_on p2db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback only

* dead-time delay, phase 1
xdead1_n1 dead1_a req1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the dead time
xdead1_p1 dead1_a req1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the dead time
xdead1_n2 dead1_b dead1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the dead time
xdead1_p2 dead1_b dead1_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the dead time
xdead1_n3 dead1_c dead1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the dead time
xdead1_p3 dead1_c dead1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the dead time
xdead1_n4 phase1 dead1_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the dead time
xdead1_p4 phase1 dead1_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the dead time

* dead-time delay, phase 2
xdead2_n1 dead2_a req2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the dead time
xdead2_p1 dead2_a req2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the dead time
xdead2_n2 dead2_b dead2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the dead time
xdead2_p2 dead2_b dead2_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the dead time
xdead2_n3 dead2_c dead2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the dead time
xdead2_p3 dead2_c dead2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the dead time
xdead2_n4 phase2 dead2_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the dead time
xdead2_p4 phase2 dead2_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the dead time

* bottom-plate lag, phase 1
xlag1_n1 lag1_a phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the lag
xlag1_p1 lag1_a phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the lag
xlag1_n2 phase1d lag1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the lag
xlag1_p2 phase1d lag1_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the lag

* bottom-plate lag, phase 2
xlag2_n1 lag2_a phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the lag
xlag2_p1 lag2_a phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the lag
xlag2_n2 phase2d lag2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the lag
xlag2_p2 phase2d lag2_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the lag

* output drivers, phase 1
xp1_sharp_n p1_sharp phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the slow delay-line edge
xp1_sharp_p p1_sharp phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores the slow delay-line edge
xp1_n p1 p1_sharp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 switch nfet gates and wire, about 60 fF
xp1_p p1 p1_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nfet for equal edges
xp1b_mid_n p1b_mid p1_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xp1b_mid_p p1b_mid p1_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xp1b_n p1b p1b_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 12 switch pfet gates and wire, about 200 fF
xp1b_p p1b p1b_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x nfet for equal edges

xp1d_sharp_n p1d_sharp phase1d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the slow delay-line edge
xp1d_sharp_p p1d_sharp phase1d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores the slow delay-line edge
xp1d_n p1d p1d_sharp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 switch nfet gates, feedback and wire, about 50 fF
xp1d_p p1d p1d_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x nfet for equal edges
xp1db_mid_n p1db_mid p1d_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xp1db_mid_p p1db_mid p1d_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xp1db_n p1db p1db_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 switch pfet gates and wire, about 140 fF
xp1db_p p1db p1db_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nfet for equal edges

* output drivers, phase 2
xp2_sharp_n p2_sharp phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the slow delay-line edge
xp2_sharp_p p2_sharp phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores the slow delay-line edge
xp2_n p2 p2_sharp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 switch nfet gates and wire, about 60 fF
xp2_p p2 p2_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nfet for equal edges
xp2b_mid_n p2b_mid p2_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xp2b_mid_p p2b_mid p2_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xp2b_n p2b p2b_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 12 switch pfet gates and wire, about 200 fF
xp2b_p p2b p2b_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x nfet for equal edges

xp2d_sharp_n p2d_sharp phase2d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the slow delay-line edge
xp2d_sharp_p p2d_sharp phase2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores the slow delay-line edge
xp2d_n p2d p2d_sharp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 switch nfet gates, comparator gating, feedback and wire, about 70 fF
xp2d_p p2d p2d_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x nfet for equal edges
xp2db_mid_n p2db_mid p2d_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xp2db_mid_p p2db_mid p2d_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xp2db_n p2db p2db_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 switch pfet gates and wire, about 140 fF
xp2db_p p2db p2db_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nfet for equal edges

* wire loads
cw_req1 req1 vss 5f $ nor output to delay line
cw_req2 req2 vss 5f $ nor output to delay line
cw_p1d_fb p1d vss 5f $ feedback route to the phase 2 nor
cw_p2d_fb p2d vss 5f $ feedback route to the phase 1 nor
.ends
