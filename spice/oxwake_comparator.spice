* Oxwake StrongARM comparator

.subckt oxwake_comparator bb_out vth clk ib_cmp data_out vdd vss

* buffer the clock
* Minimum devices keep the buffer's own power small. clki still switches in
* about 1 ns under the larger cancellation (ff_hot).
xbuf1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The second stage drives the tail, the four reset gates and the kick
* cancellation.
xbuf2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input isolation
* Both inputs see the same network, 250 kohm into a hold capacitor scaled with
* the pair's area (pole at 2.0 MHz, AC of the comparator alone at tt), so the
* 1 ns kick of each clock edge has decayed by the next decision. Capacitors of
* 10.4 um a side cut the kick's peaks at bb_out to +17 and -22 mV but left
* bb_out - vref at -4.9 to -2.9 mV at the counted decisions, because the
* slower network was still settling (code_step_16 at ff_hot, code 21).
xiso_bb bb_out in_bb vss sky130_fd_pr__res_high_po w=0.35 l=250
xiso_th vth in_th vss sky130_fd_pr__res_high_po w=0.35 l=250
xhold_bb in_bb vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xhold_th in_th vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3

* tail
* A narrow tail slows the integration, so the input pair sets the decision.
xtail tail clki vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair
* Threshold mismatch is the kit's only mismatch term for nfet_01v8, 3.36 mV um
* over sqrt(w l), so 18 um2 gives 0.81 mV a device (model), three times the
* first pair's area. With the latch the offset's 3 sigma about the mean is
* -3.5 and +3.3 mV at ff_hot, -3.4 and +2.8 mV at tt and -3.1 and +2.5 mV at
* ss_cold (schematic, benches/comparator.sp, 30 samples a corner).
xin1 p1 in_bb tail vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin2 p2 in_th tail vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* kick cancellation
* The input pair's channel forms when the tail turns on and vanishes at
* precharge, which pulled its gate charge out of each input at every rising
* clock edge and gave it back at every falling one. bb_out then moved by up to
* 160 mV at ff_hot, and its tail through the summing node and det_out moved
* bb_out by -27 mV at the next decision (-15 mV at tt). A device of the pair's
* size on each input, its channel driven by clki, forms its channel when the
* pair's vanishes and the reverse, so the inputs keep their charge. bb_out then
* moves by +21 mV at the rising edges and -27 mV at the falling ones (+12 and
* -20 mV with the first pair), and bb_out - vref is -3.9 to -1.3 mV at the
* counted decisions (+2.5 to +3.5 mV), in code_step_16 at ff_hot, code 21,
* read at 10 ns, with the nfet_01v8 detector and the OTA before its reference
* cascodes. The same bench gives -4.1 to -3.2 mV at tt and -4.7 to -4.1 mV at
* ss_cold, where the falling edge's tail is still settling. The cancellation
* takes 0.30 of the comparator's 0.72 uW at tt (benches/comparator.sp without
* mismatch, with and without these devices).
xkbb clki in_bb clki vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xkth clki in_th clki vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled latch
* The latch has four times its first area, in width at l = 0.5, to keep its
* offset share small. At l = 1 it regenerated so slowly that both of its nodes
* fell under the isolating inverters' threshold near balance, and data_out
* pulsed for under 1 ns at the rising edges (doc/failures.rst).
xlat1n o1 o2 p1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlat2n o2 o1 p2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlat1p o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xlat2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* precharge while clk is low
xrst1 o1 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst2 o2 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst3 p1 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst4 p2 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isolate the latch outputs
* Equal inverters give o1 and o2 the same load in either latch state, and
* they fire only once a latch node has fallen well past vdd/2.
xiso1p s o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso1n s o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso2p r o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso2n r o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR SR latch, s high sets q
xnr1pa nr1 r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr1pb q qb nr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr1na q r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr1nb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2pa nr2 s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2pb qb q nr2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2na qb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2nb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
xoutp data_out qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutn data_out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
cw_p1 p1 vss 1f
cw_p2 p2 vss 1f
cw_o1 o1 vss 1f
cw_o2 o2 vss 1f
cw_clki clki vss 1f
cw_s s vss 0.5f
cw_r r vss 0.5f
cw_q q vss 0.5f
cw_qb qb vss 0.5f

.ends oxwake_comparator
