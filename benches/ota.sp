Oxwake baseband OTA loops and gain
* Loop gain is found by Middlebrook's double injection, at the amplifier's
* (-) input gate for the outer loops and at the pfet tail's gate for the
* common-mode loop. At the output, where the core's output impedance and its
* load are comparable, the listening loop's return ratio crossed unity three
* times at ff_hot (30 kHz, 0.5 MHz and 1.75 MHz), the last inside a resonance of
* the loop broken there, while the closed loop settled from a step in 0.5 us
* with no overshoot. At the gate it crosses once, at 250 kHz, as that settling
* gives. A voltage run gives Tv = -v(return)/v(forward), a current run gives
* Ti = i(return)/i(forward), and T = (Tv*Ti - 1)/(Tv + Ti + 2). The current,
* clipping and recovery from overloads are in benches/ota_recovery.sp.

* The DC path across Cf conducts about 1e-11 S, and ngspice's default gmin
* puts 1 pS across every junction, so gmin is lowered for every deck with the OTA.
.option gmin=1e-15 abstol=1e-13

* supply
vdd_aux vdd_aux 0 {vdd}

* clock held low so the comparators rest in reset, each on its own threshold
* resistor, because a shared vth node carried one copy's signal through the
* preamplifiers' tails into the others
vclk clk_src 0 0
rclk clk_src clk 1k
vvth vth_src 0 {vdd/2 + 0.039}

* bias and detector
* Each copy has its own bias block and detector, the detector's inputs quiet,
* so vref, ib_ota, det_out and det_ref have their real impedances. AC signals
* are currents into det_out or det_ref, as the detector's own signal is.
vhold hold 0 0

* Closed loop, AC current into det_out
xdet_a sp_a sn_a ct_a ib_det_a hold det_a ref_a vdd_aux 0 oxwake_detector
xsec_p_a sp_a ct_a 0 sky130_fd_pr__res_high_po w=1 l=3
xsec_n_a sn_a ct_a 0 sky130_fd_pr__res_high_po w=1 l=3
iac_a 0 det_a dc 0 ac 1
ibias_a vdd_aux ibias_a 100n
xbias_a ibias_a ib_det_a ib_a ib_cmp_a vref_a rst_n_a vdd_aux 0 oxwake_bias
xcore_a sum_a plus_a ib_a out_a xr_a xr_a vdd_aux 0 oxwake_ota_core
xinputs_a det_a ref_a sum_a plus_a vref_a 0 out_a dcn_a dcp_a vdd_aux 0 oxwake_ota_inputs
xdcb_a ib_a vref_a dcn_a dcp_a dcf_a vdd_aux 0 oxwake_ota_dc_bias
rvth_a vth_src vth_a 10k
xcmp_a out_a vth_a clk ib_cmp_a data_a vdd_aux 0 oxwake_comparator
cw_a out_a 0 5f

* Closed loop, the whole OTA, AC current into the filtered det_ref behind Cin'
xdet_b sp_b sn_b ct_b ib_det_b hold det_b ref_b vdd_aux 0 oxwake_detector
xsec_p_b sp_b ct_b 0 sky130_fd_pr__res_high_po w=1 l=3
xsec_n_b sn_b ct_b 0 sky130_fd_pr__res_high_po w=1 l=3
iac_b 0 quiet_b dc 0 ac 1
ibias_b vdd_aux ibias_b 100n
xbias_b ibias_b ib_det_b ib_b ib_cmp_b vref_b rst_n_b vdd_aux 0 oxwake_bias
xcore_b sum_b plus_b ib_b out_b xr_b xr_b vdd_aux 0 oxwake_ota_core
xinputs_b det_b quiet_b sum_b plus_b vref_b rst_late_b out_b dcn_b dcp_b vdd_aux 0 oxwake_ota_inputs
xdcb_b ib_b vref_b dcn_b dcp_b dcf_b vdd_aux 0 oxwake_ota_dc_bias
xquiet_b ref_b quiet_b 0 dcf_b vdd_aux 0 oxwake_ota_replica_filter
xdelay_b 0 rst_late_b vdd_aux 0 oxwake_ota_reset_delay
rvth_b vth_src vth_b 10k
xcmp_b out_b vth_b clk ib_cmp_b data_b vdd_aux 0 oxwake_comparator
cw_b out_b 0 5f

* Closed loop, AC current into the (+) node for its capacitance and noise gain
iplus_k 0 plus_k dc 0 ac 1
xdet_k sp_k sn_k ct_k ib_det_k hold det_k ref_k vdd_aux 0 oxwake_detector
xsec_p_k sp_k ct_k 0 sky130_fd_pr__res_high_po w=1 l=3
xsec_n_k sn_k ct_k 0 sky130_fd_pr__res_high_po w=1 l=3
ibias_k vdd_aux ibias_k 100n
xbias_k ibias_k ib_det_k ib_k ib_cmp_k vref_k rst_n_k vdd_aux 0 oxwake_bias
xcore_k sum_k plus_k ib_k out_k xr_k xr_k vdd_aux 0 oxwake_ota_core
xinputs_k det_k ref_k sum_k plus_k vref_k 0 out_k dcn_k dcp_k vdd_aux 0 oxwake_ota_inputs
xdcb_k ib_k vref_k dcn_k dcp_k dcf_k vdd_aux 0 oxwake_ota_dc_bias
rvth_k vth_src vth_k 10k
xcmp_k out_k vth_k clk ib_cmp_k data_k vdd_aux 0 oxwake_comparator
cw_k out_k 0 5f
btemp temp_c 0 v = temper

* Listening loop, reset switch open, broken at the (-) input gate
xdet_l sp_l sn_l ct_l ib_det_l hold det_l ref_l vdd_aux 0 oxwake_detector
xsec_p_l sp_l ct_l 0 sky130_fd_pr__res_high_po w=1 l=3
xsec_n_l sn_l ct_l 0 sky130_fd_pr__res_high_po w=1 l=3
ibias_l vdd_aux ibias_l 100n
xbias_l ibias_l ib_det_l ib_l ib_cmp_l vref_l rst_n_l vdd_aux 0 oxwake_bias
xcore_l fwd_l plus_l ib_l out_l xr_l xr_l vdd_aux 0 oxwake_ota_core
vprobe_l fwd_l ret_l dc 0 ac 1
iinj_l 0 fwd_l dc 0 ac 0
xinputs_l det_l ref_l ret_l plus_l vref_l 0 out_l dcn_l dcp_l vdd_aux 0 oxwake_ota_inputs
xdcb_l ib_l vref_l dcn_l dcp_l dcf_l vdd_aux 0 oxwake_ota_dc_bias
rvth_l vth_src vth_l 10k
xcmp_l out_l vth_l clk ib_cmp_l data_l vdd_aux 0 oxwake_comparator
cw_l out_l 0 5f

* Reset loop, reset switch closed, broken at the (-) input gate
xdet_r sp_r sn_r ct_r ib_det_r hold det_r ref_r vdd_aux 0 oxwake_detector
xsec_p_r sp_r ct_r 0 sky130_fd_pr__res_high_po w=1 l=3
xsec_n_r sn_r ct_r 0 sky130_fd_pr__res_high_po w=1 l=3
ibias_r vdd_aux ibias_r 100n
xbias_r ibias_r ib_det_r ib_r ib_cmp_r vref_r rst_n_r vdd_aux 0 oxwake_bias
vrst_r rst_r 0 {vdd}
xcore_r fwd_r plus_r ib_r out_r xr_r xr_r vdd_aux 0 oxwake_ota_core
vprobe_r fwd_r ret_r dc 0 ac 1
iinj_r 0 fwd_r dc 0 ac 0
xinputs_r det_r ref_r ret_r plus_r vref_r rst_r out_r dcn_r dcp_r vdd_aux 0 oxwake_ota_inputs
xdcb_r ib_r vref_r dcn_r dcp_r dcf_r vdd_aux 0 oxwake_ota_dc_bias
rvth_r vth_src vth_r 10k
xcmp_r out_r vth_r clk ib_cmp_r data_r vdd_aux 0 oxwake_comparator
cw_r out_r 0 5f

* Common-mode loop, listening, broken at the pfet tail's gate
xdet_cl sp_cl sn_cl ct_cl ib_det_cl hold det_cl ref_cl vdd_aux 0 oxwake_detector
xsec_p_cl sp_cl ct_cl 0 sky130_fd_pr__res_high_po w=1 l=3
xsec_n_cl sn_cl ct_cl 0 sky130_fd_pr__res_high_po w=1 l=3
ibias_cl vdd_aux ibias_cl 100n
xbias_cl ibias_cl ib_det_cl ib_cl ib_cmp_cl vref_cl rst_n_cl vdd_aux 0 oxwake_bias
xcore_cl sum_cl plus_cl ib_cl out_cl ret_cl fwd_cl vdd_aux 0 oxwake_ota_core
vprobe_cl fwd_cl ret_cl dc 0 ac 1
iinj_cl 0 fwd_cl dc 0 ac 0
xinputs_cl det_cl ref_cl sum_cl plus_cl vref_cl 0 out_cl dcn_cl dcp_cl vdd_aux 0 oxwake_ota_inputs
xdcb_cl ib_cl vref_cl dcn_cl dcp_cl dcf_cl vdd_aux 0 oxwake_ota_dc_bias
rvth_cl vth_src vth_cl 10k
xcmp_cl out_cl vth_cl clk ib_cmp_cl data_cl vdd_aux 0 oxwake_comparator
cw_cl out_cl 0 5f

* Common-mode loop, reset, broken at the pfet tail's gate
xdet_cr sp_cr sn_cr ct_cr ib_det_cr hold det_cr ref_cr vdd_aux 0 oxwake_detector
xsec_p_cr sp_cr ct_cr 0 sky130_fd_pr__res_high_po w=1 l=3
xsec_n_cr sn_cr ct_cr 0 sky130_fd_pr__res_high_po w=1 l=3
ibias_cr vdd_aux ibias_cr 100n
xbias_cr ibias_cr ib_det_cr ib_cr ib_cmp_cr vref_cr rst_n_cr vdd_aux 0 oxwake_bias
xcore_cr sum_cr plus_cr ib_cr out_cr ret_cr fwd_cr vdd_aux 0 oxwake_ota_core
vprobe_cr fwd_cr ret_cr dc 0 ac 1
iinj_cr 0 fwd_cr dc 0 ac 0
xinputs_cr det_cr ref_cr sum_cr plus_cr vref_cr rst_r out_cr dcn_cr dcp_cr vdd_aux 0 oxwake_ota_inputs
xdcb_cr ib_cr vref_cr dcn_cr dcp_cr dcf_cr vdd_aux 0 oxwake_ota_dc_bias
rvth_cr vth_src vth_cr 10k
xcmp_cr out_cr vth_cr clk ib_cmp_cr data_cr vdd_aux 0 oxwake_comparator
cw_cr out_cr 0 5f

.control
set num_threads=1
save v(xcore_r.sn) v(xcore_r.dn) v(xcore_r.dp) v(xcore_r.sp) v(xr_r) v(vdd_aux) v(vref_r) v(plus_r) v(out_r) v(fwd_r) v(ret_r) i(vprobe_r)
+ v(out_a) v(det_a) v(out_b) v(quiet_b) v(out_k) v(plus_k) v(temp_c) v(plus_l) v(vref_l)
+ v(xcore_l.dn) v(xcore_l.dp) v(xcore_l.dnr) v(xcore_l.dpr) v(xr_l)
+ v(out_l) v(fwd_l) v(ret_l) i(vprobe_l) v(fwd_cl) v(ret_cl) i(vprobe_cl) v(fwd_cr) v(ret_cr) i(vprobe_cr)

* amplifier offset and headroom in the reset loop
op
let offset_mv = (v(out_r) - v(plus_r))*1000
echo "amp_offset_mv = $&offset_mv"
let plus_op_mv = (v(plus_l) - v(vref_l))*1000
echo "plus_op_mv = $&plus_op_mv"
let head_tail_n_v = v(xcore_r.sn)
let head_pair_n_v = v(xcore_r.dn) - v(xcore_r.sn)
let head_casc_n_v = v(out_r) - v(xcore_r.dn)
let head_casc_p_v = v(xcore_r.dp) - v(out_r)
let head_pair_p_v = v(xcore_r.sp) - v(xcore_r.dp)
let head_tail_p_v = v(vdd_aux) - v(xcore_r.sp)
let head_ref_n_v = v(xr_r) - v(xcore_r.sn)
let head_ref_p_v = v(xcore_r.sp) - v(xr_r)
echo "head_tail_n_v = $&head_tail_n_v"
echo "head_pair_n_v = $&head_pair_n_v"
echo "head_casc_n_v = $&head_casc_n_v"
echo "head_casc_p_v = $&head_casc_p_v"
echo "head_pair_p_v = $&head_pair_p_v"
echo "head_tail_p_v = $&head_tail_p_v"
echo "head_ref_n_v = $&head_ref_n_v"
echo "head_ref_p_v = $&head_ref_p_v"

* cascode margins in the listening loop
let margin_cn_v = v(out_l) - v(xcore_l.dn)
let margin_cp_v = v(xcore_l.dp) - v(out_l)
let margin_cnr_v = v(xr_l) - v(xcore_l.dnr)
let margin_cpr_v = v(xcore_l.dpr) - v(xr_l)
echo "margin_cn_v = $&margin_cn_v"
echo "margin_cp_v = $&margin_cp_v"
echo "margin_cnr_v = $&margin_cnr_v"
echo "margin_cpr_v = $&margin_cpr_v"
let temp_k = v(temp_c) + 273.15

* voltage injection
ac dec 20 1e-5 1g
let tv_l = -v(ret_l)/v(fwd_l)
let tv_r = -v(ret_r)/v(fwd_r)
let tv_cl = -v(ret_cl)/v(fwd_cl)
let tv_cr = -v(ret_cr)/v(fwd_cr)
let closed = v(out_a)/v(det_a)
let closed_plus = v(out_b)/v(quiet_b)
let zplus = v(plus_k)
let plus_gain = v(out_k)/v(plus_k)

* current injection
alter vprobe_l acmag = 0
alter vprobe_r acmag = 0
alter vprobe_cl acmag = 0
alter vprobe_cr acmag = 0
alter iinj_l acmag = 1
alter iinj_r acmag = 1
alter iinj_cl acmag = 1
alter iinj_cr acmag = 1
ac dec 20 1e-5 1g
let ti_l = i(vprobe_l)/(1 - i(vprobe_l))
let ti_r = i(vprobe_r)/(1 - i(vprobe_r))
let ti_cl = i(vprobe_cl)/(1 - i(vprobe_cl))
let ti_cr = i(vprobe_cr)/(1 - i(vprobe_cr))

* combine the two injections
let t_l = (ac1.tv_l*ti_l - 1)/(ac1.tv_l + ti_l + 2)
let t_r = (ac1.tv_r*ti_r - 1)/(ac1.tv_r + ti_r + 2)
let t_cl = (ac1.tv_cl*ti_cl - 1)/(ac1.tv_cl + ti_cl + 2)
let t_cr = (ac1.tv_cr*ti_cr - 1)/(ac1.tv_cr + ti_cr + 2)
let mag_l = abs(t_l)
let mag_r = abs(t_r)
let mag_cl = abs(t_cl)
let mag_cr = abs(t_cr)
let ph_l = cph(t_l)*180/pi
let ph_r = cph(t_r)*180/pi
let ph_cl = cph(t_cl)*180/pi
let ph_cr = cph(t_cr)*180/pi

* unity crossings, each checked before it is used
let fc_l = -1
let fc_r = -1
let fc_cl = -1
let fc_cr = -1
meas ac fc_l when mag_l=1 fall=last
meas ac fc_r when mag_r=1 fall=last
meas ac fc_cl when mag_cl=1 fall=last
meas ac fc_cr when mag_cr=1 fall=last
if fc_l < 0
  echo "error: listening loop gain never crosses unity"
  quit 1
end
if fc_r < 0
  echo "error: reset loop gain never crosses unity"
  quit 1
end
if fc_cl < 0
  echo "error: common-mode loop gain (listening) never crosses unity"
  quit 1
end
if fc_cr < 0
  echo "error: common-mode loop gain (reset) never crosses unity"
  quit 1
end
meas ac phl find ph_l at=fc_l
meas ac phr find ph_r at=fc_r
meas ac phcl find ph_cl at=fc_cl
meas ac phcr find ph_cr at=fc_cr
meas ac dc_cl find mag_cl at=1
meas ac dc_cr find mag_cr at=1

* outer loops
* cph unwraps from the lowest frequency, so a margin can come out a turn
* high or low. Fold every margin into (-180, 180].
let pm_listen_deg = 180 + phl
let pm_listen_deg = pm_listen_deg - 360*ceil((pm_listen_deg - 180)/360)
let pm_reset_deg = 180 + phr
let pm_reset_deg = pm_reset_deg - 360*ceil((pm_reset_deg - 180)/360)
let phase_margin_deg = pm_listen_deg
if pm_reset_deg < pm_listen_deg
  let phase_margin_deg = pm_reset_deg
end
let crossover_listen_mhz = fc_l/1e6
let crossover_reset_mhz = fc_r/1e6
echo "pm_listen_deg = $&pm_listen_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_listen_mhz = $&crossover_listen_mhz"
echo "crossover_reset_mhz = $&crossover_reset_mhz"

* common-mode loop through the pfet tail
let pm_cm_listen_deg = 180 + phcl
let pm_cm_listen_deg = pm_cm_listen_deg - 360*ceil((pm_cm_listen_deg - 180)/360)
let pm_cm_reset_deg = 180 + phcr
let pm_cm_reset_deg = pm_cm_reset_deg - 360*ceil((pm_cm_reset_deg - 180)/360)
let inner_pm_deg = pm_cm_listen_deg
if pm_cm_reset_deg < pm_cm_listen_deg
  let inner_pm_deg = pm_cm_reset_deg
end
let crossover_cm_listen_mhz = fc_cl/1e6
let crossover_cm_reset_mhz = fc_cr/1e6
echo "cm_loop_gain_listen = $&dc_cl"
echo "cm_loop_gain_reset = $&dc_cr"
echo "pm_cm_listen_deg = $&pm_cm_listen_deg"
echo "pm_cm_reset_deg = $&pm_cm_reset_deg"
echo "crossover_cm_listen_mhz = $&crossover_cm_listen_mhz"
echo "crossover_cm_reset_mhz = $&crossover_cm_reset_mhz"
echo "inner_pm_deg = $&inner_pm_deg"

* closed-loop gain and corners of the inverting side
let cmag = abs(ac1.closed)
meas ac gmid find cmag at=10k
let gain_vv = gmid
let g3 = gmid/sqrt(2)
let f_lo = -1
let f_hi = -1
meas ac f_lo when cmag=g3 rise=1
meas ac f_hi when cmag=g3 fall=last
if f_lo < 0
  echo "error: no high-pass corner found"
  quit 1
end
if f_hi < 0
  echo "error: no upper corner found"
  quit 1
end
let highpass_hz = f_lo
let bandwidth_mhz = f_hi/1e6
echo "gain_vv = $&gain_vv"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "highpass_hz = $&highpass_hz"

* closed-loop gain and high-pass corner of the (+) side
let pmag = abs(ac1.closed_plus)
meas ac pmid find pmag at=10k
let gain_plus_vv = pmid
let p3 = pmid/sqrt(2)
let fp_lo = -1
meas ac fp_lo when pmag=p3 rise=1
if fp_lo < 0
  echo "error: no high-pass corner found on the (+) side"
  quit 1
end
let highpass_plus_hz = fp_lo
let highpass_ratio = fp_lo/f_lo
echo "gain_plus_vv = $&gain_plus_vv"
echo "highpass_plus_hz = $&highpass_plus_hz"
echo "highpass_ratio = $&highpass_ratio"

* sampled kT/C of the (+) node, referred to bb_out
* This is an estimate, because ngspice has no periodic noise analysis. The
* reset switch freezes kT/C on the node's own capacitance, read at 10 kHz from
* its impedance, and the loop carries it to bb_out with the node's noise gain.
let zabs = abs(ac1.zplus)
let gabs = abs(ac1.plus_gain)
meas ac zmid find zabs at=10k
meas ac gplus find gabs at=10k
let cplus = 1/(2*pi*1e4*zmid)
let cplus_ff = cplus*1e15
let plus_ktc_mv = sqrt(1.380649e-23*op1.temp_k/cplus)*gplus*1000
echo "plus_node_ff = $&cplus_ff"
echo "plus_noise_gain = $&gplus"
echo "plus_ktc_mv = $&plus_ktc_mv"

.endc
.end
