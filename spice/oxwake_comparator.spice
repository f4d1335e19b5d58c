* Oxwake StrongARM comparator

.subckt oxwake_comparator bb_out vth clk data_out vdd vss

* buffer the clock
* Minimum devices keep the buffer's own power small.
xbuf1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The second stage drives the tail switch, the four precharge gates and the
* kick cancellation.
xbuf2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input isolation
* Both inputs see the same network, 250 kohm into a hold capacitor, so the
* kick of each clock edge has decayed by the next decision. Capacitors of
* 10.4 um a side cut the kick's peaks at bb_out but left bb_out - vref at
* -4.9 to -2.9 mV at the counted decisions, because the slower network was
* still settling (code_step_16 at ff_hot, code 21).
xiso_bb bb_out in_bb vss sky130_fd_pr__res_high_po w=0.35 l=250
xiso_th vth in_th vss sky130_fd_pr__res_high_po w=0.35 l=250
xhold_bb in_bb vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xhold_th in_th vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3

* tail into a reservoir, emptied while clk is low
* The pair's current charges the reservoir until the pair's sources sit about a
* threshold under its gates, so little channel charge is left at the end of a
* decision and the supply gives only the charge that the reservoir took. At
* 14.5 um the low latch node still ends at 0.32 to 0.53 V at ss_cold with 26 fF
* on o1 and o2, under the isolating inverters' threshold. The size also sets
* the pair's channel at the falling edge and with it the kick's balance: 14 and
* 15 um put bb_out - vref at -4.6 and +5.9 mV at the counted decisions of
* code_step_1 at ff_hot.
xtail tail clki res vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xres res vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xempty res clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* The kit's only mismatch term for nfet_01v8 is the threshold's, 3.36 mV um
* over sqrt(w l), so six units of 2.5/3 a side give 0.50 mV a device. Each unit
* is its own instance so that it draws its own mismatch, and the units and
* the cancellation's are drawn in one array.
xin1 p1 in_bb tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin1_2 p1 in_bb tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin1_3 p1 in_bb tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin1_4 p1 in_bb tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin1_5 p1 in_bb tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin1_6 p1 in_bb tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin2 p2 in_th tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin2_2 p2 in_th tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin2_3 p2 in_th tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin2_4 p2 in_th tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin2_5 p2 in_th tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin2_6 p2 in_th tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* kick cancellation
* The pair's channel forms at the rising edge and the reservoir drains most of
* it before the falling one. One unit of the pair on each input, source and
* drain on clki, forms its channel when the pair's vanishes, so the inputs
* keep their charge. One unit in six balances the falling edge, which sets
* bb_out at the next decision through the OTA's recovery.
xkbb clki in_bb clki vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xkth clki in_th clki vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cross-coupled latch
* l = 0.5 keeps the latch fast enough that no node lingers at the isolating
* inverters' threshold near balance. Half the former width leaves less
* charge for the reservoir to take from o1 and o2.
xlat1n o1 o2 p1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat2n o2 o1 p2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat1p o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlat2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* precharge while clk is low
xrst1 o1 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst2 o2 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst3 p1 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst4 p2 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isolate the latch outputs
* Equal inverters give o1 and o2 the same load in either latch state. At
* l = 0.5 their crowbar current stays small while the low latch node settles.
xiso1p s o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso1n s o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso2p r o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiso2n r o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* estimated wire loads
* o1, o2, p1, p2, tail and clki carry the compact drawing's extracted wiring.
cw_p1 p1 vss 13f
cw_p2 p2 vss 13f
cw_o1 o1 vss 13f
cw_o2 o2 vss 13f
cw_tail tail vss 20f
cw_clki clki vss 25f
cw_s s vss 0.5f
cw_r r vss 0.5f
cw_q q vss 0.5f
cw_qb qb vss 0.5f

.ends oxwake_comparator
