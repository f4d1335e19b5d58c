Oxwake baseband DC path across the baseband's swing and under a clip

* A copy of the DC path and its gate drives beside the OTA, fed from the bias
* block through the OTA's own ib_ota diode. The a end stands for sum and the
* b end for bb_out.
* Across the swing, b sits at vref and a is swept from -0.6 V to +0.6 V about
* it, as the reference side's path sees plus. Its worst current over an 8 us overload must move less charge than
* Cf V_TH/3, about 0.2 fC with Cf at 16 fF.
* Under a clip, b rises up to 0.1 V short of vdd, beyond the OTA's clip at
* ss_cold (+0.68 V), while a falls up to 0.6 V below vref, the depth of the
* swing sweep and beyond the 0.46 V that -15 dBm puts sum below vref at
* ss_cold (strong-burst bench). Each clip is held 8 us or 4 us with
* 100 ns edges. Its charge must stay under Cf V_TH/4, which moves bb_out by
* a quarter of the threshold, so ones at -35 dBm right after a strong burst
* still slice and zeros stay zeros. Cf is 11.8 fF at the low capacitance
* corner, so the limit is 0.13 fC.
* The transients measure sub-picoamp currents, so the absolute tolerances
* are far below the kit's defaults.
.option gmin=1e-15 abstol=1e-16 vntol=1e-10 chgtol=1e-20 method=gear klu

vdd vdd 0 {vdd}
ibias vdd ibias 100n
xbias ibias ib_det ib_ota ib_cmp vref rst_n vdd 0 oxwake_bias
vdet det 0 {vdd - 0.4}
* the OTA from its leaves, both inputs on det and its reset low
xcore sum plus ib_ota bb_out xr xr vdd 0 oxwake_ota_core
xinputs det quiet sum plus vref rst_late bb_out ota_dc_n ota_dc_p vdd 0 oxwake_ota_inputs
xotabias ib_ota vref ota_dc_n ota_dc_p ota_dc_f vdd 0 oxwake_ota_dc_bias
xquiet det quiet 0 ota_dc_f vdd 0 oxwake_ota_replica_filter
xdelay 0 rst_late vdd 0 oxwake_ota_reset_delay

* the path and its drives
xdcbias ib_ota vref dc_n dc_p dc_f vdd 0 oxwake_ota_dc_bias
xpath far_a far_b dc_n dc_p vdd 0 oxwake_ota_dc_path

* ends of the path
* The b end sits at vref + across + rise*shape and the a end at
* vref + sink - drop*shape. The meter reads the current from b to a.
vacross across 0 dc 0
vsink sink 0 dc 0
vrise rise 0 dc 0
vdrop drop 0 dc 0
vlong long 0 dc 1
vshort short 0 dc 0
vshape8 shape8 0 pwl(0 0 1u 0 1.1u 1 9.1u 1 9.2u 0)
vshape4 shape4 0 pwl(0 0 1u 0 1.1u 1 5.1u 1 5.2u 0)
bb far_b 0 v = v(vref) + v(across) + v(rise)*(v(long)*v(shape8) + v(short)*v(shape4))
ba meter 0 v = v(vref) + v(sink) - v(drop)*(v(long)*v(shape8) + v(short)*v(shape4))
vmeter far_a meter dc 0

.control
set num_threads=1
save i(vmeter) v(vref) v(vdd) v(far_a) v(far_b) v(dc_n) v(dc_p)
op
let drive_n_v = v(dc_n) - v(vref)
let drive_p_v = v(vref) - v(dc_p)
let rise_max = v(vdd) - v(vref) - 0.1
let drop_max = 0.6
echo "drive_n_v = $&drive_n_v"
echo "drive_p_v = $&drive_p_v"
echo "rise_max_v = $&rise_max"
echo "drop_max_v = $&drop_max"
* Each analysis opens a new plot, so the limits and the worst values are
* carried in variables
set rise_max = "$&rise_max"
set drop_max = "$&drop_max"

* across the swing, b at vref
dc vsink -0.6 0.6 0.01
let path_pa = -i(vmeter)*1e12
meas dc up_pa find path_pa at=0.55
meas dc down_pa find path_pa at=-0.55
meas dc plus_pa find path_pa at=0.01
meas dc minus_pa find path_pa at=-0.01
let conductance_ps = (plus_pa - minus_pa)/0.02
let worst_pa = vecmax(abs(path_pa))
let overload_charge_fc = worst_pa*8e-6*1e3
echo "conductance_ps = $&conductance_ps"
echo "up_pa = $&up_pa"
echo "down_pa = $&down_pa"
echo "worst_pa = $&worst_pa"
echo "overload_charge_fc = $&overload_charge_fc"

* both ends held where a clip puts them
let drop_step = -$drop_max/20
let drop_stop = -$drop_max
let rise_step = $rise_max/20
dc vacross 0 $rise_max $&rise_step vsink 0 $&drop_stop $&drop_step
let clip_dc_pa = vecmax(abs(i(vmeter)))*1e12
echo "clip_dc_pa = $&clip_dc_pa"

* clips of 8 us and 4 us over a grid of rises and drops
* The charge includes what the middle node and the overlaps take and give
* back at the edges, so it comes from transients. The current is the mean
* over the clip's last 2 us, and the charge is the whole run's.
set clip_pa = 0
set clip_charge_8us_fc = 0
set clip_charge_4us_fc = 0
set runs = 0
foreach rise_part 0.5 1
  let rise_v = $rise_part*$rise_max
  set rise_v = "$&rise_v"
  alter vrise dc = $rise_v
  * drops in quarters of the depth
  foreach drop_part 0 0.25 0.5 0.75 1
    let drop_v = $drop_part*$drop_max
    set drop_v = "$&drop_v"
    alter vdrop dc = $drop_v
    alter vlong dc = 1
    alter vshort dc = 0
    tran 5n 11.2u 0 5n
    meas tran held avg i(vmeter) from=7.1u to=9.1u
    meas tran moved integ i(vmeter) from=0 to=11.2u
    let held_pa = abs(held)*1e12
    let moved_fc = abs(moved)*1e15
    echo "clip rise $rise_v V, drop $drop_v V, 8 us: $&held_pa pA held, $&moved_fc fC"
    if held_pa > $clip_pa
      set clip_pa = "$&held_pa"
    end
    if moved_fc > $clip_charge_8us_fc
      set clip_charge_8us_fc = "$&moved_fc"
    end
    alter vlong dc = 0
    alter vshort dc = 1
    tran 5n 7.2u 0 5n
    meas tran moved integ i(vmeter) from=0 to=7.2u
    let moved_fc = abs(moved)*1e15
    echo "clip rise $rise_v V, drop $drop_v V, 4 us: $&moved_fc fC"
    if moved_fc > $clip_charge_4us_fc
      set clip_charge_4us_fc = "$&moved_fc"
    end
    let runs = $runs + 1
    set runs = "$&runs"
  end
end
if $runs < 10
  echo "error: only $runs clip runs"
  quit 1
end
echo "clip_pa = $clip_pa"
echo "clip_charge_8us_fc = $clip_charge_8us_fc"
echo "clip_charge_4us_fc = $clip_charge_4us_fc"

* clip charges as the step they leave on Cf at its low corner, over the slicing threshold
let clip_8us_fraction = $clip_charge_8us_fc / (11.8 * 0.039)
let clip_4us_fraction = $clip_charge_4us_fc / (11.8 * 0.039)
echo "clip_8us_fraction = $&clip_8us_fraction"
echo "clip_4us_fraction = $&clip_4us_fraction"
.endc
.end
