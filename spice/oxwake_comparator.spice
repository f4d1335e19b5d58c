* Oxwake comparator, preamplifier and StrongARM latch

.subckt oxwake_comparator bb_out vth clk ib_cmp data_out vdd vss

* buffer the clock
* Minimum devices keep the buffer's own power small.
xbuf1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input isolation
* The preamplifier's gates take the place of the former hold capacitors
* behind the same 250 kohm, so the OTA sees no more load than before.
xiso_bb bb_out in_bb vss sky130_fd_pr__res_high_po w=0.35 l=250
xiso_th vth in_th vss sky130_fd_pr__res_high_po w=0.35 l=250

* preamplifier pair
* Five units a side for matching, 3.356 mV um over sqrt(80 um2) is 0.38 mV
* a side. The tail is ib_cmp, sunk by the bias block.
xpbb1 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbb2 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbb3 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbb4 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbb5 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpth1 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpth2 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpth3 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpth4 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpth5 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The tail carries no capacitor of its own. After a one it has to fall back by
* the excursion that bb_out gave it, at ib_cmp's slew, and 0.4 pF there kept
* the decisions at one for a bit after each one.

* replica units
* One unit on each input carries a fixed share of the tail whatever the
* input difference, and sets the loads' current through xref. They have no
* cascode, so their current starts the cascode bias at power-up, which would
* otherwise leave the whole preamplifier off.
xpbbr rep in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpthr rep in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes
* They keep the latch's kick on pre_n and pre_p off the pair's drains.
xcbb pre_n casc dbb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcth pre_p casc dth vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias
* A narrow, long diode on the tail puts casc about 0.12 V more above the
* pair's sources than the cascodes' own gate drive, so the pair keeps its
* drain margin at every corner.
xcasrc casc rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcasdio casc casc ib_cmp vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loads
* Two units of xref on each side carry 80% of a branch, and the diode the
* rest, which sets the gain. The units are long so that their current
* matches, because in weak inversion their mismatch reaches the input
* almost one to one.
xref rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlnn1 pre_n rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlnn2 pre_n rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlnp1 pre_p rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlnp2 pre_p rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xdn pre_n pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdp pre_p pre_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* equalize the preamplifier after each decision
* Whichever of s and r rises with the decision shorts pre_p to pre_n until
* the precharge, so the latch's kick and the last decision leave no
* difference there, and the preamplifier builds each new one from zero over
* the half clock before the rising edge.
xeqs pre_p s pre_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqr pre_p r pre_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch tail
xtail tail clki vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch input pair
* pre_p rises with bb_out, so it drives the side that sets data_out.
xin1 p1 pre_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 p2 pre_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch
xlat1n o1 o2 p1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlat2n o2 o1 p2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlat1p o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xlat2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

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
* The latch nodes and the clock take the loads that a compact drawing of
* the former latch extracted, and the preamplifier's outputs an estimate.
cw_p1 p1 vss 13f
cw_p2 p2 vss 13f
cw_o1 o1 vss 13f
cw_o2 o2 vss 13f
cw_clki clki vss 25f
cw_pre_n pre_n vss 5f
cw_pre_p pre_p vss 5f
cw_s s vss 0.5f
cw_r r vss 0.5f
cw_q q vss 0.5f
cw_qb qb vss 0.5f

.ends oxwake_comparator
