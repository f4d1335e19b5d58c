* Square-law envelope detector
.subckt oxwake_detector sec_p sec_n ct ib_det rst_n det_out vdd vss

* Input pair, 4 units a side
* Unit w=5 l=0.4 keeps each side in weak inversion at 500 nA for 19 fF of
* differential input capacitance, and l=0.4 has just enough DIBL at det_out
* against the diode that the 1:4 ratio gives 2 x 494 nA. det_out rests at 1.31 V
* (schematic, tt, benches/detector.sp), and the pair stays saturated down to
* about 0.2 V, far below the fall of about 13 mV at -35 dBm.
Xpair_p0 det_out sec_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_p1 det_out sec_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_p2 det_out sec_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_p3 det_out sec_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_n0 det_out sec_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_n1 det_out sec_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_n2 det_out sec_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_n3 det_out sec_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Bias diode, one unit of the pair
Xdiode ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Load, 4 x 125 kohm
* w=0.35 keeps the body's capacitance to substrate near 20 fF for 500 kohm. The
* PTAT reference resistor must be drawn at the same width to track R_L.
Xload0 vdd load1 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xload1 load1 load2 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xload2 load2 load3 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
Xload3 load3 det_out vss sky130_fd_pr__res_high_po w=0.35 l=124.7

* Centre-tap feed
* ct noise reaches det_out with the common-mode gain gm R_L (about 12). Above a
* high-pass corner f_hp it integrates to kT/(pi^2 R Cct^2 f_hp), so with 10 pF
* and f_hp = 50 Hz it stays under 20% of the pair's shot noise power over 465 kHz
* for R above 1.7 Gohm, which also puts the corner with Cct below 10 Hz. A
* diode-connected lvt device at zero gate drive gives 268 Gohm at tt (schematic,
* benches/detector.sp) and falls steeply with temperature.
* Decks that hold this block must set gmin to 1e-15, because the default 1e-12 S
* on a junction at ct would pull it by tens of millivolts.
Xfeed ib_det ib_det ct vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reset bypass
* rst_n low turns the bypass on, and ct settles through the diode's 1/gm in about 4 us.
Xrst_p reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_n reset rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbypass ib_det reset ct vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Centre-tap decoupling, 4 x 2.47 pF
Xcct0 ct vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xcct1 ct vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xcct2 ct vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xcct3 ct vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Wire load estimates
Cwire_sec_p sec_p vss 2f
Cwire_sec_n sec_n vss 2f
Cwire_det_out det_out vss 5f

.ends oxwake_detector
