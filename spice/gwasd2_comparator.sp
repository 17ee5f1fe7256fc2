* gwasd2_comparator: strongarm latch, nand sr latch and dac gating
.subckt gwasd2_comparator vdd vss inp inn p1 p2d rst dp dpb dn dnb bit

* evaluate clock
xeval_n eval p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four reset gates, about 30 fF
xeval_p eval p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nfet for equal edges

* strongarm
xtail tail eval vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide so the pair sees nearly full gate drive at 0.65 V input
xin_p drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 4.2 um2, because its channel charge kicks x2 at evaluation; lvt for speed at 0.65 V input (w = 8, l = 0.5 was 0.2 ns slower there)
xin_n drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 4.2 um2, because its channel charge kicks x2 at evaluation; lvt for speed at 0.65 V input (w = 8, l = 0.5 was 0.2 ns slower there)
xlatch_np out_n out_p drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm
xlatch_nn out_p out_n drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm
xlatch_pp out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the losing side to vdd, small to keep the latch nodes light
xlatch_pn out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the losing side to vdd, small to keep the latch nodes light

* reset
xreset_op out_p eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets in well under a phase
xreset_on out_n eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets in well under a phase
xreset_dp drain_p eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the pair drains so no memory is left
xreset_dn drain_n eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the pair drains so no memory is left

* latch node buffers
* the sr latch is not loaded on the strongarm directly, because its input capacitance depends on
* the stored bit and gives a hysteresis of many times 10 uV; these inverters see equal states
xbuf_set1_n set_high out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the latch node
xbuf_set1_p set_high out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x nfet, so it trips early as the latch node falls
xbuf_clr1_n clr_high out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the latch node
xbuf_clr1_p clr_high out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x nfet, so it trips early as the latch node falls
xbuf_set2_n set_low set_high vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one nand input
xbuf_set2_p set_low set_high vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nfet for equal edges
xbuf_clr2_n clr_low clr_high vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one nand input
xbuf_clr2_p clr_low clr_high vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nfet for equal edges

* sr latch
xset_na set_mid set_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xset_nb bit bitb set_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xset_pa bit set_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives bit and the gating logic
xset_pb bit bitb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives bit and the gating logic
xclr_na clr_mid clr_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xclr_nb bitb bit clr_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xclr_pa bitb clr_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the other nand and the select gate
xclr_pb bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the other nand and the select gate

* reset forces y = +1
xrstb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xrstb_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
xsel_na sel_mid bitb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xsel_nb sel rstb sel_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xsel_pa sel bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates
xsel_pb sel rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates
xselb_n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one nand input
xselb_p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet for equal edges

* dac gates, positive
xdpb_na dpb_mid p2d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 8 switch pfet gates and wire
xdpb_nb dpb sel dpb_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 8 switch pfet gates and wire
xdpb_pa dpb p2d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 switch pfet gates and wire, about 140 fF
xdpb_pb dpb sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 switch pfet gates and wire, about 140 fF
xdp_n dp dpb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 switch nfet gates and wire, about 50 fF
xdp_p dp dpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x nfet for equal edges

* dac gates, negative
xdnb_na dnb_mid p2d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 8 switch pfet gates and wire
xdnb_nb dnb selb dnb_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 8 switch pfet gates and wire
xdnb_pa dnb p2d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 switch pfet gates and wire, about 140 fF
xdnb_pb dnb selb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 switch pfet gates and wire, about 140 fF
xdn_n dn dnb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 switch nfet gates and wire, about 50 fF
xdn_p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x nfet for equal edges

* wire loads
cw_out_p out_p vss 3f $ latch node to the sr latch
cw_out_n out_n vss 3f $ latch node to the sr latch
cw_bit bit vss 5f $ latch to gating and output pin
.ends
