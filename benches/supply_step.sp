Oxwake supply steps and supply rejection of the listening receiver

* The OTA's DC path conducts about 1e-11 S, so gmin stays far below ngspice's default. reltol
* stays at its default, because at 1e-4 the operating point failed at ss_cold
* and fell back to a transient one with the detector off. The excursions at
* tt moved by 0.2 mV between the two settings.
.option gmin=1e-15 method=gear abstol=1e-13 klu

.include $ROOT/spice/oxwake_afe.spice

* shared bench sources
Vthreshold vth_source 0 {vdd/2 + 0.039}
Vcode_high code_high 0 {vdd}
Vcode_low code_low 0 0

* Receiver for the steps
* It listens without carrier at code 16 with done held, from its listening
* operating point with bb_rst low, and its supply steps by +10 mV in one run
* and by -10 mV in another, each with a 1 us edge at 6 us.
Vsupply supply_dc 0 {vdd}
Vstep supply supply_dc pwl(0 0 6u 0 7u 0.01)
Rsupply supply vdd 1
Ibias vdd ibias 100n
Rthreshold vth_source vth 10k
Vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclock clock_source clk 100
Rc4 code_high code4 1k
Rc3 code_low code3 1k
Rc2 code_low code2 1k
Rc1 code_low code1 1k
Rc0 code_low code0 1k
Rbb_rst code_low bb_rst 1k
Rct_hold code_low ct_hold 1k
Rrf rf_in 0 50
Xreceiver rf_in clk ibias vth data_out code4 code3 code2 code1 code0 bb_rst ct_hold rst_n vdd 0 oxwake_afe
Cdata data_out 0 5f

* Receiver for the AC
* The blocks of oxwake_afe joined at the bench, so that ib_det is a node
* of its own. bb_rst and the clock are low, so the AC sees the listening
* receiver at its own operating point. vdd carries a 1 V AC source in one
* run and ib_det a 1 A AC current in the next.
Vsupply_ac supply_ac 0 dc {vdd} ac 1
Rsupply_ac supply_ac vdd_ac 1
Ibias_ac vdd_ac ibias_ac 100n
Iinject 0 ib_det_ac dc 0 ac 0
Rthreshold_ac vth_source vth_ac 10k
Rclock_ac code_low clk_ac 100
Rc4_ac code_high c4_ac 1k
Rc3_ac code_low c3_ac 1k
Rc2_ac code_low c2_ac 1k
Rc1_ac code_low c1_ac 1k
Rc0_ac code_low c0_ac 1k
Rbb_rst_ac code_low bb_rst_ac 1k
Rct_hold_ac code_low ct_hold_ac 1k
Rrf_ac rf_ac 0 50
Xbalun_ac rf_ac sec_p_ac sec_n_ac ct_ac 0 oxwake_balun
Xbank_ac sec_p_ac sec_n_ac c4_ac c3_ac c2_ac c1_ac c0_ac vdd_ac 0 oxwake_capbank
Xdetector_ac sec_p_ac sec_n_ac ct_ac ib_det_ac ct_hold_ac det_out_ac det_ref_ac vdd_ac 0 oxwake_detector
Xota_ac det_out_ac det_ref_ac vref_ac bb_rst_ac ib_ota_ac bb_out_ac vdd_ac 0 oxwake_ota
Xcomparator_ac bb_out_ac vth_ac clk_ac ib_cmp_ac data_ac vdd_ac 0 oxwake_comparator
Xbias_ac ibias_ac ib_det_ac ib_ota_ac ib_cmp_ac vref_ac rst_n_ac vdd_ac 0 oxwake_bias
Cw_bb_out_ac bb_out_ac 0 5f
Cw_vref_ac vref_ac 0 10f

.control
set num_threads=1
save v(bb_out_ac) v(vdd_ac) v(ib_det_ac) v(det_out_ac) v(vref_ac) v(xreceiver.bb_out) v(xreceiver.det_out) v(data_out) v(vdd)

* rejection from 1 uHz to 10 MHz, from vdd and then from ib_det

* check the listening operating point
* A failed one falls back to a transient one, which leaves the detector off.
op
if v(det_out_ac) > v(vdd_ac) - 0.1
  echo "error: det_out at the supply in the operating point"
  quit 1
end
if abs(v(bb_out_ac) - v(vref_ac)) > 0.05
  echo "error: bb_out away from vref in the operating point"
  quit 1
end
ac dec 10 1e-6 1e7
let supply_gain = abs(v(bb_out_ac)/v(vdd_ac))
alter vsupply_ac acmag = 0
alter iinject acmag = 1
ac dec 10 1e-6 1e7
let bias_gain = abs(v(bb_out_ac)/v(ib_det_ac))
let supply_rejection_vv = vecmax(ac1.supply_gain)
let bias_rejection_vv = vecmax(bias_gain)
meas ac supply_at_1uhz find ac1.supply_gain at=1e-6
meas ac supply_at_100khz find ac1.supply_gain at=1e5
meas ac bias_at_1uhz find bias_gain at=1e-6
meas ac bias_at_1khz find bias_gain at=1e3
let rejection_vv = supply_rejection_vv
if bias_rejection_vv > rejection_vv
  let rejection_vv = bias_rejection_vv
end
echo "supply_rejection_vv = $&supply_rejection_vv"
echo "bias_rejection_vv = $&bias_rejection_vv"
echo "rejection_vv = $&rejection_vv"

* step up
tran 2n 32u 0 2n
if v(xreceiver.det_out)[0] > v(vdd)[0] - 0.1
  echo "error: det_out at the supply at the start of the transient"
  quit 1
end
let clock_period = 1u
let first_edge = 0.5u
let step_time = 6u
let settle_time = 20u

* bb_out at each decision and data_out after it
* bb_out is read over the last 4 ns before each rising clock edge, and
* data_out 400 ns after it, once the SR latch holds the decision.
let ones = 0
let rest_sum = 0
let rest_count = 0
let excursion = 0
let edge = 2
while edge < 32
  let edge_time = first_edge + edge*clock_period
  let window = (time gt edge_time - 5n) * (time lt edge_time - 1n)
  let latched = (time gt edge_time + 395n) * (time lt edge_time + 405n)
  if mean(window) <= 0
    echo "error: no time point before the clock edge at $&edge_time"
    quit 1
  end
  if mean(latched) <= 0
    echo "error: no time point after the clock edge at $&edge_time"
    quit 1
  end
  let before = mean(v(xreceiver.bb_out)*window)/mean(window)
  let data_level = mean(v(data_out)*latched)/mean(latched)
  if edge_time < step_time
    let rest_sum = rest_sum + before
    let rest_count = rest_count + 1
  else
    if data_level > 0.9
      let ones = ones + 1
    end
    if edge_time > step_time + settle_time
      let rest = rest_sum/rest_count
      if abs(before - rest) > excursion
        let excursion = abs(before - rest)
      end
    end
  end
  let edge = edge + 1
end
let false_ones_up = ones
let excursion_up_mv = excursion*1000
echo "false_ones_up = $&false_ones_up"
echo "excursion_up_mv = $&excursion_up_mv"

set up_ones = "$&false_ones_up"
set up_excursion = "$&excursion_up_mv"

* step down
* The circuit is reset first, because from the end of the step up the
* operating point at ss_cold failed every stepping method and fell back to a
* transient one with the detector off, where from the start it converges.
reset
alter @vstep[pwl] = [ 0 0 6u 0 7u -0.01 ]
tran 2n 32u 0 2n
if v(xreceiver.det_out)[0] > v(vdd)[0] - 0.1
  echo "error: det_out at the supply at the start of the transient"
  quit 1
end
let clock_period = 1u
let first_edge = 0.5u
let step_time = 6u
let settle_time = 20u

* bb_out at each decision and data_out after it
* bb_out is read over the last 4 ns before each rising clock edge, and
* data_out 400 ns after it, once the SR latch holds the decision.
let ones = 0
let rest_sum = 0
let rest_count = 0
let excursion = 0
let edge = 2
while edge < 32
  let edge_time = first_edge + edge*clock_period
  let window = (time gt edge_time - 5n) * (time lt edge_time - 1n)
  let latched = (time gt edge_time + 395n) * (time lt edge_time + 405n)
  if mean(window) <= 0
    echo "error: no time point before the clock edge at $&edge_time"
    quit 1
  end
  if mean(latched) <= 0
    echo "error: no time point after the clock edge at $&edge_time"
    quit 1
  end
  let before = mean(v(xreceiver.bb_out)*window)/mean(window)
  let data_level = mean(v(data_out)*latched)/mean(latched)
  if edge_time < step_time
    let rest_sum = rest_sum + before
    let rest_count = rest_count + 1
  else
    if data_level > 0.9
      let ones = ones + 1
    end
    if edge_time > step_time + settle_time
      let rest = rest_sum/rest_count
      if abs(before - rest) > excursion
        let excursion = abs(before - rest)
      end
    end
  end
  let edge = edge + 1
end
let false_ones_down = ones
let excursion_down_mv = excursion*1000
echo "false_ones_down = $&false_ones_down"
echo "excursion_down_mv = $&excursion_down_mv"

* worst of the two
let false_ones = false_ones_down + $up_ones
let excursion_mv = excursion_down_mv
if $up_excursion > excursion_mv
  let excursion_mv = $up_excursion
end
echo "false_ones = $&false_ones"
echo "excursion_mv = $&excursion_mv"

* excursion over the slicing threshold
let excursion_fraction = excursion_mv / (1000 * 0.039)
echo "excursion_fraction = $&excursion_fraction"
.endc
.end
