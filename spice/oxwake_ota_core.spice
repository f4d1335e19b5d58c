* Oxwake OTA core

.subckt oxwake_ota_core inm inp ib_ota out xr tail_gate vdd vss
* tail_gate is a port so that the ota bench can break the common-mode loop
* there. The OTA ties it to xr.
* Headroom at ss_cold (1.62 V, 0 C) with bb_out at rest, schematic, in the
* listening copy of benches/ota.sp:
*   device               across       V
*   xtail  nfet tail     sn           0.27
*   xns    nfet pair     dn - sn      0.24
*   xcn    nfet cascode  out - dn     0.30
*   xcp    pfet cascode  dp - out     0.45
*   xps    pfet pair     sp - dp      0.16
*   xtop   pfet tail     vdd - sp     0.20
*   xnr    nfet, ref     dnr - sn     0.17
*   xcnr   nfet, ref     xr - dnr     0.125
*   xcpr   pfet, ref     dpr - xr     0.59
*   xpr    pfet, ref     sp - dpr     0.26
* bb_out reached 0.57 V above rest under a 30 mV overdrive (benches/ota.sp,
* before the reference-side cascodes).
* benches/ota.sp prints the four cascodes' margins (margin_*_v). xcpr's falls
* to 12 mV at ff_hot, as noted below.

* bias diode for ib_ota
* Long channel so the tail mirror matches without cascodes.
xdiode ib_ota ib_ota vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet tail, 2.6 uA
* W = 18.4 gives 2.65 uA at tt with 2 x 1.26 uA in the pairs, 8% under the
* former 2 x 1.37 uA, so that listening power stays under 10 uW. The ratio
* is 18.4 and not 26 because the narrow diode's threshold sits 13 mV higher
* than the tail's.
xtail sn ib_ota vss vss sky130_fd_pr__nfet_01v8 w=18.4 l=4 ad=5.336 as=5.336 pd=37.38 ps=37.38

* nfet input pair
* W = 16 at L = 4 for matching, because the listening baseline holds the
* amplifier's own offset and this pair sets most of it. The listening
* offset's 3 sigma at ff_hot is -3.50 and +3.03 mV (listen bench, 30
* samples, CI run on 7fc6c37), against -3.78 and +3.70 mV at W = 8 before the
* bias block was drawn, for 5% of the closed-loop bandwidth (ota bench, tt,
* schematic). A pfet pair half as wide again instead moved the mean by
* 0.46 mV and left +4.08 mV (listen bench on 323c3c8).
xns dn inm sn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnr dnr inp sn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pfet input pair
* Low-threshold and wide for weak inversion, so the pair's sources stay
* below the supply at ss_cold with both gates at vdd/2. Their own well is
* tied to sp to drop the body effect. xps is 0.8% wider than xpr, which
* centres the listening offset at ff_hot, where the sensitivity budget
* closes, and each 0.1 um of xps moves its mean by about 0.11 mV. xps went
* from 31.3 to 31.75 um when the narrower xcnr moved the reset loop's
* amplifier offset by -0.19 to -0.41 mV over the corners (benches/ota.sp).
* L = 3 here cost 14 degrees of the inner margin at ff_hot.
xps dp inm sp sp sky130_fd_pr__pfet_01v8_lvt w=31.75 l=2 ad=9.2075 as=9.2075 pd=64.08 ps=64.08
xpr dpr inp sp sp sky130_fd_pr__pfet_01v8_lvt w=31.5 l=2 ad=9.135 as=9.135 pd=63.58 ps=63.58

* pfet tail driven from the reference-side drain
* Its gate closes the common-mode loop and returns the reference side's
* signal current to the output, so both pairs' gm reach the output.
* Sized for a source-gate drop near 0.95 V at the tail current.
xtop sp tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output cascodes
* Wide devices in deep weak inversion leave 0.16 to 0.20 V across each input
* device at tt. Without them the stage's own gain was 140 (schematic, tt),
* which left the closed loop at 19.
xcn out vcn dn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp out vcp dp sp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reference-side cascodes
* xr is the pfet tail's gate, so it sits one pfet drive below vdd, from
* 0.56 V at ss_cold to 1.11 V at ff_hot, while out stays at vref. With the reference drains on xr the
* pairs' drain voltages differed by up to 0.73 V, which moved the listening
* bb_out from -1.8 mV at ss_cold to +2.6 mV at ff_hot. With these cascodes
* on the same gates, xnr and xpr sit within 0.1 V of xns and xps at every
* corner. xcpr is short because at L = 0.5 the inner margin fell to 43
* degrees at ff_hot with 0.3 pF of compensation (benches/ota.sp). At ff_hot
* it has only 20 mV across it and acts as a switch, which still leaves xpr
* within 20 mV of xps.
* xcnr is narrower than xcn because xr sits low at ss_cold, where at W = 8
* it had 0.09 V across it, under 4 U_T, and the common-mode loop's gain
* moved with vdd. At W = 2 it keeps 0.125 V there with the nfet pair at
* W = 16 (0.107 V at W = 3, listening copy of benches/ota.sp, ss_cold,
* schematic), and xnr gives up as much of its own.
xcnr xr vcn dnr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpr xr vcp dpr sp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode bias from the pair sources
* Each gate is a stack of narrow, long diodes on sn or sp, so the bias follows
* vref and the process. The branches carry a third of their former 284 and
* 54 nA at tt, and the stacks hold vcn within 55 mV and vcp within 10 mV of
* their former levels, because the lvt models stop at l = 8 and one diode at
* the lower current left 0.09 V across the nfet pair at tt.
xbn0 vcn vcn bn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1 bn1 vcn bn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 bn2 vcn sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp0 vcp vcp bp1 sp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 bp1 vcp sp sp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 105 nA at tt, 141 nA at ss_cold and 78 nA at ff_hot, a copy of the pfet tail
* (schematic, listening operating point)
xsn vcn tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 21 nA at tt, a copy of the bias diode (schematic)
xsp vcp ib_ota vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
cw_out out vss 5f
cw_xr xr vss 2f

* common-mode loop compensation
* Without it the loop through the pfet tail crossed at 78 MHz with 8 degrees
* of margin and rang at 70 MHz after every comparator edge. 0.4 pF on the
* tail's gate, enlarged from 0.3 pF for the reference-side cascodes, brings
* its crossover to 9.5 to 12.4 MHz with at least 50.1 degrees (reset, ff_hot)
* over the three corners (schematic, benches/ota.sp), above the listening
* loop's 1.9 to 2.5 MHz.
xcc vdd xr sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends oxwake_ota_core
