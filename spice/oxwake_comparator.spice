* Oxwake StrongARM comparator

.subckt oxwake_comparator bb_out vth clk data_out vdd vss

* buffer the clock
* Minimum devices keep the buffer inside the comparator's 0.5 uW share.
xbuf1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The second stage drives the tail, the four reset gates and the kick
* cancellation.
xbuf2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input isolation
* Each input sees 250 kohm and about 50 fF (11.9 MHz, AC of the pair alone at
* tt), and both inputs see the same network. It spreads the 1 ns kick that the
* pair and its cancellation leave on in_bb at each clock edge (185 mV rising,
* 42 mV falling) into 11 mV and 16 mV at bb_out, and the OTA's loop brings
* bb_out back within 1 mV of rest by the next edge (extracted core, tt, code 17,
* receiver without carrier).
xiso_bb bb_out in_bb vss sky130_fd_pr__res_high_po w=0.35 l=250
xiso_th vth in_th vss sky130_fd_pr__res_high_po w=0.35 l=250
xhold_bb in_bb vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xhold_th in_th vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* tail
* A narrow tail slows the integration, so the input pair sets the decision.
xtail tail clki vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair
* 6 um2 each gives 1.4 mV of threshold mismatch a device from the kit's
* nfet_01v8 coefficient (3.36 mV um, model). With the latch the sigma is
* 2.4 mV (schematic, benches/comparator.sp, 30 samples at tt).
xin1 p1 in_bb tail vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 p2 in_th tail vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* kick cancellation
* The input pair's channel forms when the tail turns on and vanishes at
* precharge, which pulled its gate charge out of each input at every rising
* clock edge and gave it back at every falling one. bb_out then moved by up to
* 160 mV at ff_hot, and its tail through the summing node and det_out moved
* bb_out by -27 mV at the next decision (-15 mV at tt). A device of the pair's size on each input,
* its channel driven by clki, forms its channel when the pair's vanishes and
* the reverse, so the inputs keep their charge. The clock then moves bb_out
* at the decisions by about 1 mV at tt and ff_hot (schematic, receiver without
* carrier), for 0.12 uW of clock power (benches/comparator.sp at tt).
xkbb clki in_bb clki vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkth clki in_th clki vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
* Latch nfets are longer than minimum to keep their offset share small.
xlat1n o1 o2 p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat2n o2 o1 p2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat1p o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlat2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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
