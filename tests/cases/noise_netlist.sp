* Listening receiver for the contributor groups, typed with device names and nets in the form of Magic's extraction
Rsupply supply vdd 1
Xreceiver rf_in clk ibias vth data_out code4 code3 code2 code1 code0 bb_rst ct_hold rst_n vdd 0 oxwake_afe
Idet 0 xreceiver.det_out dc 0 ac 0

.subckt oxwake_afe rf_in clk ibias vth data_out code4 code3 code2 code1 code0 bb_rst ct_hold rst_n vdd vss
Xdetector sec_p sec_n ct ib_det ct_hold det_out det_ref vdd vss oxwake_detector
Xota det_out det_ref vref bb_rst ib_ota bb_out vdd vss oxwake_ota
Xbias ibias ib_det ib_ota ib_cmp vref rst_n vdd vss oxwake_bias
.ends oxwake_afe

.subckt oxwake_detector sec_p sec_n ct ib_det ct_hold det_out det_ref vdd vss
X1 det_out sec_p vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.4
X2 det_out sec_n vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.4
X17 net_n7_12_142_27 det_out vss sky130_fd_pr__res_high_po_0p35 l=124.7
X18 vdd net_n7_12_142_27 vss sky130_fd_pr__res_high_po_0p35 l=124.7
X30 det_ref ct vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.4
X16 net_n22_06_142_27 det_ref vss sky130_fd_pr__res_high_po_0p35 l=124.7
X19 vdd
+ net_n22_06_142_27 vss sky130_fd_pr__res_high_po_0p35 l=124.7
X22 ib_det ib_det ct vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
X23 ib_det ct_hold ct vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X41 ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.4
X21 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=21.75 ps=158.7 w=5 l=0.4
X10 vss vss vss sky130_fd_pr__res_high_po_0p35 l=124.7
X45 det_ref vdd sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 det_out vss 1.2f
.ends
