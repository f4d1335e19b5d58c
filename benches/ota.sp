Oxwake baseband OTA loop gain, gain and current
* Loop gain is found by Middlebrook's double injection at the amplifier's output,
* between oxwake_ota_amp and its feedback network plus the comparator load.
* A voltage run gives Tv = -v(return)/v(forward), a current run gives
* Ti = i(return)/i(forward), and T = (Tv*Ti - 1)/(Tv + Ti + 2), which holds for
* the bilateral, high-impedance capacitive network on either side of the break.

* The summing node needs more than 120 Gohm, and ngspice's default gmin puts
* 1 pS across every junction, so gmin is lowered for every deck with the OTA.
.option gmin=1e-15

.param vdet = {vdd - 0.5}

* supplies, one per block so the OTA's own current is read
vdd_ota vdd_ota 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}

* clock held low so the comparator rests in reset
vclk clk_src 0 0
rclk clk_src clk 1k
vvth vth_src 0 {vdd/2 + 0.03}
rvth vth_src vth 10k

* The pseudo-resistor's DC loop is too weak for the operating-point solver,
* which settles with bb_out pinned at a rail. The AC copies therefore carry a
* 1e21 H inductor across Cf. It shorts Cf at DC, as the bb_rst pulse does in
* a transient, and is open (above 6e16 ohm) at every analysed frequency.

* Closed loop, transient copy
* det_out is the detector's load resistor from a source at its DC level.
* bb_rst is high from the start, then falls at 2 us. A 30 mV input step at
* 10 us overdrives the output, and recovery ends when bb_out is back under
* the slicing threshold (rest + 30 mV).
vdet det_src 0 pwl(0 {vdet} 10u {vdet} 10.005u {vdet - 0.03} 15u {vdet - 0.03} 15.005u {vdet})
xrdet det_src det_out 0 sky130_fd_pr__res_high_po w=1 l=1538
vref vref_src 0 {vdd/2}
xrref vref_src vref 0 sky130_fd_pr__res_high_po w=1 l=307
ibias vdd_ota ib_ota 100n
vrst rst_src 0 pulse({vdd} 0 2u 2n 2n 1 2)
rrst rst_src bb_rst 1k
xdut det_out vref bb_rst ib_ota bb_out vdd_ota 0 oxwake_ota
xcmp bb_out vth clk data_out vdd_cmp 0 oxwake_comparator

* Closed loop, AC copy
vdet_a det_src_a 0 dc {vdet} ac 1
xrdet_a det_src_a det_a 0 sky130_fd_pr__res_high_po w=1 l=1538
xrref_a vref_src vref_a 0 sky130_fd_pr__res_high_po w=1 l=307
ibias_a vdd_cmp ib_a 100n
xamp_a sum_a vref_a ib_a out_a vdd_cmp 0 oxwake_ota_amp
xfb_a det_a sum_a vref_a 0 out_a vdd_cmp 0 oxwake_ota_feedback
lop_a sum_a out_a 1e21
xcmp_a out_a vth clk data_a vdd_cmp 0 oxwake_comparator

* Listening loop, reset switch open
vdet_l det_src_l 0 {vdet}
xrdet_l det_src_l det_l 0 sky130_fd_pr__res_high_po w=1 l=1538
xrref_l vref_src vref_l 0 sky130_fd_pr__res_high_po w=1 l=307
ibias_l vdd_cmp ib_l 100n
xamp_l sum_l vref_l ib_l ret_l vdd_cmp 0 oxwake_ota_amp
vprobe_l fwd_l ret_l dc 0 ac 1
iinj_l 0 fwd_l dc 0 ac 0
xfb_l det_l sum_l vref_l 0 fwd_l vdd_cmp 0 oxwake_ota_feedback
lop_l sum_l fwd_l 1e21
xcmp_l fwd_l vth clk data_l vdd_cmp 0 oxwake_comparator

* Reset loop, reset switch closed
vdet_r det_src_r 0 {vdet}
xrdet_r det_src_r det_r 0 sky130_fd_pr__res_high_po w=1 l=1538
xrref_r vref_src vref_r 0 sky130_fd_pr__res_high_po w=1 l=307
ibias_r vdd_cmp ib_r 100n
vrst_r rst_r 0 {vdd}
xamp_r sum_r vref_r ib_r ret_r vdd_cmp 0 oxwake_ota_amp
vprobe_r fwd_r ret_r dc 0 ac 1
iinj_r 0 fwd_r dc 0 ac 0
xfb_r det_r sum_r vref_r rst_r fwd_r vdd_cmp 0 oxwake_ota_feedback
xcmp_r fwd_r vth clk data_r vdd_cmp 0 oxwake_comparator

.control
set num_threads=1
save v(xamp_r.sn) v(xamp_r.dn) v(xamp_r.dp) v(xamp_r.sp) v(xamp_r.xr) v(vdd_cmp) v(vref_r) v(out_a) v(det_a) v(bb_out) v(fwd_l) v(ret_l) i(vprobe_l) v(fwd_r) v(ret_r) i(vprobe_r) v(vref) i(vdd_ota)

* amplifier offset and headroom in the reset loop
op
let offset_mv = (v(fwd_r) - v(vref_r))*1000
echo "amp_offset_mv = $&offset_mv"
let head_tail_n_v = v(xamp_r.sn)
let head_pair_n_v = v(xamp_r.dn) - v(xamp_r.sn)
let head_casc_n_v = v(fwd_r) - v(xamp_r.dn)
let head_casc_p_v = v(xamp_r.dp) - v(fwd_r)
let head_pair_p_v = v(xamp_r.sp) - v(xamp_r.dp)
let head_tail_p_v = v(vdd_cmp) - v(xamp_r.sp)
let head_ref_n_v = v(xamp_r.xr) - v(xamp_r.sn)
let head_ref_p_v = v(xamp_r.sp) - v(xamp_r.xr)
echo "head_tail_n_v = $&head_tail_n_v"
echo "head_pair_n_v = $&head_pair_n_v"
echo "head_casc_n_v = $&head_casc_n_v"
echo "head_casc_p_v = $&head_casc_p_v"
echo "head_pair_p_v = $&head_pair_p_v"
echo "head_tail_p_v = $&head_tail_p_v"
echo "head_ref_n_v = $&head_ref_n_v"
echo "head_ref_p_v = $&head_ref_p_v"

* voltage injection
ac dec 20 1e-5 1g
let tv_l = -v(ret_l)/v(fwd_l)
let tv_r = -v(ret_r)/v(fwd_r)
let closed = v(out_a)/v(det_a)

* current injection
alter vprobe_l acmag = 0
alter vprobe_r acmag = 0
alter iinj_l acmag = 1
alter iinj_r acmag = 1
ac dec 20 1e-5 1g
let ti_l = i(vprobe_l)/(1 - i(vprobe_l))
let ti_r = i(vprobe_r)/(1 - i(vprobe_r))

* combine the two injections
let t_l = (ac1.tv_l*ti_l - 1)/(ac1.tv_l + ti_l + 2)
let t_r = (ac1.tv_r*ti_r - 1)/(ac1.tv_r + ti_r + 2)
let mag_l = abs(t_l)
let mag_r = abs(t_r)
let ph_l = cph(t_l)*180/pi
let ph_r = cph(t_r)*180/pi
let fc_l = -1
let fc_r = -1
meas ac fc_l when mag_l=1 fall=last
meas ac fc_r when mag_r=1 fall=last
if fc_l < 0
  echo "error: listening loop gain never crosses unity"
  quit 1
end
if fc_r < 0
  echo "error: reset loop gain never crosses unity"
  quit 1
end
meas ac phl find ph_l at=fc_l
meas ac phr find ph_r at=fc_r
let pm_listen_deg = 180 + phl
let pm_reset_deg = 180 + phr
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

* closed-loop gain and corners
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

* current, rest level and clipping after a bb_rst pulse
* The AC copies' inductors are cut to 1 H first, because 1e21 H stalls the
* transient's timestep.
alter lop_a 1
alter lop_l 1
tran 5n 25u
meas tran iota avg i(vdd_ota) from=6u to=9u
meas tran rest avg v(bb_out) from=8u to=9.9u
meas tran vref_rest avg v(vref) from=8u to=9.9u
meas tran peak max v(bb_out) from=10u to=15u
let ota_current_ua = -iota*1e6
let rest_offset_mv = (rest - vref_rest)*1000
let swing_v = peak - rest
echo "ota_current_ua = $&ota_current_ua"
echo "rest_offset_mv = $&rest_offset_mv"
echo "swing_v = $&swing_v"

* Recovery is a figure of its own, so a miss here leaves the loop-gain rows measured
let t_back = -1
meas tran t_back when v(bb_out)=rest+0.03 fall=last from=15u
if t_back < 0
  echo "recovered = 0"
  echo "note: bb_out is not back under rest + 30 mV within 10 us of the overdrive"
else
  let recovery_us = (t_back - 15.005u)*1e6
  echo "recovered = 1"
  echo "recovery_us = $&recovery_us"
end
.endc
.end
