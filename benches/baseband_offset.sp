Oxwake baseband offset after a baseline reset
* bb_out minus vref once bb_rst has fallen, with both sides of the OTA fed by
* the detector and the bias block and loaded by the comparator. Under
* mismatch its spread is the baseband's share of the threshold error. The
* (+) node's sampled kT/C (benches/ota.sp prints it as plus_ktc_mv) is not in
* this figure, because ngspice's devices are silent in a transient, and is
* carried beside it as an estimate.

* The OTA's DC path needs gmin far below ngspice's default
.option gmin=1e-15 reltol=1e-4 method=gear abstol=1e-13 klu

.include $ROOT/spice/oxwake_afe.spice

* supplies and bench bias
vdd vdd 0 {vdd}
ibias vdd ibias 100n

* comparator held in precharge, threshold at vdd/2 + V_TH
vclk clk_src 0 0
rclk clk_src clk 100
vvth vth_src 0 {vdd/2 + 0.039}
rvth vth_src vth 10k

* baseline reset falling at 2 us
vrst rst_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rrst rst_src bb_rst 1k

* detector with its inputs quiet, ct released as after calibration
vhold hold 0 0
rhold hold ct_hold 1k
xdet sec_p sec_n ct ib_det ct_hold det_out det_ref vdd 0 oxwake_detector
xsec_p sec_p ct 0 sky130_fd_pr__res_high_po w=1 l=3
xsec_n sec_n ct 0 sky130_fd_pr__res_high_po w=1 l=3

* bias, OTA and comparator as the receiver joins them
xbias ibias ib_det ib_ota ib_cmp vref rst_n vdd 0 oxwake_bias
xota det_out det_ref vref bb_rst ib_ota bb_out vdd 0 oxwake_ota
xcmp bb_out vth clk ib_cmp data_out vdd 0 oxwake_comparator
cw_bb_out bb_out 0 5f
cw_vref vref 0 10f

.control
set num_threads=1
save v(bb_out) v(vref)
tran 2n 8u 0 2n

* offset over the 4 us after the reset has settled
meas tran rest avg v(bb_out) from=4u to=8u
meas tran vref_rest avg v(vref) from=4u to=8u
meas tran drift_start avg v(bb_out) from=4u to=4.5u
meas tran drift_end avg v(bb_out) from=7.5u to=8u
meas tran held avg v(bb_out) from=1.5u to=1.95u
meas tran vref_held avg v(vref) from=1.5u to=1.95u
let offset_mv = (rest - vref_rest)*1000
let reset_offset_mv = (held - vref_held)*1000
let injection_mv = offset_mv - reset_offset_mv
echo "reset_offset_mv = $&reset_offset_mv"
echo "injection_mv = $&injection_mv"
let drift_mv = (drift_end - drift_start)*1000
echo "offset_mv = $&offset_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
