* Square-law envelope detector
.subckt oxwake_detector sec_p sec_n ct ib_det ct_hold det_out det_ref vdd vss

* Input pair, 4 units a side
* nfet_01v8_lvt has about a thirtieth of nfet_01v8's flicker at this size, so
* det_out's noise is 0.7% above its white part and det_ref's is 111 uV rms,
* against 8.7% and 502 uV with the units in nfet_01v8 (extracted, tt,
* benches/detector.sp).
* Unit w=5 l=0.4 keeps each side in weak inversion at about 820 nA, and l=0.4
* has just enough DIBL at det_out against the diode that the 1:4 ratio gives
* 2 x 819 nA at tt from 163 nA. The differential input capacitance is 22.9 fF
* and det_out rests at 0.98 V at tt (extracted, benches/detector.sp), and the
* pair stays saturated down to about 0.2 V. The pair's shot noise is most of
* bb_out's noise, so the step grows faster than the noise with the current.
Xpair_p0 det_out sec_p vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_p1 det_out sec_p vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_p2 det_out sec_p vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_p3 det_out sec_p vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_n0 det_out sec_n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_n1 det_out sec_n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_n2 det_out sec_n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_n3 det_out sec_n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Bias diode, one unit of the pair, so ct follows the pair's device
Xdiode ib_det ib_det vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Load, 4 x 125 kohm
* w=0.35 keeps the body's capacitance to substrate near 20 fF for 500 kohm. The
* PTAT reference resistor must be drawn at the same width to track R_L. The
* replica's string uses the same segment, side by side with this one.
Xload0 vdd load1 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xload1 load1 load2 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xload2 load2 load3 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xload3 load3 det_out vss sky130_fd_pr__res_high_po w=0.35 l=124.7

* Centre-tap feed
* ct noise reaches det_out with the common-mode gain gm R_L (about 12). Above a
* high-pass corner f_hp it integrates to kT/(pi^2 R Cct^2 f_hp), so with 10 pF
* and f_hp = 50 Hz it stays under 20% of the pair's shot noise power over 465 kHz
* for R above 1.7 Gohm, which also puts the corner with Cct below 10 Hz. A
* diode-connected lvt device at zero gate drive gives 177 Gohm at tt (schematic,
* benches/detector.sp) and falls steeply with temperature, to 4.3 Gohm at ff_hot
* (extracted, benches/detector.sp).
* Decks that hold this block must set gmin to 1e-15, because the default 1e-12 S
* on a junction at ct would pull it by tens of millivolts.
Xfeed ib_det ib_det ct vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Centre-tap bypass
* ct_hold high shorts ct to the bias diode, and ct settles through the diode's
* 1/gm in about 6 us. Its gate is driven by ct_hold alone, so the bypass is also
* closed while the FSM is held in reset.
Xbypass ib_det ct_hold ct vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Centre-tap decoupling, 6 x 1.8 pF
* The kit's MIM generator stops at 30 um, so Cct is six 30 um units. With the
* bypass closed and 125 fC kicked onto each secondary end, ct is back within
* 0.9 uV 32 us later (extracted, tt, benches/detector.sp).
Xcct0 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcct1 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcct2 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcct3 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcct4 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcct5 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Replica of the DC path, an eighth of the pair
* One unit of the pair with its gate on ct carries 1/8 of the pair's current
* into 8 R_L, so det_ref rests where det_out does and follows vdd, the bias, ct
* and the temperature as det_out does. The unit is the pair's own, because a
* narrower or longer device would no longer share the pair's threshold and DIBL.
* It takes 0.176 to 0.245 uA from ss_cold to ff_hot, and det_ref rests less
* than 1 nV from det_out at every corner (extracted, benches/detector.sp).
Xrep det_ref ct vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Replica load, 8 R_L in 32 segments
* Each is R_L's own segment, drawn beside R_L's four in one array, so both strings
* see the same sheet resistance, contact resistance and gradient.
Xrload0 vdd rload1 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload1 rload1 rload2 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload2 rload2 rload3 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload3 rload3 rload4 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload4 rload4 rload5 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload5 rload5 rload6 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload6 rload6 rload7 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload7 rload7 rload8 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload8 rload8 rload9 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload9 rload9 rload10 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload10 rload10 rload11 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload11 rload11 rload12 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload12 rload12 rload13 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload13 rload13 rload14 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload14 rload14 rload15 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload15 rload15 rload16 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload16 rload16 rload17 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload17 rload17 rload18 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload18 rload18 rload19 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload19 rload19 rload20 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload20 rload20 rload21 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload21 rload21 rload22 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload22 rload22 rload23 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload23 rload23 rload24 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload24 rload24 rload25 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload25 rload25 rload26 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload26 rload26 rload27 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload27 rload27 rload28 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload28 rload28 rload29 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload29 rload29 rload30 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload30 rload30 rload31 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xrload31 rload31 det_ref vss sky130_fd_pr__res_high_po w=0.35 l=124.7

* Replica filter, nine units to vdd and one to vss
* 9 x 1.8 pF on 3.1 Mohm put the pole at 2.6 kHz at tt and 3.2 kHz at ff_hot
* (extracted, benches/detector.sp), and the tenth unit lowers it by a tenth.
* det_ref takes the top plates, so the bottom plates' capacitance to substrate
* lands on vdd and a supply step still reaches det_ref.
* det_out follows vdd at about 0.9 through the pair's output resistance, so a
* tenth unit returns to vss. With nine units on vdd alone, a +10 mV step at
* ff_hot took bb_out 38 mV above vref and sliced a one (supply_step, extracted
* core). With the split, a 10 mV step leaves bb_out at most 8.9 mV from rest at
* ff_hot and 8.2 mV at ss_cold (supply_step, extracted core).
Xrfilt0 det_ref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrfilt1 det_ref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrfilt2 det_ref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrfilt3 det_ref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrfilt4 det_ref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrfilt5 det_ref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrfilt6 det_ref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrfilt7 det_ref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrfilt8 det_ref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrfilt9 det_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends oxwake_detector
