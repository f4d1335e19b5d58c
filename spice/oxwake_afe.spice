* Oxwake receiver front end
.subckt oxwake_afe rf_in clk ibias vth data_out code4 code3 code2 code1 code0 bb_rst ct_hold rst_n vdd vss

* RF input and tuning
Xbalun rf_in sec_p sec_n ct vss oxwake_balun
Xbank sec_p sec_n code4 code3 code2 code1 code0 vdd vss oxwake_capbank

* Envelope and baseband
Xdetector sec_p sec_n ct ib_det ct_hold det_out det_ref vdd vss oxwake_detector
Xota det_out det_ref vref bb_rst ib_ota bb_out vdd vss oxwake_ota
Xcomparator bb_out vth clk ib_cmp data_out vdd vss oxwake_comparator

* Bias and power-on reset
Xbias ibias ib_det ib_ota ib_cmp vref rst_n vdd vss oxwake_bias

* Route estimates between the baseband blocks
Cw_bb_out bb_out vss 5f
Cw_vref vref vss 10f
.ends

.subckt oxwake_ota det_out det_ref vref bb_rst ib_ota bb_out vdd vss
* Each instance is a leaf cell of its own, split where benches/ota.sp and
* benches/dc_path.sp break the loops or place a copy.
xcore sum plus ib_ota bb_out xr xr vdd vss oxwake_ota_core
xinputs det_out ref_quiet sum plus vref rst_late bb_out dc_n dc_p vdd vss oxwake_ota_inputs
xdcbias ib_ota vref dc_n dc_p dc_f vdd vss oxwake_ota_dc_bias
xquiet det_ref ref_quiet bb_rst dc_f vdd vss oxwake_ota_replica_filter
xdelay bb_rst rst_late vdd vss oxwake_ota_reset_delay
.ends oxwake_ota
