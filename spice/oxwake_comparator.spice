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
* Seven units a side for matching, 3.356 mV um over sqrt(80 um2) is 0.38 mV
* a side. Length 4 rather than 8 at the same area leaves less channel charge
* to rebuild when a side that a large input switched off turns back on. The
* tail is ib_cmp, sunk by the bias block, and carries no capacitor, so it can
* come back down within a clock after it has followed in_bb up.
xpbb1 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpbb2 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpbb3 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpbb4 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpbb5 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpbb6 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpbb7 dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpth1 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpth2 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpth3 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpth4 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpth5 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpth6 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpth7 dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3

* replica units
* One unit on each input carries a fixed share of the tail whatever the
* input difference, and sets the loads' current through xref. Their current
* also starts the loads and the cascode bias at power-up. A vdd ramp faster
* than about 100 us leaves rep near vdd, and the replica's few nanoamperes
* take 45 to 80 us to pull it down (tt to ss_cold after a 10 us ramp), so
* the first decisions after such a ramp are wrong.
xpbbr rep in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xpthr rep in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2.86 l=4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3

* cascodes
* They keep the latch's kick on pre_n and pre_p off the pair's drains. Narrow
* and 1 um long, so their gate drive keeps the pair's drains 0.2 to 0.25 V
* above the tail under the follower's casc and still leaves the cascodes
* about 0.15 V of drain margin at ss_cold.
xcbb pre_n casc dbb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcth pre_p casc dth vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode bias
* A pfet follower on the tail holds casc a pfet's Vsg above the tail in both
* directions and returns its current to vss. A diode from casc into the tail
* would dump casc's charge into the tail after a one and starve the pair for
* a microsecond. xcasrc is a copy of xref, and the follower is minimum width
* so that its gate adds little to the tail.
xcasrc casc rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcasfol vss ib_cmp casc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drain clamps
* The drain of a side that a large input holds off drifts up with casc, and
* when that side turns back on its channel charge lifts the drain further and
* keeps its cascode off for a microsecond. A minimum diode into the tail
* pulls such a drain down to a threshold above the tail, and leaks under
* 10 pA at balance, where the drains sit 0.2 to 0.25 V above the tail.
xclbb dbb dbb ib_cmp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclth dth dth ib_cmp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loads
* Three units of xref on each side carry about 87% of a branch, and the diode
* the rest, which sets the gain. The units are long so that their current
* matches, because in weak inversion their mismatch reaches the input
* almost one to one.
xref rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlnn1 pre_n rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlnn2 pre_n rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlnn3 pre_n rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlnp1 pre_p rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlnp2 pre_p rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xlnp3 pre_p rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
xdn pre_n pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdp pre_p pre_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* equalize the preamplifier after each decision
* Whichever of s and r rises with the decision shorts pre_p to pre_n until
* the precharge, so the latch's kick and the last decision leave no
* difference there, and the preamplifier builds each new one from zero over
* the half clock before the rising edge. Each nfet has a pfet beside it on
* the latch node that falls with the decision, because pre_p and pre_n sit
* near vdd - 0.8 V, where the nfets alone left 0.26 V between them at ss_cold
* and a one's difference at ff_hot.
xeqs pre_p s pre_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqr pre_p r pre_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqsp pre_p o1 pre_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqrp pre_p o2 pre_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
