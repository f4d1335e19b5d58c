Power-up of the receiver with the calibration FSM from reset

* The OTA's DC path needs gmin far below ngspice's default. reltol is the
* other transients' 1e-3: at 1e-4 the run took 168,922 accepted and 50,883
* rejected points against 84,587 and 18,384, and ready_us and every settle
* time agreed within 0.01 us (signoff sim at tt).
.option gmin=1e-15 reltol=1e-3 method=gear abstol=1e-13 klu

.include $ROOT/spice/oxwake_afe.spice

* Supply ramp of 10 us and a bench bias that ramps with it
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Ibias vdd ibias pwl(0 0 10u 100n)
Bthreshold vth_source 0 V = v(supply) / 2 + 0.039
Rthreshold vth_source vth 10k
Rrf rf_in 0 50

* Clock with 2 ns edges from the start
Vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclock clock_source clk 100

Xreceiver rf_in clk ibias vth data_out code4 code3 code2 code1 code0 bb_rst ct_hold rst_n vdd 0 oxwake_afe

* Calibration FSM in Icarus, with output resistance at its pins
Ato_logic [clk rst_n data_out] [clk_d rst_n_d data_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10
Afsm [clk_d rst_n_d data_d] [c4_d c3_d c2_d c1_d c0_d bb_rst_d ct_hold_d done_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/fsm/oxwake_fsm.vvp"] delay=1e-10
Ato_analog [c4_d c3_d c2_d c1_d c0_d bb_rst_d ct_hold_d done_d] [c4_out c3_out c2_out c1_out c0_out bb_rst_out ct_hold_out cal_done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rc4 c4_out code4 1k
Rc3 c3_out code3 1k
Rc2 c2_out code2 1k
Rc1 c1_out code1 1k
Rc0 c0_out code0 1k
Rbb bb_rst_out bb_rst 1k
Rhold ct_hold_out ct_hold 1k

.control
set num_threads=1
save v(rst_n) v(bb_rst) v(ct_hold) v(xreceiver.vref) v(xreceiver.ct) v(xreceiver.ib_det) v(xreceiver.ib_ota) v(xreceiver.det_out)
tran 50n 0.8m 0 100n

* Reset release
meas tran por_s when v(rst_n)=0.9 rise=1
let por_us = por_s * 1e6
echo "por_us = $&por_us"

* Each bias node against its level 200 us after the release, before the FSM moves the code
let reference_s = por_s + 200u
let ready = por_s
let before = time lt reference_s
meas tran level_vref find v(xreceiver.vref) at=$&reference_s
let error_vref = (abs(v(xreceiver.vref) - level_vref) - 0.01 * abs(level_vref)) * before - 1m * (1 - before)
meas tran settle_vref when error_vref=0 fall=last
let ready = (ready + settle_vref + abs(ready - settle_vref)) / 2
let settle_vref_us = settle_vref * 1e6
echo "settle_vref_us = $&settle_vref_us"
meas tran level_ct find v(xreceiver.ct) at=$&reference_s
let error_ct = (abs(v(xreceiver.ct) - level_ct) - 0.01 * abs(level_ct)) * before - 1m * (1 - before)
meas tran settle_ct when error_ct=0 fall=last
let ready = (ready + settle_ct + abs(ready - settle_ct)) / 2
let settle_ct_us = settle_ct * 1e6
echo "settle_ct_us = $&settle_ct_us"
meas tran level_ib_det find v(xreceiver.ib_det) at=$&reference_s
let error_ib_det = (abs(v(xreceiver.ib_det) - level_ib_det) - 0.01 * abs(level_ib_det)) * before - 1m * (1 - before)
meas tran settle_ib_det when error_ib_det=0 fall=last
let ready = (ready + settle_ib_det + abs(ready - settle_ib_det)) / 2
let settle_ib_det_us = settle_ib_det * 1e6
echo "settle_ib_det_us = $&settle_ib_det_us"
meas tran level_ib_ota find v(xreceiver.ib_ota) at=$&reference_s
let error_ib_ota = (abs(v(xreceiver.ib_ota) - level_ib_ota) - 0.01 * abs(level_ib_ota)) * before - 1m * (1 - before)
meas tran settle_ib_ota when error_ib_ota=0 fall=last
let ready = (ready + settle_ib_ota + abs(ready - settle_ib_ota)) / 2
let settle_ib_ota_us = settle_ib_ota * 1e6
echo "settle_ib_ota_us = $&settle_ib_ota_us"
meas tran level_det_out find v(xreceiver.det_out) at=$&reference_s
let error_det_out = (abs(v(xreceiver.det_out) - level_det_out) - 0.01 * abs(level_det_out)) * before - 1m * (1 - before)
meas tran settle_det_out when error_det_out=0 fall=last
let ready = (ready + settle_det_out + abs(ready - settle_det_out)) / 2
let settle_det_out_us = settle_det_out * 1e6
echo "settle_det_out_us = $&settle_det_out_us"
let ready_us = ready * 1e6
echo "ready_us = $&ready_us"

* FSM outputs known in its start step
let start_s = por_s + 100u
meas tran bb_rst_start find v(bb_rst) at=$&start_s
echo "bb_rst_start_v = $&bb_rst_start"
meas tran ct_hold_start find v(ct_hold) at=$&start_s
echo "ct_hold_start_v = $&ct_hold_start"
.endc
.end
