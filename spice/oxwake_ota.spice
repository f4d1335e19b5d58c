* Oxwake baseband OTA

.subckt oxwake_ota det_out det_ref vref bb_rst ib_ota bb_out vdd vss
* The amplifier, its feedback network and its reference side are separate
* subcircuits so that the ota bench can break each loop for its loop gain.
xamp sum plus ib_ota bb_out vdd vss oxwake_ota_amp
xfb det_out sum vref rst_late bb_out dc_n dc_p vdd vss oxwake_ota_feedback
xref ref_quiet plus vref rst_late dc_n dc_p vdd vss oxwake_ota_reference
xdcbias ib_ota vref dc_n dc_p dc_f vdd vss oxwake_ota_dc_bias
xquiet det_ref ref_quiet bb_rst dc_f vdd vss oxwake_ota_replica_filter
xdelay bb_rst rst_late vdd vss oxwake_ota_reset_delay
.ends oxwake_ota

.subckt oxwake_ota_reset_delay bb_rst rst_late vdd vss
* The FSM moves bb_rst 5 ns after a rising clock edge, while the comparator's
* kick is still on bb_out and sum, and a reset that opened then kept -10.8 mV
* of it as the baseline (code_step, tt, schematic OTA). Both sides' switches
* therefore open through one RC delay, 240 to 380 ns after the edge at
* ff_hot and ss_cold (the delay alone, schematic), between the kicks of the
* two clock edges. The FSM steps the code one clock later.

* RC of 0.31 us at tt (AC of the pair alone)
xr bb_rst rc vss sky130_fd_pr__res_high_po w=0.35 l=340
xc rc vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* long-channel inverter on the slow ramp
* L = 1 limits the crowbar current while the ramp crosses the threshold.
xp1 mid rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 mid rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* driver of both sides' switch inverters
* Sized as a logic driver, so the switches see an edge of a few ns, as they
* did when the bench drove bb_rst directly.
xp2 rst_late mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 rst_late mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends oxwake_ota_reset_delay

.subckt oxwake_ota_amp inm inp ib_ota out vdd vss
* The pfet tail's gate is a port of the core, where the ota bench breaks the
* common-mode loop.
xcore inm inp ib_ota out xr xr vdd vss oxwake_ota_core
.ends oxwake_ota_amp

.subckt oxwake_ota_core inm inp ib_ota out xr tail_gate vdd vss
* Headroom at ss_cold (1.62 V, 0 C) with bb_out at rest, schematic, at the
* listen deck's operating point:
*   device               across       V
*   xtail  nfet tail     sn           0.24
*   xns    nfet pair     dn - sn      0.24
*   xcn    nfet cascode  out - dn     0.33
*   xcp    pfet cascode  dp - out     0.45
*   xps    pfet pair     sp - dp      0.16
*   xtop   pfet tail     vdd - sp     0.20
*   xnr    nfet, ref     dnr - sn     0.23
*   xcnr   nfet, ref     xr - dnr     0.09
*   xcpr   pfet, ref     dpr - xr     0.59
*   xpr    pfet, ref     sp - dpr     0.26
* bb_out reached 0.57 V above rest under a 30 mV overdrive (benches/ota.sp,
* before the reference-side cascodes).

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
* W = 8 at L = 4 for matching, because the listening baseline holds the
* amplifier's own offset (3 sigma of 3.6 mV with both pairs at this size,
* against 4.9 mV at half the width, listen bench at tt).
xns dn inm sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnr dnr inp sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pfet input pair
* Low-threshold and wide for weak inversion, so the pair's sources stay
* below the supply at ss_cold with both gates at vdd/2. Their own well is
* tied to sp to drop the body effect. xps is 0.6% narrower than xpr, which
* centres the listening offset at ff_hot, where the sensitivity budget closes,
* on -3.81 and +3.72 mV at 3 sigma (listen bench, 30 samples), inside the
* budget's 4 mV. With the pairs at 2 x 1.26 uA, the replica at an eighth and
* the leaner bias block, the mean had risen by 0.45 mV at W = 31.8, and each
* 0.1 um of xps moves it by about 0.11 mV. L = 3 here cost 14 degrees of the
* inner margin at ff_hot.
xps dp inm sp sp sky130_fd_pr__pfet_01v8_lvt w=31.3 l=2 ad=9.077 as=9.077 pd=63.18 ps=63.18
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
xcnr xr vcn dnr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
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

.subckt oxwake_ota_feedback det_out sum vref bb_rst out dc_n dc_p vdd vss

* input capacitor, 0.4 pF
xcin det_out sum sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* feedback capacitor
* Trimmed under Cin/25 (w = 2.68) for the loop gain of about 13, so the
* closed-loop gain is 25.0 at tt (schematic, benches/ota.sp).
xcf out sum sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58

* DC path across Cf
xdc sum out dc_n dc_p vdd vss oxwake_ota_dc_path

* reset switch
* A pfet whose well sits on bb_out keeps the switch's diffusions on sum at
* zero bias in the listening state, so they leak nothing into the summing
* node. In the vref well, bb_out's diffusion forward-biased once a strong
* burst clipped the OTA 0.68 V above vref at ss_cold, and the switch then
* passed 294 pA into sum (1.1 pA with the well on bb_out), which left the
* baseline 305 mV low after 8 us of -20 dBm (strong_burst bench).
* The channel charge that a switch leaves spreads with the threshold
* mismatch times the square root of W L, so every switch on sum and plus is
* a standard-threshold pfet at the kit's minimum of 0.42 by 0.15, about a
* third of the low-threshold pfet's spread at 0.42 by 0.35. The two sides'
* charge mismatch at bb_out fell from 3.26 to 0.69 mV sigma (baseband_offset,
* tt, 30 samples). Its on-resistance is about 290 kohm at ss_cold, where the
* reset loop keeps 70.8 degrees (benches/ota.sp). No nfet is placed on sum,
* because with nfet switches the four diffusions on each side drew 300 fA
* from the substrate at ff_hot, 20 mV across each DC path. Held 0.22 V below
* vref with bb_out 0.68 V above it, the switch alone passes 1.9 fA at
* ss_cold and 1.3 pA at ff_hot, against 124 fA and 418 pA for the
* low-threshold switch (DC check of one device).
xrstb bb_rst_b bb_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstbn bb_rst_b bb_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw sum bb_rst_b out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset load on sum
* The reset loop runs at unity feedback, where Cin hangs on the detector's
* 500 kohm and hides from the loop above 1 MHz. A second switch puts 0.5 pF
* on sum during reset only. With the first, wider switches the reset loop
* then crossed at 4.5 MHz, not at 32 MHz with 22 degrees short of stability,
* and with the minimum switches it crosses at 7.7 MHz with 85 degrees
* (schematic, benches/ota.sp at tt). The listening loop keeps its bandwidth.
* No dummy is placed, because a dummy's own channel charge nearly tripled
* the variance of the injected charge (1.16 against 0.69 mV sigma), while
* the reference side's copy of both switches cancels their systematic
* charge.
xswr sum bb_rst_b cr vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcr cr vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* wire load estimates
cw_sum sum vss 3f

.ends oxwake_ota_feedback

.subckt oxwake_ota_reference det_ref plus vref bb_rst dc_n dc_p vdd vss
* This side copies the feedback network with Cf returned to vss. While the
* loop holds plus and sum together, det_ref reaches bb_out with det_out's gain
* at every frequency when plus sees the same capacitance and the same
* conductance to AC ground as sum, Cf, the DC path and the switch diffusions
* included.

* input capacitor, as Cin
xcin det_ref plus sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* return capacitor, as Cf
xcf plus vss sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58

* DC path to vref, as across Cf
xdc plus vref dc_n dc_p vdd vss oxwake_ota_dc_path

* reset switches and load, as on the inverting side
xrstb bb_rst_b bb_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstbn bb_rst_b bb_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Charge left on plus reaches bb_out with the same weight as charge left on
* sum and the opposite sign, so the two sides' residues cancel.
xsw plus bb_rst_b vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswr plus bb_rst_b cr vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcr cr vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* wire load estimates
cw_plus plus vss 3f

.ends oxwake_ota_reference

.subckt oxwake_ota_dc_path a b dc_n dc_p vdd vss
* A pfet on the a end and an nfet on the b end, in series, each with its
* gate held a fixed drive from vref. With one end at vref, the device on
* that end has its source there at the fixed drive and saturates, while the
* other has growing drive and closes, so the current is limited to about
* 1 pA either way. When a strong burst clips the OTA, sum falls below vref
* while bb_out rises above it, and both devices then have their sources on
* the middle node. It settles near vref, where each holds its fixed drive,
* so the current stays limited there too. In the opposite order the device
* on sum took sum's fall as drive, and the path passed 1.5 nA at tt with sum
* 0.22 V below vref and bb_out 0.38 V above it. Near zero volts both are in
* series, 18 to 24 pS over the corners, which sets the high-pass corner with
* Cf (dc_path bench, schematic). Bodies sit at the rails so that no
* junction forward-biases when bb_out swings 0.55 V above vref.

* two parallel devices of W/L 0.42/4 each side
* Each is its own instance at four times the gate area of one w 0.42 l 4
* device, because the path's conductance follows threshold mismatch
* exponentially and the high-pass corner must hold its window at 3 sigma.
xp1 a dc_p mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 a dc_p mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 mid dc_n b vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 mid dc_n b vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* middle node capacitor
* The middle node has under 1 fF of its own between two picoamp devices, so
* a reset edge coupled through the overlaps threw it far enough that a
* mismatch sample at ff_hot stopped on 'Timestep too small' (listen bench).
* 8 fF holds it, and its corner with the path, near 500 Hz, sits where Cf
* already carries the feedback.
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends oxwake_ota_dc_path

.subckt oxwake_ota_dc_bias ib_ota vref dc_n dc_p dc_f vdd vss
* The gate drives come from copies of the DC devices at 100 times the width,
* each carrying 68 pA (nfet) or 48 pA (pfet) between its gate and vref, so
* the DC path's conductance follows the reference current over U_T at every
* corner. The shares differ because the pfet's current rises more with its
* drain voltage once it saturates, and with equal shares the path passed
* 1.3 pA one way and 0.6 pA the other (dc_path bench, tt, schematic). The
* two currents meet in vref, and their difference moves vref by microvolts
* through the divider.
* Every device of several units carries mult beside m: the kit's mismatch
* divides by the square root of w, l and mult, and with m alone a copy of
* 100 units took the threshold spread of one (scratch runs at tt: the log
* of an m = 100 nfet's current spread by 0.105, as one unit's did, and by
* 0.0106 with mult = 100).

* 10 nA from ib_ota
* W = 0.5 because the kit's bin at W = 0.42 and L = 20 fails its parameter
* check at ss.
xsink pd ib_ota vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pfet divider, 1:147 and 7:147
xpdiode pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=147 mult=147 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Two parallel devices of twice the unit's length, as one unit with four
* times its gate area, because the path's conductance follows these
* mirrors' mismatch as closely as its own devices'.
xpn1 dc_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn2 dc_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnd nd pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet divider, 1:10
xndiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=10 mult=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two parallel devices, as for the nfet's drive
xnp1 dc_p nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2 dc_p nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink for the replica filter's gate drive
xnf dc_f nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replicas of the DC devices
xrn dc_n dc_n vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=100 mult=100 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp vref dc_p dc_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m=100 mult=100 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate filters
* The gates hang on about 500 Mohm, so bb_out's swing through the pfet's
* overlap would move them without these.
xcn dc_n vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp dc_p vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends oxwake_ota_dc_bias

.subckt oxwake_ota_replica_filter det_ref quiet bb_rst bias vdd vss
* det_ref reaches Cin' through a pole near 2 Hz, so the replica's flicker
* above it no longer reaches bb_out. Above the pole the capacitors carry
* a supply move to quiet as det_out's load carries it to det_out.

* pseudo-resistor
* A pfet whose gate sits a replica's drive below det_ref, about 60 pS at
* 48 pA in a replica of 30 times the width. det_ref carries no RF, so one
* device is near enough linear. The replica carries mult beside m for the
* kit's mismatch, as in the DC path's bias.
xpath det_ref bias quiet vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep det_ref bias bias vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m=30 mult=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg bias det_ref sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* filter capacitors
* The split to vdd and vss sets quiet's share of a supply move, which must be
* det_out's own. With 2 x 819 nA in the lvt pair det_out takes 0.752, 0.774
* and 0.811 of a move at ff_hot, tt and ss_cold, because the pair's output
* resistance falls with its current (AC of the supply_step receiver, extracted
* core, 1 to 21 kHz). The 24.8 um unit on vss puts quiet between them, and a
* 10 mV step leaves bb_out 9.18 mV from rest at ff_hot and 8.91 mV at ss_cold
* (supply_step, CI run on 6f29090). The (+) node floats, so Cin' hardly loads
* quiet.
xcq0 quiet vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq1 quiet vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq2 quiet vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq3 quiet vss sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8

* short across the path while bb_rst is high
* The path passes about 1.6 pA, which would take over an hour to charge
* 4.8 pF at power-up. The short follows
* bb_rst itself, so it opens before the delayed reset of the two sides and its
* charge is reset away.
xinvp rst_b bb_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn rst_b bb_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw det_ref rst_b quiet vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends oxwake_ota_replica_filter
