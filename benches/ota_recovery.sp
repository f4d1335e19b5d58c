Oxwake baseband OTA, current, clipping and recovery from overloads
* One closed-loop copy with its own detector and bias block, the detector's inputs
* quiet, so vref, ib_ota and det_out have their real impedances. The overdrive is
* a current into det_out, as the detector's own signal is. The loop-gain and AC
* copies are in benches/ota.sp.

* The DC path across Cf conducts about 1e-11 S, and ngspice's default gmin
* puts 1 pS across every junction, so gmin is lowered for every deck with the OTA.
.option gmin=1e-15 abstol=1e-13 klu

.include $ROOT/spice/oxwake_afe.spice

* supplies, one for the OTA so its own current is read
vdd_ota vdd_ota 0 {vdd}
vdd_aux vdd_aux 0 {vdd}

* clock held low so the comparator rests in reset
vclk clk_src 0 0
rclk clk_src clk 1k
vvth vth_src 0 {vdd/2 + 0.039}
rvth vth_src vth 10k
vhold hold 0 0

* Closed loop
* bb_rst falls at 2 us. det_out falls by 30 mV for 4 us at 10 us and for 8 us
* at 30 us, which overdrives bb_out. The pull is scaled to the detector's
* output resistance before the run.
xdet_t sp_t sn_t ct_t ib_det_t hold det_t ref_t vdd_aux 0 oxwake_detector
xsec_p_t sp_t ct_t 0 sky130_fd_pr__res_high_po w=1 l=3
xsec_n_t sn_t ct_t 0 sky130_fd_pr__res_high_po w=1 l=3
vshape shape 0 pwl(0 0 10u 0 10.005u 1 14.005u 1 14.01u 0 30u 0 30.005u 1 38.005u 1 38.01u 0)
vscale scale 0 60n
bpull det_t 0 i = v(shape)*v(scale)
iprobe det_t 0 dc 0
ibias_t vdd_aux ibias_t 100n
xbias_t ibias_t ib_det_t ib_ota ib_cmp_t vref rst_n_t vdd_aux 0 oxwake_bias
vrst rst_src 0 pulse({vdd} 0 2u 2n 2n 1 2)
rrst rst_src bb_rst 1k
xdut det_t ref_t vref bb_rst ib_ota bb_out vdd_ota 0 oxwake_ota
xcmp bb_out vth clk ib_cmp_t data_out vdd_aux 0 oxwake_comparator
cw_t bb_out 0 5f

.control
set num_threads=1
save v(bb_out) v(vref) i(vdd_ota) v(det_t)

* det_out at rest, then the pull that moves it by 30 mV
op
let det_rest = v(det_t)
* scale the overdrive to a 30 mV fall of det_out
alter iprobe dc = 60n
op
let det_ohm = (op1.det_rest - v(det_t))/60n
let det_kohm = det_ohm/1000
echo "det_out_kohm = $&det_kohm"
alter iprobe dc = 0
let pull = 0.03/det_ohm
alter vscale dc = $&pull

* current, rest level, clipping and recovery after a bb_rst pulse
tran 5n 50u 0 5n
meas tran iota avg i(vdd_ota) from=6u to=9u
meas tran rest avg v(bb_out) from=6u to=9.9u
meas tran vref_rest avg v(vref) from=6u to=9.9u
meas tran peak max v(bb_out) from=10u to=14.01u
meas tran rest_long avg v(bb_out) from=26u to=29.9u
meas tran plateau avg v(bb_out) from=34u to=38u
let ota_current_ua = -iota*1e6
let rest_offset_mv = (rest - vref_rest)*1000
let swing_v = peak - rest
echo "ota_current_ua = $&ota_current_ua"
echo "rest_offset_mv = $&rest_offset_mv"
echo "swing_v = $&swing_v"

* delay of the chain, from the start of the long fall to half its plateau
let half = (plateau + rest_long)/2
let above = v(bb_out) gt half
let after = time gt 30u
let before = time lt 38u
let rising = above * after * before
if vecmax(rising) < 0.5
  echo "error: bb_out never reaches half its plateau"
  quit 1
end
let first = vecmin(time + 1 - rising)
let delay_us = (first - 30u)*1e6
echo "delay_us = $&delay_us"

* recovery after each fall, from its end plus the delay
* A band of V_TH/3 (39.0 mV / 3) about the rest level before the fall. The
* last sample outside the band before the window ends sets the recovery, and
* a fall that never comes back prints 1000 us.
let band = 0.039/3
let start_short = 14.005u + first - 30u
let outside_short = (abs(v(bb_out) - rest) gt band) * (time gt start_short) * (time lt 29.9u)
let last_short = vecmax(time * outside_short)
let recovery_short_us = (last_short - start_short)*1e6
if last_short < start_short
  let recovery_short_us = 0
end
if last_short > 29.5u
  let recovery_short_us = 1000
  echo "note: bb_out is not back within V_TH/3 of rest after the 4 us fall"
end
let start_long = 38.005u + first - 30u
let outside_long = (abs(v(bb_out) - rest_long) gt band) * (time gt start_long)
let last_long = vecmax(time * outside_long)
let recovery_long_us = (last_long - start_long)*1e6
if last_long < start_long
  let recovery_long_us = 0
end
if last_long > 49.5u
  let recovery_long_us = 1000
  echo "note: bb_out is not back within V_TH/3 of rest after the 8 us fall"
end
let recovery_us = recovery_short_us
if recovery_long_us > recovery_us
  let recovery_us = recovery_long_us
end
echo "recovery_short_us = $&recovery_short_us"
echo "recovery_long_us = $&recovery_long_us"
echo "recovery_us = $&recovery_us"
.endc
.end
