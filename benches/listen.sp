Oxwake listening baseline over a long transient

* The clock is stopped and there is no carrier. One baseline reset ends at
* 2 us, and the run then lasts 30 s with steps of up to a second, far beyond
* ten high-pass time constants, so drift from leakage or offset shows.
* The transient keeps the default sparse solver. Under KLU the baseline
* left its own operating point and drifted by up to 7.0, 32.5 and 469 mV
* with step ceilings of 1 us, 10 us and the bench's 1 s (tt, over 10 ms,
* 30 ms and 30 s), where the sparse solver held 1.17 mV at 10 us and
* 1.25 mV at 1 s.
.option gmin=1e-15 method=gear abstol=1e-13

.include $ROOT/spice/oxwake_afe.spice

* bench sources
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Ibias vdd ibias 100n
Vthreshold vth_source 0 {vdd/2 + 0.039}
Rthreshold vth_source vth 10k
Vcode_high code_high 0 {vdd}
Vcode_low code_low 0 0
Rclock code_low clk 100
Rc4 code_high c4 1k
Rc3 code_low c3 1k
Rc2 code_low c2 1k
Rc1 code_low c1 1k
Rc0 code_low c0 1k
Vbb_rst bb_rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd} 2u {vdd} 2.002u 0)
Rbb_rst bb_rst_source bb_rst 1k
Rct_hold code_low ct_hold 1k
Rrf rf 0 50

* The reset source is low at time zero, so the operating point and the AC
* see the listening receiver.
* receiver at code 16, blocks joined as in oxwake_afe
* det_out is a node of the bench so that an AC current can reach it.
Xbalun rf sec_p sec_n ct 0 oxwake_balun
Xbank sec_p sec_n c4 c3 c2 c1 c0 vdd 0 oxwake_capbank
Xdetector sec_p sec_n ct ib_det ct_hold det_out det_ref vdd 0 oxwake_detector
Xota det_out det_ref vref bb_rst ib_ota bb_out vdd 0 oxwake_ota
Xcomparator bb_out vth clk ib_cmp data_out vdd 0 oxwake_comparator
Xbias ibias ib_det ib_ota ib_cmp vref rst_n vdd 0 oxwake_bias
Cw_bb_out bb_out 0 5f
Cw_vref vref 0 10f
Cdata data_out 0 5f
Iprobe 0 det_out dc 0 ac 1

.control
set num_threads=1
save v(bb_out) v(vref) v(det_out) v(det_ref) v(vdd) v(data_out)

* listening operating point, bb_rst low and no aid
op
if v(det_out) > v(vdd) - 0.1
  echo "error: det_out at the supply in the operating point"
  quit 1
end
let offset_mv = (v(bb_out) - v(vref))*1000
echo "offset_mv = $&offset_mv"

* high-pass corner, det_out to bb_out
ac dec 10 1e-6 1e6
let forward = mag(v(bb_out))/mag(v(det_out))
meas ac gain_mid find forward at=1e4
let corner_level = gain_mid/sqrt(2)
* measured under another name, so that each sample prints highpass_hz once
meas ac corner_found when forward=corner_level rise=1
set highpass = "$&corner_found"
echo "highpass_hz = $highpass"

* one reset, then 30 s of listening
tran 10n 30 0 1
let tau = 1/(2*pi*$highpass)
let judged_from = 2.002u + tau
if judged_from > 3
  echo "note: high-pass time constant above a tenth of the run, drift judged from 3 s"
  let judged_from = 3
end
let drift = abs(v(bb_out) - v(vref))
meas tran drift_max max drift from=$&judged_from to=30
meas tran drift_at_1s find drift at=1
meas tran drift_at_30s find drift at=30
let drift_mv = drift_max*1000
let drift_1s_mv = drift_at_1s*1000
let drift_30s_mv = drift_at_30s*1000
let tau_ms = tau*1000
echo "tau_ms = $&tau_ms"
echo "drift_mv = $&drift_mv"
echo "drift_1s_mv = $&drift_1s_mv"
echo "drift_30s_mv = $&drift_30s_mv"

* drift over the slicing threshold
let drift_fraction = drift_mv / (1000 * 0.039)
echo "drift_fraction = $&drift_fraction"
.endc
.end
