* Oxwake OTA input networks

.subckt oxwake_ota_inputs det_out det_ref sum plus vref bb_rst out dc_n dc_p vdd vss
* Both sides' input networks share one cell, so that Cin and Cin', Cf and Cf',
* the two DC paths and the two sets of reset switches can be drawn matched
* and mirrored. sum and plus are ports where the ota bench meets the core,
* and out is where it breaks the outer loops.

* inverting side
* input capacitor, 0.4 pF
xcin_sum det_out sum sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* feedback capacitor
* Trimmed under Cin/25 (w = 2.68) for the loop gain of about 13, so the
* closed-loop gain is 25.0 at tt (schematic, benches/ota.sp).
xcf_sum out sum sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58

* DC path across Cf
* The DC path is a cell of its own, so that benches/dc_path.sp can place a
* drawn copy of it once this cell is extracted flat.
xdc_sum sum out dc_n dc_p vdd vss oxwake_ota_dc_path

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
xrstb_sum rst_b_sum bb_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstbn_sum rst_b_sum bb_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_sum sum rst_b_sum out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
xswr_sum sum rst_b_sum cr_sum vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcr_sum cr_sum vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* wire load estimates
cw_sum sum vss 3f

* reference side
* This side copies the feedback network with Cf returned to vss. While the
* loop holds plus and sum together, det_ref reaches bb_out with det_out's gain
* at every frequency when plus sees the same capacitance and the same
* conductance to AC ground as sum, Cf, the DC path and the switch diffusions
* included.

* input capacitor, as Cin
xcin_plus det_ref plus sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* return capacitor, as Cf
xcf_plus plus vss sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58

* DC path to vref, as across Cf
xdc_plus plus vref dc_n dc_p vdd vss oxwake_ota_dc_path

* reset switches and load, as on the inverting side
xrstb_plus rst_b_plus bb_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstbn_plus rst_b_plus bb_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Charge left on plus reaches bb_out with the same weight as charge left on
* sum and the opposite sign, so the two sides' residues cancel.
xsw_plus plus rst_b_plus vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswr_plus plus rst_b_plus cr_plus vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcr_plus cr_plus vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* wire load estimates
cw_plus plus vss 3f

.ends oxwake_ota_inputs
