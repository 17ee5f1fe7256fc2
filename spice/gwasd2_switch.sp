* gwasd2_switch: unit transmission gate for nodes between 0.7 and 1.1 V
.subckt gwasd2_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, a standard nfet is nearly off at 0.9 V, 1.71 V, -20 C; carries the low end
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries mid-rail, where the nfet is over 50 kohm at ss_cold; 4 um keeps the unit near 5 kohm
.ends
